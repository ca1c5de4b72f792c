* mt_mux: pmos-starved tri-state inverter with the devices of mt_dcell
.subckt mt_mux a en out vbp VDD VSS

* enable inverter
xpe en_n en VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static
xne en_n en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* starved stack, switches next to the output so a disabled mux hides its inner nodes
xsp sp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same starve as mt_dcell
xip ip a sp VDD sky130_fd_pr__pfet_01v8_lvt w=7.8 l=0.35 ad=2.262 as=2.262 pd=16.18 ps=16.18 $ same input as mt_dcell
xswp out en_n ip VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ low vt and wide, so the starve device keeps its headroom at ss
xswn out en in VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as the pull-down
xin in a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same input as mt_dcell
.ends mt_mux
