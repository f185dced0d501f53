OTA2 gain, loop margin in the integration and cycle-0 phases, and CMFB margin
.param vdd=1.2
.param vt=0
.param ph1=0
.param cyc0=0
.param cr=100f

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
* Quantizer input and wiring always. In cycle 0 the CDAC bottom plates (64 units of 5 fF per side,
* top plates at refcm) hang on x2 behind their sampling switches, about 300 ohm in parallel.
xq vdd 0 outp outn p1 qp qn ravix_quantizer
xwxp outp 0 cparasitic c=30f
xwxn outn 0 cparasitic c=30f
ccdp outp cdp {cyc0*0.4p+1e-18}
ccdn outn cdn {cyc0*0.4p+1e-18}
rcdp cdp refcm_ac 300
rcdn cdn refcm_ac 300
vcdac refcm_ac 0 0.25

* DC OPERATING POINT
* Differential DC feedback through 1e12 H sets the summing nodes; it is open in the AC run.
* vt offsets the outputs for the gain at the swing ends.
efp fp 0 vol='0.25 + 0.5*({vt} - v(outp) + v(outn))'
efn fn 0 vol='0.25 - 0.5*({vt} - v(outp) + v(outn))'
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
let vmargin_all = vector(23)
let vmargin_all[0] = abs(@n.xota.xmt.nsg13_lv_pmos[vds]) - @n.xota.xmt.nsg13_lv_pmos[vdss]
let vmargin_all[1] = abs(@n.xota.xm1.nsg13_lv_pmos[vds]) - @n.xota.xm1.nsg13_lv_pmos[vdss]
let vmargin_all[2] = abs(@n.xota.xm2.nsg13_lv_pmos[vds]) - @n.xota.xm2.nsg13_lv_pmos[vdss]
let vmargin_all[3] = abs(@n.xota.xm3.nsg13_lv_nmos[vds]) - @n.xota.xm3.nsg13_lv_nmos[vdss]
let vmargin_all[4] = abs(@n.xota.xm4.nsg13_lv_nmos[vds]) - @n.xota.xm4.nsg13_lv_nmos[vdss]
let vmargin_all[5] = abs(@n.xota.xm3c.nsg13_lv_nmos[vds]) - @n.xota.xm3c.nsg13_lv_nmos[vdss]
let vmargin_all[6] = abs(@n.xota.xm4c.nsg13_lv_nmos[vds]) - @n.xota.xm4c.nsg13_lv_nmos[vdss]
let vmargin_all[7] = abs(@n.xota.xmtp.nsg13_lv_pmos[vds]) - @n.xota.xmtp.nsg13_lv_pmos[vdss]
let vmargin_all[8] = abs(@n.xota.xmtn.nsg13_lv_pmos[vds]) - @n.xota.xmtn.nsg13_lv_pmos[vdss]
let vmargin_all[9] = abs(@n.xota.xmsp.nsg13_lv_pmos[vds]) - @n.xota.xmsp.nsg13_lv_pmos[vdss]
let vmargin_all[10] = abs(@n.xota.xmsn.nsg13_lv_pmos[vds]) - @n.xota.xmsn.nsg13_lv_pmos[vdss]
let vmargin_all[11] = abs(@n.xota.xm5.nsg13_lv_pmos[vds]) - @n.xota.xm5.nsg13_lv_pmos[vdss]
let vmargin_all[12] = abs(@n.xota.xm6.nsg13_lv_pmos[vds]) - @n.xota.xm6.nsg13_lv_pmos[vdss]
let vmargin_all[13] = abs(@n.xota.xm7.nsg13_lv_nmos[vds]) - @n.xota.xm7.nsg13_lv_nmos[vdss]
let vmargin_all[14] = abs(@n.xota.xm8.nsg13_lv_nmos[vds]) - @n.xota.xm8.nsg13_lv_nmos[vdss]
let vmargin_all[15] = abs(@n.xota.xmnc.nsg13_lv_nmos[vds]) - @n.xota.xmnc.nsg13_lv_nmos[vdss]
let vmargin_all[16] = abs(@n.xota.xmpd.nsg13_lv_pmos[vds]) - @n.xota.xmpd.nsg13_lv_pmos[vdss]
let vmargin_all[17] = abs(@n.xota.xmnr.nsg13_lv_nmos[vds]) - @n.xota.xmnr.nsg13_lv_nmos[vdss]
let vmargin_all[18] = abs(@n.xota.xmpr.nsg13_lv_pmos[vds]) - @n.xota.xmpr.nsg13_lv_pmos[vdss]
let vmargin_all[19] = abs(@n.xota.xmnb.nsg13_lv_nmos[vds]) - @n.xota.xmnb.nsg13_lv_nmos[vdss]
let vmargin_all[20] = abs(@n.xota.xmpb.nsg13_lv_pmos[vds]) - @n.xota.xmpb.nsg13_lv_pmos[vdss]
let vmargin_all[21] = abs(@n.xota.xmnb2.nsg13_lv_nmos[vds]) - @n.xota.xmnb2.nsg13_lv_nmos[vdss]
let vmargin_all[22] = abs(@n.xota.xmpb2.nsg13_lv_pmos[vds]) - @n.xota.xmpb2.nsg13_lv_pmos[vdss]
* order: mt m1 m2 m3 m4 m3c m4c mtp mtn msp msn m5 m6 m7 m8 mnc mpd mnr mpr mnb mpb mnb2 mpb2
print vmargin_all
let vmargin_min = vecmin(vmargin_all)
let idd_ua = i(vddota)*1e6
let vctrl = v(xota.ctrl)
let vcmr = v(xota.vcmr)
let vxp = v(xota.xp)
let vfp = v(xota.fp)
let voutcm = (v(outp)+v(outn))/2
print vmargin_min idd_ua vctrl vcmr vxp vfp voutcm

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

* GAIN AT THE SWING ENDS
* The loop is fully differential, so one end (0.465 V and 0.135 V per side) stands for both.
alterparam cyc0=0
alterparam ph1=0
alterparam vt=0.33
reset
ac dec 10 10 100
let gs = db((v(outp)-v(outn))/(v(ip)-v(in)))
meas ac gain_swing_db find gs at=10
.endc
.end
