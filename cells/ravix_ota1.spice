.subckt ravix_ota1 vdd vss inp inn outp outn vocm vbn vbp p1 p2

* INPUT STAGE
* The lv NMOS has a gds/Id near 0.5/V at any L, so the loads are cascoded. There is no headroom for a PMOS cascode.
XMT tail vbp vdd vdd sg13_lv_pmos w=48.8u l=1u ng=8 as=14.6p ad=14.6p ps=98.2u pd=98.2u   ; 122 uA
XMTC tail cmp vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.8p ad=4.8p ps=32.6u pd=32.6u   ; CMFB share, 40 uA at ctrl = vcmr
XM1 xp inp tail tail sg13_lv_pmos w=80u l=1u ng=16 as=24p ad=24p ps=161u pd=161u
XM2 xn inn tail tail sg13_lv_pmos w=80u l=1u ng=16 as=24p ad=24p ps=161u pd=161u
XM3C xp vnc sp vss sg13_lv_nmos w=80u l=0.5u ng=16 as=24p ad=24p ps=161u pd=161u
XM4C xn vnc sn vss sg13_lv_nmos w=80u l=0.5u ng=16 as=24p ad=24p ps=161u pd=161u
XM3 sp vcmr vss vss sg13_lv_nmos w=80u l=2u ng=8 as=24p ad=24p ps=161u pd=161u   ; 80 uA, 4x the replica
XM4 sn vcmr vss vss sg13_lv_nmos w=80u l=2u ng=8 as=24p ad=24p ps=161u pd=161u

* OUTPUT STAGE
XM5 outp xp vss vss sg13_lv_nmos w=90u l=0.5u ng=18 as=27p ad=27p ps=181u pd=181u
XM6 outn xn vss vss sg13_lv_nmos w=90u l=0.5u ng=18 as=27p ad=27p ps=181u pd=181u
XM7 outp vbp vdd vdd sg13_lv_pmos w=88u l=1u ng=11 as=26.4p ad=26.4p ps=176.6u pd=176.6u   ; 220 uA
XM8 outn vbp vdd vdd sg13_lv_pmos w=88u l=1u ng=11 as=26.4p ad=26.4p ps=176.6u pd=176.6u

* MILLER COMPENSATION
XRZP xp zp vss rppd w=1u l=1.5u
XRZN xn zn vss rppd w=1u l=1.5u
XCCP zp outp cap_cmim w=29.44u l=29.44u   ; 1.3 pF
XCCN zn outn cap_cmim w=29.44u l=29.44u

* LOCAL BIAS
* The replica diode sets vcmr for the loads and the CMFB. Long L keeps it below the switch limit when cold.
XMPR vcmr vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u   ; 20 uA
XMNR vcmr vcmr vss vss sg13_lv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMPB vnc vbp vdd vdd sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u   ; 10 uA
XMNB vnc vnc vss vss sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* CMFB CONTROL
XMNC cmp ctrl vss vss sg13_lv_nmos w=20u l=2u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMPD cmp cmp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u

* Weak path from ctrl to vcmr. It gives the CMFB capacitors a defined charge before the clocks run.
* At ctrl = vcmr the tail carries 2 uA more than the loads sink, so the outputs start low where every switch conducts.
XML ctrl vdd vcmr vss sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* SWITCHED-CAPACITOR CMFB
XCSP outp ctrl cap_cmim w=8.16u l=8.16u   ; 100 fF sense
XCSN outn ctrl cap_cmim w=8.16u l=8.16u
XCRP tp bp cap_cmim w=5.77u l=5.77u   ; 50 fF refresh
XCRN tn bn cap_cmim w=5.77u l=5.77u
XS1 tp p1 outp vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS2 bp p1 ctrl vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS3 tn p1 outn vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS4 bn p1 ctrl vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS5 tp p2 vocm vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS6 bp p2 vcmr vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS7 tn p2 vocm vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS8 bn p2 vcmr vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u

.ends
