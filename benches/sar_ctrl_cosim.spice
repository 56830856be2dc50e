* SAR control co-simulation socket

* The vddd pin is not used inside. Bridge levels and thresholds follow the
* global parameter vddd, so it must match the supply on that pin. Do not give
* this subcircuit a vddd parameter of its own, because it would hide the
* global one.
.subckt sar_ctrl_cosim vddd clk rst_n cmp preset track eval
+ dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid

* Sense the inputs at half the logic supply
abridge_in [clk rst_n cmp] [d_clk d_rst_n d_cmp] sar_ctrl_in
.model sar_ctrl_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* Run the control logic in Icarus
* d_cosim takes the bits of each Verilog vector MSB first and the vectors in
* their order of declaration in sar_ctrl_cosim. Every output is 0 V at the
* operating point and reaches its reset value about 0.15 ns later.
* ngspice lowers the case of the sim_args path, and a missing image leaves the
* outputs at 0 V or hangs the run. The sign-off tool links $ROOT paths into the
* run folder; a deck run by hand needs a lower-case path.
* The Icarus image runs once per ngspice process. A second tran, with or
* without reset or alterparam, prints "This VVP simulation has already run and
* can not be reused" and holds every output at 0 V. Start a new process for
* each transient, or change the stimulus inside one transient with stop,
* alter and resume.
alogic [d_clk d_rst_n d_cmp]
+ [d_preset d_track d_eval
+ d_dac_p9 d_dac_p8 d_dac_p7 d_dac_p6 d_dac_p5 d_dac_p4 d_dac_p3 d_dac_p2 d_dac_p1 d_dac_p0
+ d_dac_n9 d_dac_n8 d_dac_n7 d_dac_n6 d_dac_n5 d_dac_n4 d_dac_n3 d_dac_n2 d_dac_n1 d_dac_n0
+ d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid]
+ sar_ctrl_logic
.model sar_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_ctrl_cosim.vvp"] delay=100p

* Drive the outputs at the logic supply levels
* The edges are those of the kit's sg13g2_dfrbp_1 in its fast library (1.32 V, -40 C) with
* an input transition of 0.0966 ns and 23.4 fF of pin and wire load: 0.0666 ns rising and
* 0.0542 ns falling between 20 % and 80 %, so 111 ps and 90 ps from rail to rail.
abridge_out
+ [d_preset d_track d_eval
+ d_dac_p9 d_dac_p8 d_dac_p7 d_dac_p6 d_dac_p5 d_dac_p4 d_dac_p3 d_dac_p2 d_dac_p1 d_dac_p0
+ d_dac_n9 d_dac_n8 d_dac_n7 d_dac_n6 d_dac_n5 d_dac_n4 d_dac_n3 d_dac_n2 d_dac_n1 d_dac_n0
+ d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid]
+ [preset track eval
+ dac_p9 dac_p8 dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n9 dac_n8 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid]
+ sar_ctrl_out
.model sar_ctrl_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=111p t_fall=90p

.ends sar_ctrl_cosim
