OTA2 headroom of every device at the operating point, a design run on the schematic
.param vdd=1.2
.param ph1=0
.param cyc0=0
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
let vmargin_mt = abs(@n.xota.xmt.nsg13_lv_pmos[vds]) - @n.xota.xmt.nsg13_lv_pmos[vdss]
let vmargin_m1 = abs(@n.xota.xm1.nsg13_lv_pmos[vds]) - @n.xota.xm1.nsg13_lv_pmos[vdss]
let vmargin_m2 = abs(@n.xota.xm2.nsg13_lv_pmos[vds]) - @n.xota.xm2.nsg13_lv_pmos[vdss]
let vmargin_m3 = abs(@n.xota.xm3.nsg13_lv_nmos[vds]) - @n.xota.xm3.nsg13_lv_nmos[vdss]
let vmargin_m4 = abs(@n.xota.xm4.nsg13_lv_nmos[vds]) - @n.xota.xm4.nsg13_lv_nmos[vdss]
let vmargin_m3c = abs(@n.xota.xm3c.nsg13_lv_nmos[vds]) - @n.xota.xm3c.nsg13_lv_nmos[vdss]
let vmargin_m4c = abs(@n.xota.xm4c.nsg13_lv_nmos[vds]) - @n.xota.xm4c.nsg13_lv_nmos[vdss]
let vmargin_mtp = abs(@n.xota.xmtp.nsg13_lv_pmos[vds]) - @n.xota.xmtp.nsg13_lv_pmos[vdss]
let vmargin_mtn = abs(@n.xota.xmtn.nsg13_lv_pmos[vds]) - @n.xota.xmtn.nsg13_lv_pmos[vdss]
let vmargin_msp = abs(@n.xota.xmsp.nsg13_lv_pmos[vds]) - @n.xota.xmsp.nsg13_lv_pmos[vdss]
let vmargin_msn = abs(@n.xota.xmsn.nsg13_lv_pmos[vds]) - @n.xota.xmsn.nsg13_lv_pmos[vdss]
let vmargin_m5 = abs(@n.xota.xm5.nsg13_lv_pmos[vds]) - @n.xota.xm5.nsg13_lv_pmos[vdss]
let vmargin_m6 = abs(@n.xota.xm6.nsg13_lv_pmos[vds]) - @n.xota.xm6.nsg13_lv_pmos[vdss]
let vmargin_m7 = abs(@n.xota.xm7.nsg13_lv_nmos[vds]) - @n.xota.xm7.nsg13_lv_nmos[vdss]
let vmargin_m8 = abs(@n.xota.xm8.nsg13_lv_nmos[vds]) - @n.xota.xm8.nsg13_lv_nmos[vdss]
let vmargin_mnc = abs(@n.xota.xmnc.nsg13_lv_nmos[vds]) - @n.xota.xmnc.nsg13_lv_nmos[vdss]
let vmargin_mpd = abs(@n.xota.xmpd.nsg13_lv_pmos[vds]) - @n.xota.xmpd.nsg13_lv_pmos[vdss]
let vmargin_mnr = abs(@n.xota.xmnr.nsg13_lv_nmos[vds]) - @n.xota.xmnr.nsg13_lv_nmos[vdss]
let vmargin_mpr = abs(@n.xota.xmpr.nsg13_lv_pmos[vds]) - @n.xota.xmpr.nsg13_lv_pmos[vdss]
let vmargin_mnb = abs(@n.xota.xmnb.nsg13_lv_nmos[vds]) - @n.xota.xmnb.nsg13_lv_nmos[vdss]
let vmargin_mpb = abs(@n.xota.xmpb.nsg13_lv_pmos[vds]) - @n.xota.xmpb.nsg13_lv_pmos[vdss]
let vmargin_mnb2 = abs(@n.xota.xmnb2.nsg13_lv_nmos[vds]) - @n.xota.xmnb2.nsg13_lv_nmos[vdss]
let vmargin_mpb2 = abs(@n.xota.xmpb2.nsg13_lv_pmos[vds]) - @n.xota.xmpb2.nsg13_lv_pmos[vdss]
let vmargin_mncc = abs(@n.xota.xmncc.nsg13_lv_nmos[vds]) - @n.xota.xmncc.nsg13_lv_nmos[vdss]
let vmargin_all = vector(24)
let vmargin_all[0] = vmargin_mt
let vmargin_all[1] = vmargin_m1
let vmargin_all[2] = vmargin_m2
let vmargin_all[3] = vmargin_m3
let vmargin_all[4] = vmargin_m4
let vmargin_all[5] = vmargin_m3c
let vmargin_all[6] = vmargin_m4c
let vmargin_all[7] = vmargin_mtp
let vmargin_all[8] = vmargin_mtn
let vmargin_all[9] = vmargin_msp
let vmargin_all[10] = vmargin_msn
let vmargin_all[11] = vmargin_m5
let vmargin_all[12] = vmargin_m6
let vmargin_all[13] = vmargin_m7
let vmargin_all[14] = vmargin_m8
let vmargin_all[15] = vmargin_mnc
let vmargin_all[16] = vmargin_mpd
let vmargin_all[17] = vmargin_mnr
let vmargin_all[18] = vmargin_mpr
let vmargin_all[19] = vmargin_mnb
let vmargin_all[20] = vmargin_mpb
let vmargin_all[21] = vmargin_mnb2
let vmargin_all[22] = vmargin_mpb2
let vmargin_all[23] = vmargin_mncc
let vmargin_min = vecmin(vmargin_all)
print vmargin_mt vmargin_m1 vmargin_m2 vmargin_m3 vmargin_m4 vmargin_m3c vmargin_m4c vmargin_mtp
print vmargin_mtn vmargin_msp vmargin_msn vmargin_m5 vmargin_m6 vmargin_m7 vmargin_m8 vmargin_mnc
print vmargin_mpd vmargin_mnr vmargin_mpr vmargin_mnb vmargin_mpb vmargin_mnb2 vmargin_mpb2 vmargin_mncc
print vmargin_min
.endc
.end
