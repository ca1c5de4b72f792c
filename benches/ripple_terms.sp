* ripple_terms: the tap span under ripple split into reference, bias and stage terms
.include ../cells/mt_core.spice
.include ../cells/mt_pwc.spice
.include ../cells/mt_iref.spice
.include ../cells/mt_summer.spice
.include ../cells/mt_div2.spice

.param vdd=1.8 dv=0 bit3=1 bit2=0 bit1=0 bit0=0 ring=0 ripple=0 hold_reference=0 hold_bias=0

.include include/ripple_fixture.spice

.control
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
