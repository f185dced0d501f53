.subckt ravix_clkgen vdd vss clk p1 p1d p2 p2d qclk

* CLOCK INPUT
Xinb clkb clk vdd vss sg13g2_inv_2
Xina clka clkb vdd vss sg13g2_inv_2

* NON-OVERLAP
* Each NOR waits for the other phase's delayed copy at the output pin, so the gap holds for any load.
Xnor1 n1 clkb p2d vdd vss sg13g2_nor2_2
Xnor2 n2 clka p1d vdd vss sg13g2_nor2_2

* PHASE 1
* Four delay gates set the gap from p2d fall to p1 rise.
Xg1a g1a n1 vdd vss sg13g2_dlygate4sd3_1
Xg1b g1b g1a vdd vss sg13g2_dlygate4sd3_1
Xg1c g1c g1b vdd vss sg13g2_dlygate4sd3_1
Xg1d d1 g1c vdd vss sg13g2_dlygate4sd1_1
Xb1 p1 d1 vdd vss sg13g2_buf_16
* p1d rises with p1 and falls about 1 ns later
Xe1a e1a d1 vdd vss sg13g2_dlygate4sd3_1
Xe1b e1b e1a vdd vss sg13g2_dlygate4sd3_1
Xe1c e1c e1b vdd vss sg13g2_dlygate4sd1_1
Xo1 o1 d1 e1c vdd vss sg13g2_or2_2
Xb1d p1d o1 vdd vss sg13g2_buf_16

* PHASE 2
Xg2a g2a n2 vdd vss sg13g2_dlygate4sd3_1
Xg2b g2b g2a vdd vss sg13g2_dlygate4sd3_1
Xg2c g2c g2b vdd vss sg13g2_dlygate4sd3_1
Xg2d d2 g2c vdd vss sg13g2_dlygate4sd1_1
Xb2 p2 d2 vdd vss sg13g2_buf_16
Xe2a e2a d2 vdd vss sg13g2_dlygate4sd3_1
Xe2b e2b e2a vdd vss sg13g2_dlygate4sd3_1
Xe2c e2c e2b vdd vss sg13g2_dlygate4sd1_1
Xo2 o2 d2 e2c vdd vss sg13g2_or2_2
Xb2d p2d o2 vdd vss sg13g2_buf_16

* QUANTIZER STROBE
* qclk is a pulse from p1 rise, about half of p1 long. The standard cells have no longer delay,
* so a chain of 30 delay gates sets its width.
Xq1 q1 d1 vdd vss sg13g2_dlygate4sd3_1
Xq2 q2 q1 vdd vss sg13g2_dlygate4sd3_1
Xq3 q3 q2 vdd vss sg13g2_dlygate4sd3_1
Xq4 q4 q3 vdd vss sg13g2_dlygate4sd3_1
Xq5 q5 q4 vdd vss sg13g2_dlygate4sd3_1
Xq6 q6 q5 vdd vss sg13g2_dlygate4sd3_1
Xq7 q7 q6 vdd vss sg13g2_dlygate4sd3_1
Xq8 q8 q7 vdd vss sg13g2_dlygate4sd3_1
Xq9 q9 q8 vdd vss sg13g2_dlygate4sd3_1
Xq10 q10 q9 vdd vss sg13g2_dlygate4sd3_1
Xq11 q11 q10 vdd vss sg13g2_dlygate4sd3_1
Xq12 q12 q11 vdd vss sg13g2_dlygate4sd3_1
Xq13 q13 q12 vdd vss sg13g2_dlygate4sd3_1
Xq14 q14 q13 vdd vss sg13g2_dlygate4sd3_1
Xq15 q15 q14 vdd vss sg13g2_dlygate4sd3_1
Xq16 q16 q15 vdd vss sg13g2_dlygate4sd3_1
Xq17 q17 q16 vdd vss sg13g2_dlygate4sd3_1
Xq18 q18 q17 vdd vss sg13g2_dlygate4sd3_1
Xq19 q19 q18 vdd vss sg13g2_dlygate4sd3_1
Xq20 q20 q19 vdd vss sg13g2_dlygate4sd3_1
Xq21 q21 q20 vdd vss sg13g2_dlygate4sd3_1
Xq22 q22 q21 vdd vss sg13g2_dlygate4sd3_1
Xq23 q23 q22 vdd vss sg13g2_dlygate4sd3_1
Xq24 q24 q23 vdd vss sg13g2_dlygate4sd3_1
Xq25 q25 q24 vdd vss sg13g2_dlygate4sd3_1
Xq26 q26 q25 vdd vss sg13g2_dlygate4sd3_1
Xq27 q27 q26 vdd vss sg13g2_dlygate4sd3_1
Xq28 q28 q27 vdd vss sg13g2_dlygate4sd3_1
Xq29 q29 q28 vdd vss sg13g2_dlygate4sd3_1
Xq30 qdly q29 vdd vss sg13g2_dlygate4sd3_1
Xqi qdlyb qdly vdd vss sg13g2_inv_1
Xqa qa d1 qdlyb vdd vss sg13g2_and2_2
Xbq qclk qa vdd vss sg13g2_buf_8

.ends
