OTA1 open-loop gain, integration-phase loop margin and CMFB margin
.param vdd=1.2
.param ph1=0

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

* STATIC INTEGRATION PHASE
* p2 and p2d held high, v1 = 1, so the DAC switches to refp and refn are on. ph1 = 1 holds p1 instead.
rp1 p1s p1 100
rp2 p2s p2 100
vp1 p1s 0 {ph1*vdd}
vp1d p1d 0 {ph1*vdd}
vp2 p2s 0 {(1-ph1)*vdd}
vp2d p2d 0 {(1-ph1)*vdd}
vv1 v1 0 {vdd}
vv1b v1b 0 0
vinp vinp 0 0.25
vinn vinn 0 0.25

* FIRST INTEGRATOR, LOOP BROKEN AT THE OTA INPUTS
* Voltage injection alone, at the input pair's gates. Near the loop's crossover the summing node's impedance
* is not far below the gates', so pm_deg reads the integration phase's margin high. Middlebrook's double
* injection, which adds a current run at the same break, is what gives the loop gain itself.
xota vdd 0 ip in outp outn vocm vbn vbp p1 p2 ravix_ota1
xsc vdd 0 vinp vinn refp refn vicm v1 v1b p1 p1d p2 p2d gp gn outp outn ravix_sc1
* WIRING BETWEEN THE LEAVES
* What the extraction of ravix_int1 holds on these nets beyond its two leaves (layout note)
xwgp gp 0 cparasitic c=5f
xwgn gn 0 cparasitic c=7f
xwop outp 0 cparasitic c=4.4f
xwon outn 0 cparasitic c=9.4f
vjp ip gp dc 0 ac 0.5
vjn in gn dc 0 ac 0.5 180

* NEXT STAGE: SECOND INTEGRATOR IN ITS OWN P2 STATE
xsc2 vdd 0 outp outn refp refn vicm v1 v1b p1 p1d p2 p2d g2p g2n o2p o2n ravix_sc2
vo2p o2p 0 0.3
vo2n o2n 0 0.3
ec2p g2pd 0 vol='0.25'
lc2p g2pd g2p 1e12
ec2n g2nd 0 vol='0.25'
lc2n g2nd g2n 1e12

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
* common-mode loop its gain below the sense-cap corner, which static switches alone do not. Cr is the
* cell's own, read from XCRP by make layout.
.include $ROOT/build/layout/ravix_ota1_refresh.spice
gsc 0 xota.ctrl cur='2*20e6*{ota1_refresh_cap}*(v(xota.vcmr) + (v(outp)+v(outn))/2 - v(vocm) - v(xota.ctrl))'

* SUMMING-NODE COMMON MODE
* Each p2 the Cs1 top plates, reset to vicm in p1, share charge with the summing nodes. gsg stands in
* for that (fs*Cs1 per side) and acts on the common mode only, so the loop break above stays exact.
gsgp 0 gp cur='20e6*2p*(v(vicm) - (v(gp)+v(gn))/2)'
gsgn 0 gn cur='20e6*2p*(v(vicm) - (v(gp)+v(gn))/2)'

* CMFB LOOP PROBE
* Blackman's formula at ctrl, T = Zopen/Zclosed - 1. In the open run cbrk holds the CMFB mirror node cmp
* at AC ground, which removes the only path from ctrl to the outputs. The loop is probed with the
* switches held in p2 (sense caps on ctrl) and in p1 (refresh caps in parallel with them).
icm 0 xota.ctrl dc 0 ac 0
cbrk xota.cmp 0 1e-18

.control
set noaskquit
op
let idd_ua = -i(vdd)*1e6
let vctrl = v(xota.ctrl)
let vxp = v(xota.xp)
let voutcm = (v(outp)+v(outn))/2
let vcmr = v(xota.vcmr)
print idd_ua vctrl vcmr vxp voutcm

* DIFFERENTIAL LOOP
ac dec 40 10 10g
let vid = v(ip) - v(in)
let vod = v(outp) - v(outn)
let tl = -(v(gp) - v(gn))/vid
let adc = vod/vid
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let adb = db(adc)
meas ac dc_gain_db find adb at=10
meas ac fc when tdb=0 fall=1
meas ac phc find tph at=fc
let pm_deg = 180 + phc
meas ac fu when adb=0 fall=1
let gbw_mhz = fu/1e6
let ugf_loop_mhz = fc/1e6
print dc_gain_db pm_deg gbw_mhz ugf_loop_mhz

