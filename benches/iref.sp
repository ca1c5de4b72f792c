* iref: reference current into the dac's diode input, and its supply gain at 1 kHz and 20 MHz
.include ../cells/mt_core.spice
.include ../cells/mt_iref.spice

.param vdd=1.8

* reference on its own supply, which carries the ac stimulus
vdd vdd 0 {vdd}
vreference vdd_reference 0 dc {vdd} ac 1

* code 8 and the line at rest, from kit cells
xb3 vdd 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1
xb2 0 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
xb1 0 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xb0 0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1
xbc 0 0 0 vdd vdd cal sky130_fd_sc_hd__buf_1
xbp vdd 0 0 vdd vdd pw_n sky130_fd_sc_hd__buf_1

* reference, read by vsense, into the core
xref iref vdd_reference 0 mt_iref
vsense iref vbn 0
xcore pw_n cal code3 code2 code1 code0 vbn vbp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vdd 0 mt_core

.option klu

.control
option numdgt=10
op
let iref_ua = i(vsense) * 1e6
print iref_ua
let scale = v(vdd_reference) / i(vsense)
set dc_scale = "$&scale"

* d ln iref / d ln vdd, for 1 V of stimulus
ac lin 1 1k 1k
let gain_static = mag(i(vsense)) * $dc_scale
print gain_static

ac lin 1 20meg 20meg
let gain_20mhz = mag(i(vsense)) * $dc_scale
let phase_20mhz_deg = ph(i(vsense)) * 180 / pi
print gain_20mhz phase_20mhz_deg
.endc
.end
