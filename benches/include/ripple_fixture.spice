* delay line and its neighbours on a rippled supply, code set by the trim search

* supply with the logic's ripple
vdd vdd 0 sin({vdd+dv} {ripple/2} 20meg 0 0 0)

.include line_fixture.spice

* Starve gate held to the supply by 0.5 nF in the bias-held run. Its m is 0
* otherwise, which leaves no capacitance on vbp, and the operating point
* takes it open, so the held run starts settled.
xhold vbp vdd sky130_fd_pr__cap_mim_m3_1 w=500 l=500 m={hold_bias}

.option klu
.save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(vdd) v(vbp)

.include trim_search.spice

* every block on the rippled supply
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
let code = trim_code
print code

alterparam ripple=0.1
reset
tran 2p 215n 0 25p
wrdata ripple.txt v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(vdd) v(vbp)
.endc
