* mismatch: tap delays at code 8, one draw a run
.include ../cells/mt_core.spice
.include ../cells/mt_pwc.spice
.include ../cells/mt_iref.spice
.include ../cells/mt_summer.spice
.include ../cells/mt_div2.spice

.param vdd=1.8 dv=0 bit3=1 bit2=0 bit1=0 bit0=0 ring=0 ripple=0 hold_reference=0

vdd vdd 0 {vdd}

.include include/line_fixture.spice

.save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(vdd)
.option klu
* the second pulse is measured, and it leaves tap7 by 15 ns
.tran 2p 17n 0 25p

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata mismatch.txt v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(vdd)
.endc
.end
