Modulator output common modes after a supply ramp
.param vdd=1.2
.param tramp=1u

* SUPPLY RAMP
* Every node starts at 0 V (uic). The levels ramp with the supply, as from a reference on the same rail.
vsup supply 0 pwl(0 0 {tramp} {vdd})
rsup supply vdd 1
vrp refp_s 0 pwl(0 0 {tramp} 0.40)
vrn refn_s 0 pwl(0 0 {tramp} 0.10)
vrc refcm_s 0 pwl(0 0 {tramp} 0.25)
voc vocm_s 0 pwl(0 0 {tramp} 0.30)
rrp refp_s refp 100
rrn refn_s refn 100
rrc refcm_s refcm 100
roc vocm_s vocm 100

* INPUT AT 0 FS
vip vinp_s 0 pwl(0 0 {tramp} 0.25)
vin vinn_s 0 pwl(0 0 {tramp} 0.25)
rip vinp_s vinp 100
rin vinn_s vinn 100

* CLOCK
* 20 MHz from the start. A kit buffer on the ramping rail makes the clock swing follow the supply.
vclk clks 0 pulse(0 {vdd} 5n 0.5n 0.5n 24.5n 50n)
rclk clks clk_s 100
xbclk clk clk_s vdd 0 sg13g2_buf_4

* SAR CONTROLS HELD LOW
vlo lo_s 0 0
rlo lo_s lo 100
xben0 en0 lo vdd 0 sg13g2_buf_4
xbd5 dac5 lo vdd 0 sg13g2_buf_4
xbd4 dac4 lo vdd 0 sg13g2_buf_4
xbd3 dac3 lo vdd 0 sg13g2_buf_4
xbd2 dac2 lo vdd 0 sg13g2_buf_4
xbd1 dac1 lo vdd 0 sg13g2_buf_4
xbd0 dac0 lo vdd 0 sg13g2_buf_4

* A 1 Tohm shunt on every node keeps the step control from collapsing where the clock generator's
* RC-delayed inverters switch (the run stopped there with "timestep too small" at ss during the ramp).
.option rshunt=1e12
* reltol 1e-3 instead of the project's 1e-4, which moved this bench's figures by less than 2% of their
* limits at one corner and cut its time by half or more (design note, Merged fingers and reltol 1e-3).
.option reltol=1e-3

.include $ROOT/levels/ravix_modulator.spice
xmod vdd 0 vinp vinn refp refn refcm vocm clk en0 dac5 dac4 dac3 dac2 dac1 dac0 cmp v1 p1 p2 ravix_modulator

.control
* Ports and named nets only, because extraction renames the OTAs' internal nets
save vdd vocm xmod.x1p xmod.x1n xmod.x2p xmod.x2n xmod.vbn xmod.vbp
tran 50p 2.5u 0 200p uic
let cm1 = (v(xmod.x1p) + v(xmod.x1n)) / 2 - v(vocm)
let cm2 = (v(xmod.x2p) + v(xmod.x2n)) / 2 - v(vocm)

* Cycle averages from the ramp end. A window that fails to measure counts as out of range.
let limit = 20m
let cycles = 30
let avg1 = vector(cycles)
let avg2 = vector(cycles)
let n = 0
while n < cycles
  let ta = 1u + n * 50n
  let tb = ta + 50n
  let a1 = 1
  let a2 = 1
  meas tran a1 avg cm1 from=$&ta to=$&tb
  meas tran a2 avg cm2 from=$&ta to=$&tb
  let avg1[n] = a1
  let avg2[n] = a2
  let n = n + 1
end

* Settling to vocm, and to the common modes' own final values (5 mV), which tells a stuck loop from an offset
let last = cycles - 1
let tlast = 0
let tfinal = 0
let n = 0
while n < cycles
  if abs(avg1[n]) > limit | abs(avg2[n]) > limit
    let tlast = (n + 1) * 50n
  end
  if abs(avg1[n] - avg1[last]) > 5m | abs(avg2[n] - avg2[last]) > 5m
    let tfinal = (n + 1) * 50n
  end
  let n = n + 1
end
let powerup_cm_mv = max(abs(avg1[last]), abs(avg2[last])) * 1e3
let cm_settle_us = tlast * 1e6
if tlast > 1.49u
  let cm_settle_us = 999
end
let cm_final_settle_us = tfinal * 1e6
let cm1_mv = avg1[last] * 1e3
let cm2_mv = avg2[last] * 1e3
echo powerup_cm_mv = $&powerup_cm_mv
echo cm_settle_us = $&cm_settle_us
echo cm_final_settle_us = $&cm_final_settle_us
echo cm1_mv = $&cm1_mv
echo cm2_mv = $&cm2_mv

* Bias levels over the last cycle
meas tran vbn_end avg v(xmod.vbn) from=2.45u to=2.5u
meas tran vbp_end avg v(xmod.vbp) from=2.45u to=2.5u
.endc
.end
