Second integrator in-band noise, estimated from .noise in each phase
.param ph1=1
* ngspice has no periodic noise analysis and its devices are silent in transient, so the sampled noise is
* estimated from .noise with the switches held static in each phase (post script benches/int1_noise.py --stage 2).
* KLU gives no noise output, so the sparse solver is named here.
.option sparse

* SUPPLY, BIAS AND LEVELS
vdd vdd 0 {vdd}
xbias vdd 0 vbn vbp ravix_bias
vrp refp_s 0 0.40
vrn refn_s 0 0.10
vic vicm_s 0 0.25
voc vocm_s 0 0.30
rrp refp_s refp 100
rrn refn_s refn 100
ric vicm_s vicm 100
roc vocm_s vocm 100
crp refp 0 50p
crn refn 0 50p
cic vicm 0 50p
coc vocm 0 50p

* STATIC PHASE
* ph1 = 1 holds the sampling phase, ph1 = 0 the integration phase with v1 = 1 (DAC on refp and refn).
vp1 p1s 0 {ph1*vdd}
vp1d p1ds 0 {ph1*vdd}
vp2 p2s 0 {(1-ph1)*vdd}
vp2d p2ds 0 {(1-ph1)*vdd}
rp1 p1s p1 100
rp1d p1ds p1d 100
rp2 p2s p2 100
rp2d p2ds p2d 100
vv1 v1s 0 {vdd}
vv1b v1bs 0 0
rv1 v1s v1 100
rv1b v1bs v1b 100

* INPUT
vip vips 0 dc 0.25 ac 1
vin vins 0 dc 0.25
rip vips vinp 100
rin vins vinn 100

* FIRST INTEGRATOR
xint1 vdd 0 vinp vinn refp refn vicm vocm v1 v1b p1 p1d p2 p2d vbn vbp x1p x1n ravix_int1
.include $ROOT/levels/ravix_int1.spice

* SECOND INTEGRATOR AND ITS LOAD
xint2 vdd 0 x1p x1n refp refn vicm vocm v1 v1b p1 p1d p2 p2d vbn vbp x2p x2n ravix_int2
.include $ROOT/levels/ravix_int2.spice
xq vdd 0 x2p x2n p1 qp qn ravix_quantizer
xwxp x2p 0 cparasitic c=30f
xwxn x2n 0 cparasitic c=30f

* DC OPERATING POINT
* The summing nodes float in both phases. A noiseless differential feedback through 1e12 H sets their DC
* level and holds x1 at zero. It is open above about 0.1 Hz, far below the noise sweep.
efp fp 0 vol='0.25 - 0.5*(v(x1p) - v(x1n))'
efn fn 0 vol='0.25 + 0.5*(v(x1p) - v(x1n))'
lfp fp xint1.gp 1e12
lfn fn xint1.gn 1e12

e2p f2p 0 vol='0.25 - 0.5*(v(x2p) - v(x2n))'
e2n f2n 0 vol='0.25 + 0.5*(v(x2p) - v(x2n))'
l2p f2p xint2.gp 1e12
l2n f2n xint2.gn 1e12

* SC CMFB REFRESH
* As in the OTA bench, the refresh capacitors' averaged charge (2*fs*Cr per volt) stands in for the
* switches, which held static would leave the control node without a DC level. It acts on the common
* mode only, so it moves no differential noise.
gsc 0 xint1.xota_ctrl cur='2*20e6*100f*(v(xint1.xota_vcmr) + (v(x1p)+v(x1n))/2 - v(vocm) - v(xint1.xota_ctrl))'
gsc2 0 xint2.xota.ctrl cur='2*20e6*100f*(v(xint2.xota.vcmr) + (v(x2p)+v(x2n))/2 - v(vocm) - v(xint2.xota.ctrl))'

* SAMPLED CHARGE PROBE
* Charge on the shared top plate of Cs2 and Cd2 (Cd2 = 0.8 Cs2) over Cs2, so in volts of x1. It is the
* sampled charge at the end of p1 and, as for the first integrator, minus the charge that the summing
* node keeps at the end of p2.
ecs cs 0 vol='v(xint2.xsc.tsp) - v(xint2.xsc.bsp) + 0.8*(v(xint2.xsc.tsp) - v(xint2.xsc.bdp)) - v(xint2.xsc.tsn) + v(xint2.xsc.bsn) - 0.8*(v(xint2.xsc.tsn) - v(xint2.xsc.bdn))'

.control
set noaskquit
set wr_singlescale
set filetype=ascii
op
let x2cm_p1 = (v(x2p) + v(x2n))/2
print x2cm_p1

* SAMPLING PHASE
noise v(cs) vip dec 20 100k 10g
setplot noise1
wrdata int2_noise_p1.txt onoise_spectrum

* INTEGRATION PHASE
alterparam ph1=0
reset
op
let x2cm_p2 = (v(x2p) + v(x2n))/2
print x2cm_p2
noise v(cs) vip dec 20 100k 10g
setplot noise3
wrdata int2_noise_p2.txt onoise_spectrum
.endc
.end
