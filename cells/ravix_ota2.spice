* Side of the refresh capacitors, global so that the averaged refresh of the AC benches reads it
.param ota2_refresh_side=8.165u

.subckt ravix_ota2 vdd vss inp inn outp outn vocm vbn vbp p1 p2

* FOLDED-CASCODE INPUT STAGE
XMT tail vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=8 as=9.6p ad=9.6p ps=64.6u pd=64.6u   ; 80 uA, eight of the 4/1 um reference
XM1 fp inp tail tail sg13_lv_pmos w=80u l=0.5u ng=20 as=24p ad=24p ps=160.6u pd=160.6u   ; near weak inversion for gm/Id
XM2 fn inn tail tail sg13_lv_pmos w=80u l=0.5u ng=20 as=24p ad=24p ps=160.6u pd=160.6u
XM3 fp vn2 vss vss sg13_lv_nmos w=130u l=2u ng=25 as=39p ad=39p ps=260.6u pd=260.6u   ; 65 uA, wide for Vdsat at ff
XM4 fn vn2 vss vss sg13_lv_nmos w=130u l=2u ng=25 as=39p ad=39p ps=260.6u pd=260.6u
XM3C xp vnc fp vss sg13_lv_nmos w=10u l=1u ng=2 as=3p ad=3p ps=20.6u pd=20.6u
XM4C xn vnc fn vss sg13_lv_nmos w=10u l=1u ng=2 as=3p ad=3p ps=20.6u pd=20.6u
* Fixed part of the fold load, 5 uA. Two devices of the 4/1 um reference in series carry half its current
* in its own finger width.
XMTPT tpt vbp vdd vdd sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMTP xp vbp tpt vdd sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMTNT tnt vbp vdd vdd sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMTN xn vbp tnt vdd sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMSP xp cmp vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u   ; 20 uA CMFB share, short L keeps the cmp pole far above the CM crossover
XMSN xn cmp vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* OUTPUT STAGE
XM5 outp xp vdd vdd sg13_lv_pmos w=45u l=0.5u ng=11 as=13.5p ad=13.5p ps=90.6u pd=90.6u   ; short L keeps the output pole above the cycle-0 crossover
XM6 outn xn vdd vdd sg13_lv_pmos w=45u l=0.5u ng=11 as=13.5p ad=13.5p ps=90.6u pd=90.6u
XM7 outp vn2 vss vss sg13_lv_nmos w=145.6u l=2u ng=28 as=43.68p ad=43.68p ps=291.8u pd=291.8u   ; 70 uA for the CDAC kick, wide for Vdsat at the low swing end
XM8 outn vn2 vss vss sg13_lv_nmos w=145.6u l=2u ng=28 as=43.68p ad=43.68p ps=291.8u pd=291.8u

* MILLER COMPENSATION
XRZP xp zp vss rppd w=1u l=10u   ; zero near the crossovers, for the common-mode loop's margin
XRZN xn zn vss rppd w=1u l=10u
XCCP zp outp cap_cmim w=20u l=20u   ; 0.6 pF, sized on cycle 0 (CDAC load, feedback factor near 1)
XCCN zn outn cap_cmim w=20u l=20u

* LOCAL BIAS
XMPB2 vn2 vbp vdd vdd sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u   ; 10 uA
XMNB2 vn2 vn2 vss vss sg13_lv_nmos w=20.8u l=2u ng=4 as=6.24p ad=6.24p ps=42.2u pd=42.2u   ; 10 uA replica, sinks at 6.25x and 7x in its 5.2 um fingers
XMPB vnc vbp vdd vdd sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u   ; 10 uA
XMNB vnc vnc nb vss sg13_lv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMNBS nb nb vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u   ; second diode lifts vnc over the fold node
XMPR vcmr vbp vdd vdd sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u   ; 10 uA
XMNR vcmr vcmr vss vss sg13_lv_nmos w=20u l=2u ng=5 as=6p ad=6p ps=40.6u pd=40.6u   ; 10 uA replica of MNC in its finger width

* CMFB CONTROL
XMNC cn ctrl vss vss sg13_lv_nmos w=44u l=2u ng=11 as=13.2p ad=13.2p ps=88.6u pd=88.6u   ; 20 uA near weak inversion for gm, long L keeps ctrl low, 2.2 times MNR to centre the refresh offsets
XMNCC cmp vnc cn vss sg13_lv_nmos w=20u l=1u ng=5 as=6p ad=6p ps=40.6u pd=40.6u   ; holds MNC's drain near vcmr, as the replica's; 17 mV into triode at ss, -40 C (design note)
XMPD cmp cmp vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u   ; 1:1 mirror

* Weak path from ctrl to vcmr, open until vnc is up. It gives the CMFB capacitors a defined
* charge at power-up without loading ctrl once the clocks run.
XML ctrl vnc vcmr vss sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* SWITCHED-CAPACITOR CMFB
* The refresh caps meet x2 in p2 and charge to vocm - vcmr in p1, so nothing switches onto x2 while the
* quantizer decides at p1 rise. Charge that the ctrl-side switches leave on ctrl moves the output common
* mode by q/2Cs, so they are narrow and XDC takes their channel charge back when p1 rises.
XCSP outp ctrl cap_cmim w=8.165u l=8.165u   ; 100 fF sense
XCSN outn ctrl cap_cmim w=8.165u l=8.165u
XCRP tp bp cap_cmim w={ota2_refresh_side} l={ota2_refresh_side}   ; 100 fF refresh, as large as the sense
XCRN tn bn cap_cmim w={ota2_refresh_side} l={ota2_refresh_side}
* The output-side switches are 2 um so the refresh settles within its budget at ss, 1.08 V, 125 C.
XS1 tp p2 outp vss sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XS2 bp p2 ctrl vss sg13_lv_nmos w=0.4u l=0.5u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XS3 tn p2 outn vss sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XS4 bn p2 ctrl vss sg13_lv_nmos w=0.4u l=0.5u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XS5 tp p1 vocm vss sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XS6 bp p1 vcmr vss sg13_lv_nmos w=0.4u l=0.5u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XS7 tn p1 vocm vss sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XS8 bn p1 vcmr vss sg13_lv_nmos w=0.4u l=0.5u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XDC ctrl p1 ctrl vss sg13_lv_nmos w=0.4u l=0.5u as=0.12p ad=0.12p ps=1.4u pd=1.4u   ; dummy, half the width of both p2 switches on ctrl

* Dummies on the outputs take back the channel charge of XS1 and XS3 as p2 falls, just before the
* strobe. That charge follows x2, so it is differential. Most of it goes to the low-impedance output side, so
* the dummies are a little wider than the switches.
XIB p2b p2 vdd vss sg13g2_inv_1
XD1 outp p2b outp vss sg13_lv_nmos w=2.5u l=0.5u as=0.75p ad=0.75p ps=5.6u pd=5.6u
XD3 outn p2b outn vss sg13_lv_nmos w=2.5u l=0.5u as=0.75p ad=0.75p ps=5.6u pd=5.6u

.ends
