Residue sampling: second integrator, quantizer and SAR array together
.param vdd=1.2
.param xcm=0.30

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
xbias vdd 0 vbn vbp ravix_bias

* LEVELS
* 100 ohm sources with about 59 pF of MIM on each level, as in the modulator
vrp refp_s 0 0.40
vrn refn_s 0 0.10
vrc refcm_s 0 0.25
voc vocm_s 0 0.30
rrp refp_s refp 100
rrn refn_s refn 100
rrc refcm_s refcm 100
roc vocm_s vocm 100
xdrp0 refp 0 cap_cmim w=70u l=70u
xdrp1 refp 0 cap_cmim w=70u l=70u
xdrp2 refp 0 cap_cmim w=70u l=70u
xdrp3 refp 0 cap_cmim w=70u l=70u
xdrp4 refp 0 cap_cmim w=70u l=70u
xdrp5 refp 0 cap_cmim w=70u l=70u
xdrp6 refp 0 cap_cmim w=70u l=70u
xdrp7 refp 0 cap_cmim w=70u l=70u
xdrn0 refn 0 cap_cmim w=70u l=70u
xdrn1 refn 0 cap_cmim w=70u l=70u
xdrn2 refn 0 cap_cmim w=70u l=70u
xdrn3 refn 0 cap_cmim w=70u l=70u
xdrn4 refn 0 cap_cmim w=70u l=70u
xdrn5 refn 0 cap_cmim w=70u l=70u
xdrn6 refn 0 cap_cmim w=70u l=70u
xdrn7 refn 0 cap_cmim w=70u l=70u
xdrc0 refcm 0 cap_cmim w=70u l=70u
xdrc1 refcm 0 cap_cmim w=70u l=70u
xdrc2 refcm 0 cap_cmim w=70u l=70u
xdrc3 refcm 0 cap_cmim w=70u l=70u
xdrc4 refcm 0 cap_cmim w=70u l=70u
xdrc5 refcm 0 cap_cmim w=70u l=70u
xdrc6 refcm 0 cap_cmim w=70u l=70u
xdrc7 refcm 0 cap_cmim w=70u l=70u
xdvo0 vocm 0 cap_cmim w=70u l=70u
xdvo1 vocm 0 cap_cmim w=70u l=70u
xdvo2 vocm 0 cap_cmim w=70u l=70u
xdvo3 vocm 0 cap_cmim w=70u l=70u
xdvo4 vocm 0 cap_cmim w=70u l=70u
xdvo5 vocm 0 cap_cmim w=70u l=70u
xdvo6 vocm 0 cap_cmim w=70u l=70u
xdvo7 vocm 0 cap_cmim w=70u l=70u
xwrp refp 0 cparasitic c=100f
xwrn refn 0 cparasitic c=100f
xwrc refcm 0 cparasitic c=100f

* CLOCK
* 20 MHz through 100 ohm with 0.5 ns edges. Cycle 0 of frame j starts at 55 ns + j * 400 ns.
vclk clks 0 pulse(0 {vdd} 5n 0.5n 0.5n 24.5n 50n)
rclk clks clk 100
xclk vdd 0 clk p1 p1d p2 p2d qclk ravix_clkgen
xwp1 p1 0 cparasitic c=80f
xwp1d p1d 0 cparasitic c=80f
xwp2 p2 0 cparasitic c=80f
xwp2d p2d 0 cparasitic c=80f

* FIRST INTEGRATOR STAND-IN
* x1 steps to a new differential level in the p2 half of every cycle 0, when the second integrator is
* not sampling, so that x2 and v1 follow a different pattern in every frame.
vx1p x1p_s 0 pwl(0 {xcm+0.02} 490n {xcm+0.02} 490.5n {xcm-0.10} 890n {xcm-0.10} 890.5n {xcm+0.085}
+ 1290n {xcm+0.085} 1290.5n {xcm-0.01})
vx1n x1n_s 0 pwl(0 {xcm-0.02} 490n {xcm-0.02} 490.5n {xcm+0.10} 890n {xcm+0.10} 890.5n {xcm-0.085}
+ 1290n {xcm-0.085} 1290.5n {xcm+0.01})
rx1p x1p_s x1p 100
rx1n x1n_s x1n 100

