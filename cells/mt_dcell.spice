* mt_dcell: one unit delay, two inverters starved on the pmos side only
.subckt mt_dcell in out vbp VDD VSS

* first inverter
xsp1 sp1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ starve, the size and length of the dac's pmos diode
xip1 mid in sp1 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low vt for headroom at 1.57 V, -40 C; narrower loses ss, wider loses ff
xin1 mid in VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unstarved, switches near its own threshold

* second inverter
xsp2 sp2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as first stage
xip2 out mid sp2 VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as first stage
xin2 out mid VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as first stage

* mid carries what a tap carries besides the next cell: a summer input and a divider input
xmsn VSS mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmsp VDD mid VDD VDD sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmdn VSS mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmdp VDD mid VDD VDD sky130_fd_pr__pfet_01v8 w=1.32 l=0.15 ad=0.3828 as=0.3828 pd=3.22 ps=3.22
.ends mt_dcell
