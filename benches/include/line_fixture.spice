* delay line with its reference, pulse-width controller, summer and divider

* code pins from kit cells
vcode3 c3 0 {bit3*(vdd+dv)}
vcode2 c2 0 {bit2*(vdd+dv)}
vcode1 c1 0 {bit1*(vdd+dv)}
vcode0 c0 0 {bit0*(vdd+dv)}
vcal cm 0 pwl(0 0 5n 0 5.1n {ring*(vdd+dv)})
xb3 c3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1
xb2 c2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
xb1 c1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xb0 c0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1
xbc cm 0 0 vdd vdd cal sky130_fd_sc_hd__buf_1
xbm 0 0 0 vdd vdd mute sky130_fd_sc_hd__buf_1

* chip pulses through 50 ohm, off in the ring run
vpulse pgen 0 pulse(0 {(vdd+dv)*(1-ring)} 2n 100p 100p 1.9n 8.013n)
rpulse pgen pin 50
cpin pin 0 50f

* reference on its own supply, which drops the ripple when the reference is held
vreference vdd_reference 0 sin({vdd+dv} {ripple*(1-hold_reference)/2} 20meg 0 0 0)

* dut and its neighbours
xref vbn vdd_reference 0 mt_iref
xpwc pin mute vbp pw_n vdd 0 mt_pwc
xcore pw_n cal code3 code2 code1 code0 vbn vbp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vdd 0 mt_core
xsum tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 mute env vdd 0 mt_summer
xdiv tap7 cal ring_div vdd 0 mt_div2
cenv env 0 200f
cdiv ring_div 0 5f

* start: pulse low, mute low, ring open, the line at rest
* Each value is only a first guess for Newton's method, so the operating point is
* still that of the circuit. From zero it needed gmin stepping at nearly every
* code, and with the Sparse solver it fell back to the transient one at ss.
.nodeset v(xpwc.in_b)={vdd+dv} v(xpwc.in_d)=0 v(xpwc.e1)={vdd+dv} v(xpwc.e2)=0 v(xpwc.e3)={vdd+dv}
.nodeset v(xpwc.mute_n)={vdd+dv} v(xpwc.set_n)={vdd+dv} v(xpwc.q)=0 v(pw_n)={vdd+dv} v(xpwc.reset_n)={vdd+dv}
.nodeset v(xpwc.rep)=0 v(xpwc.w1)=0 v(xpwc.w2)=0 v(xpwc.w3)=0 v(xpwc.w4)=0 v(xpwc.w5)=0 v(xpwc.w6)=0 v(xpwc.w7)=0
.nodeset v(tap0)=0 v(tap1)=0 v(tap2)=0 v(tap3)=0 v(tap4)=0 v(tap5)=0 v(tap6)=0 v(tap7)=0 v(xcore.cal_n)={vdd+dv}
.nodeset v(xsum.unmute)={vdd+dv} v(xsum.tap0_b)={vdd+dv} v(xsum.tap1_b)={vdd+dv} v(xsum.tap2_b)={vdd+dv}
.nodeset v(xsum.tap3_b)={vdd+dv} v(xsum.tap4_b)={vdd+dv} v(xsum.tap5_b)={vdd+dv} v(xsum.tap6_b)={vdd+dv}
.nodeset v(xsum.tap7_b)={vdd+dv} v(xsum.busy_low)=0 v(xsum.busy_high)=0 v(xsum.idle)={vdd+dv}
.nodeset v(xsum.hold0)=0 v(xsum.hold1)={vdd+dv} v(xsum.hold)=0 v(xsum.rest)={vdd+dv} v(xsum.rest_b)=0
.nodeset v(xdiv.en_b)={vdd+dv} v(xdiv.clock_n)={vdd+dv} v(xdiv.clock)=0 v(xdiv.clock_b)={vdd+dv}
.nodeset v(xdiv.master)={vdd+dv} v(xdiv.master_b)=0 v(xdiv.slave)={vdd+dv} v(xdiv.q)=0 v(xdiv.q_b)={vdd+dv} v(ring_div)=0

* inner nodes of the disabled muxes, between two devices that are off
.nodeset v(xpwc.xrepoff.in)=0 v(xcore.xcalmux_in)=0

* bias, one diode drop from its rail
.nodeset v(vbn)=0.75 v(vbp)={vdd+dv-0.95}
