* mt_dcell: one unit delay, two inverters starved on the pmos side only
.subckt mt_dcell in out vbp VDD VSS

* first inverter
xsp1 sp1 vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ starve, flavour and length of the dac's pmos diode; wide, so that its saturation voltage fits under the input at 1.57 V, 85 C, ss
xip1 mid in sp1 VDD sky130_fd_pr__pfet_01v8_lvt w=7.8 l=0.35 ad=2.262 as=2.262 pd=16.18 ps=16.18 $ low vt and wide, since its source voltage sets the starve device's headroom; a narrower one moves ss further from ff
xin1 mid in VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unstarved, overcomes the starve current just above its threshold

* second inverter
xsp2 sp2 vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as first stage
xip2 out mid sp2 VDD sky130_fd_pr__pfet_01v8_lvt w=7.8 l=0.35 ad=2.262 as=2.262 pd=16.18 ps=16.18 $ as first stage
xin2 out mid VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as first stage

* mid carries what a tap carries besides the next cell: a summer input and a divider input
xmsn VSS mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmsp VDD mid VDD VDD sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmdn VSS mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmdp VDD mid VDD VDD sky130_fd_pr__pfet_01v8 w=1.32 l=0.15 ad=0.3828 as=0.3828 pd=3.22 ps=3.22
.ends mt_dcell
