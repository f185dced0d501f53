Model parameters: gain of both OTAs across their output swing
.param vt1=0 vt2=0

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

* STATIC INTEGRATION PHASE FOR BOTH OTAS
vp1 p1 0 0
vp1d p1d 0 0
vp2 p2 0 {vdd}
vp2d p2d 0 {vdd}
vv1 v1 0 {vdd}
vv1b v1b 0 0
vinp vinp 0 0.25
vinn vinn 0 0.25

* FIRST OTA, LOOP BROKEN AT ITS INPUTS
* As in the OTA1 bench: voltage injection at the gates, the second integrator's input as load, a
* differential DC feedback through 1e12 H that vt offsets across the swing, averaged CMFB refresh.
xota vdd 0 ip in outp outn vocm vbn vbp p1 p2 ravix_ota1
xsc vdd 0 vinp vinn refp refn vicm v1 v1b p1 p1d p2 p2d gp gn outp outn ravix_sc1
xwgp gp 0 cparasitic c=5f
xwgn gn 0 cparasitic c=7f
xwop outp 0 cparasitic c=4.4f
xwon outn 0 cparasitic c=9.4f
vjp ip gp dc 0 ac 0.5
vjn in gn dc 0 ac 0.5 180
xsc2 vdd 0 outp outn refp refn vicm v1 v1b p1 p1d p2 p2d g2p g2n o2p o2n ravix_sc2
vo2p o2p 0 0.3
vo2n o2n 0 0.3
ec2p g2pd 0 vol='0.25'
lc2p g2pd g2p 1e12
ec2n g2nd 0 vol='0.25'
lc2n g2nd g2n 1e12
* The shorted Cs2 bottom plates float in this phase. p1 puts them at x1 every cycle in the converter, and
* 1 Gohm to vocm stands in for that, since left floating they cost each operating point hundreds of iterations.
rb2 xsc2.bsp vocm 1g
vvt1 vt1 0 {vt1}
efp fp 0 vol='0.25 + 0.5*(v(vt1) - v(outp) + v(outn))'
efn fn 0 vol='0.25 - 0.5*(v(vt1) - v(outp) + v(outn))'
lfp fp gp 1e12
lfn fn gn 1e12
* Refresh stand-ins, 2*fs*Cr; the first OTA's Cr is read from its cell by make layout
.include $ROOT/build/layout/ravix_ota1_refresh.spice
gsc 0 xota.ctrl cur='2*20e6*{ota1_refresh_cap}*(v(xota.vcmr) + (v(outp)+v(outn))/2 - v(vocm) - v(xota.ctrl))'
gsgp 0 gp cur='20e6*2p*(v(vicm) - (v(gp)+v(gn))/2)'
gsgn 0 gn cur='20e6*2p*(v(vicm) - (v(gp)+v(gn))/2)'

* SECOND OTA, LOOP BROKEN AT ITS INPUTS
* As in the OTA2 bench in its integration phase. The array and the quantizer load x2 with capacitance
* alone, which a DC gain does not see, so they are left out.
xota2 vdd 0 ip2 in2 out2p out2n vocm vbn vbp p1 p2 ravix_ota2
xsc2b vdd 0 x1p x1n refp refn vicm v1 v1b p1 p1d p2 p2d gp2 gn2 out2p out2n ravix_sc2
vx1p x1p 0 0.3
vx1n x1n 0 0.3
xwgp2 gp2 0 cparasitic c=10f
xwgn2 gn2 0 cparasitic c=10f
xwop2 out2p 0 cparasitic c=20f
xwon2 out2n 0 cparasitic c=20f
vjp2 ip2 gp2 dc 0 ac 0.5
vjn2 in2 gn2 dc 0 ac 0.5 180
vvt2 vt2 0 {vt2}
efp2 fp2 0 vol='0.25 + 0.5*(v(vt2) - v(out2p) + v(out2n))'
efn2 fn2 0 vol='0.25 - 0.5*(v(vt2) - v(out2p) + v(out2n))'
lfp2 fp2 gp2 1e12
lfn2 fn2 gn2 1e12
rb2b xsc2b.bsp vocm 1g
* The second OTA's refresh capacitance at this corner, from the cell's side and the kit's MIM model
.param cr2={cap_carea*ota2_refresh_side*ota2_refresh_side*1e12 + 160e-18*ota2_refresh_side*1e6}
gsc2 0 xota2.ctrl cur='2*20e6*{cr2}*(v(xota2.vcmr) + (v(out2p)+v(out2n))/2 - v(vocm) - v(xota2.ctrl))'
gsgp2 0 gp2 cur='20e6*0.45p*(v(vicm) - (v(gp2)+v(gn2))/2)'
gsgn2 0 gn2 cur='20e6*0.45p*(v(vicm) - (v(gp2)+v(gn2))/2)'

