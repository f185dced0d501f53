Ravix switch bench: threshold against L and VSB, on-resistance over each switch's node range
.param vdd=1.2

* THRESHOLD PROBES
* Vth is taken at 100 nA x W/L with 50 mV on the drain; the body is pulled below the source for VSB
vgate g 0 0
vdrain dth 0 0.05
vb0 b0 0 0
vb1 b1 0 -0.25
vb2 b2 0 -0.45
Xn13a s13a_d g 0 b0 sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
vs13 dth s13a_d 0
vs50a dth s50a_d 0
Xn50a s50a_d g 0 b0 sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
vs50b dth s50b_d 0
Xn50b s50b_d g 0 b1 sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
vs50c dth s50c_d 0
Xn50c s50c_d g 0 b2 sg13_lv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
vs10a dth s10a_d 0
Xn10a s10a_d g 0 b0 sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u
vs10b dth s10b_d 0
Xn10b s10b_d g 0 b2 sg13_lv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* ON-RESISTANCE PROBE
* One 1 um switch, gate at the supply, both terminals at the node level with 10 mV across
vgon gon 0 {vdd}
vnode node 0 0.25
vacross dron node 10m
Xron dron gon node 0 sg13_lv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u

.control
dc vgate 0 1.0 2m
meas dc vth_l013_vsb0 when i(vs13)=1.538e-6
meas dc vth_l050_vsb0 when i(vs50a)=0.4e-6
meas dc vth_l050_vsb025 when i(vs50b)=0.4e-6
meas dc vth_l050_vsb045 when i(vs50c)=0.4e-6
meas dc vth_l100_vsb0 when i(vs10a)=0.2e-6
meas dc vth_l100_vsb045 when i(vs10b)=0.2e-6
dc vnode 0.05 0.55 0.01
let ron_um = 0.01/abs(i(vacross))
meas dc ron_um_010 find ron_um at=0.10
meas dc ron_um_025 find ron_um at=0.25
meas dc ron_um_030 find ron_um at=0.30
meas dc ron_um_040 find ron_um at=0.40
meas dc ron_um_045 find ron_um at=0.45
meas dc ron_um_050 find ron_um at=0.50

* SETTLING BUDGETS
* Each path sums its switches at the top of their node range, where the resistance is highest.
* tau limits: sampling 20 ns to 1e-4 (2.2 ns); switches inside an integrator's loop 1 ns, well clear
* of its 100 MHz bandwidth; array sampling 8.7 ns (qclk fall to p1d fall at ss) to 0.1 LSB (1.3 ns);
* array conversion 21 ns to 0.1 LSB (3.2 ns); CMFB refresh 20 ns to 1e-3 (2.9 ns).
meas dc r025 find ron_um at=0.25
meas dc r036 find ron_um at=0.36
meas dc r040 find ron_um at=0.40
meas dc r047 find ron_um at=0.47
let tau_sc1_sample = (r025/12 + r036/16) * 2p
let tau_sc1_integrate = (r025/24 + r040/24) * 2p
let tau_sc2_sample = (r025/4 + r047/6) * 0.25p
let tau_sc2_integrate = (r025/6 + r047/6) * 0.25p
let tau_sc2_dac = (r025/6 + r040/4) * 0.2p
let tau_cdac_sample = r047/4 * 0.16p + r025/4 * 0.4p
let tau_cdac_lsb = r047/0.5 * 5f + r025/4 * 0.4p
let tau_cdac_convert = r040/4 * 0.16p
let tau_cdac_gamma = r040/2 * 80f
let tau_cmfb = (r047/2 + r040/0.4) * 100f
let ratio_sc1_sample = tau_sc1_sample / 2.2n
let ratio_sc1_integrate = tau_sc1_integrate / 1n
let ratio_sc2_sample = tau_sc2_sample / 2.2n
let ratio_sc2_integrate = tau_sc2_integrate / 1n
let ratio_sc2_dac = tau_sc2_dac / 1n
let ratio_cdac_sample = tau_cdac_sample / 1.3n
let ratio_cdac_lsb = tau_cdac_lsb / 1.3n
let ratio_cdac_convert = tau_cdac_convert / 3.2n
let ratio_cdac_gamma = tau_cdac_gamma / 3.2n
let ratio_cmfb = tau_cmfb / 2.9n
let ron_ratio_worst = vecmax(ratio_sc1_sample)
foreach path ratio_sc1_integrate ratio_sc2_sample ratio_sc2_integrate ratio_sc2_dac ratio_cdac_sample ratio_cdac_lsb ratio_cdac_convert ratio_cdac_gamma ratio_cmfb
  if $path > ron_ratio_worst
    let ron_ratio_worst = $path
  end
end
print ratio_sc1_sample ratio_sc1_integrate ratio_sc2_sample ratio_sc2_integrate ratio_sc2_dac
print ratio_cdac_sample ratio_cdac_lsb ratio_cdac_convert ratio_cdac_gamma ratio_cmfb
print ron_ratio_worst
.endc
.end
