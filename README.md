# Mautap

Mautap is a self-calibrating pulse shaper for the ultra-wideband ranging
transmitter of a wireless microcontroller, on SKY130 with 1.8 V devices. It
turns each 2 ns chip pulse from the baseband into an eight-step trapezoidal
envelope for the power amplifier: the pulse runs down a seven-tap
current-starved delay line with a unit delay of 250 ps, and eight equal
switched-capacitor units add the tap outputs into a mid-rail output. At
power-up the line is closed into a ring oscillator through its calibration
mux, the ring is counted against the 62.4 MHz reference, and a binary search
sets the 4-bit bias DAC. Every stage that sets a delay, the muxes included, is
starved on its PMOS side by the same trimmed current. That current is
copied from a reference that rises with the supply and whose output is
filtered, so the 20 MHz ripple of the microcontroller's logic on the shared
supply reaches the starve current only through the stages themselves.

The tapped delay line, its ring calibration and the charge-domain summation
follow G. Singh et al., "An IR-UWB IEEE 802.15.4z Compatible Coherent
Asynchronous Polar Transmitter in 28-nm CMOS", IEEE Journal of Solid-State
Circuits, 2021, Sections IV-B and V.

```
 in --> mt_pwc --pw_n--> dmux --+                                  mt_summer
        mux copy + 7.5    tap0 --> D1 --> D2 ... D7 --> tap7       8 gated units
        unit widths           calmux-+                      |      + cap_mim_m3_1
 mute ------> (blocks pulses)   (ring, inverting) <---------+      --> env (mid-rail)
 cal -----------> calmux / dmux enables                     |
                                                mt_div2 <---+
 mt_iref --iref--> mt_dac --vbp--> every starved stage      |
 (res_high_po,     cascoded binary units,                   v
  filtered)        switched by their cascode gates  ring_div --> mt_cal (SystemVerilog)
                        ^                                      clk 62.4 MHz, rst_n
                        +---------- code[3:0] <----------------
```

`mt_core` (the delay line, both muxes and the DAC) is drawn in Magic from the
kit's device generators and simulated from its extracted layout in every
bench. The other blocks are schematics with junction areas and estimated
wire loads.

![mt_core layout](doc/mt_core_layout.png)

## Results

`mt_core` is simulated from its extracted layout (capacitance only) and the
other blocks from their schematics, with junction areas and estimated wire
loads, through `signoff sim` on the bench named. `top` runs the whole IP from
reset with the calibration logic in ngspice's d_cosim and 100 mV pp, 20 MHz
ripple on the supply. Corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C,
resistors and capacitors high) and ff (1.98 V, 85 C, low). The `top` run at
ss passed the one-hour limit of that run while two other corners ran beside
it, so its figures come from the CI run.

| Figure | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| First envelope sidelobe | at most -24 dBc | -25.5 | | -25.5 | `top` | met at tt and ff |
| Unit delay after the search, worst pulse | 230 to 270 ps | 243.6 to 249.2 | | 235.8 to 247.8 | `top` | met at tt and ff |
| Code found by the search | | 9 | | 6 | `top` | |
| Search holds its final code, from reset release | at most 2.4 us | 1.68 | | 2.23 | `top` | met at tt and ff |
| Chip pulse width at tap0, worst pulse | 1840 to 2160 ps | 1929 | | 1824 | `top` | missed at ff |
| Steps on the rising envelope | 8 | 8 | | 8 | `top` | met at tt and ff |
| Envelope rest level from mid-rail | at most 30 mV | 11.7 | | 11.9 | `top` | met at tt and ff |
| Average power, 124.8 MHz PRF, ring open | at most 1.2 mW | 1.035 | | | `top` | met |
| Calibration logic power after `done` | printed | 0.0017 mW | | | `flow` | |
| DAC code range about 250 ps, each end and edge | at least 30 % | 32.1 to 50.0 | | | `dline` | met |
| Unit delay error at code 8, rise / fall | printed | +2.8 / +5.4 % | +23.6 / +23.9 % | -13.6 / -9.7 % | `dline` | |
| Code step, rise | | 13.0 ps | 16.0 ps | 10.6 ps | `dline` | |
| Code nearest 250 ps without ripple, codes spare | at least 2 spare | 9, 6 | 12, 3 | 5, 5 | `dline` | met |
| Tap span under ripple at that code, worse edge | at most 50 ps pp | 10.5 | 40.0 | 24.2 | `ripple` | met |
| Tap delay mismatch, sigma / mean over 30 draws, rise / fall | at most 5 % | 2.7 / 2.2 % | | | `mismatch` | met |
| Calibration logic: failed checks, unknown outputs after reset | 0, 0 | 0, 0 | | | `logic` | met |
| `mt_core` DRC errors, LVS | 0, match | 0, match | | | `signoff/mt_core.toml` | met |
| Sidelobe at the 95th percentile of 1000 draws (model) | at most -24 dBc | -25.66 | -25.86 | -25.41 | `model` | met; stretch -25.5 missed at ff |
| Model span against transistors | at most 5 % | 1.78 | 2.23 | 1.49 | `model` | met |
| Logic flow: violations, setup and hold slack, worst of its slow and fast corners | 0, at least 0, at least 0 | 0, 0.939 ns, 0.082 ns | | | `flow` | met |

