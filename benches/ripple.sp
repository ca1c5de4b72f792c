* ripple: tap span at the trimmed code under 100 mV pp, 20 MHz on the supply
.include ../cells/mt_core.spice
.include ../cells/mt_pwc.spice
.include ../cells/mt_iref.spice
.include ../cells/mt_summer.spice
.include ../cells/mt_div2.spice

* the search runs without ripple, then ripple is 100 mV pp
.param vdd=1.8 dv=0 bit3=1 bit2=0 bit1=0 bit0=0 ring=0 ripple=0 hold_reference=0 hold_bias=0

.include include/ripple_fixture.spice
.end
