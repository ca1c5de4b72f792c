* ripple: tap span at a fixed code under 100 mV pp, 20 MHz on the supply
.include ../cells/mt_core.spice
.include ../cells/mt_pwc.spice
.include ../cells/mt_iref.spice
.include ../cells/mt_summer.spice
.include ../cells/mt_div2.spice

* code 8 is held: it is the middle of the range, where the line trims at tt
.param vdd=1.8 dv=0 bit3=1 bit2=0 bit1=0 bit0=0 ring=0

* supply with the logic's ripple
vdd vdd 0 sin({vdd} 50m 20meg 0 0 0)

.include include/line_fixture.spice

.save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(vdd)
.tran 2p 215n 0 25p

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata ripple.txt v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(vdd)
.endc
.end
