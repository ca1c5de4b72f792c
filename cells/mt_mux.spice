* mt_mux: starved tri-state inverter built from the devices of mt_dcell
.subckt mt_mux a en out vbn vbp VDD VSS

* enable inverter
xpe en_n en VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, speed unimportant
xne en_n en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* starved stack, switches next to the output so a disabled mux hides its inner nodes
xsp sp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same starve as mt_dcell
xip ip a sp VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same input as mt_dcell
xswp out en_n ip VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small drain on tap0, still a small drop
xswn out en in VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small drain on tap0
xin in a sn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same input as mt_dcell
xsn sn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ same starve as mt_dcell
.ends mt_mux
