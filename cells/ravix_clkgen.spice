.subckt ravix_clkgen vdd vss clk p1 p1d p2 p2d qclk

* CLOCK INPUT
Xinb clkb clk vdd vss sg13g2_inv_2
Xina clka clkb vdd vss sg13g2_inv_2

* The phases are made open loop: each one rises an RC delay after its clock edge and falls with the other edge.
* Cross-coupled gates would hold the same gap, but they form a latch that defeats the DC solver's gmin and
* source stepping at ss and -40 C, and the benches would start from a failed operating point.
* The RC delays also replace delay-cell chains, which cost most of the transient run time of every bench.

* The delay capacitors are MOS gates held in inversion through the timed edge: NMOS where the node falls
* from vdd, PMOS where it rises from vss. With MIM capacitors here the converter's transient stopped now and then
* ("timestep too small") as the inverter after the RC switched, and short decks got past those stops without the
* kit MIM model's 55 mohm series resistor. Whole runs still stop at the qclk fall (design failures).

* PHASE 1
Xr1a r1a clka vdd vss sg13g2_inv_1
XRr1 r1a r1r vss rppd w=0.5u l=42u   ; rise delay, sets the 1.6 ns gap at tt
XCr1 vss r1r vss vss sg13_lv_nmos w=10u l=1.2u ng=2 as=1.5p ad=1.5p ps=13u pd=13u   ; about 150 fF above Vth
Xr1b r1 r1r vdd vss sg13g2_inv_1
Xn1 n1 clka r1 vdd vss sg13g2_and2_1
Xb1 p1 n1 vdd vss sg13g2_buf_16
* p1d rises with p1 and falls about 1 ns later
Xe1a e1a n1 vdd vss sg13g2_inv_1
XRe1 e1a e1r vss rppd w=0.5u l=9u
XCe1 vdd e1r vdd vdd sg13_lv_pmos w=10u l=1.2u ng=2 as=1.5p ad=1.5p ps=13u pd=13u   ; 1.1 ns fall lag at tt
Xe1b e1 e1r vdd vss sg13g2_inv_1
Xo1 o1 n1 e1 vdd vss sg13g2_or2_1
Xb1d p1d o1 vdd vss sg13g2_buf_16

* PHASE 2
Xr2a r2a clkb vdd vss sg13g2_inv_1
XRr2 r2a r2r vss rppd w=0.5u l=42u
XCr2 vss r2r vss vss sg13_lv_nmos w=10u l=1.2u ng=2 as=1.5p ad=1.5p ps=13u pd=13u
Xr2b r2 r2r vdd vss sg13g2_inv_1
Xn2 n2 clkb r2 vdd vss sg13g2_and2_1
Xb2 p2 n2 vdd vss sg13g2_buf_16
Xe2a e2a n2 vdd vss sg13g2_inv_1
XRe2 e2a e2r vss rppd w=0.5u l=9u
XCe2 vdd e2r vdd vdd sg13_lv_pmos w=10u l=1.2u ng=2 as=1.5p ad=1.5p ps=13u pd=13u
Xe2b e2 e2r vdd vss sg13g2_inv_1
Xo2 o2 n2 e2 vdd vss sg13g2_or2_1
Xb2d p2d o2 vdd vss sg13g2_buf_16

* QUANTIZER STROBE
* qclk rises with p1 and falls when the capacitor has discharged through the resistor to the inverter
* threshold. The PMOS restores the capacitor within 3 ns of p1 fall, so the width does not depend on
* the last cycle.
XMQP qrc n1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMQN qr n1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XRQ qrc qr vss rppd w=0.5u l=64u   ; 33 kohm, with about 0.4 pF 9.6 ns at tt and 11.2 ns at ss
XCQ vss qrc vss vss sg13_lv_nmos w=20u l=1.6u ng=4 as=3p ad=3p ps=26u pd=26u
Xqs1 qs1 qrc vdd vss sg13g2_inv_1
Xqs2 qdlyb qs1 vdd vss sg13g2_inv_1
Xqa qa n1 qdlyb vdd vss sg13g2_and2_2
Xbq qclk qa vdd vss sg13g2_buf_8

.ends
