OTA2 gain, loop margin in the integration and cycle-0 phases, and CMFB margin
.param vdd=1.2
.param ph1=0
.param cyc0=0
* Refresh capacitance of the cell at this corner: area and perimeter terms of the kit's MIM model
.param cr={cap_carea*ota2_refresh_side*ota2_refresh_side*1e12 + 160e-18*ota2_refresh_side*1e6}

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

* STATIC CLOCK PHASE
* ph1 = 0 holds p2 and p2d high with v1 = 1, the integration phase. ph1 = 1 holds p1 and p1d,
* and cyc0 = 1 adds the CDAC load of cycle 0 to it.
rp1 p1s p1 100
rp2 p2s p2 100
vp1 p1s 0 {ph1*vdd}
vp1d p1d 0 {ph1*vdd}
vp2 p2s 0 {(1-ph1)*vdd}
vp2d p2d 0 {(1-ph1)*vdd}
vv1 v1 0 {vdd}
vv1b v1b 0 0
vx1p x1ps 0 0.3
vx1n x1ns 0 0.3
rx1p x1ps x1p 100
rx1n x1ns x1n 100

* SECOND INTEGRATOR, LOOP BROKEN AT THE OTA INPUTS
* Voltage injection at the gates, where the source side (summing node) is far below the gate impedance.
vddota vdd vddo 0
xota vddo 0 ip in outp outn vocm vbn vbp p1 p2 ravix_ota2
xsc vdd 0 x1p x1n refp refn vicm v1 v1b p1 p1d p2 p2d gp gn outp outn ravix_sc2
xwgp gp 0 cparasitic c=10f
xwgn gn 0 cparasitic c=10f
xwop outp 0 cparasitic c=20f
xwon outn 0 cparasitic c=20f
vjp ip gp dc 0 ac 0.5
vjn in gn dc 0 ac 0.5 180

* NEXT STAGE
* The quantizer and wiring always. cyc0 = 1 raises en0, so in the sampling phase the SAR array hangs on
* x2 in its cycle-0 state: bottom plates through their switches, top plates at refcm, code zero.
xq vdd 0 outp outn p1 qp qn ravix_quantizer
xwxp outp 0 cparasitic c=30f
xwxn outn 0 cparasitic c=30f
ven0 en0s 0 {cyc0*vdd}
ren0 en0s en0 100
vlo lo 0 0
xcdac vdd 0 outp outn refp refn vicm v1 v1b p1 p1d en0 lo lo lo lo lo lo topp topn lo ravix_cdac
* The top plates float outside the sampling state, which leaves the operating point undefined; 1 Gohm to
* refcm stands for the leakage that holds them in the converter.
rtopp topp vicm 1g
rtopn topn vicm 1g

* DC OPERATING POINT
* Differential DC feedback through 1e12 H sets the summing nodes; it is open in the AC run.
* vt offsets the differential output for the gain across the swing.
vvt vt 0 0
efp fp 0 vol='0.25 + 0.5*(v(vt) - v(outp) + v(outn))'
efn fn 0 vol='0.25 - 0.5*(v(vt) - v(outp) + v(outn))'
lfp fp gp 1e12
lfn fn gn 1e12

* SC CMFB REFRESH
* In steady state the refresh caps move 2*fs*Cr of charge per volt between ctrl and the level
* vcmr + outcm - vocm, so gsc stands in for them. It sets the CMFB operating point and gives the
* common-mode loop its gain below the sense-cap corner, which static switches alone do not.
gsc 0 xota.ctrl cur='2*20e6*{cr}*(v(xota.vcmr) + (v(outp)+v(outn))/2 - v(vocm) - v(xota.ctrl))'

* SUMMING-NODE COMMON MODE
* Each p2 the Cs2 and Cd2 top plates, reset to vicm in p1, share charge with the summing nodes. gsg
* stands in for that (fs*0.45 pF per side) and acts on the common mode only, so the loop break stays exact.
gsgp 0 gp cur='20e6*0.45p*(v(vicm) - (v(gp)+v(gn))/2)'
gsgn 0 gn cur='20e6*0.45p*(v(vicm) - (v(gp)+v(gn))/2)'

* CMFB LOOP PROBE
* Blackman's formula at ctrl, T = Zopen/Zclosed - 1. In the open run cbrk holds the CMFB mirror node cmp
* at AC ground, which removes the only path from ctrl to the outputs.
icm 0 xota.ctrl dc 0 ac 0
cbrk xota.cmp 0 1e-18

.control
set noaskquit
op
let idd_ua = i(vddota)*1e6
let vctrl = v(xota.ctrl)
let vcmr = v(xota.vcmr)
let vxp = v(xota.xp)
let voutcm = (v(outp)+v(outn))/2

