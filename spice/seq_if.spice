* Self-test sequencer for whole-circuit runs, selftest_seq in Icarus behind kit buffers
.subckt seq_if CLK RST_N TEST EN COMP EN_A EN_B EN_RF STROBE SO SO_VALID DONE VDD VSS

* Input buffers
xclk_buf clk_buf CLK VDD VSS sg13g2_buf_1
xrst_buf rst_n_buf RST_N VDD VSS sg13g2_buf_1
xtest_buf test_buf TEST VDD VSS sg13g2_buf_1
xen_buf en_buf EN VDD VSS sg13g2_buf_1
xcomp_buf comp_buf COMP VDD VSS sg13g2_buf_1

* The bridges read and drive against node 0, so VSS must be the deck's ground.
* in_low equals in_high on purpose. An unknown band would pass each clock edge through x,
* which Verilog counts as a second rising edge.
aadc [clk_buf rst_n_buf test_buf en_buf comp_buf] [clk_d rst_n_d test_d en_d comp_d] seq_adc
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* The vectors follow the order in which selftest_seq declares its inputs and then its outputs.
* ngspice lower-cases this path, so the caller links the compiled sequencer into the run folder.
aseq [clk_d rst_n_d test_d en_d comp_d] [en_a_d en_b_d en_rf_d strobe_d so_d so_valid_d done_d] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["selftest_seq.vvp"] delay=10p

adac [en_a_d en_b_d en_rf_d strobe_d so_d so_valid_d done_d]
+ [en_a_dac en_b_dac en_rf_dac strobe_dac so_dac so_valid_dac done_dac] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=30p t_fall=30p

* Output buffers
xen_a_buf EN_A en_a_dac VDD VSS sg13g2_buf_2
xen_b_buf EN_B en_b_dac VDD VSS sg13g2_buf_2
xen_rf_buf EN_RF en_rf_dac VDD VSS sg13g2_buf_2
xstrobe_buf STROBE strobe_dac VDD VSS sg13g2_buf_2
xso_buf SO so_dac VDD VSS sg13g2_buf_2
xso_valid_buf SO_VALID so_valid_dac VDD VSS sg13g2_buf_2
xdone_buf DONE done_dac VDD VSS sg13g2_buf_2

.ends seq_if
