* dline: delay line at codes 0, 8 and 15, its trimmed code, its ring, and its static supply slope
.include ../cells/mt_core.spice
.include ../cells/mt_pwc.spice
.include ../cells/mt_iref.spice
.include ../cells/mt_summer.spice
.include ../cells/mt_div2.spice

.param vdd=1.8 dv=0 bit3=1 bit2=0 bit1=0 bit0=0 ring=0 ripple=0 hold_reference=0

* supply, moved 50 mV either side for the static slope
vdd vdd 0 {vdd+dv}

.include include/line_fixture.spice

.save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(vdd)
.option klu
.tran 2p 20n 0 25p

.include include/trim_search.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* codes left beyond the trimmed one
let spare_codes = trim_code
if 15 - trim_code < spare_codes
  let spare_codes = 15 - trim_code
end
print trim_code spare_codes

alterparam bit3=1
alterparam bit2=0
alterparam bit1=0
alterparam bit0=0
reset
run
wrdata dline_code8.txt v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(vdd)
alterparam bit3=0
reset
run
wrdata dline_code0.txt v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(vdd)
alterparam bit3=1
alterparam bit2=1
alterparam bit1=1
alterparam bit0=1
reset
run
wrdata dline_code15.txt v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(vdd)
alterparam bit2=0
alterparam bit1=0
alterparam bit0=0
alterparam dv=0.05
reset
run
wrdata dline_code8_high.txt v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(vdd)
alterparam dv=-0.05
reset
run
wrdata dline_code8_low.txt v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(vdd)
alterparam dv=0
alterparam ring=1
reset
tran 2p 60n 0 25p
wrdata dline_ring8.txt v(tap0) v(tap7) v(vdd)
.endc
.end
