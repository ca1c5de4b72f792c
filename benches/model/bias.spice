* trimmed bias for separate cells: the reference and the dac inside the extracted core, the line at rest

* code pins and controls from kit cells
vcode3 c3 0 {bit3*vdd}
vcode2 c2 0 {bit2*vdd}
vcode1 c1 0 {bit1*vdd}
vcode0 c0 0 {bit0*vdd}
xb3 c3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1
xb2 c2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
xb1 c1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xb0 c0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1
xbc 0 0 0 vdd vdd cal sky130_fd_sc_hd__buf_1
xbm 0 0 0 vdd vdd mute sky130_fd_sc_hd__buf_1
xbp vdd 0 0 vdd vdd pw_n sky130_fd_sc_hd__buf_1

xref vbn vdd 0 mt_iref
xcore pw_n cal code3 code2 code1 code0 vbn vbp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vdd 0 mt_core
xdiv tap7 cal ring_div vdd 0 mt_div2
cdiv ring_div 0 5f

* start: the line at rest, ring open
* Each value is only a first guess for Newton's method, so the operating point is
* still that of the circuit.
.nodeset v(tap0)=0 v(tap1)=0 v(tap2)=0 v(tap3)=0 v(tap4)=0 v(tap5)=0 v(tap6)=0 v(tap7)=0 v(xcore.cal_n)={vdd}
.nodeset v(xdiv.en_b)={vdd} v(xdiv.clock_n)={vdd} v(xdiv.clock)=0 v(xdiv.clock_b)={vdd}
.nodeset v(xdiv.master)={vdd} v(xdiv.master_b)=0 v(xdiv.slave)={vdd} v(xdiv.q)=0 v(xdiv.q_b)={vdd} v(ring_div)=0

* inner node of the disabled calibration mux, between two devices that are off
.nodeset v(xcore.xcalmux_in)=0

* bias, one diode drop from its rail
.nodeset v(vbn)=0.75 v(vbp)={vdd-0.95}
