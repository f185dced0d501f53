.subckt ravix_ota1 vdd vss inp inn outp outn vocm vbn vbp p1 p2

* FINGERS
* Each mirror is drawn in fingers as wide as its reference's, since the kit's model sets the threshold by
* finger width: the vn2 sinks in about 10 um like XMNB2, XMT in 6 um like XMPP2, XMSP and XMSN in 3 um like
* XMPD, XMNC in 5 um like XMNR. Rows with many buses keep 5 to 6 um fingers for the 20 um tap distance.

* FOLDED-CASCODE INPUT STAGE
XMT tail vp2 vdd vdd sg13_lv_pmos w=114u l=2u ng=19 as=34.2p ad=34.2p ps=228.6u pd=228.6u   ; 190 uA, wide to stay saturated at 1.08 V and 125 C
XM1 fp inp tail tail sg13_lv_pmos w=160u l=0.5u ng=16 as=48p ad=48p ps=320.6u pd=320.6u   ; near weak inversion for gm/Id
XM2 fn inn tail tail sg13_lv_pmos w=160u l=0.5u ng=16 as=48p ad=48p ps=320.6u pd=320.6u
XM3 fp vn2 vss vss sg13_lv_nmos w=136u l=2u ng=14 as=40.8p ad=40.8p ps=272.6u pd=272.6u   ; 130 uA, wide for Vdsat at ff
XM4 fn vn2 vss vss sg13_lv_nmos w=136u l=2u ng=14 as=40.8p ad=40.8p ps=272.6u pd=272.6u
XM3C xp vnc fp vss sg13_lv_nmos w=20u l=1u ng=4 as=6p ad=6p ps=40.6u pd=40.6u
XM4C xn vnc fn vss sg13_lv_nmos w=20u l=1u ng=4 as=6p ad=6p ps=40.6u pd=40.6u
XMTP xp vbp vdd vdd sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u   ; 10 uA fixed part of the fold load
XMTN xn vbp vdd vdd sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMSP xp cmp vdd vdd sg13_lv_pmos w=12u l=0.75u ng=4 as=3.6p ad=3.6p ps=24.6u pd=24.6u   ; 35 uA CMFB share, the MNC current; short L for the cmp pole
XMSN xn cmp vdd vdd sg13_lv_pmos w=12u l=0.75u ng=4 as=3.6p ad=3.6p ps=24.6u pd=24.6u

* OUTPUT STAGE
XM5 outp xp vdd vdd sg13_lv_pmos w=120u l=0.5u ng=16 as=36p ad=36p ps=240.6u pd=240.6u
XM6 outn xn vdd vdd sg13_lv_pmos w=120u l=0.5u ng=16 as=36p ad=36p ps=240.6u pd=240.6u
XM7 outp vn2 vss vss sg13_lv_nmos w=200u l=2u ng=20 as=60p ad=60p ps=400.6u pd=400.6u   ; 190 uA
XM8 outn vn2 vss vss sg13_lv_nmos w=200u l=2u ng=20 as=60p ad=60p ps=400.6u pd=400.6u

* The sinks must pull the falling output as fast as the PMOS pushes the rising one. With less than
* about 190 uA the output common mode jumps by 100 mV during the step and the integrator overshoots.

* MILLER COMPENSATION
XRZP xp zp vss rppd w=1u l=5u   ; zero near the loop crossover, worth about 10 deg
XRZN xn zn vss rppd w=1u l=5u
XCCP zp outp cap_cmim w=29.44u l=29.44u   ; 1.3 pF, the noise floor, for GBW 96 MHz at ss
XCCN zn outn cap_cmim w=29.44u l=29.44u

* LOCAL BIAS
XMPB2 vn2 vbp vdd vdd sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u   ; 10 uA
XMNB2 vn2 vn2 vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3p ad=3p ps=20.6u pd=20.6u   ; one finger as wide as the sinks' (10 um); its width sets the sink currents
XMPB vnc vbp vdd vdd sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u   ; 10 uA
XMNB vnc vnc nb vss sg13_lv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMNBS nb nb vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u   ; second diode lifts vnc over the fold node
XMPR vcmr vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.8p ad=4.8p ps=32.6u pd=32.6u   ; 40 uA
XMNR vcmr vcmr vss vss sg13_lv_nmos w=45u l=2u ng=9 as=13.5p ad=13.5p ps=91.35u pd=91.35u   ; one finger more than MNC, as the replica's 40 uA stands for MNC's 35 uA; long, so vcmr sits below the switch limit when cold
XMNP2 np2 vbn vss vss sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u   ; 10 uA
XMNP2C vp2 vnc np2 vss sg13_lv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u   ; holds XMNP2 off the supply, so the tail follows the bias as the sinks do
XMPP2 vp2 vp2 vdd vdd sg13_lv_pmos w=6u l=2u as=1.8p ad=1.8p ps=12.6u pd=12.6u

* CMFB CONTROL
XMNC cn ctrl vss vss sg13_lv_nmos w=40u l=2u ng=8 as=12p ad=12p ps=81.2u pd=81.2u   ; 35 uA, long L keeps ctrl low
XMNCC cmp vnc cn vss sg13_lv_nmos w=20u l=1u ng=4 as=6p ad=6p ps=40.6u pd=40.6u   ; holds MNC's drain near vcmr, as the replica's
XMPD cmp cmp vdd vdd sg13_lv_pmos w=12u l=0.75u ng=4 as=3.6p ad=3.6p ps=24.6u pd=24.6u   ; mirror ratio 1 keeps the cmp pole clear of the loop crossover

* Weak path from ctrl to vcmr, open until vnc is up. It gives the CMFB capacitors a defined
* charge at power-up without loading ctrl once the clocks run.
XML ctrl vnc vcmr vss sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* SWITCHED-CAPACITOR CMFB
XCSP outp ctrl cap_cmim w=11.55u l=11.55u   ; 200 fF sense, more of the output swing on ctrl above the refresh corner
XCSN outn ctrl cap_cmim w=11.55u l=11.55u
XCRP tp bp cap_cmim w=8.165u l=8.165u   ; 100 fF refresh
XCRN tn bn cap_cmim w=8.165u l=8.165u
* Charge that the ctrl-side switches leave on ctrl moves the output common mode by q/2Cs, so they are
* narrow and XDC takes their channel charge back when p2 rises.
* The output-side switches are 2 um so the refresh settles within its budget at ss, 1.08 V, 125 C.
XS1 tp p1 outp vss sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XS2 bp p1 ctrl vss sg13_lv_nmos w=0.4u l=0.5u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XS3 tn p1 outn vss sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XS4 bn p1 ctrl vss sg13_lv_nmos w=0.4u l=0.5u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XS5 tp p2 vocm vss sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XS6 bp p2 vcmr vss sg13_lv_nmos w=0.4u l=0.5u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XS7 tn p2 vocm vss sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XS8 bn p2 vcmr vss sg13_lv_nmos w=0.4u l=0.5u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XDC ctrl p2 ctrl vss sg13_lv_nmos w=0.8u l=0.5u as=0.24p ad=0.24p ps=2.2u pd=2.2u   ; dummy as wide as both p1 switches on ctrl

.ends
