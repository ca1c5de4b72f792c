* mt_iref: reference current that rises with the supply, filtered against supply ripple
.subckt mt_iref iref VDD VSS

* resistor branch
xr1 VDD n1 VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ about 26 uA at tt
xn1 n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 150 mV of overdrive at ss

* gate filter to vss
xrn n1 ng VSS sky130_fd_pr__res_high_po w=0.35 l=21.5
xcn ng VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* degenerated copy
* n2 runs near weak inversion on purpose: with both devices in strong inversion the
* supply exponent of the copy stays above 1.
xn2 pc ng s2 VSS sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.6 ps=128.6
xr2 s2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=16 $ exponent 0.81 to 0.88

* pmos diode and cascode bias
xp1 p1 p1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low-vt for headroom at 1.57 V, -40 C
xrc p1 pc VSS sky130_fd_pr__res_high_po w=0.35 l=54 $ drop that keeps p2 saturated
xcc pc VDD sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ large against the drain of n2, so pc follows vdd

* gate filter to vdd
* every filter capacitor of the output gate goes to VDD, so its gate-source voltage
* holds still at 20 MHz.
xrf p1 g VSS sky130_fd_pr__res_high_po w=0.35 l=21.5
xcf g VDD sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* output
xp2a d2 g VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp2b d2 g VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp2c d2 g VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp2d d2 g VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp3 iref pc d2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ narrow, its drain couples vdd into iref
.ends mt_iref
