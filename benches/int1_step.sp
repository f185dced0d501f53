First integrator settling for the largest step
.param vdd=1.2
.param tlong=0

* SUPPLY, BIAS AND LEVELS
vdd vdd 0 {vdd}
xbias vdd 0 vbn vbp ravix_bias
vrp refp_s 0 0.40
vrn refn_s 0 0.10
vic vicm_s 0 0.25
voc vocm_s 0 0.30
rrp refp_s refp 100
rrn refn_s refn 100
ric vicm_s vicm 100
roc vocm_s vocm 100
crp refp 0 50p
crn refn 0 50p
cic vicm 0 50p
coc vocm 0 50p

* CLOCK
* 20 MHz with 0.4 ns edges; tlong stretches the low half of the step cycle (2.000 to 2.050 us) for the reference value.
vclk clks 0 pwl(0 0 {0.0n} {vdd} {25.0n} {vdd} {25.4n} 0 {49.6n} 0 {50.0n} {vdd} {75.0n} {vdd} 
+ {75.4n} 0 {99.6n} 0 {100.0n} {vdd} {125.0n} {vdd} {125.4n} 0 {149.6n} 0 {150.0n} {vdd} {175.0n} {vdd} 
+ {175.4n} 0 {199.6n} 0 {200.0n} {vdd} {225.0n} {vdd} {225.4n} 0 {249.6n} 0 {250.0n} {vdd} 
+ {275.0n} {vdd} {275.4n} 0 {299.6n} 0 {300.0n} {vdd} {325.0n} {vdd} {325.4n} 0 {349.6n} 0 
+ {350.0n} {vdd} {375.0n} {vdd} {375.4n} 0 {399.6n} 0 {400.0n} {vdd} {425.0n} {vdd} {425.4n} 0 
+ {449.6n} 0 {450.0n} {vdd} {475.0n} {vdd} {475.4n} 0 {499.6n} 0 {500.0n} {vdd} {525.0n} {vdd} 
+ {525.4n} 0 {549.6n} 0 {550.0n} {vdd} {575.0n} {vdd} {575.4n} 0 {599.6n} 0 {600.0n} {vdd} 
+ {625.0n} {vdd} {625.4n} 0 {649.6n} 0 {650.0n} {vdd} {675.0n} {vdd} {675.4n} 0 {699.6n} 0 
+ {700.0n} {vdd} {725.0n} {vdd} {725.4n} 0 {749.6n} 0 {750.0n} {vdd} {775.0n} {vdd} {775.4n} 0 
+ {799.6n} 0 {800.0n} {vdd} {825.0n} {vdd} {825.4n} 0 {849.6n} 0 {850.0n} {vdd} {875.0n} {vdd} 
+ {875.4n} 0 {899.6n} 0 {900.0n} {vdd} {925.0n} {vdd} {925.4n} 0 {949.6n} 0 {950.0n} {vdd} 
+ {975.0n} {vdd} {975.4n} 0 {999.6n} 0 {1000.0n} {vdd} {1025.0n} {vdd} {1025.4n} 0 {1049.6n} 0 
+ {1050.0n} {vdd} {1075.0n} {vdd} {1075.4n} 0 {1099.6n} 0 {1100.0n} {vdd} {1125.0n} {vdd} {1125.4n} 0 
+ {1149.6n} 0 {1150.0n} {vdd} {1175.0n} {vdd} {1175.4n} 0 {1199.6n} 0 {1200.0n} {vdd} {1225.0n} {vdd} 
+ {1225.4n} 0 {1249.6n} 0 {1250.0n} {vdd} {1275.0n} {vdd} {1275.4n} 0 {1299.6n} 0 {1300.0n} {vdd} 
+ {1325.0n} {vdd} {1325.4n} 0 {1349.6n} 0 {1350.0n} {vdd} {1375.0n} {vdd} {1375.4n} 0 {1399.6n} 0 
+ {1400.0n} {vdd} {1425.0n} {vdd} {1425.4n} 0 {1449.6n} 0 {1450.0n} {vdd} {1475.0n} {vdd} {1475.4n} 0 
+ {1499.6n} 0 {1500.0n} {vdd} {1525.0n} {vdd} {1525.4n} 0 {1549.6n} 0 {1550.0n} {vdd} {1575.0n} {vdd} 
+ {1575.4n} 0 {1599.6n} 0 {1600.0n} {vdd} {1625.0n} {vdd} {1625.4n} 0 {1649.6n} 0 {1650.0n} {vdd} 
+ {1675.0n} {vdd} {1675.4n} 0 {1699.6n} 0 {1700.0n} {vdd} {1725.0n} {vdd} {1725.4n} 0 {1749.6n} 0 
+ {1750.0n} {vdd} {1775.0n} {vdd} {1775.4n} 0 {1799.6n} 0 {1800.0n} {vdd} {1825.0n} {vdd} {1825.4n} 0 
+ {1849.6n} 0 {1850.0n} {vdd} {1875.0n} {vdd} {1875.4n} 0 {1899.6n} 0 {1900.0n} {vdd} {1925.0n} {vdd} 
+ {1925.4n} 0 {1949.6n} 0 {1950.0n} {vdd} {1975.0n} {vdd} {1975.4n} 0 {1999.6n} 0 {2000.0n} {vdd} 
+ {2025.0n} {vdd} {2025.4n} 0 {2049.6n+tlong} 0 {2050.0n+tlong} {vdd} {2075.0n+tlong} {vdd} 
+ {2075.4n+tlong} 0 {2099.6n+tlong} 0 {2100.0n+tlong} {vdd} {2125.0n+tlong} {vdd} {2125.4n+tlong} 0 
+ {2149.6n+tlong} 0 {2150.0n+tlong} {vdd} {2175.0n+tlong} {vdd} {2175.4n+tlong} 0 {2199.6n+tlong} 0 
+ {2200.0n+tlong} {vdd} {2225.0n+tlong} {vdd} {2225.4n+tlong} 0 {2249.6n+tlong} 0 {2250.0n+tlong} {vdd} 
+ {2275.0n+tlong} {vdd} {2275.4n+tlong} 0 {2299.6n+tlong} 0 {2300.0n+tlong} {vdd} {2325.0n+tlong} {vdd} 
+ {2325.4n+tlong} 0 {2349.6n+tlong} 0 {2350.0n+tlong} {vdd} {2375.0n+tlong} {vdd} {2375.4n+tlong} 0 
+ {2399.6n+tlong} 0 {2400.0n+tlong} {vdd} {2425.0n+tlong} {vdd} {2425.4n+tlong} 0 {2449.6n+tlong} 0 
+ {2450.0n+tlong} {vdd} {2475.0n+tlong} {vdd} {2475.4n+tlong} 0 {2499.6n+tlong} 0 {2500.0n+tlong} {vdd} 
+ {2525.0n+tlong} {vdd} {2525.4n+tlong} 0 {2549.6n+tlong} 0 {2550.0n+tlong} {vdd} {2575.0n+tlong} {vdd} 
+ {2575.4n+tlong} 0)
rclk clks clk 100
xclk vdd 0 clk p1 p1d p2 p2d qclk ravix_clkgen
vv1 v1s 0 0
vv1b v1bs 0 {vdd}
rv1 v1s v1 100
rv1b v1bs v1b 100

