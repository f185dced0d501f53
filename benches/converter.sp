Ravix converter on transistors at one DC input
.param vin_fs=0
.param frames=12
.param reset_at=1010n
.param step_bound=0.25n
.include $ROOT/levels/ravix_modulator.spice
.include $ROOT/levels/ravix_sar_logic.spice

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5

* CLOCK AND RESET
* 20 MHz, rising at 25 ns and every 50 ns after. Reset is released between clock edges, and frame 1 starts
* at the third rise after it. The release waits about 1 us for the bias and both integrators' common modes,
* which swing to the rails as the bias starts, so that the residue of frame 1 comes from a settled loop
* (design note, Converter start-up).
vclk clk_source 0 pulse(0 {vdd} 25n 0.5n 0.5n 24.5n 50n)
rclk clk_source clk 100
xbclk clk_logic clk vdd 0 sg13g2_buf_2
vrst rst_source 0 pwl(0 0 {reset_at} 0 {reset_at + 0.5n} {vdd})
rrst rst_source rst_in 100
xbrst rst_n rst_in vdd 0 sg13g2_buf_2

* REFERENCES
* The decoupling is on chip, inside the modulator.
vrefp refp_source 0 0.40
rrefp refp_source refp 100
vrefn refn_source 0 0.10
rrefn refn_source refn 100
vrefcm refcm_source 0 0.25
rrefcm refcm_source refcm 100
vvocm vocm_source 0 0.30
rvocm vocm_source vocm 100

* INPUT
* vin_fs of full scale, so the differential input is vin_fs * VR
vinp vinp_source 0 {0.25 + vin_fs*0.15}
rvinp vinp_source vinp 100
vinn vinn_source 0 {0.25 - vin_fs*0.15}
rvinn vinn_source vinn 100

* CONVERTER
xmod vdd 0 vinp vinn refp refn refcm vocm clk en0 dac5 dac4 dac3 dac2 dac1 dac0 cmp v1 p1 p2 ravix_modulator
xsar vdd 0 clk_logic rst_n cmp en0 dac5 dac4 dac3 dac2 dac1 dac0
+ code5 code4 code3 code2 code1 code0 frame ravix_sar_logic

* INITIAL STATE
* The run starts from these values (uic), because the operating point of the switched-capacitor loop
* does not converge and its transient fallback leaves the OTAs at a rail. x1 starts 4 mV off balance, so
* that no run begins on a tie.
.ic v(v1)=0 v(xmod.v1b)={vdd} v(cmp)=0 v(xmod.cmpb)={vdd}
.ic v(xmod.x1p)=0.302 v(xmod.x1n)=0.298 v(xmod.x2p)=0.30 v(xmod.x2n)=0.30

* The recorded waveform is on a 0.25 ns grid. x2 is flat when p1 falls, where it is read. Twelve frames
* give words 1 to 12 and the power window's last marker fall.
.tran 0.25n {reset_at + 115n + frames*400n + 10n} 0 {step_bound} uic

* A 1 Tohm shunt on every node took runs past stops with "timestep too small" where an RC-delayed
* inverter of the clock generator switches. It leaks 0.3 pA at 0.3 V. The integration method is the
* bench script's setting. Gear: the trapezoidal rule took half the iterations but let the residue leave the
* SAR's range at ff, -0.5 FS (design failures, Trapezoidal rule in the converter).
.option rshunt=1e12 method=gear
* reltol overrides the header's 1e-4 and is the bench script's setting. At 1e-3 and xtrtol 35 the tt, 0 FS
* run gave a DC error within 0.02 %FS and a SAR code error within 0.01 LSB of the run at 1e-4, in 42% of its
* CPU time (design note, Merged fingers and reltol 1e-3).
.option reltol=1e-3

.control
* XSPICE devices make ngspice cut trtol to 1 unless xtrtol is set. The bench script sets it for each run.
set xtrtol=35
set wr_singlescale
set wr_vecnames
save clk rst_n v1 frame code5 code4 code3 code2 code1 code0 p1 en0 v(xmod.x2p) v(xmod.x2n)
save v(xmod.vbn) v(xmod.vbp) v(xmod.x1p) v(xmod.x1n)
save vdd_source refp_source refn_source refcm_source vocm_source
save vsupply#branch vrefp#branch vrefn#branch vrefcm#branch vvocm#branch
run

* POWER
* Averaged over frames 3 to 12, from the marker fall that starts frame 3 to the one that starts frame 13
* rst_n and the frame marker glitch high within the first nanosecond, as the run starts from rest, so the
* release is looked for after 100 ns.
let half = v(vdd_source)[0]/2
meas tran reset_release when v(rst_n)=$&half rise=1 td=100n
meas tran window_start when v(frame)=$&half fall=2 td=$&reset_release
meas tran window_end when v(frame)=$&half fall=12 td=$&reset_release
let supply = -v(vdd_source)*i(vsupply)
let refp_draw = -v(refp_source)*i(vrefp)
let refn_draw = -v(refn_source)*i(vrefn)
let refcm_draw = -v(refcm_source)*i(vrefcm)
let vocm_draw = -v(vocm_source)*i(vvocm)
meas tran supply_w avg supply from=$&window_start to=$&window_end
meas tran refp_w avg refp_draw from=$&window_start to=$&window_end
meas tran refn_w avg refn_draw from=$&window_start to=$&window_end
meas tran refcm_w avg refcm_draw from=$&window_start to=$&window_end
meas tran vocm_w avg vocm_draw from=$&window_start to=$&window_end

* WAVEFORM
* startup.txt holds the bias and both integrators' outputs, for the reset timing
linearize clk v1 frame code5 code4 code3 code2 code1 code0 p1 en0 v(xmod.x2p) v(xmod.x2n) v(xmod.vbn) v(xmod.vbp) v(xmod.x1p) v(xmod.x1n)
wrdata converter.txt clk v1 frame code5 code4 code3 code2 code1 code0 p1 en0 v(xmod.x2p) v(xmod.x2n)
wrdata startup.txt v(xmod.vbn) v(xmod.vbp) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n)
.endc
.end
