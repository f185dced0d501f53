.include $ROOT/levels/ravix_int1.spice
.include $ROOT/levels/ravix_int2.spice

.subckt ravix_modulator vdd vss vinp vinn refp refn refcm vocm clk en0 dac5 dac4 dac3 dac2 dac1 dac0 cmp v1 p1 p2

* BIAS AND CLOCKS
Xbias vdd vss vbn vbp ravix_bias
Xclk vdd vss clk p1 p1d p2 p2d qclk ravix_clkgen

* LOOP
Xint1 vdd vss vinp vinn refp refn refcm vocm v1 v1b p1 p1d p2 p2d vbn vbp x1p x1n ravix_int1
Xint2 vdd vss x1p x1n refp refn refcm vocm v1 v1b p1 p1d p2 p2d vbn vbp x2p x2n ravix_int2
Xquant vdd vss x2p x2n qclk v1 v1b ravix_quantizer

* RESIDUE SAR
Xcdac vdd vss x2p x2n refp refn refcm v1 v1b p1 p1d en0 dac5 dac4 dac3 dac2 dac1 dac0 topp topn qclk ravix_cdac
Xsarcomp vdd vss topp topn p2 cmp cmpb ravix_sarcomp

* REFERENCE DECOUPLING
* About 59 pF of MIM on each bench-fed level, so every DAC kick settles inside its phase behind the
* bench's 100 ohm and no charge is carried into the next cycle.
XDrp0 refp vss cap_cmim w=70u l=70u
XDrp1 refp vss cap_cmim w=70u l=70u
XDrp2 refp vss cap_cmim w=70u l=70u
XDrp3 refp vss cap_cmim w=70u l=70u
XDrp4 refp vss cap_cmim w=70u l=70u
XDrp5 refp vss cap_cmim w=70u l=70u
XDrp6 refp vss cap_cmim w=70u l=70u
XDrp7 refp vss cap_cmim w=70u l=70u
XDrn0 refn vss cap_cmim w=70u l=70u
XDrn1 refn vss cap_cmim w=70u l=70u
XDrn2 refn vss cap_cmim w=70u l=70u
XDrn3 refn vss cap_cmim w=70u l=70u
XDrn4 refn vss cap_cmim w=70u l=70u
XDrn5 refn vss cap_cmim w=70u l=70u
XDrn6 refn vss cap_cmim w=70u l=70u
XDrn7 refn vss cap_cmim w=70u l=70u
XDrc0 refcm vss cap_cmim w=70u l=70u
XDrc1 refcm vss cap_cmim w=70u l=70u
XDrc2 refcm vss cap_cmim w=70u l=70u
XDrc3 refcm vss cap_cmim w=70u l=70u
XDrc4 refcm vss cap_cmim w=70u l=70u
XDrc5 refcm vss cap_cmim w=70u l=70u
XDrc6 refcm vss cap_cmim w=70u l=70u
XDrc7 refcm vss cap_cmim w=70u l=70u
XDvo0 vocm vss cap_cmim w=70u l=70u
XDvo1 vocm vss cap_cmim w=70u l=70u
XDvo2 vocm vss cap_cmim w=70u l=70u
XDvo3 vocm vss cap_cmim w=70u l=70u
XDvo4 vocm vss cap_cmim w=70u l=70u
XDvo5 vocm vss cap_cmim w=70u l=70u
XDvo6 vocm vss cap_cmim w=70u l=70u
XDvo7 vocm vss cap_cmim w=70u l=70u

* WIRE LOADS
* Estimated from the floorplan: the references and clock phases run across both integrators and the array.
XWrp refp vss cparasitic c=100f
XWrn refn vss cparasitic c=100f
XWrc refcm vss cparasitic c=100f
XWp1 p1 vss cparasitic c=80f
XWp2 p2 vss cparasitic c=80f
XWp1d p1d vss cparasitic c=80f
XWp2d p2d vss cparasitic c=80f
XWv1 v1 vss cparasitic c=40f
XWv1b v1b vss cparasitic c=40f
XWx2p x2p vss cparasitic c=30f
XWx2n x2n vss cparasitic c=30f
.ends ravix_modulator