* First integrator's switch and DAC-select gates on the shared phases
xl1 p1 0 cparasitic c=200f
xl1d p1d 0 cparasitic c=150f
xl2 p2 0 cparasitic c=250f
xl2d p2d 0 cparasitic c=30f
xlv1 lv1 v1 p2d vdd 0 sg13g2_and2_2
xlv1b lv1b v1b p2d vdd 0 sg13g2_and2_2

* DEVICE UNDER TEST
.include $ROOT/levels/ravix_int2.spice
xint2 vdd 0 x1p x1n refp refn refcm vocm v1 v1b p1 p1d p2 p2d vbn vbp x2p x2n ravix_int2
xquant vdd 0 x2p x2n qclk v1 v1b ravix_quantizer
xcdac vdd 0 x2p x2n refp refn refcm v1 v1b p1 p1d en0 dac5 dac4 dac3 dac2 dac1 dac0 topp topn qclk ravix_cdac
xsarcomp vdd 0 topp topn p2 cmp cmpb ravix_sarcomp
xwv1 v1 0 cparasitic c=40f
xwv1b v1b 0 cparasitic c=40f
xwx2p x2p 0 cparasitic c=30f
xwx2n x2n 0 cparasitic c=30f

* SAR CONTROLS
* en0 is high for cycle 0 of every frame. The held code is 16 in cycles 1 to 3 and 48 in cycles 4 to 6,
* so that the two top-plate readings of a frame give the array's gain and the residue by interpolation.
ven0 en0_s 0 pulse(0 {vdd} 55n 0.5n 0.5n 49.5n 400n)
vd5 dac5_s 0 pulse(0 {vdd} 255n 0.5n 0.5n 249.5n 400n)
vhi hi_s 0 {vdd}
vlo lo_s 0 0
ren0 en0_s en0_a 100
rd5 dac5_s dac5_a 100
rhi hi_s hi 100
rlo lo_s lo 100
xben0 en0 en0_a vdd 0 sg13g2_buf_4
xbd5 dac5 dac5_a vdd 0 sg13g2_buf_4
xbd4 dac4 hi vdd 0 sg13g2_buf_4
xbd3 dac3 lo vdd 0 sg13g2_buf_4
xbd2 dac2 lo vdd 0 sg13g2_buf_4
xbd1 dac1 lo vdd 0 sg13g2_buf_4
xbd0 dac0 lo vdd 0 sg13g2_buf_4

* STARTING STATE
* The latches start from a defined state. The summing nodes, the shorted Cs2 bottom plates and the array's
* top plates have no DC path, so without starting values the operating point fails at ss and -40 C.
.ic v(v1)=0 v(v1b)={vdd} v(cmp)=0 v(cmpb)={vdd}
.ic v(x2p)=0.30 v(x2n)=0.30 v(xint2.gp)=0.25 v(xint2.gn)=0.25 v(topp)=0.25 v(topn)=0.25
.ic v(xint2.xsc.bsp)=0.30 v(xint2.xsc.bsn)=0.30

* reltol 1e-3 instead of the project's 1e-4, which moved this bench's figures by less than 2% of their
* limits at one corner and cut its time by half or more (design note, Merged fingers and reltol 1e-3).
.option reltol=1e-3

.control
save x2p x2n topp topn v1 p1 qclk vdd xcdac.samp
tran 20p 1590n 0 100p
let h = v(vdd)[0] / 2
let vr = 0.30
let lsb = vr / 32
let x2d = v(x2p) - v(x2n)
let topd = v(topp) - v(topn)

