* model, cells: a chain of separate delay cells at the trimmed bias, and one summer unit on it

* the cells are mt_dcell_drawn, which run.py cuts out of the extracted core
* (cell 4, its devices and wiring). The schematic mt_dcell draws each starve
* device as one 12 um finger and runs about 3 % faster than the drawn pair of
* 6 um fingers, which the model's span must match.

.option klu

vdd vdd 0 {vdd}

* chain input through 50 ohm, a kit buffer and one unmeasured cell
vchain pgen 0 pulse(0 {vdd} 3n 100p 100p 1.9n 100n)
rchain pgen pin 50
cpin pin 0 50f
xbin pin 0 0 vdd vdd chain_in sky130_fd_sc_hd__buf_1
xdrive chain_in n0 vbp vdd 0 mt_dcell_drawn

* unit 0 of the summer on node 20 in place of that node's copy, the other units at rest
xsum n20 0 0 0 0 0 0 0 mute env vdd 0 mt_summer
cenv env 0 200f

* ends of the line: a copy of dmux drives e0 from an active-low pulse, a copy of
* calmux, disabled, joins e3 to e0, and e3 drives the divider as tap7 does
vends pends 0 pulse(0 {vdd} 3n 100p 100p 1.9n 100n)
rends pends ends_in 50
cends ends_in 0 50f
xiends ends_in 0 0 vdd vdd ends_n sky130_fd_sc_hd__inv_1
xbopen vdd 0 0 vdd vdd open sky130_fd_sc_hd__buf_1
xdmux ends_n open e0 vbp vdd 0 mt_mux
xcalmux e3 cal e0 vbp vdd 0 mt_mux
xdivend e3 cal ends_div vdd 0 mt_div2
cends_div ends_div 0 5f

* start: inputs low, the summer at rest, the ends' calibration mux and divider disabled
* first guesses for Newton's method, as in bias.spice
.nodeset v(chain_in)=0 v(ends_n)={vdd} v(open)={vdd} v(e0)=0 v(e1)=0 v(e2)=0 v(e3)=0 v(xcalmux.in)=0
.nodeset v(xsum.unmute)={vdd} v(xsum.tap0_b)={vdd} v(xsum.tap1_b)={vdd} v(xsum.tap2_b)={vdd}
.nodeset v(xsum.tap3_b)={vdd} v(xsum.tap4_b)={vdd} v(xsum.tap5_b)={vdd} v(xsum.tap6_b)={vdd}
.nodeset v(xsum.tap7_b)={vdd} v(xsum.busy_low)=0 v(xsum.busy_high)=0 v(xsum.idle)={vdd}
.nodeset v(xsum.hold0)=0 v(xsum.hold1)={vdd} v(xsum.hold)=0 v(xsum.rest)={vdd} v(xsum.rest_b)=0
.nodeset v(xdivend.en_b)={vdd} v(xdivend.clock_n)={vdd} v(xdivend.clock)=0 v(xdivend.clock_b)={vdd}
.nodeset v(xdivend.master)={vdd} v(xdivend.master_b)=0 v(xdivend.slave)={vdd} v(xdivend.q)=0
.nodeset v(xdivend.q_b)={vdd} v(ends_div)=0
