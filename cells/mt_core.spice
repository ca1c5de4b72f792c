* mt_core: delay line, calibration and dummy muxes, bias dac
.include mt_dcell.spice
.include mt_mux.spice
.include mt_dac.spice

.subckt mt_core pw_n cal code3 code2 code1 code0 vbn vbp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 VDD VSS

* mode select
xpc cal_n cal VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc cal_n cal VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tap0 drivers, one enabled at a time
xdmux pw_n cal_n tap0 vbp VDD VSS mt_mux
xcalmux tap7 cal tap0 vbp VDD VSS mt_mux

* line
xd1 tap0 tap1 vbp VDD VSS mt_dcell
xd2 tap1 tap2 vbp VDD VSS mt_dcell
xd3 tap2 tap3 vbp VDD VSS mt_dcell
xd4 tap3 tap4 vbp VDD VSS mt_dcell
xd5 tap4 tap5 vbp VDD VSS mt_dcell
xd6 tap5 tap6 vbp VDD VSS mt_dcell
xd7 tap6 tap7 vbp VDD VSS mt_dcell

* bias
xdac code3 code2 code1 code0 vbn vbp VDD VSS mt_dac

* divider input copies, so taps 0 to 6 carry what tap7 carries
xdn0 VSS tap0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdp0 VDD tap0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.32 l=0.15 ad=0.3828 as=0.3828 pd=3.22 ps=3.22
xdn1 VSS tap1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdp1 VDD tap1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.32 l=0.15 ad=0.3828 as=0.3828 pd=3.22 ps=3.22
xdn2 VSS tap2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdp2 VDD tap2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.32 l=0.15 ad=0.3828 as=0.3828 pd=3.22 ps=3.22
xdn3 VSS tap3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdp3 VDD tap3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.32 l=0.15 ad=0.3828 as=0.3828 pd=3.22 ps=3.22
xdn4 VSS tap4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdp4 VDD tap4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.32 l=0.15 ad=0.3828 as=0.3828 pd=3.22 ps=3.22
xdn5 VSS tap5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdp5 VDD tap5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.32 l=0.15 ad=0.3828 as=0.3828 pd=3.22 ps=3.22
xdn6 VSS tap6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdp6 VDD tap6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.32 l=0.15 ad=0.3828 as=0.3828 pd=3.22 ps=3.22

.ends mt_core
