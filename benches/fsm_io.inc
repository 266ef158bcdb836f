* ----------------------------------------------------------------------------
* fsm_io.inc  trim search co-simulated through d_cosim
* ----------------------------------------------------------------------------
* The search runs in Icarus (build/sar_fsm.vvp from make rtl). Each bench
* gives .param vdd. ngspice folds the case of sim_args, so the project's
* path must be lower case.

.subckt sar_fsm_io CLK_IN RSTN_IN CMP OVR_IN OW5 OW4 OW3 OW2 OW1 OW0
+ CODE4 CODE3 CODE2 CODE1 CODE0 SWAP DONE RAIL VDD VSS

* input buffers
xbclk  CLK_IN  VSS VSS VDD VDD clk_b  sky130_fd_sc_hd__buf_2
xbrstn RSTN_IN VSS VSS VDD VDD rstn_b sky130_fd_sc_hd__buf_2
xbovr  OVR_IN  VSS VSS VDD VDD ovr_b  sky130_fd_sc_hd__buf_2
xbow5  OW5     VSS VSS VDD VDD ow5_b  sky130_fd_sc_hd__buf_2
xbow4  OW4     VSS VSS VDD VDD ow4_b  sky130_fd_sc_hd__buf_2
xbow3  OW3     VSS VSS VDD VDD ow3_b  sky130_fd_sc_hd__buf_2
xbow2  OW2     VSS VSS VDD VDD ow2_b  sky130_fd_sc_hd__buf_2
xbow1  OW1     VSS VSS VDD VDD ow1_b  sky130_fd_sc_hd__buf_2
xbow0  OW0     VSS VSS VDD VDD ow0_b  sky130_fd_sc_hd__buf_2

* into the digital domain
* CMP is already a kit buffer's output, so it is sensed directly.
ain [%vd(clk_b VSS) %vd(rstn_b VSS) %vd(CMP VSS) %vd(ovr_b VSS)
+    %vd(ow5_b VSS) %vd(ow4_b VSS) %vd(ow3_b VSS) %vd(ow2_b VSS)
+    %vd(ow1_b VSS) %vd(ow0_b VSS)]
+   [clk_d rstn_d cmp_d ovr_d ow5_d ow4_d ow3_d ow2_d ow1_d ow0_d] fsm_sense
.model fsm_sense adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=0.1n fall_delay=0.1n

* search
* d_cosim puts its first node on the vector's MSB: in[9:0] and out[7:0]
* of sar_fsm_cosim run in the order listed.
afsm [clk_d rstn_d cmp_d ovr_d ow5_d ow4_d ow3_d ow2_d ow1_d ow0_d]
+    [code4_d code3_d code2_d code1_d code0_d swap_d done_d rail_d] fsm_logic
.model fsm_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_fsm.vvp"]
+ delay=0.3n

* back to analog
aout [code4_d code3_d code2_d code1_d code0_d swap_d done_d rail_d]
+    [code4_a code3_a code2_a code1_a code0_a swap_a done_a rail_a] fsm_drive
.model fsm_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=0.1n t_fall=0.1n

* output buffers
xbc4   code4_a VSS VSS VDD VDD CODE4  sky130_fd_sc_hd__buf_2
xbc3   code3_a VSS VSS VDD VDD CODE3  sky130_fd_sc_hd__buf_2
xbc2   code2_a VSS VSS VDD VDD CODE2  sky130_fd_sc_hd__buf_2
xbc1   code1_a VSS VSS VDD VDD CODE1  sky130_fd_sc_hd__buf_2
xbc0   code0_a VSS VSS VDD VDD CODE0  sky130_fd_sc_hd__buf_2
xbswap swap_a  VSS VSS VDD VDD SWAP   sky130_fd_sc_hd__buf_2
xbdone done_a  VSS VSS VDD VDD DONE   sky130_fd_sc_hd__buf_2
xbrail rail_a  VSS VSS VDD VDD RAIL   sky130_fd_sc_hd__buf_2

.ends sar_fsm_io