* Frames 1 to 3, after the integrator has left its starting state. Every measure is reset first,
* because a failed one keeps its old value.
let kick = 0
let kickref = 0
let reserr = 0
let settle = 0
let settleref = 0
let gap = 1
let gainsum = 0
let bad = 0
let j = 1
while j <= 3
  let t0 = 55n + j * 400n
  let t4 = t0 + 200n
  let tqr = -1
  let tqr4 = -1
  let tp1f = -1
  let tp1f4 = -1
  let tsamp = -1
  meas tran tqr when v(qclk)=$&h rise=1 td=$&t0
  meas tran tqr4 when v(qclk)=$&h rise=1 td=$&t4
  meas tran tp1f when v(p1)=$&h fall=1 td=$&t0
  meas tran tp1f4 when v(p1)=$&h fall=1 td=$&t4
  meas tran tsamp when v(xcdac.samp)=$&h rise=1 td=$&t0
  if tqr < 0 | tqr4 < 0 | tp1f < 0 | tp1f4 < 0 | tsamp < 0
    let bad = bad + 1
  else
    let tq0 = tqr - 50p
    let tq3 = tqr + 3n
    let tq40 = tqr4 - 50p
    let tq43 = tqr4 + 3n
    let ta = t0 + 175n
    let tb = t0 + 325n
    let x2ref = 99
    let x2max = 99
    let x2min = -99
    let x2ref4 = 99
    let x2max4 = 99
    let x2min4 = -99
    let x2s = 99
    let x2s4 = 99
    let v1s = -1
    let vta = 99
    let vtb = 99
    meas tran x2ref find x2d at=$&tq0
    meas tran x2max max x2d from=$&tqr to=$&tq3
    meas tran x2min min x2d from=$&tqr to=$&tq3
    meas tran x2ref4 find x2d at=$&tq40
    meas tran x2max4 max x2d from=$&tqr4 to=$&tq43
    meas tran x2min4 min x2d from=$&tqr4 to=$&tq43
    meas tran x2s find x2d at=$&tp1f
    meas tran x2s4 find x2d at=$&tp1f4
    meas tran v1s find v(v1) at=$&tp1f
    meas tran vta find topd at=$&ta
    meas tran vtb find topd at=$&tb

    * Quantizer input in the first 3 ns of its strobe, in cycle 0 and in cycle 4 (array idle)
    let kick = max(kick, max(x2max - x2ref, x2ref - x2min))
    let kickref = max(kickref, max(x2max4 - x2ref4, x2ref4 - x2min4))
    let gap = min(gap, tsamp - tqr)

    * Residue from the two readings: topp - topn = k * (dac - r), dac = -vr/2 and +vr/2
    let gain = (vtb - vta) / vr
    let rmeas = -vr / 2 - vta / gain
    let sign = 2 * (v1s gt h) - 1
    let rideal = x2s - 0.25 * vr * sign
    let err = abs(rmeas - rideal) / lsb
    let reserr = max(reserr, err)
    let gainsum = gainsum + gain

    * x2 at p1 fall against its value before the strobe, with the array and in an idle cycle. Right after
    * qclk falls x2 still carries the quantizer's reset kick, so the reference is taken before the strobe.
    let settle = max(settle, abs(x2s - x2ref) / lsb)
    let settleref = max(settleref, abs(x2s4 - x2ref4) / lsb)
    echo frame $&j x2 $&x2ref v1 $&sign residue $&rmeas ideal $&rideal err $&err gain $&gain
    if abs(x2ref) > 1 | abs(x2s) > 1 | abs(x2s4) > 1 | v1s < -0.5 | abs(vta) > 1 | abs(vtb) > 1 | gain < 0.3
      let bad = bad + 1
    end
  end
  let j = j + 1
end

let quantizer_kick_mv = kick * 1e3
let quantizer_kick_idle_mv = kickref * 1e3
let array_connect_ns = gap * 1e9
let residue_error_lsb = reserr
let x2_settle_error_lsb = settle
let x2_settle_idle_lsb = settleref
let cdac_gain = gainsum / 3
if bad > 0
  let quantizer_kick_mv = 999
  let array_connect_ns = 0
  let residue_error_lsb = 999
  let x2_settle_error_lsb = 999
end
echo quantizer_kick_mv = $&quantizer_kick_mv
echo quantizer_kick_idle_mv = $&quantizer_kick_idle_mv
echo array_connect_ns = $&array_connect_ns
echo residue_error_lsb = $&residue_error_lsb
echo x2_settle_error_lsb = $&x2_settle_error_lsb
echo x2_settle_idle_lsb = $&x2_settle_idle_lsb
echo cdac_gain = $&cdac_gain

* Output common mode of the second integrator over the last cycle
let x2cm = (v(x2p) + v(x2n)) / 2 - 0.30
let cm = 1
meas tran cm avg x2cm from=1540n to=1590n
let x2_cm_mv = cm * 1e3
echo x2_cm_mv = $&x2_cm_mv
.endc
.end
