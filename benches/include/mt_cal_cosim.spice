.subckt mt_cal_cosim clk rst_n ring_div code3 code2 code1 code0 cal mute done VDD VSS

* The bridges sense and drive against node 0, so VSS must be the ground node.
* Every delay is set because the XSPICE default is 1 ns.

* inputs
ain [clk rst_n ring_div] [clk_d rst_n_d ring_div_d] mt_cal_in
.model mt_cal_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* logic
* ivlng takes the ports of mt_cal in declaration order, inputs first, and
* code[3:0] most significant bit first. $ROOT is the project root, and the
* file is built by rtl/build.sh.
alogic [clk_d rst_n_d ring_div_d]
+ [code3_d code2_d code1_d code0_d cal_d mute_d done_d] null mt_cal_logic
.model mt_cal_logic d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/logic/mt_cal.vvp"]

* outputs
aout [code3_d code2_d code1_d code0_d cal_d mute_d done_d]
+ [code3_a code2_a code1_a code0_a cal_a mute_a done_a] mt_cal_out
.model mt_cal_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

* pin buffers
xcode3 code3_a VSS VSS VDD VDD code3 sky130_fd_sc_hd__buf_2
xcode2 code2_a VSS VSS VDD VDD code2 sky130_fd_sc_hd__buf_2
xcode1 code1_a VSS VSS VDD VDD code1 sky130_fd_sc_hd__buf_2
xcode0 code0_a VSS VSS VDD VDD code0 sky130_fd_sc_hd__buf_2
xcal cal_a VSS VSS VDD VDD cal sky130_fd_sc_hd__buf_2
xmute mute_a VSS VSS VDD VDD mute sky130_fd_sc_hd__buf_2
xdone done_a VSS VSS VDD VDD done sky130_fd_sc_hd__buf_2

.ends mt_cal_cosim
