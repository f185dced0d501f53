.subckt ravix_sar_logic vdd vss clk rst_n cmp en0 dac5 dac4 dac3 dac2 dac1 dac0
+ code5 code4 code3 code2 code1 code0 frame

* INPUT BRIDGES
* One threshold at mid-supply, so an input is never unknown to the two-state model.
ain [rst_n cmp clk] [rst_n_d cmp_d clk_d] sar_in_bridge
.model sar_in_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=50p fall_delay=50p

* LOGIC
* Vector order is MSB first: pins_in = {rst_n, cmp, clk},
* pins_out = {frame, code[5:0], dac[5:0], en0}.
alogic [rst_n_d cmp_d clk_d]
+ [frame_d code5_d code4_d code3_d code2_d code1_d code0_d
+ dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d en0_d] sar_logic_model
.model sar_logic_model d_cosim simulation="$ROOT/build/cosim/ravix_sar.so" delay=50p

* OUTPUT BRIDGES
* The bridge levels follow the corner supply through the global vdd parameter.
aout [en0_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+ code5_d code4_d code3_d code2_d code1_d code0_d frame_d]
+ [en0_a dac5_a dac4_a dac3_a dac2_a dac1_a dac0_a
+ code5_a code4_a code3_a code2_a code1_a code0_a frame_a] sar_out_bridge
.model sar_out_bridge dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=100p t_fall=100p input_load=1f

* OUTPUT BUFFERS
* en0 and the DAC bits drive switch gates in the CDAC, so they get the larger cell.
xben0 en0 en0_a vdd vss sg13g2_buf_4
xbdac5 dac5 dac5_a vdd vss sg13g2_buf_4
xbdac4 dac4 dac4_a vdd vss sg13g2_buf_4
xbdac3 dac3 dac3_a vdd vss sg13g2_buf_4
xbdac2 dac2 dac2_a vdd vss sg13g2_buf_4
xbdac1 dac1 dac1_a vdd vss sg13g2_buf_4
xbdac0 dac0 dac0_a vdd vss sg13g2_buf_4
xbcode5 code5 code5_a vdd vss sg13g2_buf_1
xbcode4 code4 code4_a vdd vss sg13g2_buf_1
xbcode3 code3 code3_a vdd vss sg13g2_buf_1
xbcode2 code2 code2_a vdd vss sg13g2_buf_1
xbcode1 code1 code1_a vdd vss sg13g2_buf_1
xbcode0 code0 code0_a vdd vss sg13g2_buf_1
xbframe frame frame_a vdd vss sg13g2_buf_1

.ends ravix_sar_logic
