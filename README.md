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
starved by the same trimmed current, and that current is drawn from a
reference that rises with the supply, so the delay holds while the logic of
the microcontroller shares the supply.

```
 in --> mt_pwc --pw_n--> dmux --+                                  mt_summer
        8-unit width          tap0 --> D1 --> D2 ... D7 --> tap7   8 gated units
 mute ------> (blocks pulses) calmux-+                      |      + cap_mim_m3_1
                                (ring, inverting) <---------+      --> env (mid-rail)
 cal -----------> calmux / dmux enables                     |
                                                mt_div2 <---+
 mt_iref --vbn--> mt_dac --vbn, vbp--> every starved stage  |
 (res_high_po)    4-bit diode units                         v
                        ^                          ring_div --> mt_cal (SystemVerilog)
                        +---------- code[3:0] <---------------- clk 62.4 MHz, rst_n
```

## Results

RESULTS_TABLE

The full list of open items is `signoff/pending`, which CI prints.

## Blocks

| Block | File | Ports |
|---|---|---|
| `mt_dcell` | `cells/mt_dcell.spice` | `in out vbn vbp VDD VSS` |
| `mt_mux` | `cells/mt_mux.spice` | `a en out vbn vbp VDD VSS` |
| `mt_dac` | `cells/mt_dac.spice` | `vbn code3 code2 code1 code0 vbp VDD VSS` |
| `mt_core` | `cells/mt_core.spice` | `pw_n cal code3..code0 vbn vbp tap0..tap7 VDD VSS` |
| `mt_iref` | `cells/mt_iref.spice` | `iref VDD VSS` |
| `mt_pwc` | `cells/mt_pwc.spice` | `in mute vbn vbp pw_n VDD VSS` |
| `mt_summer` | `cells/mt_summer.spice` | `tap0..tap7 mute env VDD VSS` |
| `mt_div2` | `cells/mt_div2.spice` | `in en out VDD VSS` |
| `mautap` | `cells/mautap.spice` | `in mute cal code3..code0 env ring_div VDD VSS` |
| `mt_cal` | `rtl/mt_cal.sv` | `clk rst_n ring_div` in, `code[3:0] cal mute done` out |

The reference current enters the DAC's diode node, so `mt_dac` and `mt_core`
take it on `vbn` and have no separate `iref` port.

## Running it

The project needs the `signoff` command, which is installed on the design
machines and is the project's sign-off. Its last line is the verdict, and
only SIGNOFF PASS is signed off. It also needs ngspice, Icarus Verilog,
Yosys and the SKY130 PDK under `$PDK_ROOT`, as the machine image provides
them. On a fresh machine, from the project root:

```
python3 -m pip install -r requirements.txt
make check
```

`make check` is the test command. It runs the pytest suite of the
measurement code, builds the logic, runs `signoff run` on every
configuration in `signoff/` and prints `signoff/pending`. CI runs
`bash .ci/run`, which installs the Python packages and then calls it.

| Target | What it does |
|---|---|
| `make logic` | builds `mt_cal` for the testbenches and for ngspice's d_cosim into `build/logic` |
| `make sim` | runs the `top` bench at the typical corner and prints its figures |
| `make test` | runs pytest on the measurement code |
| `make layout` | not built yet, fails |
| `make model` | not built yet, fails |

While designing, one bench runs at one corner with
`signoff sim signoff/mautap.toml BENCH --corner tt`.
