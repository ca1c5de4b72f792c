* top: the whole IP from reset, with the calibration logic in d_cosim
.include ../cells/mautap.spice
.include include/mt_cal_cosim.spice

.param vdd=1.8

* supply with the logic's ripple
vdd vdd 0 sin({vdd} 50m 20meg 0 0 0)

* 62.4 MHz reference and reset, through 50 ohm
vref refgen 0 pulse(0 {vdd} 0 100p 100p 7.913n 16.026n)
rref refgen clk 50
cclk clk 0 5f
* Released at 50 ns, the search read a count at ff that hid a code on the
* target's boundary (design notes, "Count at the boundary at ff").
vreset resetgen 0 pwl(0 0 66n 0 66.1n {vdd})
rreset resetgen rst_n 50
creset rst_n 0 5f

* chip pulses at 124.8 MHz, 2 ns wide at half swing
vpulse pulsegen 0 pulse(0 {vdd} 3n 100p 100p 1.9n 8.013n)
rpulse pulsegen pin 50
cpin pin 0 50f

* dut, its load and its logic
xdut pin mute cal code3 code2 code1 code0 env ring_div vdd 0 mautap
cenv env 0 200f
xcal clk rst_n ring_div code3 code2 code1 code0 cal mute done vdd 0 mt_cal_cosim

* start: reset asserted, pulse low, ring open, the line at rest
* Each value is only a first guess for Newton's method, so the operating point is
* still that of the circuit. The bridges hold the logic's outputs low in it, so
* the code is 0 and mute is low until the logic's first event.
.nodeset v(xdut.xpwc.in_b)={vdd} v(xdut.xpwc.in_d)=0 v(xdut.xpwc.e1)={vdd} v(xdut.xpwc.e2)=0 v(xdut.xpwc.e3)={vdd}
.nodeset v(xdut.xpwc.mute_n)={vdd} v(xdut.xpwc.set_n)={vdd} v(xdut.xpwc.q)=0 v(xdut.pw_n)={vdd} v(xdut.xpwc.reset_n)={vdd}
.nodeset v(xdut.xpwc.rep)=0 v(xdut.xpwc.w1)=0 v(xdut.xpwc.w2)=0 v(xdut.xpwc.w3)=0 v(xdut.xpwc.w4)=0 v(xdut.xpwc.w5)=0
.nodeset v(xdut.xpwc.w6)=0 v(xdut.xpwc.w7)=0 v(xdut.xcore.cal_n)={vdd}
.nodeset v(xdut.tap0)=0 v(xdut.tap1)=0 v(xdut.tap2)=0 v(xdut.tap3)=0 v(xdut.tap4)=0 v(xdut.tap5)=0 v(xdut.tap6)=0 v(xdut.tap7)=0
.nodeset v(xdut.xsum.unmute)={vdd} v(xdut.xsum.tap0_b)={vdd} v(xdut.xsum.tap1_b)={vdd} v(xdut.xsum.tap2_b)={vdd}
.nodeset v(xdut.xsum.tap3_b)={vdd} v(xdut.xsum.tap4_b)={vdd} v(xdut.xsum.tap5_b)={vdd} v(xdut.xsum.tap6_b)={vdd}
.nodeset v(xdut.xsum.tap7_b)={vdd} v(xdut.xsum.busy_low)=0 v(xdut.xsum.busy_high)=0 v(xdut.xsum.idle)={vdd}
.nodeset v(xdut.xsum.hold0)=0 v(xdut.xsum.hold1)={vdd} v(xdut.xsum.hold)=0 v(xdut.xsum.rest)={vdd} v(xdut.xsum.rest_b)=0
.nodeset v(xdut.xdiv.en_b)={vdd} v(xdut.xdiv.clock_n)={vdd} v(xdut.xdiv.clock)=0 v(xdut.xdiv.clock_b)={vdd}
.nodeset v(xdut.xdiv.master)={vdd} v(xdut.xdiv.master_b)=0 v(xdut.xdiv.slave)={vdd} v(xdut.xdiv.q)=0
.nodeset v(xdut.xdiv.q_b)={vdd} v(ring_div)=0

* inner nodes of the disabled muxes, between two devices that are off
.nodeset v(xdut.xpwc.xrepoff.in)=0 v(xdut.xcore.xcalmux_in)=0

* bias, one diode drop from its rail
.nodeset v(xdut.vbn)=0.75 v(xdut.vbp)={vdd-0.95}

.save v(rst_n) v(code3) v(code2) v(code1) v(code0) v(cal) v(mute) v(done) v(env) v(vdd) i(vdd)
+ v(xdut.tap0) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7)
* simulator setting, checked against a tight one by make top-reference
.option klu reltol=1e-3 bypass=0
.tran 5p 2.6u 0 25p

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* The cosim bridges make ngspice lower trtol to 1 for the whole circuit, and it
* stays there. Putting back 7 with xtrtol saved a fifth of the run but moved the
* worst unit delay by 1.9 ps and the chip pulse by 6 ps against the reference.
run
wrdata top_logic.txt v(rst_n) v(vdd) v(code3) v(code2) v(code1) v(code0) v(cal) v(mute) v(done)
wrdata top_shape.txt v(xdut.tap0) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(env) v(vdd) i(vdd)
.endc
.end
