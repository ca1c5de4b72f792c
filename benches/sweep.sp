* sweep: unit delay at every code, for the datasheet's curve
.include ../cells/mt_core.spice
.include ../cells/mt_pwc.spice
.include ../cells/mt_iref.spice
.include ../cells/mt_summer.spice
.include ../cells/mt_div2.spice

.param vdd=1.8 dv=0 bit3=0 bit2=0 bit1=0 bit0=0 ring=0 ripple=0 hold_reference=0

vdd vdd 0 {vdd}

.include include/line_fixture.spice

.save v(tap0) v(tap7) v(vdd)
.option klu
.tran 2p 18n 0 25p

* open span over seven on the second pulse, as in the trim search
.control
let code = 0
repeat 16
  let b3 = floor(code / 8)
  let b2 = floor(code / 4) - 2 * floor(code / 8)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b0 = code - 2 * floor(code / 2)
  alterparam bit3=$&b3
  alterparam bit2=$&b2
  alterparam bit1=$&b1
  alterparam bit0=$&b0
  reset
  run
  let level = mean(v(vdd)) / 2
  let span_rise = -1
  let span_fall = -1
  meas tran span_rise trig v(tap0) val=$&level rise=2 targ v(tap7) val=$&level rise=2
  meas tran span_fall trig v(tap0) val=$&level fall=2 targ v(tap7) val=$&level fall=2
  if span_rise <= 0 | span_fall <= 0
    echo Error: sweep lost a tap span at code $&code
    quit 1
  end
  let unit_rise = span_rise / 7 * 1e12
  let unit_fall = span_fall / 7 * 1e12
  echo sweep code $&code rise $&unit_rise fall $&unit_fall ps
  let code = code + 1
end
.endc
.end