* STARTING GUESS
* Levels fitted through the typical and the two extreme corners, against supply and temperature (temp_c comes
* from the bench script), with the outputs where vt puts them. Without them every point costs seconds of gmin
* stepping, because an operating point after reset does not start from the last one.
.param temp_c=27
* The stack nodes inside the DAC-select gates float and cost hundreds of iterations, when cold or in a
* mismatch sample.
.nodeset v(xsc.xan_net1)={vdd} v(xsc.xan_net2)=0 v(xsc.xap_net1)=0 v(xsc.xap_net2)=0
.nodeset v(xsc2.xan.net2)=0 v(xsc2.xan.net4)={vdd} v(xsc2.xap.net2)=0 v(xsc2.xap.net4)=0
.nodeset v(xsc2b.xan.net2)=0 v(xsc2b.xan.net4)={vdd} v(xsc2b.xap.net2)=0 v(xsc2b.xap.net4)=0
.nodeset v(outp)={0.302+vt1/2} v(outn)={0.302-vt1/2} v(out2p)={0.294+vt2/2} v(out2n)={0.294-vt2/2}
.nodeset v(xota.tp)=0.30 v(xota.tn)=0.30 v(xota2.tp)=0.295 v(xota2.tn)=0.295
.nodeset v(vbn)={0.420-0.805*(vdd-1.2)+1.052e-3*(temp_c-27)} v(vbp)={0.608+1.271*(vdd-1.2)-0.465e-3*(temp_c-27)} v(xbias.ns)={0.098-0.178*(vdd-1.2)+0.805e-3*(temp_c-27)}
.nodeset v(xota.tail)={0.668-0.059*(vdd-1.2)-0.676e-3*(temp_c-27)} v(xota.fp)={0.327-0.398*(vdd-1.2)+0.310e-3*(temp_c-27)} v(xota.fn)={0.327-0.398*(vdd-1.2)+0.310e-3*(temp_c-27)}
.nodeset v(xota.xp)={0.708+1.127*(vdd-1.2)+0.256e-3*(temp_c-27)} v(xota.xn)={0.708+1.127*(vdd-1.2)+0.256e-3*(temp_c-27)} v(xota.zp)={0.708+1.127*(vdd-1.2)+0.256e-3*(temp_c-27)}
.nodeset v(xota.zn)={0.708+1.127*(vdd-1.2)+0.256e-3*(temp_c-27)} v(xota.vnc)={0.717-1.247*(vdd-1.2)+1.037e-3*(temp_c-27)} v(xota.vp2)={0.563+1.246*(vdd-1.2)-0.725e-3*(temp_c-27)}
.nodeset v(xota.vn2)={0.296-0.550*(vdd-1.2)+0.366e-3*(temp_c-27)} v(xota.nb)={0.329-0.582*(vdd-1.2)+0.489e-3*(temp_c-27)} v(xota.ctrl)={0.272-0.546*(vdd-1.2)+0.120e-3*(temp_c-27)}
.nodeset v(xota.vcmr)={0.270-0.456*(vdd-1.2)+0.002e-3*(temp_c-27)} v(xota.cmp)={0.594+1.495*(vdd-1.2)-0.839e-3*(temp_c-27)} v(xota.cn)={0.373-0.490*(vdd-1.2)+0.690e-3*(temp_c-27)}
.nodeset v(xota.bp)={0.270-0.456*(vdd-1.2)+0.002e-3*(temp_c-27)} v(xota.bn)={0.270-0.456*(vdd-1.2)+0.002e-3*(temp_c-27)} v(xota2.tail)={0.667-0.057*(vdd-1.2)-0.687e-3*(temp_c-27)}
.nodeset v(xota2.fp)={0.334-0.389*(vdd-1.2)+0.307e-3*(temp_c-27)} v(xota2.fn)={0.334-0.389*(vdd-1.2)+0.307e-3*(temp_c-27)} v(xota2.xp)={0.716+1.131*(vdd-1.2)+0.271e-3*(temp_c-27)}
.nodeset v(xota2.xn)={0.716+1.131*(vdd-1.2)+0.271e-3*(temp_c-27)} v(xota2.zp)={0.716+1.131*(vdd-1.2)+0.271e-3*(temp_c-27)} v(xota2.zn)={0.716+1.131*(vdd-1.2)+0.271e-3*(temp_c-27)}
.nodeset v(xota2.vnc)={0.717-1.247*(vdd-1.2)+1.037e-3*(temp_c-27)} v(xota2.vn2)={0.271-0.454*(vdd-1.2)-0.016e-3*(temp_c-27)}
.nodeset v(xota2.nb)={0.329-0.582*(vdd-1.2)+0.489e-3*(temp_c-27)} v(xota2.ctrl)={0.269-0.567*(vdd-1.2)+0.136e-3*(temp_c-27)} v(xota2.vcmr)={0.274-0.459*(vdd-1.2)+0.002e-3*(temp_c-27)}
.nodeset v(xota2.cmp)={0.596+1.492*(vdd-1.2)-0.805e-3*(temp_c-27)} v(xota2.cn)={0.376-0.474*(vdd-1.2)+0.679e-3*(temp_c-27)} v(xota2.bp)={0.269-0.567*(vdd-1.2)+0.136e-3*(temp_c-27)}
.nodeset v(xota2.bn)={0.269-0.567*(vdd-1.2)+0.136e-3*(temp_c-27)}

