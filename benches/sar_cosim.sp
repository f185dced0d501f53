SAR logic through d_cosim with a strobed ideal comparator

.param vdd=1.2
.include $ROOT/levels/ravix_sar_logic.spice

* SUPPLY
vsupply vdd 0 {vdd}

* CLOCK AND RESET
* 20 MHz with the first rise at 25 ns. Reset is released between clock edges at 110 ns.
vclk clk_src 0 pulse(0 {vdd} 25n 0.5n 0.5n 24.5n 50n)
rclk clk_src clk_in 100
xbclk clk clk_in vdd 0 sg13g2_buf_2
vrst rst_src 0 pwl(0 0 110n 0 110.5n {vdd})
rrst rst_src rst_in 100
xbrst rst_n rst_in vdd 0 sg13g2_buf_2

* DEVICE UNDER TEST
xdut vdd 0 clk rst_n cmp en0 dac5 dac4 dac3 dac2 dac1 dac0
+ code5 code4 code3 code2 code1 code0 frame ravix_sar_logic

* CDAC GATE LOADS
* Estimated switch-gate and wire load on every line that goes to the CDAC.
xwen0 en0 0 cparasitic c=20f
xwdac5 dac5 0 cparasitic c=20f
xwdac4 dac4 0 cparasitic c=20f
xwdac3 dac3 0 cparasitic c=20f
xwdac2 dac2 0 cparasitic c=20f
xwdac1 dac1 0 cparasitic c=20f
xwdac0 dac0 0 cparasitic c=20f

* BEHAVIOURAL RESIDUE
* Residue in code units (64 r + 32), a new value in cycle 0 of each frame.
* Frame 1 starts at 225 ns, three clock rises after the reset release.
vresidue residue 0 pwl(0 45.3 635n 45.3 636n 6.7 1035n 6.7 1036n 53.5 1435n 53.5 1436n 20.2)

* STROBED COMPARATOR
* Compares on the clock fall (start of p2) and holds the decision, as the SAR
* comparator's latch does. cmp = 1 when the DAC is above the residue.
bdac dacsum 0 v = (32*v(dac5) + 16*v(dac4) + 8*v(dac3) + 4*v(dac2) + 2*v(dac1) + v(dac0)) / {vdd}
bdiff above 0 v = v(dacsum) > v(residue) ? {vdd} : 0
acmpin [above clk] [above_d clk_d] cmp_in_bridge
.model cmp_in_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
acmpff above_d ~clk_d null null cmp_d null cmp_flop
.model cmp_flop d_dff clk_delay=50p set_delay=50p reset_delay=50p
acmpout [cmp_d] [cmp_a] cmp_out_bridge
.model cmp_out_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
xbcmp cmp cmp_a vdd 0 sg13g2_buf_2

* CODE READOUT
bcode codesum 0 v = 32*(v(code5) > {0.5*vdd}) + 16*(v(code4) > {0.5*vdd}) + 8*(v(code3) > {0.5*vdd})
+ + 4*(v(code2) > {0.5*vdd}) + 2*(v(code1) > {0.5*vdd}) + (v(code0) > {0.5*vdd})

* CHECKS
* Each frame's code is read at mid-p2 of its cycle 7.
.meas tran code_frame1 find v(codesum) at=612.5n
.meas tran code_frame2 find v(codesum) at=1012.5n
.meas tran code_frame3 find v(codesum) at=1412.5n
.meas tran frame_high find v(frame) at=612.5n
.meas tran frame_low find v(frame) at=662.5n
.meas tran en0_high find v(en0) at=650n
.meas tran en0_delay trig v(clk) val={0.5*vdd} rise=13 targ v(en0) val={0.5*vdd} rise=2

.save v(clk) v(frame) v(en0) v(codesum) v(dacsum) v(cmp)
.tran 0.1n 1.45u
.end
