.subckt ravix_quantizer vdd vss inp inn clk q qb

* CLOCK
Xclkb clkb clk vdd vss sg13g2_inv_4   ; drives the tail and four reset gates

* STRONGARM
* PMOS inputs, because x2 sits at 0.30 V. Every node resets to vss while clk is low.
XMT tail clkb vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u   ; fast evaluation, 1.6 ns at ss and 1 mV
XM1 dp inp tail vdd sg13_lv_pmos w=6u l=0.2u as=1.8p ad=1.8p ps=12.6u pd=12.6u   ; offset is shaped by the loop, so short L for speed
XM2 dn inn tail vdd sg13_lv_pmos w=6u l=0.2u as=1.8p ad=1.8p ps=12.6u pd=12.6u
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

.ends
