* mt_iref: reference current that rises with the supply, exponent set by degeneration
.subckt mt_iref iref VDD VSS

* resistor branch
xr1 VDD n1 VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ about 26 uA at tt
xn1 n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ area for 1% matching

* degenerated copy
xn2 p1 n1 s2 VSS sky130_fd_pr__nfet_01v8 w=128 l=2 ad=37.12 as=37.12 pd=256.6 ps=256.6 $ eight times n1, so r2 holds most of vgs1
xr2 s2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=5.6 $ supply exponent near 0.8 at every corner

* pmos output
xp1 p1 p1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ short enough for headroom at 1.62 V, -40 C
xp2 iref p1 VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ gain of six to the dac
.ends mt_iref
