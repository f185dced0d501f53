Model parameters: noise of both integrators from .noise in each phase, and the first integrator's offset
.param ph1=1
* ngspice has no periodic noise analysis and its devices are silent in transient, so the sampled noise is
* estimated from .noise with the switches held static in each phase (read by scripts/model.py).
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
* The quantizer's strobe is held low. Strobed with equal inputs it sits metastable, and every operating
* point then needs seconds of gmin stepping.
xq vdd 0 x2p x2n 0 qp qn ravix_quantizer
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

* SAMPLED CHARGE PROBES
* First integrator: the differential voltage across the Cs1 halves, as in the int1_noise bench.
ecs1 cs1 0 vol='v(xint1.xsc_tsp) - v(xint1.xsc_bsp) - v(xint1.xsc_tsn) + v(xint1.xsc_bsn)'
* Second integrator: charge on the shared top plate of Cs2 and Cd2 (Cd2 = 0.8 Cs2) over Cs2, so in volts of x1. It is the
* sampled charge at the end of p1 and, as for the first integrator, minus the charge that the summing
* node keeps at the end of p2.
ecs2 cs2 0 vol='v(xint2.xsc.tsp) - v(xint2.xsc.bsp) + 0.8*(v(xint2.xsc.tsp) - v(xint2.xsc.bdp)) - v(xint2.xsc.tsn) + v(xint2.xsc.bsn) - 0.8*(v(xint2.xsc.tsn) - v(xint2.xsc.bdn))'

* STARTING GUESS
* Typical levels, which save the operating point its gmin stepping.
.nodeset v(vbn)=0.42 v(vbp)={vdd-0.59} v(x1p)=0.30 v(x1n)=0.30
.nodeset v(xint1.xota_ctrl)=0.32 v(xint1.xota_cmp)={vdd-0.607} v(xint1.xota_vcmr)=0.32 v(xint1.xota_vn2)=0.32
.nodeset v(xint1.xota_xp)={vdd-0.49} v(xint1.xota_xn)={vdd-0.49} v(xint1.xota_zp)={vdd-0.49} v(xint1.xota_zn)={vdd-0.49}
.nodeset v(xint1.xota_fp)=0.32 v(xint1.xota_fn)=0.32 v(xint1.xota_tail)=0.69 v(xint1.xota_vnc)=0.76
.nodeset v(xint1.xota_vp2)={vdd-0.637} v(xint1.xota_nb)=0.33
* The stack nodes inside the DAC-select gates float, and their levels follow the phase.
.nodeset v(xint1.xsc_xan_net1)={vdd} v(xint1.xsc_xan_net2)=0 v(xint1.xsc_xap_net1)={ph1*vdd}
.nodeset v(xint1.xsc_xap_net2)={ph1*(vdd-0.17)} v(xint2.xsc.xan.net2)=0 v(xint2.xsc.xan.net4)={vdd}
.nodeset v(xint2.xsc.xap.net2)={ph1*(vdd-0.17)} v(xint2.xsc.xap.net4)={ph1*vdd}
* The quantizer's latch can rest in either state, and from a balanced guess a mismatch sample takes hundreds of
* iterations to find one.
.nodeset v(qp)=0 v(qn)={vdd} v(xq.xnandq.net1)=0 v(xq.xnandqb.net1)={vdd-0.16}
.nodeset v(x2p)=0.294 v(x2n)=0.294 v(xint2.xota.tail)=0.69
.nodeset v(xint2.xota.fp)=0.334 v(xint2.xota.fn)=0.334 v(xint2.xota.xp)={vdd-0.484} v(xint2.xota.xn)={vdd-0.484}
.nodeset v(xint2.xota.zp)={vdd-0.484} v(xint2.xota.zn)={vdd-0.484} v(xint2.xota.vnc)=0.76
.nodeset v(xint2.xota.vn2)=0.271 v(xint2.xota.nb)=0.329 v(xint2.xota.ctrl)=0.269
.nodeset v(xint2.xota.vcmr)=0.274 v(xint2.xota.cmp)={vdd-0.604} v(xint2.xota.cn)=0.376

.control
set noaskquit
set wr_singlescale
set filetype=ascii

* SAMPLING PHASE
* The sampled noise is integrated from 1 MHz (design note, First-integrator noise), so the sweeps start there.
noise v(cs1) vip dec 10 1meg 10g
setplot noise1
wrdata model_int1_p1.txt onoise_spectrum
noise v(cs2) vip dec 10 1meg 10g
setplot noise3
wrdata model_int2_p1.txt onoise_spectrum

* INTEGRATION PHASE AND OFFSET
* The DC feedback holds x1 at the first OTA's offset in this phase, which is the drawn integrator's
* input-referred offset: Cs1's top plate meets the summing node, which sits that far from the vicm it left in p1.
alterparam ph1=0
reset
op
let int1_offset_mv = (v(x1p) - v(x1n))*1e3
let int1_offset_pct_fs = (v(x1p) - v(x1n))/0.30*100
let x1cm_mv = (v(x1p) + v(x1n))/2*1e3
print x1cm_mv int1_offset_mv int1_offset_pct_fs
noise v(cs1) vip dec 10 1meg 10g
setplot noise5
wrdata model_int1_p2.txt onoise_spectrum
noise v(cs2) vip dec 10 1meg 10g
setplot noise7
wrdata model_int2_p2.txt onoise_spectrum

* FIRST-INTEGRATOR FLICKER AT THE SUMMING NODES
noise v(xint1.gp,xint1.gn) vip dec 1 1meg 1meg 1
write model_int1_devices.raw
.endc
.end