.control
set noaskquit
let fcap = 2*pi*1e6

* GAIN ACROSS THE SWING
* Five points of each curve: OTA1 to 0.38 V of differential output, OTA2 to 0.45 V. The mismatch of the
* sample stays across reset.
alterparam vt1=-0.38
alterparam vt2=-0.45
reset
ac lin 1 10 10
let ota1_gain_vod_m380_db = db((v(outp)-v(outn))/(v(ip)-v(in)))
let ota2_gain_vod_m450_db = db((v(out2p)-v(out2n))/(v(ip2)-v(in2)))
print ota1_gain_vod_m380_db ota2_gain_vod_m450_db
alterparam vt1=-0.228
alterparam vt2=-0.27
reset
ac lin 1 10 10
let ota1_gain_vod_m228_db = db((v(outp)-v(outn))/(v(ip)-v(in)))
let ota2_gain_vod_m270_db = db((v(out2p)-v(out2n))/(v(ip2)-v(in2)))
print ota1_gain_vod_m228_db ota2_gain_vod_m270_db
alterparam vt1=0
alterparam vt2=0
reset

ac lin 1 10 10
let ota1_gain_vod_p000_db = db((v(outp)-v(outn))/(v(ip)-v(in)))
let ota2_gain_vod_p000_db = db((v(out2p)-v(out2n))/(v(ip2)-v(in2)))
print ota1_gain_vod_p000_db ota2_gain_vod_p000_db
alterparam vt1=0.228
alterparam vt2=0.27
reset
ac lin 1 10 10
let ota1_gain_vod_p228_db = db((v(outp)-v(outn))/(v(ip)-v(in)))
let ota2_gain_vod_p270_db = db((v(out2p)-v(out2n))/(v(ip2)-v(in2)))
print ota1_gain_vod_p228_db ota2_gain_vod_p270_db
alterparam vt1=0.38
alterparam vt2=0.45
reset
ac lin 1 10 10
let ota1_gain_vod_p380_db = db((v(outp)-v(outn))/(v(ip)-v(in)))
let ota2_gain_vod_p450_db = db((v(out2p)-v(out2n))/(v(ip2)-v(in2)))
print ota1_gain_vod_p380_db ota2_gain_vod_p450_db
.endc
.end
