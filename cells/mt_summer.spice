.subckt mt_summer_unit tap tap_b unmute env VDD VSS

* tap receiver
Xinn stack tap VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ tap load about 2 fF with the pmos
Xmun tap_b unmute stack VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ same as the tap nmos
Xinp tap_b tap VDD VDD sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ tap load about 2 fF with the nmos
Xmup tap_b unmute VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum

* delay to the plate
Xdl0n delay0 tap_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, lags the switch
Xdl0p delay0 tap_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, lags the switch
Xdl1n delay1 delay0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, lags the switch
Xdl1p delay1 delay0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, lags the switch
Xdl2n delay2 delay1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, lags the switch
Xdl2p delay2 delay1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, lags the switch

* plate driver
Xpdn predrive delay2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ fanout of three into the driver
Xpdp predrive delay2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout of three into the driver
Xdrn plate predrive VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 45 ps edge into the unit cap
Xdrp plate predrive VDD VDD sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ 45 ps edge into the unit cap
Xcu env plate sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71 $ 16 fF unit, 0.7 V full scale into 200 fF
.ends mt_summer_unit

.subckt mt_summer tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 mute env VDD VSS

* mute
Xmuten unmute mute VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
Xmutep unmute mute VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum

* units
xunit0 tap0 tap0_b unmute env VDD VSS mt_summer_unit
xunit1 tap1 tap1_b unmute env VDD VSS mt_summer_unit
xunit2 tap2 tap2_b unmute env VDD VSS mt_summer_unit
xunit3 tap3 tap3_b unmute env VDD VSS mt_summer_unit
xunit4 tap4 tap4_b unmute env VDD VSS mt_summer_unit
xunit5 tap5 tap5_b unmute env VDD VSS mt_summer_unit
xunit6 tap6 tap6_b unmute env VDD VSS mt_summer_unit
xunit7 tap7 tap7_b unmute env VDD VSS mt_summer_unit

* any tap high
* the unit path is two inverters longer than this path, to open the switch before a plate moves.
Xblow0n busy_low tap0_b busy_low1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closing path, not timed
Xblow1n busy_low1 tap1_b busy_low2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closing path, not timed
Xblow2n busy_low2 tap2_b busy_low3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closing path, not timed
Xblow3n busy_low3 tap3_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closing path, not timed
Xblow0p busy_low tap0_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opening path, one device switches
Xblow1p busy_low tap1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opening path, one device switches
Xblow2p busy_low tap2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opening path, one device switches
Xblow3p busy_low tap3_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opening path, one device switches
Xbhigh0n busy_high tap4_b busy_high1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closing path, not timed
Xbhigh1n busy_high1 tap5_b busy_high2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closing path, not timed
Xbhigh2n busy_high2 tap6_b busy_high3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closing path, not timed
Xbhigh3n busy_high3 tap7_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closing path, not timed
Xbhigh4p busy_high tap4_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opening path, one device switches
Xbhigh5p busy_high tap5_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opening path, one device switches
Xbhigh6p busy_high tap6_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opening path, one device switches
Xbhigh7p busy_high tap7_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opening path, one device switches

* late release
Xidle_n0 idle busy_low VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xidle_n1 idle busy_high VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xidle_p0 idle_stack busy_low VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xidle_p1 idle busy_high idle_stack VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xhd0n hold0 idle VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delays the switch closing
Xhd0p hold0 idle VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delays the switch closing
Xhd1n hold1 hold0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delays the switch closing
Xhd1p hold1 hold0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delays the switch closing
Xhd2n hold hold1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delays the switch closing
Xhd2p hold hold1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delays the switch closing

* switch gates
Xrest_n0 rest busy_low VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the switch, fast
Xrest_n1 rest busy_high VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the switch, fast
Xrest_n2 rest hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the switch, fast
Xrest_p0 rest_stack0 hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ closing path, not timed
Xrest_p1 rest_stack1 busy_low rest_stack0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ closing path, not timed
Xrest_p2 rest busy_high rest_stack1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ closing path, not timed
Xrestbn rest_b rest VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xrestbp rest_b rest VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* rest switch
* env has no resistor of its own. the divider reaches env only through this switch, which
* opens before the first unit moves and closes after the last one falls. no charge leaves env
* during a pulse, and the rest level does not depend on the pulse rate.
Xswn env rest mid VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, so it conducts at mid-rail at ss
Xswp env rest_b mid VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, same width as the nmos, shortest lvt pfet

* mid-rail reference
Xre0 VDD mid VSS sky130_fd_pr__res_high_po_0p35 l=1505 $ 1.5 Mohm each, env time constant over 200 ns
Xre1 mid VSS VSS sky130_fd_pr__res_high_po_0p35 l=1505 $ 1.5 Mohm each, env time constant over 200 ns
Xcm0 mid VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF each, holds mid against switch charge
Xcm1 mid VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF each, holds mid against switch charge

* wire estimate, env runs to the pin
cenv env VSS 3f

.ends mt_summer
