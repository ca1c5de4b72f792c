* mautap: analog top
.include mt_iref.spice
.include mt_core.spice
.include mt_pwc.spice
.include mt_summer.spice
.include mt_div2.spice

.subckt mautap in mute cal code3 code2 code1 code0 env ring_div VDD VSS
xref vbn VDD VSS mt_iref
xpwc in mute vbp pw_n VDD VSS mt_pwc
xcore pw_n cal code3 code2 code1 code0 vbn vbp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 VDD VSS mt_core
xsum tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 mute env VDD VSS mt_summer
xdiv tap7 cal ring_div VDD VSS mt_div2

* wire estimates, bias runs to the pulse-width controller
cvbn vbn VSS 10f
cvbp vbp VSS 10f
.ends mautap
