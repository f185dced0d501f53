Ravix SAR ramp through the array, the comparator and the logic
.param steps=8
.param step_bound=0.5n
.include $ROOT/levels/ravix_sar_logic.spice

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5

* CLOCK AND RESET
* As in the converter, the clock rises at 25 ns and every 50 ns after. Reset is released at 110 ns,
* so frame 1 starts at 225 ns.
vclk clk_source 0 pulse(0 {vdd} 25n 0.5n 0.5n 24.5n 50n)
rclk clk_source clk 100
xbclk clk_logic clk vdd 0 sg13g2_buf_2
vrst rst_source 0 pwl(0 0 110n 0 110.5n {vdd})
rrst rst_source rst_in 100
xbrst rst_n rst_in vdd 0 sg13g2_buf_2
xclkgen vdd 0 clk p1 p1d p2 p2d qclk ravix_clkgen

* PHASE LOADS
* Both integrators' switch gates and the wiring across them
xwp1 p1 0 cparasitic c=0.3p
xwp1d p1d 0 cparasitic c=0.3p
xwp2 p2 0 cparasitic c=0.3p
xwp2d p2d 0 cparasitic c=0.3p

* REFERENCES
* The decoupling stands for the modulator's own.
vrefp refp_source 0 0.40
rrefp refp_source refp 100
crefp refp 0 59p
vrefn refn_source 0 0.10
rrefn refn_source refn 100
crefn refn 0 59p
vrefcm refcm_source 0 0.25
rrefcm refcm_source refcm 100
crefcm refcm 0 59p

* RESIDUE STEPS
* Step k holds for frame k + 1, from the middle of cycle 4 of the frame before, so it has settled before
* cycle 0 samples it. Step k lies in code 9k, one in each octave from code 0 to code 63, so every remainder
* modulo 8 is met once and each bit's transitions are crossed. Steps lie at 1/6, 1/2 or 5/6 of their code
* in turn, so the quantization error is spread over the LSB. v1 alternates within 0.2 V of zero residue and
* elsewhere takes the sign that keeps x2 within 0.15 V of vocm per side.
.param vr=0.30 tframe=400n tchange=50n tedge=0.5n
.func index(k) {min(max(k, 0), steps - 1)}
.func residue(k) {(9*index(k) + 1/6 + (index(k) - 3*floor(index(k)/3))/3 - 32)*vr/32}
.func decision(k) {abs(residue(k)) > 0.2 ? (residue(k) < 0 ? 1 : 0) : (k - 2*floor(k/2) < 0.5 ? 1 : 0)}
.func x2diff(k) {residue(k) + 0.25*vr*(2*decision(k) - 1)}
.func stepat(t) {floor((t - tchange)/tframe)}
.func blend(t) {min(1, ((t - tchange)/tframe - stepat(t))*tframe/tedge)}
bx2p x2p_source 0 v = 0.30 + 0.5*(x2diff(stepat(time) - 1) + (x2diff(stepat(time)) - x2diff(stepat(time) - 1))*blend(time))
bx2n x2n_source 0 v = 0.30 - 0.5*(x2diff(stepat(time) - 1) + (x2diff(stepat(time)) - x2diff(stepat(time) - 1))*blend(time))
rx2p x2p_source x2p 100
rx2n x2n_source x2n 100
bv1 v1_source 0 v = vdd*(decision(stepat(time) - 1) + (decision(stepat(time)) - decision(stepat(time) - 1))*blend(time))
rv1 v1_source v1_in 100
xbv1 v1 v1_in vdd 0 sg13g2_buf_4
xbv1b v1b v1_in vdd 0 sg13g2_inv_4

* DEVICE UNDER TEST
xcdac vdd 0 x2p x2n refp refn refcm v1 v1b p1 p1d en0 dac5 dac4 dac3 dac2 dac1 dac0 topp topn qclk ravix_cdac
xsarcomp vdd 0 topp topn p2 cmp cmpb ravix_sarcomp
xsar vdd 0 clk_logic rst_n cmp en0 dac5 dac4 dac3 dac2 dac1 dac0
+ code5 code4 code3 code2 code1 code0 frame ravix_sar_logic

* INITIAL STATE
* The run starts from these values (uic), as the converter does, because the clock generator's
* operating point does not converge at ss and -40 C.
.ic v(cmp)=0 v(cmpb)={vdd}

* 1 Tohm on every node, as in the converter bench (0.3 pA at 0.3 V). The integration method is the bench
* script's setting.
.option rshunt=1e12 method=gear
.tran 0.5n {steps*tframe + 240n} 0 {step_bound} uic

.control
* XSPICE devices make ngspice cut trtol to 1 unless xtrtol is set. The steps go to the logic edges of
* the clock generator, the array's switches, the SAR logic and the comparator, so the bench script runs
* first with a wide truncation tolerance and repeats a run that stops with "timestep too small" at
* tighter settings.
set xtrtol=35
set wr_singlescale
set wr_vecnames
save clk p1 v1 frame code5 code4 code3 code2 code1 code0 x2p x2n
run
linearize clk p1 v1 frame code5 code4 code3 code2 code1 code0 x2p x2n
wrdata sar_ramp.txt clk p1 v1 frame code5 code4 code3 code2 code1 code0 x2p x2n
.endc
.end