The mid-code error and the step are printed beside the rows and gate
nothing. The search times of `top` were measured before the compare moved
one reference cycle later, and are 64 ns short (design notes, "Count read
at long ring periods"). d_cosim draws no current, so the logic's power after
`done` comes from its flow and is printed beside the average power. The
average power at tt is above the plan's budget of 1.0 mW and under the
row's 1.2 mW. Its split over the blocks was not measured. Four
crossings of the corners were run through `dline` and `ripple` by
`make crossed`, and their rows held at every crossing (design notes,
"Crossed corners"). `top` was not run at the crossings.

`dline` and `ripple` each find the code nearest 250 ps in their own runs
without ripple, by a binary search on the bits and a check of the next code.
`ripple` holds that code and repeats its run twice, first with the reference
on a clean supply and then also with the starve gate held to the supply by a
capacitor. The differences split the span's response into three signed
terms. Each term is given below as the fitted span change for 100 mV pp and
as d ln span / d ln VDD at 20 MHz, rise / fall (extracted core).

| Term | tt, code 9 | ss, code 12 | ff, code 5 |
|---|---|---|---|
| Reference | -0.2 / -0.0 ps, -0.002 / -0.001 | +0.0 / +0.0 ps, +0.000 / -0.000 | -0.3 / +1.0 ps, -0.003 / +0.011 |
| DAC and mirror | -4.9 / -5.1 ps, -0.05 / -0.05 | -12.1 / -12.8 ps, -0.14 / -0.15 | -5.0 / -5.0 ps, -0.05 / -0.05 |
| Stages | +3.1 / -1.2 ps, +0.03 / -0.01 | -21.8 / -25.2 ps, -0.18 / -0.21 | +24.1 / +21.4 ps, +0.27 / +0.23 |

The full list of open items is `signoff/pending`, which CI prints.

## Blocks

| Block | File | Ports |
|---|---|---|
| `mt_dcell` | `cells/mt_dcell.spice` | `in out vbp VDD VSS` |
| `mt_mux` | `cells/mt_mux.spice` | `a en out vbp VDD VSS` |
| `mt_dac` | `cells/mt_dac.spice` | `code3 code2 code1 code0 vbn vbp VDD VSS` |
| `mt_core` | `cells/mt_core.spice` | `pw_n cal code3..code0 vbn vbp tap0..tap7 VDD VSS` |
| `mt_iref` | `cells/mt_iref.spice` | `iref VDD VSS` |
| `mt_pwc` | `cells/mt_pwc.spice` | `in mute vbp pw_n VDD VSS` |
| `mt_summer` | `cells/mt_summer.spice` | `tap0..tap7 mute env VDD VSS` |
| `mt_div2` | `cells/mt_div2.spice` | `in en out VDD VSS` |
| `mautap` | `cells/mautap.spice` | `in mute cal code3..code0 env ring_div VDD VSS` |
| `mt_cal` | `rtl/mt_cal.sv` | `clk rst_n ring_div` in, `code[3:0] cal mute done` out |

The reference current enters the DAC's diode node, so `mt_dac` and `mt_core`
take it on `vbn` and have no separate `iref` port. The stages are starved on
the PMOS side only, so `vbp` is the only bias that they take.

## Running it

The project needs the `signoff` command, which is installed on the design
machines and is the project's sign-off. Its last line is the verdict, and
only SIGNOFF PASS is signed off. It also needs ngspice, Icarus Verilog,
Yosys, Magic, OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK
under `$PDK_ROOT`, and a Python with KLayout's module in `$PYTHON_EXE`, as
the machine image provides them. On a fresh
machine, from the project root:

```
python3 -m pip install -r requirements.txt
make check
```

`make check` is the test command. The `top` bench takes about 45 minutes at
tt on one thread when it runs alone, and about an hour a corner when its
three corners run side by side with the other benches, which sets the time
of `make check` on 8 cores. A machine with
2 cores needs far longer, because the three corners of `top` no longer run
at once.

`make check` runs the pytest suite of the
measurement code, builds the logic and the layout, runs `signoff run` on
every configuration in `signoff/` side by side and prints `signoff/pending`.
`signoff/mautap.toml` (kind models) holds every row of the specification.
`signoff/mt_core.toml` (kind analog) holds the drawn core alone, with DRC,
LVS, its extraction and the ripple row on the extracted netlist. CI runs
`bash .ci/run`, which installs the Python packages and then calls it.

| Target | What it does |
|---|---|
| `make logic` | builds `mt_cal` for the testbenches and for ngspice's d_cosim into `build/logic` |
| `make sim` | runs the `top` bench at the typical corner and prints its figures |
| `make test` | runs pytest on the measurement code |
| `make layout` | draws `mt_core` with `layout/mt_core.tcl` into `build/layout/mt_core.gds` and redraws `doc/mt_core_layout.png` |
| `make flow` | takes `mt_cal` through OpenROAD-flow-scripts into `build/flow`, times it at its slow and fast corners and prints the `flow` bench's figures |
| `make crossed` | runs `dline` and `ripple` at four crossings of the corners (`signoff/crossed/`), outside CI |
| `make model` | runs the `model` bench at the typical corner into `build/model` and prints its figures |

While designing, one bench runs at one corner with
`signoff sim signoff/mautap.toml BENCH --corner tt`.
