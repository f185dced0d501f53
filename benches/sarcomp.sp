* ravix_sarcomp decision time and sign at 1 mV
.param vdd=1.2
.param vcm=0.25

* SUPPLY
vsup vdd 0 {vdd}

* STROBE
* p2-like strobe, 22 ns high in a 50 ns cycle, through 100 ohm with 0.5 ns edges
vclk clks 0 pulse(0 {vdd} 10n 0.5n 0.5n 21.5n 50n)
rclk clks clk 100

* INPUT
* Differential input per cycle: -100 mV, +1 mV, -1 mV, +100 mV, -1 mV, changed while the strobe is low.
vinp inps 0 pwl(0 {vcm-0.05} 40n {vcm-0.05} 41n {vcm+0.0005} 90n {vcm+0.0005} 91n {vcm-0.0005}
+ 140n {vcm-0.0005} 141n {vcm+0.05} 190n {vcm+0.05} 191n {vcm-0.0005})
vinn inns 0 pwl(0 {vcm+0.05} 40n {vcm+0.05} 41n {vcm-0.0005} 90n {vcm-0.0005} 91n {vcm+0.0005}
+ 140n {vcm+0.0005} 141n {vcm-0.05} 190n {vcm-0.05} 191n {vcm+0.0005})
rinp inps inp 100
rinn inns inn 100
xcinp inp 0 cparasitic c=0.5p   ; CDAC top plate
xcinn inn 0 cparasitic c=0.5p

xdut vdd 0 inp inn clk q qb ravix_sarcomp

* LOAD
* SAR logic input buffer and wiring
xlq1 lq1 q vdd 0 sg13g2_inv_1
xlq2 lq2 q vdd 0 sg13g2_inv_1
xlb1 lb1 qb vdd 0 sg13g2_inv_1
xlb2 lb2 qb vdd 0 sg13g2_inv_1
xwq q 0 cparasitic c=10f
xwqb qb 0 cparasitic c=10f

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
meas tran q_end1 find v(q) at=31n
meas tran q_end2 find v(q) at=81n
meas tran q_end3 find v(q) at=131n
meas tran q_end4 find v(q) at=181n
meas tran q_end5 find v(q) at=231n
let sign_errors = (q_end1 gt half) + (q_end2 lt half) + (q_end3 gt half) + (q_end4 lt half) + (q_end5 gt half)
echo tdec_ns = $&tdec_ns
echo sign_errors = $&sign_errors
.endc
.end
