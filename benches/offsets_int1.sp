Untrimmed input offset of the first integrator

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

* FIRST INTEGRATOR, STATIC INTEGRATION PHASE
* p2 and p2d held high with v1 = 1. A DC feedback through 1 kohm gives the summing nodes
* gn - gp = x1p - x1n, so the op holds x1 at the OTA's offset, which is the integrator's
* input-referred offset (the summing node that Cs1 meets in p2 against the vicm it left in p1).
* Gate leakage through 1 kohm moves x1 by microvolts.
vp1 p1s 0 0
vp2 p2s 0 {vdd}
rp1 p1s p1 100
rp2 p2s p2 100
rp1d p1s p1d 100
rp2d p2s p2d 100
vv1 v1s 0 {vdd}
vv1b v1bs 0 0
rv1 v1s v1 100
rv1b v1bs v1b 100
vip vips 0 0.25
vin vins 0 0.25
rip vips vinp 100
rin vins vinn 100
xint1 vdd 0 vinp vinn refp refn vicm vocm v1 v1b p1 p1d p2 p2d vbn vbp x1p x1n ravix_int1
.include $ROOT/levels/ravix_int1.spice
xsc2 vdd 0 x1p x1n refp refn vicm v1 v1b p1 p1d p2 p2d g2p g2n o2p o2n ravix_sc2
vo2p o2p 0 0.3
vo2n o2n 0 0.3
ec2p g2pd 0 vol='0.25'
rc2p g2pd g2p 1k
ec2n g2nd 0 vol='0.25'
rc2n g2nd g2n 1k
efp fp 0 vol='0.25 - 0.5*(v(x1p) - v(x1n))'
efn fn 0 vol='0.25 + 0.5*(v(x1p) - v(x1n))'
rfp fp xint1.gp 1k
rfn fn xint1.gn 1k

* SC CMFB REFRESH
* As in the OTA bench, the refresh capacitors' averaged charge (2*fs*Cr per volt) stands in for the
* switches, which held static would leave the control node without a DC level.
gsc 0 xint1.xota_ctrl cur='2*20e6*250f*(v(xint1.xota_vcmr) + (v(x1p)+v(x1n))/2 - v(vocm) - v(xint1.xota_ctrl))'

* STARTING GUESS
* Typical levels, which save the operating point some 700 iterations of gmin stepping.
.nodeset v(vbn)=0.42 v(vbp)={vdd-0.59} v(x1p)=0.30 v(x1n)=0.30 v(xint1.gp)=0.25 v(xint1.gn)=0.25
.nodeset v(xint1.xota_ctrl)=0.32 v(xint1.xota_cmp)={vdd-0.61} v(xint1.xota_vcmr)=0.32 v(xint1.xota_vn2)=0.32
.nodeset v(xint1.xota_xp)={vdd-0.49} v(xint1.xota_xn)={vdd-0.49} v(xint1.xota_zp)={vdd-0.49} v(xint1.xota_zn)={vdd-0.49}
.nodeset v(xint1.xota_fp)=0.32 v(xint1.xota_fn)=0.32 v(xint1.xota_tail)={vdd-0.54} v(xint1.xota_vnc)={vdd-0.48}
.nodeset v(xint1.xota_vp2)={vdd-0.70} v(xint1.xota_nb)=0.33

.control
set noaskquit
op
let int1_offset_mv = (v(x1p) - v(x1n))*1e3
let int1_offset_pct_fs = (v(x1p) - v(x1n))/0.30*100
let x1cm_mv = (v(x1p) + v(x1n))/2*1e3
print x1cm_mv int1_offset_mv int1_offset_pct_fs
.endc
.end
