* model, line: trim search, taps at the trimmed code, and the span under 20 MHz ripple
.param dv=0 bit3=1 bit2=0 bit1=0 bit0=0 ring=0 ripple=0 hold_reference=0

* supply, rippled in the last run
vdd vdd 0 sin({vdd+dv} {ripple/2} 20meg 0 0 0)

.include ../include/line_fixture.spice

.option klu
.save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(vdd)

* the taps at the trimmed code are read from the search's own trial at that code
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
set search_waves = ( v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(vdd) )
.endc

.include ../include/trim_search.spice

.control
print trim_code

* one ripple period after 5 ns, with a pulse every 8 ns
alterparam ripple=0.1
reset
tran 2p 62n 0 25p
wrdata model_ripple.txt v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(vdd)
.endc
