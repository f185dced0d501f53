.subckt ravix_ota1 vdd vss inp inn outp outn vocm vbn vbp p1 p2

* FINGERS
* Widths, currents and capacitors are 2.5 times the first cut's, for the noise budget, at no more fingers.
* Each mirror is drawn in fingers as wide as its reference's, since the kit's model sets the threshold by
* finger width: the vn2 sinks in about 25 um like XMNB2, XMT in 15 um like XMPP2, XMSP and XMSN in 10 um
* like XMPD, XMNC in 25 um like XMNR. The 10 uA references take 2.5 times their current as five fingers
* of the bias cell's width into a local diode of two fingers.

* FOLDED-CASCODE INPUT STAGE
XMT tail vp2 vdd vdd sg13_lv_pmos w=240u l=2u ng=16 as=72p ad=72p ps=480.6u pd=480.6u   ; 400 uA, wide to stay saturated at 1.08 V and 125 C
XM1 fp inp tail tail sg13_lv_pmos w=400u l=0.5u ng=16 as=120p ad=120p ps=800.6u pd=800.6u   ; near weak inversion for gm/Id
XM2 fn inn tail tail sg13_lv_pmos w=400u l=0.5u ng=16 as=120p ad=120p ps=800.6u pd=800.6u
XM3 fp vn2 vss vss sg13_lv_nmos w=340u l=2u ng=14 as=102p ad=102p ps=680.6u pd=680.6u   ; 325 uA, wide for Vdsat at ff
XM4 fn vn2 vss vss sg13_lv_nmos w=340u l=2u ng=14 as=102p ad=102p ps=680.6u pd=680.6u
XM3C xp vnc fp vss sg13_lv_nmos w=50u l=1u ng=2 as=15p ad=15p ps=100.6u pd=100.6u   ; two 25 um fingers in place of four, to save fingers
XM4C xn vnc fn vss sg13_lv_nmos w=50u l=1u ng=2 as=15p ad=15p ps=100.6u pd=100.6u
XMTP xp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u   ; 20 uA fixed part of the fold load
XMTN xn vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u
XMSP xp cmp vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=12p ad=12p ps=80.6u pd=80.6u   ; 100 uA CMFB share, twice the MNC current
XMSN xn cmp vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=12p ad=12p ps=80.6u pd=80.6u

* OUTPUT STAGE
XM5 outp xp vdd vdd sg13_lv_pmos w=300u l=0.5u ng=12 as=90p ad=90p ps=600.6u pd=600.6u   ; twelve 25 um fingers in place of sixteen, to save fingers
XM6 outn xn vdd vdd sg13_lv_pmos w=300u l=0.5u ng=12 as=90p ad=90p ps=600.6u pd=600.6u
XM7 outp vn2 vss vss sg13_lv_nmos w=500u l=2u ng=20 as=150p ad=150p ps=1000.6u pd=1000.6u   ; 475 uA
XM8 outn vn2 vss vss sg13_lv_nmos w=500u l=2u ng=20 as=150p ad=150p ps=1000.6u pd=1000.6u

* The sinks must pull the falling output as fast as the PMOS pushes the rising one. With less than
* about 190 uA in the first cut the output common mode jumped by 100 mV during the step and the
* integrator overshot.

* MILLER COMPENSATION
XRZP xp zp vss rppd w=2.5u l=5u   ; zero near the loop crossover, worth about 10 deg, at the scaled 1/gm
XRZN xn zn vss rppd w=2.5u l=5u
XCCP zp outp cap_cmim w=48.3u l=48.3u   ; 3.5 pF, 2.7 times the first cut, so the extracted step rings down by 20 ns at ss
XCCN zn outn cap_cmim w=48.3u l=48.3u

* LOCAL BIAS
XMPB2 vn2 vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=5 as=6p ad=6p ps=40.6u pd=40.6u   ; 50 uA, five fingers of the bias cell's 4 um
XMNB2 vn2 vn2 vss vss sg13_lv_nmos w=51.5u l=2u ng=2 as=15.45p ad=15.45p ps=103.6u pd=103.6u   ; two fingers as wide as the sinks'; its width sets the sink currents
XMPB vnc vbp vdd vdd sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u   ; 10 uA, cascode gate only, not scaled
XMNB vnc vnc nb vss sg13_lv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMNBS nb nb vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u   ; second diode lifts vnc over the fold node
XMPR vcmr vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=5 as=6p ad=6p ps=40.6u pd=40.6u   ; 50 uA
XMNR vcmr vcmr vss vss sg13_lv_nmos w=100u l=2u ng=4 as=30p ad=30p ps=200.6u pd=200.6u   ; MNC's size, so vcmr sits below the switch limit when cold
XMNP2 vp2 vbn vss vss sg13_lv_nmos w=10u l=1u ng=5 as=3p ad=3p ps=20.6u pd=20.6u   ; 50 uA, five fingers of the bias cell's 2 um
XMPP2 vp2 vp2 vdd vdd sg13_lv_pmos w=30u l=2u ng=2 as=9p ad=9p ps=60.6u pd=60.6u

* Decoupling of the shared bias lines at their taps. Without it the kick of OTA1's switching through the
* gates of its 15 vbp and 5 vbn fingers moved OTA2's output common mode by 10 mV at tt.
XCBP vbp vdd cap_cmim w=36.5u l=36.5u   ; 2 pF
XCBN vbn vss cap_cmim w=36.5u l=36.5u   ; 2 pF

* CMFB CONTROL
XMNC cn ctrl vss vss sg13_lv_nmos w=100u l=2u ng=4 as=30p ad=30p ps=200.6u pd=200.6u   ; 50 uA near weak inversion for gm, long L keeps ctrl low
XMNCC cmp vnc cn vss sg13_lv_nmos w=50u l=1u ng=2 as=15p ad=15p ps=100.6u pd=100.6u   ; holds MNC's drain near vcmr, as the replica's
XMPD cmp cmp vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6p ad=6p ps=40.6u pd=40.6u

* Weak path from ctrl to vcmr, open until vnc is up. It gives the CMFB capacitors a defined
* charge at power-up without loading ctrl once the clocks run.
XML ctrl vnc vcmr vss sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* SWITCHED-CAPACITOR CMFB
* Caps and switches scale with the OTA, which keeps the refresh's lag zero and the ctrl attenuation.
XCSP outp ctrl cap_cmim w=12.91u l=12.91u   ; 250 fF sense
XCSN outn ctrl cap_cmim w=12.91u l=12.91u
XCRP tp bp cap_cmim w=12.91u l=12.91u   ; 250 fF refresh, as large as the sense
XCRN tn bn cap_cmim w=12.91u l=12.91u
* Charge that the ctrl-side switches leave on ctrl moves the output common mode by q/2Cs, so they are
* narrow and XDC takes their channel charge back when p2 rises.
* The output-side switches keep the first cut's RC on the larger caps, so the refresh settles within its
* budget at ss, 1.08 V, 125 C.
XS1 tp p1 outp vss sg13_lv_nmos w=5u l=0.5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
XS2 bp p1 ctrl vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS3 tn p1 outn vss sg13_lv_nmos w=5u l=0.5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
XS4 bn p1 ctrl vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS5 tp p2 vocm vss sg13_lv_nmos w=5u l=0.5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
XS6 bp p2 vcmr vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS7 tn p2 vocm vss sg13_lv_nmos w=5u l=0.5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
XS8 bn p2 vcmr vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XDC ctrl p2 ctrl vss sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u   ; dummy as wide as both p1 switches on ctrl

.ends
