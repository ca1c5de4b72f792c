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
