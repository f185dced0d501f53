.subckt ravix_quantizer vdd vss inp inn clk q qb

* CLOCK
Xclkb clkb clk vdd vss sg13g2_inv_4   ; drives the tail and four reset gates

* PREAMPLIFIER
* Static, so x2 sees constant gate charge during the strobe and only the pair's Cgd couples the latch's kick back.
* Its gain divides the latch's offset. The tail is a resistor because the cell has no bias input, so the current
* rises when hot, where the latch's offset is largest. op follows inp.
XRT s vdd vss rppd w=0.5u l=40u   ; about 20 kohm, 18 uA at tt, 11 uA at ss and 28 uA at ff
XMA op inn s vdd sg13_lv_pmos w=8u l=0.5u as=2.4p ad=2.4p ps=16.6u pd=16.6u   ; 4 um2 for offset, weak inversion
XMB on inp s vdd sg13_lv_pmos w=8u l=0.5u as=2.4p ad=2.4p ps=16.6u pd=16.6u
XRLP op vss vss rppd w=0.5u l=80u   ; about 40 kohm for a gain of 4.3 to 4.7, outputs at 0.24 to 0.52 V
XRLN on vss vss rppd w=0.5u l=80u

* STRONGARM
* PMOS inputs on the preamplifier's low output level. Every node resets to vss while clk is low.
XMT tail clkb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u   ; sized for the 2 um pair, 1.8 ns at ss and 1 mV
XM1 dp op tail vdd sg13_lv_pmos w=2u l=0.2u as=0.6p ad=0.6p ps=4.6u pd=4.6u   ; small, because its kick lands on the preamplifier
XM2 dn on tail vdd sg13_lv_pmos w=2u l=0.2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XM3 outa outb dp vdd sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u   ; minimum L for regeneration speed
XM4 outb outa dn vdd sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u
XM5 outa outb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XM6 outb outa vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR1 dp clkb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u   ; reset well inside the 38 ns low time
XMR2 dn clkb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR3 outa clkb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMR4 outb clkb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* SR LATCH
* Inverters isolate the StrongARM from the latch. Both inverters start every decision from the same state,
* whereas a latch gate on the StrongARM output loads it by the previous result and gives about 1 mV of hysteresis.
* outb wins when inp > inn, so sb sets q.
* To start a run from a known state, set .ic on the q and qb nets (the NAND outputs).
Xisa sa outa vdd vss sg13g2_inv_1
Xisb sb outb vdd vss sg13g2_inv_1
Xnandq q sb qb vdd vss sg13g2_nand2_2   ; drive 2 for eight DAC select inputs and wiring
Xnandqb qb sa q vdd vss sg13g2_nand2_2

* WIRE LOADS
* From a floorplan of the cell, about 12 by 20 um with the preamplifier's resistors beside it, at about
* 0.1 fF per um of Metal1 and Metal2 run. Without them the latch nodes carry junction charge only, and their
* edges are the fastest in the loop.
XWclkb clkb vss cparasitic c=3f   ; tail and four reset gates, 30 um
XWs s vss cparasitic c=1f         ; pair sources, 10 um
XWop op vss cparasitic c=2f       ; load resistor to the latch pair, 20 um
XWon on vss cparasitic c=2f
XWtail tail vss cparasitic c=1f   ; tail drain to both pair sources, 10 um
XWdp dp vss cparasitic c=1f       ; pair drain, cascode source and reset, 8 um
XWdn dn vss cparasitic c=1f
XWouta outa vss cparasitic c=1.5f ; cross-coupled gates, reset and inverter, 15 um
XWoutb outb vss cparasitic c=1.5f
XWsa sa vss cparasitic c=1f       ; inverter to the NAND latch, 8 um
XWsb sb vss cparasitic c=1f

.ends
