Integrator output common modes from a rail, both integrators switching
.param vdd=1.2
.param rail=1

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
vclk clks 0 pulse(0 {vdd} 25n 0.4n 0.4n 24.6n 50n)
rclk clks clk 100
xclk vdd 0 clk p1 p1d p2 p2d qclk ravix_clkgen

* INPUT AT 0 FS
vip vips 0 0.25
vin vins 0 0.25
rip vips vinp 100
rin vins vinn 100

* LOOP
* The quantizer closes the loop as in the modulator, so both integrators switch.
xint1 vdd 0 vinp vinn refp refn vicm vocm v1 v1b p1 p1d p2 p2d vbn vbp x1p x1n ravix_int1
xint2 vdd 0 x1p x1n refp refn vicm vocm v1 v1b p1 p1d p2 p2d vbn vbp x2p x2n ravix_int2
xquant vdd 0 x2p x2n qclk v1 v1b ravix_quantizer

.include $ROOT/levels/ravix_int1.spice
.include $ROOT/levels/ravix_int2.spice

* KICK TO A RAIL
* For the first 40 ns kit transistors hold every integrator output at the supply (rail = 1) or at
* ground (rail = 0), and the summing nodes follow through Ci. The run starts from the operating point,
* which a forced rail would not give.
vkp kp 0 pwl(0 {vdd - rail*vdd} 40n {vdd - rail*vdd} 40.4n {vdd})
vkn kn 0 pwl(0 {(1 - rail)*vdd} 40n {(1 - rail)*vdd} 40.4n 0)
xkp1 x1p kp vdd vdd sg13_lv_pmos w=50u l=0.13u ng=10 as=15p ad=15p ps=100.6u pd=100.6u
xkp2 x1n kp vdd vdd sg13_lv_pmos w=50u l=0.13u ng=10 as=15p ad=15p ps=100.6u pd=100.6u
xkp3 x2p kp vdd vdd sg13_lv_pmos w=50u l=0.13u ng=10 as=15p ad=15p ps=100.6u pd=100.6u
xkp4 x2n kp vdd vdd sg13_lv_pmos w=50u l=0.13u ng=10 as=15p ad=15p ps=100.6u pd=100.6u
xkn1 x1p kn 0 0 sg13_lv_nmos w=50u l=0.13u ng=10 as=15p ad=15p ps=100.6u pd=100.6u
xkn2 x1n kn 0 0 sg13_lv_nmos w=50u l=0.13u ng=10 as=15p ad=15p ps=100.6u pd=100.6u
xkn3 x2p kn 0 0 sg13_lv_nmos w=50u l=0.13u ng=10 as=15p ad=15p ps=100.6u pd=100.6u
xkn4 x2n kn 0 0 sg13_lv_nmos w=50u l=0.13u ng=10 as=15p ad=15p ps=100.6u pd=100.6u

* START
* The summing nodes float in p1, so the operating point needs them held by the .ic.
.ic v(v1)=0 v(v1b)={vdd}
.ic v(x1p)=0.3 v(x1n)=0.3 v(x2p)=0.3 v(x2n)=0.3
.ic v(xint1.gp)=0.25 v(xint1.gn)=0.25 v(xint2.gp)=0.25 v(xint2.gn)=0.25

* reltol 1e-3 instead of the project's 1e-4, which moved this bench's figures by less than 2% of their
* limits at one corner and cut its time by half or more (design note, Merged fingers and reltol 1e-3).
.option reltol=1e-3

.control
set noaskquit
save x1p x1n x2p x2n vocm p1
tran 0.2n 640n
let cm1 = (v(x1p) + v(x1n))/2 - v(vocm)
let cm2 = (v(x2p) + v(x2n))/2 - v(vocm)

* CYCLE AVERAGES
let cycles = 12
let avg1 = vector(cycles)
let avg2 = vector(cycles)
let n = 0
while n < cycles
  let ta = 40n + n * 50n
  let tb = ta + 50n
  meas tran a1 avg cm1 from=$&ta to=$&tb
  meas tran a2 avg cm2 from=$&ta to=$&tb
  let avg1[n] = a1
  let avg2[n] = a2
  let n = n + 1
end

* RECOVERY
* Recovery runs from the release of the outputs to the end of the last cycle whose average is 20 mV or
* more off vocm.
let tback = 0
let n = 0
while n < cycles
  if abs(avg1[n]) >= 20m | abs(avg2[n]) >= 20m
    let tback = (n + 1) * 50n
  end
  let n = n + 1
end
let cm_recovery_ns = tback * 1e9

* SETTLED COMMON MODES
* Taken 1 ns before each clock edge of the last two cycles (p1 ends first), where both phases have settled
let ends1 = vector(4)
let ends2 = vector(4)
let n = 0
while n < 4
  let te = 525n + n * 25n + 24n
  meas tran e1 find cm1 at=$&te
  meas tran e2 find cm2 at=$&te
  let ends1[n] = e1
  let ends2[n] = e2
  let n = n + 1
end
let cm1_error_mv = vecmax(abs(ends1)) * 1e3
let cm2_error_mv = vecmax(abs(ends2)) * 1e3
let cm_error_mv = max(cm1_error_mv, cm2_error_mv)
let cm1_p1_mv = ends1[0] * 1e3
let cm1_p2_mv = ends1[1] * 1e3
let cm2_p1_mv = ends2[0] * 1e3
let cm2_p2_mv = ends2[1] * 1e3
print cm_recovery_ns cm1_error_mv cm2_error_mv cm_error_mv cm1_p1_mv cm1_p2_mv cm2_p1_mv cm2_p2_mv
.endc
.end