* INPUT
* Before the step the input equals the DAC level, so x1 stays put. The sampled step is +0.5 FS
* against a DAC at -VR, a change of 0.4 * 0.45 V on x1.
vip vips 0 pwl(0 0.1 1.99u 0.1 1.9904u 0.325 2.03u 0.325 2.0304u 0.1)
vin vins 0 pwl(0 0.4 1.99u 0.4 1.9904u 0.175 2.03u 0.175 2.0304u 0.4)
rip vips vinp 100
rin vins vinn 100

* FIRST INTEGRATOR AND ITS LOAD
xint1 vdd 0 vinp vinn refp refn vicm vocm v1 v1b p1 p1d p2 p2d vbn vbp x1p x1n ravix_int1
xint2 vdd 0 x1p x1n refp refn vicm vocm v1 v1b p1 p1d p2 p2d vbn vbp x2p x2n ravix_int2

.include $ROOT/levels/ravix_int1.spice
.include $ROOT/levels/ravix_int2.spice

.control
set noaskquit
save x1p x1n p2 vdd
let tstop = 2.1u
tran 0.05n 2.1u
let x1d = v(x1p) - v(x1n)
let half = v(vdd)/2
meas tran tp2 when v(p2)=half rise=1 from=2.02u
let t20 = tp2 + 20n
meas tran xbefore find x1d at=2.015u
meas tran x20 find x1d at=$&t20
alterparam tlong=0.5u
reset
tran 0.05n 2.6u
let x1d = v(x1p) - v(x1n)
meas tran xlong find x1d at=2.5u
let step = xlong - tran1.xbefore
let settle_error_pct = abs(tran1.x20 - xlong)/abs(step)*100
let step_mv = step*1e3
print step_mv settle_error_pct
.endc
.end
