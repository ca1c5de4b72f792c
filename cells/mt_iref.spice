* mt_iref: reference current that rises with the supply, filtered against supply ripple
.subckt mt_iref iref VDD VSS

* resistor branch
xr1 VDD n1 VSS sky130_fd_pr__res_high_po w=1 l=140 $ about 20 uA at tt, wide for matching
xn1a n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 120 mV of overdrive at ss, 1.57 V
xn1b n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* gate filter to vss
* the mos capacitor is low-vt so that it is inverted at the diode voltage at ss, -40 C.
xrn n1 ng VSS sky130_fd_pr__res_high_po w=0.35 l=20
xcn VSS ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* degenerated copy
* n2 is low-vt, so the threshold step between the two flavours sets most of the drop across r2
* and both devices stay in strong inversion with a supply exponent below 1.
xn2a p1 ng s2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long and split in four for matching
xn2b p1 ng s2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2c p1 ng s2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2d p1 ng s2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2 s2 VSS VSS sky130_fd_pr__res_high_po w=1 l=24 $ sets 10 uA and an exponent of 0.8

* pmos diode
xp1 p1 p1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=22 l=4 ad=6.38 as=6.38 pd=44.58 ps=44.58 $ large area for matching; the output is 4.4 times this

* cascode bias
xn4 pc ng VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=4 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ about 2 uA
xp4 pc pc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, so its drop exceeds that of p3 by the drain swing of p2
xcc VDD pc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ holds pc to vdd at 20 MHz

* gate filter to vdd
xrf p1 g VSS sky130_fd_pr__res_high_po w=0.35 l=10
xcf VDD g VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output
xp2a d2 g VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xp2b d2 g VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xp2c d2 g VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xp2d d2 g VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
* p3 sits in its own n-well tied to its source. without the body effect it needs less
* drop, which keeps p2 and p3 saturated with iref at 1.0 V.
xp3 iref pc d2 d2 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ short for headroom, narrow to keep its drain capacitance small
.ends mt_iref
