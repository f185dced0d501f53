.subckt ravix_sarcomp vdd vss inp inn clk q qb

* CLOCK
Xclkb clkb clk vdd vss sg13g2_inv_4   ; drives the tail and four reset gates

* STRONGARM
* PMOS inputs for the 0.25 V top plates. The latch's mismatch is divided by the gain that the pair builds up
* on dp and dn before the latch devices turn on, which is gm/I times their threshold. A weak tail keeps the pair
* in weak inversion for the whole integration, where gm/I is highest, and trades decision time for offset.
* No preamplifier is placed here, because a static pair's gate capacitance changes with the top plates'
* differential voltage and bends the array's gain over the range.
XMT tail clkb vdd vdd sg13_lv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u   ; weak tail for offset, 5.1 ns at ss and 1 mV
XM1 dp inp tail vdd sg13_lv_pmos w=24u l=0.5u as=7.2p ad=7.2p ps=48.6u pd=48.6u   ; 12 um2 per side for offset
XM2 dn inn tail vdd sg13_lv_pmos w=24u l=0.5u as=7.2p ad=7.2p ps=48.6u pd=48.6u
XM3 outa outb dp vdd sg13_lv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u   ; long L for latch offset, speed is not critical
XM4 outb outa dn vdd sg13_lv_pmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XM5 outa outb vss vss sg13_lv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XM6 outb outa vss vss sg13_lv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMR1 dp clkb vss vss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u   ; reset within the p1 half cycle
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
Xnandq q sb qb vdd vss sg13g2_nand2_1   ; drives one SAR logic input
Xnandqb qb sa q vdd vss sg13g2_nand2_1

* WIRE LOADS
* From a floorplan of the cell, about 20 by 30 um around the 24 um pair, at about 0.1 fF per um of Metal1
* and Metal2 run. Without them the latch nodes carry junction charge only.
XWclkb clkb vss cparasitic c=4f   ; tail and four reset gates, 40 um
XWtail tail vss cparasitic c=2f   ; tail drain to both pair sources, 20 um
XWdp dp vss cparasitic c=1.5f     ; pair drain, cascode source and reset, 15 um
XWdn dn vss cparasitic c=1.5f
XWouta outa vss cparasitic c=2f   ; cross-coupled gates, reset and inverter, 20 um
XWoutb outb vss cparasitic c=2f
XWsa sa vss cparasitic c=1f       ; inverter to the NAND latch, 8 um
XWsb sb vss cparasitic c=1f

.ends
