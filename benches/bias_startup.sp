* ravix_bias start-up from a supply ramp
.param vdd=1.2

* SUPPLY RAMP
vsup supply 0 pwl(0 0 1u {vdd})
rsup supply vdd 1

xbias vdd 0 vbn vbp ravix_bias

* MIRROR LOADS
xcn vbn 0 cparasitic c=2p
xcp vdd vbp cparasitic c=2p   ; PMOS mirror gates couple to vdd, which delays self-start
xrefp dp vbp vdd vdd sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
vmp dp dpl 0
xloadn dpl dpl 0 0 sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xrefn dn vbn 0 0 sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
vmn dnl dn 0
xloadp dnl dnl vdd vdd sg13_lv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u

.tran 2n 10u 0 5n

.control
run
let ip = i(vmp)
let in = i(vmn)
let t = time
let np = length(t)
let ipf = ip[np-1]
let inf = in[np-1]

* Last sample outside 1% of the final current, on either reference device.
let last = 0
let k = 0
while k < np
  if abs(ip[k] - ipf) > 0.01 * abs(ipf) | abs(in[k] - inf) > 0.01 * abs(inf)
    let last = k
  end
  let k = k + 1
end
let tsettle = t[last]
if last < np - 1
  let tsettle = t[last + 1]
end
let startup_us = (tsettle - 1u) * 1e6
if startup_us < 0
  let startup_us = 0
end

* A core that never started reads as a failed start-up.
if ipf < 1u | inf < 1u | last >= np - 2
  let startup_us = 999
end
let ibias_ua = ipf * 1e6
let ibias_n_ua = inf * 1e6
let isupply_ua = -i(vsup)[np-1] * 1e6
echo startup_us = $&startup_us
echo ibias_ua = $&ibias_ua
echo ibias_n_ua = $&ibias_n_ua
echo isupply_ua = $&isupply_ua
.endc
.end
