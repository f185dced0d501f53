* ravix_clkgen phases, non-overlap and delays
.param vdd=1.2

vsup vdd 0 {vdd}

* CLOCK
* 20 MHz, 50% duty, through 100 ohm with 0.5 ns edges
vclk clks 0 pulse(0 {vdd} 5n 0.5n 0.5n 24.5n 50n)
rclk clks clk 100

xdut vdd 0 clk p1 p1d p2 p2d qclk ravix_clkgen

* LOAD
* Switch gates at about 14 fF/um2 of gate area on each phase, plus 80 fF of wiring. The loads allow for the
* first integrator's switches at 2.5 times their present width, so they are above the present load.
xl1 p1 0 cparasitic c=0.8p
xl1d p1d 0 cparasitic c=0.85p
xl2 p2 0 cparasitic c=1.3p
xl2d p2d 0 cparasitic c=0.5p
xlq qclk 0 cparasitic c=0.5p

.tran 10p 160n 0 20p

.control
save p1 p1d p2 p2d qclk vdd i(vsup)
run
let h = v(vdd)[0] / 2

* Edges of the third cycle, from 100 ns on
meas tran gap_p1d_p2 trig v(p1d) val=$&h fall=1 td=100n targ v(p2) val=$&h rise=1 td=100n
meas tran gap_p1d_p2d trig v(p1d) val=$&h fall=1 td=100n targ v(p2d) val=$&h rise=1 td=100n
meas tran gap_p2d_p1 trig v(p2d) val=$&h fall=1 td=100n targ v(p1) val=$&h rise=1 td=100n
meas tran gap_p2d_p1d trig v(p2d) val=$&h fall=1 td=100n targ v(p1d) val=$&h rise=1 td=100n
meas tran p1w trig v(p1) val=$&h rise=1 td=100n targ v(p1) val=$&h fall=1 td=100n
meas tran p2w trig v(p2) val=$&h rise=1 td=100n targ v(p2) val=$&h fall=1 td=140n
meas tran p1d_lag trig v(p1) val=$&h fall=1 td=100n targ v(p1d) val=$&h fall=1 td=100n
meas tran p2d_lag trig v(p2) val=$&h fall=1 td=140n targ v(p2d) val=$&h fall=1 td=140n
meas tran p1d_lead trig v(p1d) val=$&h rise=1 td=100n targ v(p1) val=$&h rise=1 td=100n
meas tran p2d_lead trig v(p2d) val=$&h rise=1 td=100n targ v(p2) val=$&h rise=1 td=100n
meas tran qclk_skew trig v(p1) val=$&h rise=1 td=100n targ v(qclk) val=$&h rise=1 td=100n
meas tran qclkw trig v(qclk) val=$&h rise=1 td=100n targ v(qclk) val=$&h fall=1 td=100n
meas tran iavg avg i(vsup) from=105n to=155n

let nonoverlap_ns = min(min(gap_p1d_p2, gap_p1d_p2d), min(gap_p2d_p1, gap_p2d_p1d)) * 1e9
let p1_width_ns = p1w * 1e9
let p2_width_ns = p2w * 1e9
let p1d_fall_delay_ns = p1d_lag * 1e9
let p2d_fall_delay_ns = p2d_lag * 1e9
let pd_rise_lead_ns = max(p1d_lead, p2d_lead) * 1e9
let qclk_skew_ns = qclk_skew * 1e9
let qclk_width_ns = qclkw * 1e9
let clkgen_power_mw = -iavg * v(vdd)[0] * 1e3
echo nonoverlap_ns = $&nonoverlap_ns
echo p1_width_ns = $&p1_width_ns
echo p2_width_ns = $&p2_width_ns
echo p1d_fall_delay_ns = $&p1d_fall_delay_ns
echo p2d_fall_delay_ns = $&p2d_fall_delay_ns
echo pd_rise_lead_ns = $&pd_rise_lead_ns
echo qclk_skew_ns = $&qclk_skew_ns
echo qclk_width_ns = $&qclk_width_ns
echo clkgen_power_mw = $&clkgen_power_mw
.endc
.end