* MIRROR RATIOS
* Each mirror's current against its reference, over the design ratio
let ip3 = @n.xbias.xmp3.nsg13_lv_pmos[ids]
let inb2 = @n.xota.xmnb2.nsg13_lv_nmos[ids]
let ipd = @n.xota.xmpd.nsg13_lv_pmos[ids]
let ratio_mt = @n.xota.xmt.nsg13_lv_pmos[ids] / ip3 / 8
let ratio_mpb2 = @n.xota.xmpb2.nsg13_lv_pmos[ids] / ip3
let ratio_mpb = @n.xota.xmpb.nsg13_lv_pmos[ids] / ip3
let ratio_mpr = @n.xota.xmpr.nsg13_lv_pmos[ids] / ip3
let ratio_mtp = @n.xota.xmtp.nsg13_lv_pmos[ids] / ip3 / 0.5
let ratio_mtn = @n.xota.xmtn.nsg13_lv_pmos[ids] / ip3 / 0.5
let ratio_m3 = @n.xota.xm3.nsg13_lv_nmos[ids] / inb2 / 6.25
let ratio_m4 = @n.xota.xm4.nsg13_lv_nmos[ids] / inb2 / 6.25
let ratio_m7 = @n.xota.xm7.nsg13_lv_nmos[ids] / inb2 / 7
let ratio_m8 = @n.xota.xm8.nsg13_lv_nmos[ids] / inb2 / 7
let ratio_msp = @n.xota.xmsp.nsg13_lv_pmos[ids] / ipd
let ratio_msn = @n.xota.xmsn.nsg13_lv_pmos[ids] / ipd
let ratios = vector(12)
let ratios[0] = ratio_mt
let ratios[1] = ratio_mpb2
let ratios[2] = ratio_mpb
let ratios[3] = ratio_mpr
let ratios[4] = ratio_mtp
let ratios[5] = ratio_mtn
let ratios[6] = ratio_m3
let ratios[7] = ratio_m4
let ratios[8] = ratio_m7
let ratios[9] = ratio_m8
let ratios[10] = ratio_msp
let ratios[11] = ratio_msn
let mirror_ratio_error_pct = vecmax(abs(ratios - 1)) * 100
print ratio_mt ratio_mpb2 ratio_mpb ratio_mpr ratio_mtp ratio_mtn ratio_m3 ratio_m4 ratio_m7 ratio_m8
print ratio_msp ratio_msn mirror_ratio_error_pct
let outcm_error_mv = (voutcm - v(vocm)) * 1e3
print voutcm outcm_error_mv idd_ua

* DIFFERENTIAL LOOP, INTEGRATION PHASE
ac dec 40 10 10g
let vid = v(ip) - v(in)
let tl = -(v(gp) - v(gn))/vid
let adc = (v(outp) - v(outn))/vid
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let adb = db(adc)
meas ac dc_gain_db find adb at=10
meas ac fc when tdb=0 fall=1
meas ac phc find tph at=fc
meas ac fu when adb=0 fall=1
let pm_p2_deg = 180 + phc
let gbw_mhz = fu/1e6
let ugf_p2_mhz = fc/1e6
print dc_gain_db pm_p2_deg gbw_mhz ugf_p2_mhz

* COMMON-MODE LOOP, INTEGRATION PHASE
* T is large, positive and real at 1 kHz, so the principal phase gives the margin.
alter vjp acmag=0
alter vjn acmag=0
alter icm acmag=1
ac dec 40 1k 10g
let zcl = v(xota.ctrl)
alter cbrk capacitance=1
ac dec 40 1k 10g
let zop = v(xota.ctrl)
let tcm = zop/ac2.zcl - 1
let tcdb = db(tcm)
let tcph = 180/pi*ph(tcm)
meas ac fcm2 when tcdb=0 fall=1
meas ac phcm2 find tcph at=fcm2
let cm_pm_p2_deg = 180 + phcm2
if cm_pm_p2_deg > 180
  let cm_pm_p2_deg = cm_pm_p2_deg - 360
end
set cmpm2 = "$&cm_pm_p2_deg"
set cmf2 = "$&fcm2"

* COMMON-MODE LOOP, SAMPLING PHASE WITHOUT AND WITH THE CDAC
alter cbrk capacitance=1e-18
alterparam ph1=1
reset
ac dec 40 1k 10g
let zcl = v(xota.ctrl)
alter cbrk capacitance=1
ac dec 40 1k 10g
let zop = v(xota.ctrl)
let tcm = zop/ac4.zcl - 1
let tcdb = db(tcm)
let tcph = 180/pi*ph(tcm)
meas ac fcm1 when tcdb=0 fall=1
meas ac phcm1 find tcph at=fcm1
let cm_pm_p1_deg = 180 + phcm1
if cm_pm_p1_deg > 180
  let cm_pm_p1_deg = cm_pm_p1_deg - 360
end
set cmpm1 = "$&cm_pm_p1_deg"
alter cbrk capacitance=1e-18
alterparam cyc0=1
reset
ac dec 40 1k 10g
let zcl = v(xota.ctrl)
alter cbrk capacitance=1
ac dec 40 1k 10g
let zop = v(xota.ctrl)
let tcm = zop/ac6.zcl - 1
let tcdb = db(tcm)
let tcph = 180/pi*ph(tcm)
meas ac fcm0 when tcdb=0 fall=1
meas ac phcm0 find tcph at=fcm0
let cm_pm_c0_deg = 180 + phcm0
if cm_pm_c0_deg > 180
  let cm_pm_c0_deg = cm_pm_c0_deg - 360