* COMMON-MODE LOOP, P2 THEN P1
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
print tcdb[0] tcdb[40] tcdb[80] tcdb[120] tcdb[160] tcdb[200] tcdb[240] tcdb[280] tcph[0] tcph[120] tcph[200] tcph[240]
meas ac fcm2 when tcdb=0 fall=1
meas ac phcm2 find tcph at=fcm2
meas ac tcm_lf_db find tcdb at=1k
let cm_pm_p2_deg = 180 + phcm2
if cm_pm_p2_deg > 180
  let cm_pm_p2_deg = cm_pm_p2_deg - 360
end
set cmpm2 = "$&cm_pm_p2_deg"
set cmf2 = "$&fcm2"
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
let cm_pm_p2_deg = $cmpm2
let cm_pm_deg = cm_pm_p2_deg
if cm_pm_p1_deg < cm_pm_p2_deg
  let cm_pm_deg = cm_pm_p1_deg
end
let cm_ugf_mhz = $cmf2/1e6
if fcm1 > $cmf2
  let cm_ugf_mhz = fcm1/1e6
end
print cm_pm_p2_deg cm_pm_p1_deg cm_pm_deg cm_ugf_mhz

alter cbrk capacitance=1e-18
alter icm acmag=0
alter vjp acmag=0.5
alter vjn acmag=0.5
alterparam ph1=0
reset
* GAIN ACROSS THE SWING
* Differential output offsets of up to 0.38 V, the -3 dBFS swing of x1 (0.19 V per side)
set gainfloor = 999
alter vvt dc=-0.38
ac dec 10 10 100
let g = db((v(outp)-v(outn))/(v(ip)-v(in)))
meas ac gain_vod_m380_db find g at=10
if gain_vod_m380_db < $gainfloor
  set gainfloor = "$&gain_vod_m380_db"
end
alter vvt dc=-0.304
ac dec 10 10 100
let g = db((v(outp)-v(outn))/(v(ip)-v(in)))
meas ac gain_vod_m304_db find g at=10
if gain_vod_m304_db < $gainfloor
  set gainfloor = "$&gain_vod_m304_db"
end
alter vvt dc=-0.228
ac dec 10 10 100
let g = db((v(outp)-v(outn))/(v(ip)-v(in)))
meas ac gain_vod_m228_db find g at=10
if gain_vod_m228_db < $gainfloor
  set gainfloor = "$&gain_vod_m228_db"
end
alter vvt dc=-0.152
ac dec 10 10 100
let g = db((v(outp)-v(outn))/(v(ip)-v(in)))
meas ac gain_vod_m152_db find g at=10
if gain_vod_m152_db < $gainfloor
  set gainfloor = "$&gain_vod_m152_db"
end
alter vvt dc=-0.076
ac dec 10 10 100
let g = db((v(outp)-v(outn))/(v(ip)-v(in)))
meas ac gain_vod_m076_db find g at=10
if gain_vod_m076_db < $gainfloor
  set gainfloor = "$&gain_vod_m076_db"
end
alter vvt dc=0
ac dec 10 10 100
let g = db((v(outp)-v(outn))/(v(ip)-v(in)))
meas ac gain_vod_p000_db find g at=10
if gain_vod_p000_db < $gainfloor
  set gainfloor = "$&gain_vod_p000_db"
end
alter vvt dc=0.076
ac dec 10 10 100
let g = db((v(outp)-v(outn))/(v(ip)-v(in)))
meas ac gain_vod_p076_db find g at=10
if gain_vod_p076_db < $gainfloor
  set gainfloor = "$&gain_vod_p076_db"
end
alter vvt dc=0.152
ac dec 10 10 100
let g = db((v(outp)-v(outn))/(v(ip)-v(in)))
meas ac gain_vod_p152_db find g at=10
if gain_vod_p152_db < $gainfloor
  set gainfloor = "$&gain_vod_p152_db"
end
alter vvt dc=0.228
ac dec 10 10 100
let g = db((v(outp)-v(outn))/(v(ip)-v(in)))
meas ac gain_vod_p228_db find g at=10
if gain_vod_p228_db < $gainfloor
  set gainfloor = "$&gain_vod_p228_db"
end
alter vvt dc=0.304
ac dec 10 10 100
let g = db((v(outp)-v(outn))/(v(ip)-v(in)))
meas ac gain_vod_p304_db find g at=10
if gain_vod_p304_db < $gainfloor
  set gainfloor = "$&gain_vod_p304_db"
end
alter vvt dc=0.38
ac dec 10 10 100
let g = db((v(outp)-v(outn))/(v(ip)-v(in)))
meas ac gain_vod_p380_db find g at=10
if gain_vod_p380_db < $gainfloor
  set gainfloor = "$&gain_vod_p380_db"
end
let gain_swing_min_db = $gainfloor
print gain_swing_min_db
.endc
.end
