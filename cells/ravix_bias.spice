.subckt ravix_bias vdd vss vbn vbp

* BETA MULTIPLIER CORE
* The diodes XMN1 and XMP3 have the mirror reference sizes, so an OTA mirror of the same L copies their current.
XMN1 vbn vbn vss vss sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u   ; NMOS mirror reference
XMN2A vbp vbn ns vss sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u   ; K = 4
XMN2B vbp vbn ns vss sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMN2C vbp vbn ns vss sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMN2D vbp vbn ns vss sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMP3 vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u   ; PMOS mirror reference
XMP4 vbn vbp vdd vdd sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XR1 ns vss vss rppd w=1u l=38u b=0   ; 10 uA at tt, about 10 kohm

* START-UP
* XMS3 pulls current out of vbp into vbn while vbn is below the sense threshold. Once the core runs,
* XMS1 holds sense near vss, so XMS3 sits at a negative Vgs and draws no current.
XMS1 sense vbn vss vss sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u   ; sinks several times the pull-up current once running
XMS2 sense vss vdd vdd sg13_lv_pmos w=0.5u l=20u as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; weak pull-up, below 1 uA
XMS3 vbp sense vbn vss sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u   ; start current of several uA into 2 pF loads

.ends