end
let cm_pm_p2_deg = $cmpm2
let cm_pm_p1_deg = $cmpm1
let cm_pm_deg = vecmin(cm_pm_p2_deg)
if cm_pm_p1_deg < cm_pm_deg
  let cm_pm_deg = cm_pm_p1_deg
end
if cm_pm_c0_deg < cm_pm_deg
  let cm_pm_deg = cm_pm_c0_deg
end
let cm_ugf_mhz = $cmf2/1e6
print cm_pm_p2_deg cm_pm_p1_deg cm_pm_c0_deg cm_pm_deg cm_ugf_mhz

* DIFFERENTIAL LOOP, CYCLE 0
alter cbrk capacitance=1e-18
alter icm acmag=0
alter vjp acmag=0.5
alter vjn acmag=0.5
reset
op
let voutcm_c0 = (v(outp)+v(outn))/2
print voutcm_c0
ac dec 40 10 10g
let tl0 = -(v(gp) - v(gn))/(v(ip) - v(in))
let t0db = db(tl0)
let t0ph = 180/pi*cph(tl0)
meas ac fc0 when t0db=0 fall=1
meas ac ph0 find t0ph at=fc0
let pm_c0_deg = 180 + ph0
let ugf_c0_mhz = fc0/1e6
let pm_p2_deg = ac1.pm_p2_deg
let pm_deg = pm_c0_deg
if pm_p2_deg < pm_c0_deg
  let pm_deg = pm_p2_deg
end
print pm_c0_deg ugf_c0_mhz pm_deg

alterparam cyc0=0
alterparam ph1=0
reset
* GAIN ACROSS THE SWING
* Differential output offsets of up to 0.45 V, beyond the -3 dBFS swing of x2 (0.22 V per side)
set gainfloor = 999
alter vvt dc=-0.45
ac dec 10 10 100
let g = db((v(outp)-v(outn))/(v(ip)-v(in)))
meas ac gain_vod_m450_db find g at=10
if gain_vod_m450_db < $gainfloor
  set gainfloor = "$&gain_vod_m450_db"
end
alter vvt dc=-0.36
ac dec 10 10 100
let g = db((v(outp)-v(outn))/(v(ip)-v(in)))
meas ac gain_vod_m360_db find g at=10
if gain_vod_m360_db < $gainfloor
  set gainfloor = "$&gain_vod_m360_db"
end
alter vvt dc=-0.27
ac dec 10 10 100
let g = db((v(outp)-v(outn))/(v(ip)-v(in)))
meas ac gain_vod_m270_db find g at=10
if gain_vod_m270_db < $gainfloor
  set gainfloor = "$&gain_vod_m270_db"
end
alter vvt dc=-0.18
ac dec 10 10 100
let g = db((v(outp)-v(outn))/(v(ip)-v(in)))
meas ac gain_vod_m180_db find g at=10
if gain_vod_m180_db < $gainfloor
  set gainfloor = "$&gain_vod_m180_db"
end
alter vvt dc=-0.09
ac dec 10 10 100
let g = db((v(outp)-v(outn))/(v(ip)-v(in)))
meas ac gain_vod_m090_db find g at=10
if gain_vod_m090_db < $gainfloor
  set gainfloor = "$&gain_vod_m090_db"
end
alter vvt dc=0
ac dec 10 10 100
let g = db((v(outp)-v(outn))/(v(ip)-v(in)))
meas ac gain_vod_p000_db find g at=10
if gain_vod_p000_db < $gainfloor
  set gainfloor = "$&gain_vod_p000_db"
end
alter vvt dc=0.09
ac dec 10 10 100
let g = db((v(outp)-v(outn))/(v(ip)-v(in)))
meas ac gain_vod_p090_db find g at=10
if gain_vod_p090_db < $gainfloor
  set gainfloor = "$&gain_vod_p090_db"
end
alter vvt dc=0.18
ac dec 10 10 100
let g = db((v(outp)-v(outn))/(v(ip)-v(in)))
meas ac gain_vod_p180_db find g at=10
if gain_vod_p180_db < $gainfloor
  set gainfloor = "$&gain_vod_p180_db"
end
alter vvt dc=0.27
ac dec 10 10 100
let g = db((v(outp)-v(outn))/(v(ip)-v(in)))
meas ac gain_vod_p270_db find g at=10
if gain_vod_p270_db < $gainfloor
  set gainfloor = "$&gain_vod_p270_db"
end
alter vvt dc=0.36
ac dec 10 10 100
let g = db((v(outp)-v(outn))/(v(ip)-v(in)))
meas ac gain_vod_p360_db find g at=10
if gain_vod_p360_db < $gainfloor
  set gainfloor = "$&gain_vod_p360_db"
end
alter vvt dc=0.45
ac dec 10 10 100
let g = db((v(outp)-v(outn))/(v(ip)-v(in)))
meas ac gain_vod_p450_db find g at=10
if gain_vod_p450_db < $gainfloor
  set gainfloor = "$&gain_vod_p450_db"
end
let gain_swing_min_db = $gainfloor
print gain_swing_min_db
.endc
.end
