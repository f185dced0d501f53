First integrator settling for the largest step, drawn core
.param vdd=1.2

* SUPPLY, BIAS AND LEVELS
vdd vdd 0 {vdd}
xbias vdd 0 vbn vbp ravix_bias
vrp refp_s 0 0.40
vrn refn_s 0 0.10
vic vicm_s 0 0.25
voc vocm_s 0 0.30
* The DAC references are driven through 10 ohm, so their 9 mV kick recovers within a few ns and the
* step measures the integrator alone. Reference recovery behind the converter's 100 ohm is left to the model bench.
rrp refp_s refp 10
rrn refn_s refn 10
ric vicm_s vicm 100
roc vocm_s vocm 100
crp refp 0 50p
crn refn 0 50p
cic vicm 0 50p
coc vocm 0 50p

* CLOCK
* 20 MHz with 0.4 ns edges. The low half of the step cycle lasts 325 ns, so the same run gives the
* value at 20 ns after p2 rises and the long-phase value at its end.
vclk clks 0 pwl(0.0n {vdd} 25.0n {vdd} 25.4n 0 49.6n 0 50.0n {vdd} 75.0n {vdd} 75.4n 0 99.6n 0
+ 100.0n {vdd} 125.0n {vdd} 125.4n 0 149.6n 0 150.0n {vdd} 175.0n {vdd} 175.4n 0 199.6n 0 200.0n {vdd}
+ 225.0n {vdd} 225.4n 0 549.6n 0 550.0n {vdd})
rclk clks clk 100
xclk vdd 0 clk p1 p1d p2 p2d qclk ravix_clkgen
vv1 v1s 0 0
vv1b v1bs 0 {vdd}
rv1 v1s v1 100
rv1b v1bs v1b 100

* INPUT
* Before the step the input equals the DAC level, so x1 stays put. The sampled step is +0.5 FS
* against a DAC at -VR, a change of 0.4 * 0.45 V on x1.
vip vips 0 pwl(0 0.1 190n 0.1 190.4n 0.325)
vin vins 0 pwl(0 0.4 190n 0.4 190.4n 0.175)
rip vips vinp 100
rin vins vinn 100

* FIRST INTEGRATOR AND ITS LOAD
xint1 vdd 0 vinp vinn refp refn vicm vocm v1 v1b p1 p1d p2 p2d vbn vbp x1p x1n ravix_int1
xint2 vdd 0 x1p x1n refp refn vicm vocm v1 v1b p1 p1d p2 p2d vbn vbp x2p x2n ravix_int2

.include $ROOT/cells/ravix_bias.spice
.include $ROOT/cells/ravix_clkgen.spice
.include $ROOT/cells/ravix_ota2.spice
.include $ROOT/cells/ravix_sc2.spice
.include $ROOT/levels/ravix_int2.spice

* START
* Outputs and summing nodes start at their levels, so four cycles of pre-roll settle the CMFB.
* The summing nodes float in p1, so the operating point needs them held by the .ic.
.ic v(x1p)=0.3 v(x1n)=0.3 v(x2p)=0.3 v(x2n)=0.3 v(xint1.gp)=0.25 v(xint1.gn)=0.25 v(xint2.gp)=0.25 v(xint2.gn)=0.25

.control
set noaskquit
save x1p x1n x2p x2n p2 vdd
tran 0.2n 560n
let x1d = v(x1p) - v(x1n)
let x1cm = (v(x1p) + v(x1n))/2
let half = v(vdd)/2
meas tran tp2 when v(p2)=half rise=1 from=220n
let t20 = tp2 + 20n
meas tran xbefore find x1d at=215n
meas tran x20 find x1d at=$&t20
meas tran xlong find x1d at=545n
meas tran x1cm_before find x1cm at=215n
let step = xlong - xbefore
let settle_error_pct = abs(x20 - xlong)/abs(step)*100
let step_mv = step*1e3
print step_mv settle_error_pct x1cm_before
.endc
.end
