* ravix_quantizer decision time and sign at 1 mV
.param vdd=1.2
.param vcm=0.30

* SUPPLY
vsup vdd 0 {vdd}

* STROBE
* qclk-like strobe, 12 ns high in a 50 ns cycle, through 100 ohm with 0.5 ns edges
vclk clks 0 pulse(0 {vdd} 10n 0.5n 0.5n 11.5n 50n)
rclk clks clk 100

* INPUT
* Differential input per cycle: -100 mV, +1 mV, -1 mV, +100 mV, -1 mV, changed while the strobe is low.
vinp inps 0 pwl(0 {vcm-0.05} 30n {vcm-0.05} 31n {vcm+0.0005} 80n {vcm+0.0005} 81n {vcm-0.0005}
+ 130n {vcm-0.0005} 131n {vcm+0.05} 180n {vcm+0.05} 181n {vcm-0.0005})
vinn inns 0 pwl(0 {vcm+0.05} 30n {vcm+0.05} 31n {vcm-0.0005} 80n {vcm-0.0005} 81n {vcm+0.0005}
+ 130n {vcm+0.0005} 131n {vcm-0.05} 180n {vcm-0.05} 181n {vcm+0.0005})
rinp inps inp 100
rinn inns inn 100
xcinp inp 0 cparasitic c=0.4p
xcinn inn 0 cparasitic c=0.4p

xdut vdd 0 inp inn clk q qb ravix_quantizer

* LOAD
* DAC select gates of both integrators and the SAR array, eight inputs on each output
xlq1 lq1 q vdd 0 sg13g2_inv_1
xlq2 lq2 q vdd 0 sg13g2_inv_1
xlq3 lq3 q vdd 0 sg13g2_inv_1
xlq4 lq4 q vdd 0 sg13g2_inv_1
xlq5 lq5 q vdd 0 sg13g2_inv_1
xlq6 lq6 q vdd 0 sg13g2_inv_1
xlq7 lq7 q vdd 0 sg13g2_inv_1
xlq8 lq8 q vdd 0 sg13g2_inv_1
xlb1 lb1 qb vdd 0 sg13g2_inv_1
xlb2 lb2 qb vdd 0 sg13g2_inv_1
xlb3 lb3 qb vdd 0 sg13g2_inv_1
xlb4 lb4 qb vdd 0 sg13g2_inv_1
xlb5 lb5 qb vdd 0 sg13g2_inv_1
xlb6 lb6 qb vdd 0 sg13g2_inv_1
xlb7 lb7 qb vdd 0 sg13g2_inv_1
xlb8 lb8 qb vdd 0 sg13g2_inv_1
xwq q 0 cparasitic c=30f
xwqb qb 0 cparasitic c=30f

.ic v(q)=0 v(qb)={vdd}
.tran 10p 250n 0 20p

.control
save clk q qb vdd
run
let half = v(vdd)[0] / 2

* Decision time from the strobe's mid-rise to q's mid-swing, for each 1 mV cycle
let td1 = 1
let td2 = 1
let td4 = 1
meas tran td1 trig v(clk) val=$&half rise=2 targ v(q) val=$&half rise=1
meas tran td2 trig v(clk) val=$&half rise=3 targ v(q) val=$&half fall=1
meas tran td4 trig v(clk) val=$&half rise=5 targ v(q) val=$&half fall=2
let tdec_ns = max(max(td1, td2), td4) * 1e9

* Sign, read at the end of each strobe
let q_end1 = 1
let q_end2 = 0
let q_end3 = 1
let q_end4 = 0
let q_end5 = 1
meas tran q_end1 find v(q) at=21n
meas tran q_end2 find v(q) at=71n
meas tran q_end3 find v(q) at=121n
meas tran q_end4 find v(q) at=171n
meas tran q_end5 find v(q) at=221n
let sign_errors = (q_end1 gt half) + (q_end2 lt half) + (q_end3 gt half) + (q_end4 lt half) + (q_end5 gt half)
echo tdec_ns = $&tdec_ns
echo sign_errors = $&sign_errors
.endc
.end
