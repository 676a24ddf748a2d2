* Controller logic as an Icarus Verilog co-simulation with buffered outputs

.subckt ctrl_digital clk rst_n sdi hyst_in0 hyst_in1 en_in hyst0 hyst1 swap en test_mode vddl vss

* Input bridges
* The bridges are referenced to node 0, so vss must be the ground node of the deck.
.model ctrl_in adc_bridge in_low={vddl/2} in_high={vddl/2}
ain [clk rst_n sdi hyst_in0 hyst_in1 en_in] [clk_d rst_n_d sdi_d hyst_in0_d hyst_in1_d en_in_d] ctrl_in

* Controller
* ivlng maps the first node of each list to the MSB of the Verilog vector,
* so the lists run from din[5] and dout[4] down to bit 0.
* The compiled model cannot be restarted, so a deck can run only one analysis.
* Outputs follow the clk edge by about 2.1 ns (1 ns each in the bridge and d_cosim).
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl_cosim.vvp"]
alogic [en_in_d hyst_in1_d hyst_in0_d sdi_d rst_n_d clk_d] [en_d test_mode_d swap_d hyst1_d hyst0_d] ctrl_logic

* Output bridges
.model ctrl_out dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=100p t_fall=100p
aout [hyst0_d hyst1_d swap_d test_mode_d en_d] [hyst0_a hyst1_a swap_a test_mode_a en_a] ctrl_out

* Output buffers
xbuf_hyst0 hyst0 hyst0_a vddl vss sg13g2_buf_1
xbuf_hyst1 hyst1 hyst1_a vddl vss sg13g2_buf_1
xbuf_swap swap swap_a vddl vss sg13g2_buf_1
xbuf_test_mode test_mode test_mode_a vddl vss sg13g2_buf_1
xbuf_en en en_a vddl vss sg13g2_buf_1

.ends ctrl_digital
