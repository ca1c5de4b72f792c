* mt_dcell: one unit delay, two inverters starved on both sides
.subckt mt_dcell in out vbn vbp VDD VSS

* first inverter
xsp1 sp1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ starve, same l as every bias device
xip1 mid in sp1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong against the starve current, short for low load
xin1 mid in sn1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for headroom at 1.62 V, -40 C
xsn1 sn1 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ starve, 1.8% current sigma

* second inverter
xsp2 sp2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ starve
xip2 out mid sp2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as first stage
xin2 out mid sn2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as first stage
xsn2 sn2 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ starve

* wire estimate
cmid mid VSS 1f
.ends mt_dcell
