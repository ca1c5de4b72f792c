* ripple: tap span at the trimmed code under 100 mV pp, 20 MHz on the supply
.include ../cells/mt_core.spice
.include ../cells/mt_pwc.spice
.include ../cells/mt_iref.spice
.include ../cells/mt_summer.spice
.include ../cells/mt_div2.spice

* the search runs without ripple, then ripple is 100 mV pp
.param vdd=1.8 dv=0 bit3=1 bit2=0 bit1=0 bit0=0 ring=0 ripple=0 hold_reference=0 hold_bias=0

* supply with the logic's ripple
vdd vdd 0 sin({vdd+dv} {ripple/2} 20meg 0 0 0)

.include include/line_fixture.spice

* Starve gate held to the supply by 0.5 nF in the bias-held run. Its m is 0
* otherwise, which leaves no capacitance on vbp, and the operating point
* takes it open, so the held run starts settled.
xhold vbp vdd sky130_fd_pr__cap_mim_m3_1 w=500 l=500 m={hold_bias}

.option klu
.save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(vdd) v(vbp)

.include include/trim_search.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
let code = trim_code
print code

* every block on the rippled supply
alterparam ripple=0.1
reset
tran 2p 215n 0 25p
wrdata ripple.txt v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(vdd) v(vbp)

* reference on a clean supply
alterparam hold_reference=1
reset
tran 2p 215n 0 25p
wrdata ripple_reference_held.txt v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(vdd) v(vbp)

* and the starve gate held to the supply
alterparam hold_bias=1
reset
tran 2p 215n 0 25p
wrdata ripple_bias_held.txt v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(vdd) v(vbp)
.endc
.end
