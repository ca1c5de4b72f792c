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
ripple on the supply. Its simulator setting (KLU, no device bypass, a 25 ps
step limit and the transient tolerance that the cosim bridges force) was
checked against a tight reference at every corner, as recorded in
"Simulator setting of top against a tight reference". Corners are tt
(1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff
(1.98 V, 85 C, low). Model figures come
from `mautap/model.py`, fed by the `model` bench's own block simulations. The
datasheet (Mautap datasheet, "Electrical characteristics") gives every figure
with its source.

| Figure | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| First envelope sidelobe, worst pulse | at most -24 dBc | -25.52 | -25.54 | -25.46 | `top` | met |
| Unit delay after the search, worst pulse | 230 to 270 ps | 242.6 to 246.9 | 242.1 to 242.8 | 240.0 to 254.0 | `top` | met |
| Code found by the search | | 8 | 11 | 5 | `top` | |
| Search holds its final code, from reset release | at most 2.4 us | 2.354 | 1.777 | 1.777 | `top` | met |
| Chip pulse width at tap0, worst pulse | 1840 to 2160 ps | 1985 | 2128 | 1907 | `top` | met |
| Steps on the rising envelope | 8 | 8 | 8 | 8 | `top` | met |
| Envelope rest level from mid-rail | at most 30 mV | 12.1 | 17.1 | 12.3 | `top` | met |
| Average power, 124.8 MHz PRF, ring open | at most 1.2 mW at tt | 1.146 | 0.763 | 1.822 | `top` | met |
| Calibration logic power after `done` | printed | 0.0017 mW | | | `flow` | |
| DAC code range about 250 ps, each end and edge | at least 30 % at tt | 34.5 to 38.1 | | | `dline` | met |
| Unit delay error at code 8, rise / fall | printed | -2.7 / -0.7 % | +15.1 / +15.6 % | -15.9 / -12.9 % | `dline` | |
| Code step, rise | | 11.7 ps | 14.1 ps | 10.0 ps | `dline` | |
| Code nearest 250 ps without ripple, codes spare | at least 2 spare | 8, 7 | 11, 4 | 5, 5 | `dline` | met |
| Tap span under ripple at that code, worse edge | at most 50 ps pp | 11.9 (12.1 in `signoff/mt_core.toml`) | 38.7 | 28.3 (28.0 in `signoff/mt_core.toml`) | `ripple` | met |
| The same at ss devices, 1.62 V, 85 C (code 13) | at most 50 ps pp | | 47.8 | | `ripple` | met |
| Reference supply gain at 20 MHz, d ln I / d ln VDD, into the DAC | at most 0.1 | 0.017 | 0.027 | 0.015 | `iref` | met |
| Tap delay mismatch, sigma / mean over 30 draws, rise / fall | at most 5 % | 2.7 / 2.2 % | | | `mismatch` | met |
| Sidelobe at the 95th percentile of 1000 draws, worse sample | at most -24 dBc | -25.70 | -25.93 | -25.42 | `model` | met; stretch -25.5 missed at ff |
| Model span against transistors, worse edge and sample | at most 5 % | 3.33 | 3.60 | 2.91 | `model` | met |
| Calibration logic: failed checks, unknown outputs after reset | 0, 0 | 0, 0 | | | `logic` | met |
| Logic flow: violations, setup and hold slack, worst of its slow and fast corners | 0, at least 0, at least 0 | 0, 0.305 ns, 0.110 ns | | | `flow` | met |
| `mt_core` DRC errors, LVS | 0, match | 0, match | | | `signoff/mt_core.toml` | met |

The mid-code error and the step are printed beside the rows and gate
nothing. Every figure in the table comes from the clean-clone CI run of this
version recorded in the design notes ("Sign-off cost"). d_cosim draws no
current, so the logic's power after `done` comes from its flow and is
printed beside the average power. The average power at tt is above the
plan's budget of 1.0 mW and under the row's 1.2 mW. Its split over the
blocks was not measured. The ripple row is also judged at ss devices,
1.62 V and 85 C, where the slow line needs the most current, by the own row
`ripple_span_slow_hot`. `top` was run there by hand and trimmed to code 13
with worst unit delays of 243.1 to 243.6 ps (design notes, "Ripple at ss
devices, 1.62 V and 85 C"). Four more crossings of the corners were run
through `dline` and `ripple` by `make crossed`, and their rows held at
every crossing (design notes, "Crossed corners"). `top` was not run at
those crossings. `make search-ends` runs `top` with the search forced to
each end of the code range. Its record, "Search from the ends of the code
range", was made with the line before its starve and input devices were
widened and was not run again for this version.

`dline` and `ripple` each find the code nearest 250 ps in their own runs
without ripple, by a binary search on the bits and a check of the next code.
`make ripple-terms` runs `ripple_terms`, which holds that code and repeats
the rippled run twice, first with the reference on a clean supply and then
also with the starve gate held to the supply by a capacitor. The differences
split the span's response into three signed terms. Each term is given below
as the fitted span change for 100 mV pp and as d ln span / d ln VDD at
20 MHz, rise / fall (extracted core, from the record "Terms of the tap span
under supply ripple").

| Term | tt, code 8 | ss, code 11 | ff, code 5 |
|---|---|---|---|
| Reference | -0.1 / +1.2 ps, -0.001 / +0.012 | +0.1 / -0.0 ps, +0.001 / -0.000 | -0.0 / -0.3 ps, -0.001 / -0.004 |
| DAC and mirror | -6.0 / -5.0 ps, -0.062 / -0.051 | -3.9 / -4.1 ps, -0.038 / -0.040 | -4.2 / -5.7 ps, -0.046 / -0.061 |
| Stages | +9.3 / +3.6 ps, +0.098 / +0.037 | -28.5 / -32.1 ps, -0.269 / -0.302 | +19.1 / +27.2 ps, +0.220 / +0.302 |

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

`make check` is the test command. From two clean clones run at the same
time, each with an empty HOME and a copy of shared/ beside it, `bash
.ci/run` took 19.7 minutes (78 CPU minutes) on six cores and 40.6 minutes
(79 CPU minutes) pinned to two cores (`taskset -c 0,1`), within the budgets
of 45 and 100 minutes. The machine's speed varies from day to day, and the
same circuits took up to 3 times the CPU time in earlier runs, up to 60.4
minutes on eight idle cores and 104.0 minutes on two (design notes, "Bench
limits"). About two thirds of the CPU goes to the three corners of `top`, 14
to 19 CPU minutes each in these runs and up to 53 in the slow ones.

The model (`mautap/model.py`) needs only numpy. Its envelope spectrum is a
closed-form sum of phasors, one per tap edge, and its percentile over the
draws is numpy's, so scipy is not installed.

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
| `make search-ends` | runs `top` at every corner with the search forced to code 0 and to code 15, outside CI, and writes the record `doc/search_ends.rst` |
| `make curves` | runs the `sweep` bench (unit delay at every code) at every corner into `build/curves`, outside CI |
| `make plots` | draws the datasheet's curves from `build/curves` and the last `make check` run into `doc/` |
| `make top-reference` | runs `top` with its own simulator setting and with a tight reference setting at the corners in `CORNERS` (default `tt,ss,ff`), outside CI, and writes the record `doc/top_reference.rst` |
| `make ripple-terms` | runs `ripple_terms` (`signoff/terms/`) at the corners in `CORNERS`, outside CI, and writes the record `doc/ripple_terms.rst` |
| `make check-cpu` | runs `make check` with the CPU time of every process recorded into `build/cpu/check.csv`; `python3 benches/cpu_record.py --table build/cpu/check.csv` prints it by bench |

## Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project,
and it must make the named row or check fail.

| Fault | Slip | Caught by |
|---|---|---|
| `iref_resistor_half_length` | the resistor of `mt_iref`'s diode branch at half its length | `code_range` (`dline`) |
| `iref_filter_to_vss` | `mt_iref`'s output gate filter drawn as an NMOS capacitor to VSS, which moves the supply sensitivity that the model takes | `reference_gain` (`iref`) |
| `dac_cascode_gate` | the fixed DAC units' cascode gates given the wrong net in the layout script | LVS (`signoff/mt_core.toml`) |
| `search_direction` | the search clears a bit when the count is below the target | `logic_bench` (`logic`) |

While designing, one bench runs at one corner with
`signoff sim signoff/mautap.toml BENCH --corner tt`.
