.subckt ravix_ota2 vdd vss inp inn outp outn vocm vbn vbp p1 p2

* INPUT STAGE
* The lv NMOS has a gds/Id near 0.5/V at any L, so the loads are cascoded. There is no headroom for a PMOS cascode.
XMT tail vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.8p ad=4.8p ps=32.6u pd=32.6u   ; 40 uA
XMTC tail cmp vdd vdd sg13_lv_pmos w=6u l=1u ng=2 as=1.8p ad=1.8p ps=12.6u pd=12.6u   ; CMFB share, 15 uA at ctrl = vcmr
XM1 xp inp tail tail sg13_lv_pmos w=14u l=1u ng=4 as=4.2p ad=4.2p ps=28.6u pd=28.6u
XM2 xn inn tail tail sg13_lv_pmos w=14u l=1u ng=4 as=4.2p ad=4.2p ps=28.6u pd=28.6u
XM3C xp vnc sp vss sg13_lv_nmos w=27u l=0.5u ng=6 as=8.1p ad=8.1p ps=54.6u pd=54.6u
XM4C xn vnc sn vss sg13_lv_nmos w=27u l=0.5u ng=6 as=8.1p ad=8.1p ps=54.6u pd=54.6u
XM3 sp vcmr vss vss sg13_lv_nmos w=27u l=2u ng=3 as=8.1p ad=8.1p ps=54.6u pd=54.6u   ; 27 uA, 2.7x the replica
XM4 sn vcmr vss vss sg13_lv_nmos w=27u l=2u ng=3 as=8.1p ad=8.1p ps=54.6u pd=54.6u

* OUTPUT STAGE
XM5 outp xp vss vss sg13_lv_nmos w=31u l=0.5u ng=6 as=9.3p ad=9.3p ps=62.6u pd=62.6u
XM6 outn xn vss vss sg13_lv_nmos w=31u l=0.5u ng=6 as=9.3p ad=9.3p ps=62.6u pd=62.6u
XM7 outp vbp vdd vdd sg13_lv_pmos w=30u l=1u ng=6 as=9p ad=9p ps=60.6u pd=60.6u   ; 75 uA
XM8 outn vbp vdd vdd sg13_lv_pmos w=30u l=1u ng=6 as=9p ad=9p ps=60.6u pd=60.6u

* MILLER COMPENSATION
XRZP xp zp vss rppd w=1u l=3u
XRZN xn zn vss rppd w=1u l=3u
XCCP zp outp cap_cmim w=16.33u l=16.33u   ; 0.4 pF, set by the CDAC load in cycle 0
XCCN zn outn cap_cmim w=16.33u l=16.33u

* LOCAL BIAS
* The replica diode sets vcmr for the loads and the CMFB. Long L keeps it below the switch limit when cold.
XMPR vcmr vbp vdd vdd sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u   ; 10 uA
XMNR vcmr vcmr vss vss sg13_lv_nmos w=10u l=2u as=3p ad=3p ps=20.6u pd=20.6u
XMPB vnc vbp vdd vdd sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u   ; 10 uA
XMNB vnc vnc vss vss sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* CMFB CONTROL
XMNC cmp ctrl vss vss sg13_lv_nmos w=10u l=2u as=3p ad=3p ps=20.6u pd=20.6u
XMPD cmp cmp vdd vdd sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* Weak path from ctrl to vcmr. It gives the CMFB capacitors a defined charge before the clocks run.
* At ctrl = vcmr the tail carries 1 uA more than the loads sink, so the outputs start low where every switch conducts.
XML ctrl vdd vcmr vss sg13_lv_nmos w=0.15u l=20u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* SWITCHED-CAPACITOR CMFB
XCSP outp ctrl cap_cmim w=5.77u l=5.77u   ; 50 fF sense
XCSN outn ctrl cap_cmim w=5.77u l=5.77u
XCRP tp bp cap_cmim w=4.08u l=4.08u   ; 25 fF refresh
XCRN tn bn cap_cmim w=4.08u l=4.08u
XS1 tp p1 outp vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS2 bp p1 ctrl vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS3 tn p1 outn vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS4 bn p1 ctrl vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS5 tp p2 vocm vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS6 bp p2 vcmr vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS7 tn p2 vocm vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XS8 bn p2 vcmr vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u

.ends
