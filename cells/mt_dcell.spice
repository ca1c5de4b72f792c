* mt_dcell: one unit delay, two inverters starved on the pmos side only
.subckt mt_dcell in out vbp VDD VSS

* first inverter
xsp1 sp1 vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ starve, flavour and length of the dac's pmos diode; low vt leaves the dac's leg room for a cascode
xip1 mid in sp1 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ low vt for headroom at 1.57 V, -40 C; a narrower one moves ss further from ff
xin1 mid in VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unstarved, overcomes the starve current just above its threshold

* second inverter
xsp2 sp2 vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as first stage
xip2 out mid sp2 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as first stage
xin2 out mid VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as first stage

* mid carries what a tap carries besides the next cell: a summer input and a divider input
xmsn VSS mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmsp VDD mid VDD VDD sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmdn VSS mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmdp VDD mid VDD VDD sky130_fd_pr__pfet_01v8 w=1.32 l=0.15 ad=0.3828 as=0.3828 pd=3.22 ps=3.22
.ends mt_dcell
