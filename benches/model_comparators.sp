Untrimmed offsets of the quantizer and the SAR comparator

* SUPPLY
vdd vdd 0 {vdd}

* QUANTIZER
* Strobe like qclk (11 ns high), input around vocm from x2 through 100 ohm. In the converter v1 and v1b each drive
* one DAC select gate in each integrator and one in the array, over 40 fF of wiring.
vqclk qclks 0 pulse(0 {vdd} 1n 0.3n 0.3n 11n 50n)
rqclk qclks qclk 100
vqp qps 0 dc 0.30
vqd qps qns dc 0
rqp qps qip 100
rqn qns qin 100
xcqp qip 0 cparasitic c=0.4p
xcqn qin 0 cparasitic c=0.4p
xquant vdd 0 qip qin qclk q qb ravix_quantizer
xlq1 lq1 q vdd 0 sg13g2_inv_1
xlq2 lq2 q vdd 0 sg13g2_inv_1
xlq3 lq3 q vdd 0 sg13g2_inv_1
xlb1 lb1 qb vdd 0 sg13g2_inv_1
xlb2 lb2 qb vdd 0 sg13g2_inv_1
xlb3 lb3 qb vdd 0 sg13g2_inv_1
xwq q 0 cparasitic c=40f
xwqb qb 0 cparasitic c=40f

* SAR COMPARATOR
* Input around refcm from the array's top plates, outputs into the SAR logic's buffers. The strobe
* is 11 ns high, longer than the comparator's decision at 1 mV (at most 10 ns).
vsclk sclks 0 pulse(0 {vdd} 1n 0.3n 0.3n 11n 50n)
rsclk sclks sclk 100
vsp sps 0 dc 0.25
vsd sps sns dc 0
rsp sps sip 100
rsn sns sin 100
xcsp sip 0 cparasitic c=0.5p
xcsn sin 0 cparasitic c=0.5p
xsarcomp vdd 0 sip sin sclk c cb ravix_sarcomp
xlc1 lc1 c vdd 0 sg13g2_inv_1
xlc2 lc2 c vdd 0 sg13g2_inv_1
xlcb1 lcb1 cb vdd 0 sg13g2_inv_1
xlcb2 lcb2 cb vdd 0 sg13g2_inv_1
xwc c 0 cparasitic c=10f
xwcb cb 0 cparasitic c=10f

.ic v(q)=0 v(qb)={vdd} v(c)=0 v(cb)={vdd}

.control
set noaskquit
save q c vdd

* BISECTION
* Both comparators are bisected at once over +-40 mV, one strobe per step, 8 steps (0.31 mV). A source's
* value is the input inp - inn, and q = 1 means that the comparator saw it above its offset.
set qlo = -0.04
set qhi = 0.04
set slo = -0.04
set shi = 0.04
repeat 8
  let qmid = ($qlo + $qhi)/2
  let smid = ($slo + $shi)/2
  set qmidv = "$&qmid"
  set smidv = "$&smid"
  alter vqd dc = $qmidv
  alter vsd dc = $smidv
  tran 0.2n 12n
  let half = v(vdd)[0]/2
  meas tran qend find v(q) at=11.5n
  meas tran send find v(c) at=11.5n
  if qend > half
    set qhi = $qmidv
  else
    set qlo = $qmidv
  end
  if send > half
    set shi = $smidv
  else
    set slo = $smidv
  end
  destroy
end
let quantizer_offset_mv = ($qlo + $qhi)/2*1e3
let sarcomp_offset_mv = ($slo + $shi)/2*1e3
print quantizer_offset_mv sarcomp_offset_mv
.endc
.end
