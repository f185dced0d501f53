Crossings
=========

The locked corners are tt, ss at 1.08 V and -40 C, and ff at 1.32 V and 125 C. The specification's ranges also
allow their crossings, and we run each block's shortest bench once at each of them outside CI
(``make crossings``). The corners are in ``signoff/crossings.toml``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_1p08v_125c
     - ss
     - 1.08 V
     - 125 C
     - wcs
   * - ff_1p32v_m40c
     - ff
     - 1.32 V
     - -40 C
     - bcs
   * - ff_1p08v_125c
     - ff
     - 1.08 V
     - 125 C
     - bcs
   * - tt_1p08v_125c
     - tt
     - 1.08 V
     - 125 C
     - typical
   * - ss_bcs_1p08v_m40c
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ff_wcs_1p32v_125c
     - ff
     - 1.32 V
     - 125 C
     - wcs

The benches are switches, ota1_ac, ota2_ac, int1_step, bias_startup, quantizer, sarcomp, clkgen and residue, each
with its own output folder and at most two at once. The converter, sar_ramp and powerup are not run here because
of their length. The "Missed rows" column compares each figure with the limit of the locked or project row of the
same figure, whatever corners that row names, so a row that the specification holds at one corner only
(switch_ron, bias_startup) is shown for information. All figures are from the schematic with estimated wire loads.

Rows kept in CI
---------------

``signoff/crossings.toml`` holds the cases that failed at a crossing as project rows at those corners only, so the
locked rows keep their three corners and the converter is not rerun here. CI runs only the benches that a row
uses (int1_step and ota2_ac, about 5 core-minutes in all).

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Corners
   * - int1_settling_hot_low
     - int1_step.settle_error_pct
     - at most 0.1 %
     - ss_1p08v_125c, ff_1p08v_125c, tt_1p08v_125c
   * - int2_pm_hot_low
     - ota2_ac.pm_deg
     - at least 55 deg
     - ss_1p08v_125c, ff_1p08v_125c, tt_1p08v_125c
   * - ota2_cm_pm_crossings
     - ota2_ac.cm_pm_deg
     - at least 45 deg
     - ss_1p08v_125c, ff_1p08v_125c, tt_1p08v_125c, ff_1p32v_m40c, ss_bcs_1p08v_m40c

The quantizer kick (residue bench) missed its 1 mV at every crossing (8.1 to 16.8 mV at commit 51fa2e3, 4.3 to
6.0 mV at 531f0ca), as it does at the locked corners, where it stands in the pending list. It is listed here and
not kept as a crossing row, because the residue bench costs 6.8 to 9.1 core-minutes a corner.

Two more rows hold the common-mode recovery (``cm_recovery``, outputs kicked to either rail) at 1.08 V and 125 C,
where the first integrator latched before its CMFB was repaired:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Corners
   * - cm_recovery_hot_low
     - cm_recovery.cm_recovery_ns
     - at most 400 ns
     - ss_1p08v_125c, ff_1p08v_125c, both starts
   * - cm_error_hot_low
     - cm_recovery.cm_error_mv
     - at most 10 mV
     - ss_1p08v_125c, ff_1p08v_125c, both starts

``cm_recovery`` was added to ``make crossings`` after the two runs below, and was run on its own at every crossing
(``signoff sim signoff/crossings.toml cm_recovery --corner CORNER``, schematic, after commit 4cf596c). Both
integrators came back within 20 mV of vocm in 100 to 300 ns from either rail at every crossing. The steady common
modes missed 10 mV at two crossings: x2 at 16.5 mV at ff, 1.08 V, 125 C, and x1 at -13.7 mV and x2 at -15.4 mV at
ff, 1.32 V, -40 C. Those stand in the pending list with the row at the locked corners (``cm_error``), and the
design note gives the cause.

``signoff run signoff/crossings.toml`` accepts a configuration with no locked limits file of its own. Its lock
check passes with the note "this configuration includes no locked \*.limits.toml, so its limits are its own", and
the benches that no row uses are reported as "not run, as no row uses them".

Latest run
----------

The second run took the tree of commit 531f0ca, whose CMFBs take the output common mode back from either rail.
Every row holds at every crossing except the quantizer kick:

- The first integrator settles to 0.028 % at worst (ss, 1.08 V, 125 C), with x1's common mode at 0.29 to 0.31 V
  before the step.
- The second OTA's CMFB margin is 48.9 deg at worst (ss with bcs passives) and its loop margin 66.1 deg. The
  first OTA's CMFB margin is 46.1 deg at worst (same corner), close to its 45 deg.
- The quantizer kick is 4.3 to 6.0 mV against 1 mV, as at the locked corners.
- The residue is sampled within 0.45 LSB at ss, 1.08 V, 125 C, close to its 0.5 LSB, and within 0.11 LSB elsewhere.
- The worst switch on-resistance ratio is 0.99 at ss, 1.08 V, 125 C, bias start-up takes at most 0.77 us, the
  comparators decide in at most 1.6 ns and 3.1 ns, and the clock phases keep at least 1.30 ns apart.

``signoff run signoff/crossings.toml -j 1`` on the same schematics (with the OTA benches as they stood at 03:45 UTC)
passed its three rows: settling 0.028 % at worst, second-integrator loop margin 72.8 deg and CMFB margin 48.6 deg
at worst, in 296 core-seconds. Its last line was "SIGNOFF PASS crossings".

.. crossings-table-start

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figures
     - Missed rows
     - CPU (min)
   * - switches
     - ss_1p08v_125c
     - vth_l013_vsb0 = 4.355583e-01, vth_l050_vsb0 = 2.277215e-01, vth_l050_vsb025 = 2.648257e-01, vth_l050_vsb045 = 2.909596e-01, vth_l100_vsb0 = 1.856576e-01, vth_l100_vsb045 = 2.492621e-01, ron_um_010 = 3.494452e+03, ron_um_025 = 4.667291e+03, ron_um_030 = 5.278284e+03, ron_um_040 = 7.171621e+03, ron_um_045 = 8.719728e+03, ron_um_050 = 1.104203e+04, r025 = 4.667291e+03, r036 = 6.271888e+03, r040 = 7.171621e+03, r047 = 9.529000e+03, ratio_sc1_sample = 7.0993992424e-01, ratio_sc1_integrate = 9.8657600000e-01, ratio_sc2_sample = 3.1306697917e-01, ratio_sc2_integrate = 5.9151212500e-01, ratio_sc2_dac = 5.1415741667e-01, ratio_cdac_sample = 6.5222238462e-01, ratio_cdac_lsb = 4.3232238462e-01, ratio_cdac_convert = 8.9645262500e-02, ratio_cdac_gamma = 8.9645262500e-02, ratio_cmfb = 7.8253629310e-01, ron_ratio_worst = 9.8657600000e-01
     - none
     - 0.04
   * - switches
     - ff_1p32v_m40c
     - vth_l013_vsb0 = 4.267625e-01, vth_l050_vsb0 = 2.587159e-01, vth_l050_vsb025 = 2.896819e-01, vth_l050_vsb045 = 3.119997e-01, vth_l100_vsb0 = 2.274480e-01, vth_l100_vsb045 = 2.802245e-01, ron_um_010 = 1.232568e+03, ron_um_025 = 1.423491e+03, ron_um_030 = 1.514075e+03, ron_um_040 = 1.762439e+03, ron_um_045 = 1.936055e+03, ron_um_050 = 2.160083e+03, r025 = 1.423491e+03, r036 = 1.649925e+03, r040 = 1.762439e+03, r047 = 2.018596e+03, ratio_sc1_sample = 2.0158596591e-01, ratio_sc1_integrate = 2.6549416667e-01, ratio_sc2_sample = 7.8671070076e-02, ratio_sc2_integrate = 1.4342029167e-01, ratio_sc2_dac = 1.3557165000e-01, ratio_cdac_sample = 1.7160995385e-01, ratio_cdac_lsb = 1.2502696923e-01, ratio_cdac_convert = 2.2030487500e-02, ratio_cdac_gamma = 2.2030487500e-02, ratio_cmfb = 1.8673777586e-01, ron_ratio_worst = 2.6549416667e-01
     - none
     - 0.03
   * - switches
     - ff_1p08v_125c
     - vth_l013_vsb0 = 3.122431e-01, vth_l050_vsb0 = 1.235352e-01, vth_l050_vsb025 = 1.612595e-01, vth_l050_vsb045 = 1.874770e-01, vth_l100_vsb0 = 9.125934e-02, vth_l100_vsb045 = 1.548662e-01, ron_um_010 = 2.976297e+03, ron_um_025 = 3.726803e+03, ron_um_030 = 4.092806e+03, ron_um_040 = 5.138883e+03, ron_um_045 = 5.913310e+03, ron_um_050 = 6.970015e+03, r025 = 3.726803e+03, r036 = 4.657001e+03, r040 = 5.138883e+03, r047 = 6.294886e+03, ratio_sc1_sample = 5.4693589015e-01, ratio_sc1_integrate = 7.3880716667e-01, ratio_sc2_sample = 2.2509641098e-01, ratio_sc2_integrate = 4.1757037500e-01, ratio_sc2_dac = 3.8117091667e-01, ratio_cdac_sample = 4.8036595385e-01, ratio_cdac_lsb = 3.3509935385e-01, ratio_cdac_convert = 6.4236037500e-02, ratio_cdac_gamma = 6.4236037500e-02, ratio_cmfb = 5.5153967241e-01, ron_ratio_worst = 7.3880716667e-01
     - none
     - 0.03
   * - switches
     - tt_1p08v_125c
     - vth_l013_vsb0 = 3.721842e-01, vth_l050_vsb0 = 1.738403e-01, vth_l050_vsb025 = 2.114058e-01, vth_l050_vsb045 = 2.376893e-01, vth_l100_vsb0 = 1.369101e-01, vth_l100_vsb045 = 2.006745e-01, ron_um_010 = 3.194305e+03, ron_um_025 = 4.125449e+03, ron_um_030 = 4.593156e+03, ron_um_040 = 5.978148e+03, ron_um_045 = 7.048696e+03, ron_um_050 = 8.570234e+03, r025 = 4.125449e+03, r036 = 5.331335e+03, r040 = 5.978148e+03, r047 = 7.590095e+03, ratio_sc1_sample = 6.1545077652e-01, ratio_sc1_integrate = 8.4196641667e-01, ratio_sc2_sample = 2.6095205492e-01, ratio_sc2_integrate = 4.8814766667e-01, ratio_sc2_dac = 4.3642236667e-01, ratio_cdac_sample = 5.5088361538e-01, ratio_cdac_lsb = 3.7572757692e-01, ratio_cdac_convert = 7.4726850000e-02, ratio_cdac_gamma = 7.4726850000e-02, ratio_cmfb = 6.4622129310e-01, ron_ratio_worst = 8.4196641667e-01
     - none
     - 0.03
   * - switches
     - ss_bcs_1p08v_m40c
     - vth_l013_vsb0 = 5.389391e-01, vth_l050_vsb0 = 3.600736e-01, vth_l050_vsb025 = 3.909551e-01, vth_l050_vsb045 = 4.133901e-01, vth_l100_vsb0 = 3.201202e-01, vth_l100_vsb045 = 3.735997e-01, ron_um_010 = 1.789722e+03, ron_um_025 = 2.578752e+03, ron_um_030 = 3.049114e+03, ron_um_040 = 4.782284e+03, ron_um_045 = 6.549492e+03, ron_um_050 = 9.931607e+03, r025 = 2.578752e+03, r036 = 3.904797e+03, r040 = 4.782284e+03, r047 = 7.620390e+03, ratio_sc1_sample = 4.1722346591e-01, ratio_sc1_integrate = 6.1341966667e-01, ratio_sc2_sample = 2.1758556818e-01, ratio_sc2_integrate = 4.2496425000e-01, ratio_sc2_dac = 3.2507260000e-01, ratio_cdac_sample = 4.3283907692e-01, ratio_cdac_lsb = 2.5698392308e-01, ratio_cdac_convert = 5.9778550000e-02, ratio_cdac_gamma = 5.9778550000e-02, ratio_cmfb = 5.4365189655e-01, ron_ratio_worst = 6.1341966667e-01
     - none
     - 0.04
   * - switches
     - ff_wcs_1p32v_125c
     - vth_l013_vsb0 = 3.122431e-01, vth_l050_vsb0 = 1.235352e-01, vth_l050_vsb025 = 1.612595e-01, vth_l050_vsb045 = 1.874770e-01, vth_l100_vsb0 = 9.125934e-02, vth_l100_vsb045 = 1.548662e-01, ron_um_010 = 2.419807e+03, ron_um_025 = 2.798295e+03, ron_um_030 = 2.965842e+03, ron_um_040 = 3.396662e+03, ron_um_045 = 3.678075e+03, ron_um_050 = 4.021809e+03, r025 = 2.798295e+03, r036 = 3.206301e+03, r040 = 3.396662e+03, r047 = 3.807074e+03, ratio_sc1_sample = 3.9416823864e-01, ratio_sc1_integrate = 5.1624641667e-01, ratio_sc2_sample = 1.5160069129e-01, ratio_sc2_integrate = 2.7522370833e-01, ratio_sc2_dac = 2.6310960000e-01, ratio_cdac_sample = 3.3239420000e-01, ratio_cdac_lsb = 2.4453864615e-01, ratio_cdac_convert = 4.2458275000e-02, ratio_cdac_gamma = 4.2458275000e-02, ratio_cmfb = 3.5845489655e-01, ron_ratio_worst = 5.1624641667e-01
     - none
     - 0.04
   * - ota1_ac
     - ss_1p08v_125c
     - vmargin_mt = 1.1232807672e-01, vmargin_m1 = 1.6926261450e-01, vmargin_m2 = 1.6926261450e-01, vmargin_m3 = 1.2071601553e-01, vmargin_m4 = 1.2071601553e-01, vmargin_m3c = 4.4700056246e-02, vmargin_m4c = 4.4700056246e-02, vmargin_mtp = 2.1596181718e-01, vmargin_mtn = 2.1596181718e-01, vmargin_msp = 1.9878329803e-01, vmargin_msn = 1.9878329803e-01, vmargin_m5 = 5.6232470929e-01, vmargin_m6 = 5.6232470929e-01, vmargin_m7 = 1.1406558781e-01, vmargin_m8 = 1.1406558781e-01, vmargin_mnc = 1.7261315627e-01, vmargin_mpd = 3.6125467498e-01, vmargin_mnr = 9.0905571151e-02, vmargin_mpr = 5.3044862281e-01, vmargin_mnb = 2.0211964144e-01, vmargin_mpb = 4.9276211103e-02, vmargin_mnb2 = 1.2492460555e-01, vmargin_mpb2 = 4.7421129423e-01, vmargin_min = 4.4700056246e-02, idd_ua = 8.5756271649e+02, vctrl = 2.7331011390e-01, vcmr = 2.6431213209e-01, vxp = 5.7881816458e-01, vfp = 3.1766582367e-01, voutcm = 3.1101539551e-01, dc_gain_db = 6.7619840000e+01, fc = 7.797422e+07, phc = -9.777637e+01, fu = 1.050381e+08, pm_deg = 8.2223630000e+01, gbw_mhz = 1.0503810000e+02, ugf_loop_mhz = 7.7974220000e+01, fcm2 = 1.687965e+07, phcm2 = -1.247165e+02, tcm_lf_db = 6.112286e+01, fcm1 = 2.581480e+07, phcm1 = -1.263219e+02, cm_pm_p2_deg = 5.5283500000e+01, cm_pm_p1_deg = 5.3678100000e+01, cm_pm_deg = 5.3678100000e+01, cm_ugf_mhz = 2.5814800000e+01, gain_low_db = 6.161124e+01, gain_high_db = 6.161124e+01
     - none
     - 0.14
   * - ota1_ac
     - ff_1p32v_m40c
     - vmargin_mt = 4.3984971737e-01, vmargin_m1 = 2.2120355779e-01, vmargin_m2 = 2.2120355779e-01, vmargin_m3 = 2.0603158934e-01, vmargin_m4 = 2.0603158934e-01, vmargin_m3c = 4.1852192227e-01, vmargin_m4c = 4.1852192227e-01, vmargin_mtp = 2.6804549168e-01, vmargin_mtn = 2.6804549168e-01, vmargin_msp = 2.7407122029e-01, vmargin_msn = 2.7407122029e-01, vmargin_m5 = 8.9586717368e-01, vmargin_m6 = 8.9586717368e-01, vmargin_m7 = 1.7103141027e-01, vmargin_m8 = 1.7103141027e-01, vmargin_mnc = 2.6085007061e-01, vmargin_mpd = 3.4937906675e-01, vmargin_mnr = 1.6601316802e-01, vmargin_mpr = 8.5908206636e-01, vmargin_mnb = 2.4275159407e-01, vmargin_mpb = 4.4835921773e-01, vmargin_mnb2 = 1.8604877427e-01, vmargin_mpb2 = 8.2637172476e-01, vmargin_min = 1.6601316802e-01, idd_ua = 7.6001034191e+02, vctrl = 2.6249795912e-01, vcmr = 2.7009502906e-01, vxp = 8.6116973004e-01, vfp = 3.2371665464e-01, voutcm = 2.8871647653e-01, dc_gain_db = 7.3891610000e+01, fc = 1.377366e+08, phc = -1.138175e+02, fu = 1.896284e+08, pm_deg = 6.6182500000e+01, gbw_mhz = 1.8962840000e+02, ugf_loop_mhz = 1.3773660000e+02, fcm2 = 2.394290e+07, phcm2 = -1.314901e+02, tcm_lf_db = 6.478740e+01, fcm1 = 3.622082e+07, phcm1 = -1.330938e+02, cm_pm_p2_deg = 4.8509900000e+01, cm_pm_p1_deg = 4.6906200000e+01, cm_pm_deg = 4.6906200000e+01, cm_ugf_mhz = 3.6220820000e+01, gain_low_db = 7.331253e+01, gain_high_db = 7.331253e+01
     - none
     - 0.20
   * - ota1_ac
     - ff_1p08v_125c
     - vmargin_mt = 1.4561832543e-01, vmargin_m1 = 1.1992151714e-01, vmargin_m2 = 1.1992151715e-01, vmargin_m3 = 7.4796137049e-02, vmargin_m4 = 7.4796137040e-02, vmargin_m3c = 1.2902717817e-01, vmargin_m4c = 1.2902717818e-01, vmargin_mtp = 1.2328086698e-01, vmargin_mtn = 1.2328086698e-01, vmargin_msp = 1.1002768319e-01, vmargin_msn = 1.1002768319e-01, vmargin_m5 = 5.5410996553e-01, vmargin_m6 = 5.5410996553e-01, vmargin_m7 = 9.2216982034e-02, vmargin_m8 = 9.2216982029e-02, vmargin_mnc = 1.6326159892e-01, vmargin_mpd = 2.8201681657e-01, vmargin_mnr = 2.7803119009e-02, vmargin_mpr = 5.5532102927e-01, vmargin_mnb = 1.2610494087e-01, vmargin_mpb = 1.2270604590e-01, vmargin_mnb2 = 6.1652455220e-02, vmargin_mpb2 = 4.9468440168e-01, vmargin_min = 2.7803119009e-02, idd_ua = 1.2052913606e+03, vctrl = 2.1411700033e-01, vcmr = 2.1129594752e-01, vxp = 6.4336336694e-01, vfp = 2.8617368153e-01, voutcm = 3.0359452727e-01, dc_gain_db = 6.4982670000e+01, fc = 1.152668e+08, phc = -1.045551e+02, fu = 1.551805e+08, pm_deg = 7.5444900000e+01, gbw_mhz = 1.5518050000e+02, ugf_loop_mhz = 1.1526680000e+02, fcm2 = 1.993764e+07, phcm2 = -1.297296e+02, tcm_lf_db = 5.725705e+01, fcm1 = 3.011639e+07, phcm1 = -1.325398e+02, cm_pm_p2_deg = 5.0270400000e+01, cm_pm_p1_deg = 4.7460200000e+01, cm_pm_deg = 4.7460200000e+01, cm_ugf_mhz = 3.0116390000e+01, gain_low_db = 5.559698e+01, gain_high_db = 5.559698e+01
     - none
     - 0.10
   * - ota1_ac
     - tt_1p08v_125c
     - vmargin_mt = 1.2979671577e-01, vmargin_m1 = 1.4652228788e-01, vmargin_m2 = 1.4652228788e-01, vmargin_m3 = 9.6726739310e-02, vmargin_m4 = 9.6726739310e-02, vmargin_m3c = 8.8284696575e-02, vmargin_m4c = 8.8284696575e-02, vmargin_mtp = 1.7079783927e-01, vmargin_mtn = 1.7079783927e-01, vmargin_msp = 1.5568621672e-01, vmargin_msn = 1.5568621672e-01, vmargin_m5 = 5.5869053484e-01, vmargin_m6 = 5.5869053484e-01, vmargin_m7 = 1.0332056540e-01, vmargin_m8 = 1.0332056540e-01, vmargin_mnc = 1.7036864726e-01, vmargin_mpd = 3.2202808803e-01, vmargin_mnr = 5.7760031247e-02, vmargin_mpr = 5.4555612465e-01, vmargin_mnb = 1.6220682787e-01, vmargin_mpb = 9.0778166029e-02, vmargin_mnb2 = 9.1717797726e-02, vmargin_mpb2 = 4.8723930872e-01, vmargin_min = 5.7760031247e-02, idd_ua = 1.0119050323e+03, vctrl = 2.4172563075e-01, vcmr = 2.3604844359e-01, vxp = 6.1083000671e-01, vfp = 3.0059191116e-01, voutcm = 3.0718573763e-01, dc_gain_db = 6.6823260000e+01, fc = 9.491390e+07, phc = -1.009278e+02, fu = 1.278153e+08, pm_deg = 7.9072200000e+01, gbw_mhz = 1.2781530000e+02, ugf_loop_mhz = 9.4913900000e+01, fcm2 = 1.839252e+07, phcm2 = -1.271081e+02, tcm_lf_db = 5.972036e+01, fcm1 = 3.217692e+07, phcm1 = -1.335039e+02, cm_pm_p2_deg = 5.2891900000e+01, cm_pm_p1_deg = 4.6496100000e+01, cm_pm_deg = 4.6496100000e+01, cm_ugf_mhz = 3.2176920000e+01, gain_low_db = 5.916917e+01, gain_high_db = 5.916917e+01
     - none
     - 0.10
   * - ota1_ac
     - ss_bcs_1p08v_m40c
     - vmargin_mt = 1.5145307895e-01, vmargin_m1 = 2.7089815229e-01, vmargin_m2 = 2.7089815229e-01, vmargin_m3 = 2.4520666281e-01, vmargin_m4 = 2.4520666281e-01, vmargin_m3c = 5.3993531426e-02, vmargin_m4c = 5.3993531426e-02, vmargin_mtp = 3.6072291710e-01, vmargin_mtn = 3.6072291710e-01, vmargin_msp = 3.4626964377e-01, vmargin_msn = 3.4626964377e-01, vmargin_m5 = 6.4231390144e-01, vmargin_m6 = 6.4231390144e-01, vmargin_m7 = 1.9659482129e-01, vmargin_m8 = 1.9659482129e-01, vmargin_mnc = 2.8259359662e-01, vmargin_mpd = 4.4844072551e-01, vmargin_mnr = 2.3910021043e-01, vmargin_mpr = 5.6119450403e-01, vmargin_mnb = 3.3022606668e-01, vmargin_mpb = 7.4804880535e-02, vmargin_mnb2 = 2.5979606699e-01, vmargin_mpb2 = 5.2922042953e-01, vmargin_min = 5.3993531426e-02, idd_ua = 6.1208543782e+02, vctrl = 3.4699083655e-01, vcmr = 3.3957197390e-01, vxp = 5.4005620202e-01, vfp = 3.5813028509e-01, voutcm = 3.0951844429e-01, dc_gain_db = 7.2004090000e+01, fc = 1.027282e+08, phc = -1.098873e+02, fu = 1.397752e+08, pm_deg = 7.0112700000e+01, gbw_mhz = 1.3977520000e+02, ugf_loop_mhz = 1.0272820000e+02, fcm2 = 2.420951e+07, phcm2 = -1.308841e+02, tcm_lf_db = 6.649577e+01, fcm1 = 3.566150e+07, phcm1 = -1.339087e+02, cm_pm_p2_deg = 4.9115900000e+01, cm_pm_p1_deg = 4.6091300000e+01, cm_pm_deg = 4.6091300000e+01, cm_ugf_mhz = 3.5661500000e+01, gain_low_db = 7.179237e+01, gain_high_db = 7.179237e+01
     - none
     - 0.14
   * - ota1_ac
     - ff_wcs_1p32v_125c
     - vmargin_mt = 4.0548735249e-01, vmargin_m1 = 1.0990568780e-01, vmargin_m2 = 1.0990568780e-01, vmargin_m3 = 8.9039284310e-02, vmargin_m4 = 8.9039284310e-02, vmargin_m3c = 4.0626931885e-01, vmargin_m4c = 4.0626931885e-01, vmargin_mtp = 1.2255766437e-01, vmargin_mtn = 1.2255766437e-01, vmargin_msp = 1.2489829889e-01, vmargin_msn = 1.2489829889e-01, vmargin_m5 = 8.2188698443e-01, vmargin_m6 = 8.2188698443e-01, vmargin_m7 = 8.3203189511e-02, vmargin_m8 = 8.3203189511e-02, vmargin_mnc = 1.8454131188e-01, vmargin_mpd = 2.6036962793e-01, vmargin_mnr = 1.9667564414e-02, vmargin_mpr = 8.2898526061e-01, vmargin_mnb = 1.1603233326e-01, vmargin_mpb = 4.1903321757e-01, vmargin_mnb2 = 5.3007807776e-02, vmargin_mpb2 = 7.7171111169e-01, vmargin_min = 1.9667564414e-02, idd_ua = 1.0167027106e+03, vctrl = 1.8773366607e-01, vcmr = 1.9775321731e-01, vxp = 9.0422444840e-01, vfp = 2.9210430322e-01, voutcm = 2.8626820804e-01, dc_gain_db = 6.7966250000e+01, fc = 1.029829e+08, phc = -1.007136e+02, fu = 1.413688e+08, pm_deg = 7.9286400000e+01, gbw_mhz = 1.4136880000e+02, ugf_loop_mhz = 1.0298290000e+02, fcm2 = 1.732764e+07, phcm2 = -1.237729e+02, tcm_lf_db = 5.920442e+01, fcm1 = 2.559005e+07, phcm1 = -1.238353e+02, cm_pm_p2_deg = 5.6227100000e+01, cm_pm_p1_deg = 5.6164700000e+01, cm_pm_deg = 5.6164700000e+01, cm_ugf_mhz = 2.5590050000e+01, gain_low_db = 5.712755e+01, gain_high_db = 5.712755e+01
     - none
     - 0.11
   * - ota2_ac
     - ss_1p08v_125c
     - vmargin_min = 4.3850374876e-02, idd_ua = 3.8069222996e+02, vctrl = 2.7068910724e-01, vcmr = 2.6431782708e-01, vxp = 5.8383410402e-01, vfp = 3.2501488679e-01, voutcm = 3.0708801902e-01, dc_gain_db = 6.3329040000e+01, fc = 4.446709e+07, phc = -9.720523e+01, fu = 9.024827e+07, pm_p2_deg = 8.2794770000e+01, gbw_mhz = 9.0248270000e+01, ugf_p2_mhz = 4.4467090000e+01, fcm2 = 2.618355e+07, phcm2 = -1.246171e+02, fcm1 = 1.842537e+07, phcm1 = -1.212422e+02, fcm0 = 1.792902e+07, phcm0 = -1.248987e+02, cm_pm_p2_deg = 5.5382900000e+01, cm_pm_p1_deg = 5.8757800000e+01, cm_pm_c0_deg = 5.5101300000e+01, cm_pm_deg = 5.5101300000e+01, cm_ugf_mhz = 2.6183600000e+01, voutcm_c0 = 3.0708821290e-01, fc0 = 6.774057e+07, ph0 = -1.085132e+02, pm_c0_deg = 7.1486800000e+01, ugf_c0_mhz = 6.7740570000e+01, pm_deg = 7.1486800000e+01, gain_swing_db = 5.842858e+01
     - none
     - 0.21
   * - ota2_ac
     - ff_1p32v_m40c
     - vmargin_min = 1.6437882363e-01, idd_ua = 3.2781654232e+02, vctrl = 2.5700883834e-01, vcmr = 2.7005729861e-01, vxp = 8.6616890038e-01, vfp = 3.3227656751e-01, voutcm = 2.8377462471e-01, dc_gain_db = 7.0441640000e+01, fc = 7.474287e+07, phc = -9.948720e+01, fu = 1.531450e+08, pm_p2_deg = 8.0512800000e+01, gbw_mhz = 1.5314500000e+02, ugf_p2_mhz = 7.4742870000e+01, fcm2 = 3.719811e+07, phcm2 = -1.255606e+02, fcm1 = 2.466305e+07, phcm1 = -1.262396e+02, fcm0 = 2.378798e+07, phcm0 = -1.300144e+02, cm_pm_p2_deg = 5.4439400000e+01, cm_pm_p1_deg = 5.3760400000e+01, cm_pm_c0_deg = 4.9985600000e+01, cm_pm_deg = 4.9985600000e+01, cm_ugf_mhz = 3.7198100000e+01, voutcm_c0 = 2.8377929420e-01, fc0 = 1.020650e+08, ph0 = -1.082068e+02, pm_c0_deg = 7.1793200000e+01, ugf_c0_mhz = 1.0206500000e+02, pm_deg = 7.1793200000e+01, gain_swing_db = 6.995661e+01
     - none
     - 0.21
   * - ota2_ac
     - ff_1p08v_125c
     - vmargin_min = 2.5344619648e-02, idd_ua = 5.4248440678e+02, vctrl = 2.1481791384e-01, vcmr = 2.1130340570e-01, vxp = 6.4665612720e-01, vfp = 2.8955392798e-01, voutcm = 3.0400622520e-01, dc_gain_db = 6.0877780000e+01, fc = 6.588484e+07, phc = -9.532357e+01, fu = 1.359819e+08, pm_p2_deg = 8.4676430000e+01, gbw_mhz = 1.3598190000e+02, ugf_p2_mhz = 6.5884840000e+01, fcm2 = 3.323841e+07, phcm2 = -1.256400e+02, fcm1 = 2.208429e+07, phcm1 = -1.234460e+02, fcm0 = 2.160620e+07, phcm0 = -1.267014e+02, cm_pm_p2_deg = 5.4360000000e+01, cm_pm_p1_deg = 5.6554000000e+01, cm_pm_c0_deg = 5.3298600000e+01, cm_pm_deg = 5.3298600000e+01, cm_ugf_mhz = 3.3238400000e+01, voutcm_c0 = 3.0401242113e-01, fc0 = 9.371000e+07, ph0 = -1.041605e+02, pm_c0_deg = 7.5839500000e+01, ugf_c0_mhz = 9.3710000000e+01, pm_deg = 7.5839500000e+01, gain_swing_db = 5.352035e+01
     - none
     - 0.15
   * - ota2_ac
     - tt_1p08v_125c
     - vmargin_min = 5.5221966410e-02, idd_ua = 4.5224352486e+02, vctrl = 2.4063093512e-01, vcmr = 2.3605418583e-01, vxp = 6.1503109240e-01, vfp = 3.0608977992e-01, voutcm = 3.0518088258e-01, dc_gain_db = 6.2548590000e+01, fc = 5.398362e+07, phc = -9.647122e+01, fu = 1.102993e+08, pm_p2_deg = 8.3528780000e+01, gbw_mhz = 1.1029930000e+02, ugf_p2_mhz = 5.3983620000e+01, fcm2 = 2.953982e+07, phcm2 = -1.250430e+02, fcm1 = 2.005605e+07, phcm1 = -1.223079e+02, fcm0 = 1.951068e+07, phcm0 = -1.259573e+02, cm_pm_p2_deg = 5.4957000000e+01, cm_pm_p1_deg = 5.7692100000e+01, cm_pm_c0_deg = 5.4042700000e+01, cm_pm_deg = 5.4042700000e+01, cm_ugf_mhz = 2.9539800000e+01, voutcm_c0 = 3.0518230564e-01, fc0 = 7.958489e+07, ph0 = -1.067433e+02, pm_c0_deg = 7.3256700000e+01, ugf_c0_mhz = 7.9584890000e+01, pm_deg = 7.3256700000e+01, gain_swing_db = 5.644271e+01
     - none
     - 0.14
   * - ota2_ac
     - ss_bcs_1p08v_m40c
     - vmargin_min = 5.2996092710e-02, idd_ua = 2.6012797942e+02, vctrl = 3.4011214076e-01, vcmr = 3.3956311062e-01, vxp = 5.4659264977e-01, vfp = 3.6949066597e-01, voutcm = 3.0062821810e-01, dc_gain_db = 6.8707970000e+01, fc = 6.879269e+07, phc = -9.635604e+01, fu = 1.240303e+08, pm_p2_deg = 8.3643960000e+01, gbw_mhz = 1.2403030000e+02, ugf_p2_mhz = 6.8792690000e+01, fcm2 = 3.664586e+07, phcm2 = -1.301529e+02, fcm1 = 2.540800e+07, phcm1 = -1.274699e+02, fcm0 = 2.442102e+07, phcm0 = -1.311035e+02, cm_pm_p2_deg = 4.9847100000e+01, cm_pm_p1_deg = 5.2530100000e+01, cm_pm_c0_deg = 4.8896500000e+01, cm_pm_deg = 4.8896500000e+01, cm_ugf_mhz = 3.6645900000e+01, voutcm_c0 = 3.0062827679e-01, fc0 = 8.452133e+07, ph0 = -1.139214e+02, pm_c0_deg = 6.6078600000e+01, ugf_c0_mhz = 8.4521330000e+01, pm_deg = 6.6078600000e+01, gain_swing_db = 6.862889e+01
     - none
     - 0.16
   * - ota2_ac
     - ff_wcs_1p32v_125c
     - vmargin_min = 1.7251029571e-02, idd_ua = 4.5596335878e+02, vctrl = 1.8823861656e-01, vcmr = 1.9773533199e-01, vxp = 9.0731224901e-01, vfp = 2.9528999178e-01, voutcm = 2.8870309128e-01, dc_gain_db = 6.3752310000e+01, fc = 5.354050e+07, phc = -9.606049e+01, fu = 1.084628e+08, pm_p2_deg = 8.3939510000e+01, gbw_mhz = 1.0846280000e+02, ugf_p2_mhz = 5.3540500000e+01, fcm2 = 2.765411e+07, phcm2 = -1.203192e+02, fcm1 = 1.862000e+07, phcm1 = -1.192207e+02, fcm0 = 1.828001e+07, phcm0 = -1.223549e+02, cm_pm_p2_deg = 5.9680800000e+01, cm_pm_p1_deg = 6.0779300000e+01, cm_pm_c0_deg = 5.7645100000e+01, cm_pm_deg = 5.7645100000e+01, cm_ugf_mhz = 2.7654100000e+01, voutcm_c0 = 2.8872427736e-01, fc0 = 8.096825e+07, ph0 = -1.029173e+02, pm_c0_deg = 7.7082700000e+01, ugf_c0_mhz = 8.0968250000e+01, pm_deg = 7.7082700000e+01, gain_swing_db = 5.483391e+01
     - none
     - 0.17
   * - int1_step
     - ss_1p08v_125c
     - tp2 = 2.292435e-07, xbefore = -2.860430e-04, x20 = 1.797180e-01, xlong = 1.796671e-01, x1cm_before = 3.1203050000e-01, step_mv = 1.7995314300e+02, settle_error_pct = 2.8285140871e-02
     - none
     - 0.73
   * - int1_step
     - ff_1p32v_m40c
     - tp2 = 2.275765e-07, xbefore = 1.728939e-03, x20 = 1.815890e-01, xlong = 1.815857e-01, x1cm_before = 2.9112030000e-01, step_mv = 1.7985676100e+02, settle_error_pct = 1.8347934110e-03
     - none
     - 0.67
   * - int1_step
     - ff_1p08v_125c
     - tp2 = 2.278127e-07, xbefore = 6.311133e-04, x20 = 1.802913e-01, xlong = 1.802832e-01, x1cm_before = 3.0315230000e-01, step_mv = 1.7965208670e+02, settle_error_pct = 4.5087146767e-03
     - none
     - 0.74
   * - int1_step
     - tt_1p08v_125c
     - tp2 = 2.284584e-07, xbefore = 2.043569e-04, x20 = 1.798956e-01, xlong = 1.798801e-01, x1cm_before = 3.0784140000e-01, step_mv = 1.7967574310e+02, settle_error_pct = 8.6266513958e-03
     - none
     - 0.65
   * - int1_step
     - ss_bcs_1p08v_m40c
     - tp2 = 2.285015e-07, xbefore = -7.945450e-04, x20 = 1.790434e-01, xlong = 1.790275e-01, x1cm_before = 3.0862210000e-01, step_mv = 1.7982204500e+02, settle_error_pct = 8.8420749525e-03
     - none
     - 0.76
   * - int1_step
     - ff_wcs_1p32v_125c
     - tp2 = 2.286194e-07, xbefore = 2.643643e-03, x20 = 1.818038e-01, xlong = 1.817748e-01, x1cm_before = 2.8756390000e-01, step_mv = 1.7913115700e+02, settle_error_pct = 1.6189255117e-02
     - none
     - 0.83
   * - bias_startup
     - ss_1p08v_125c
     - startup_us = 0.7725, ibias_ua = 11.2558, ibias_n_ua = 11.2086, isupply_ua = 45.451
     - none
     - 0.07
   * - bias_startup
     - ff_1p32v_m40c
     - startup_us = 0.1725, ibias_ua = 9.94056, ibias_n_ua = 11.3526, isupply_ua = 42.2847
     - none
     - 0.05
   * - bias_startup
     - ff_1p08v_125c
     - startup_us = 0.3725, ibias_ua = 15.8076, ibias_n_ua = 16.1422, isupply_ua = 64.1111
     - none
     - 0.05
   * - bias_startup
     - tt_1p08v_125c
     - startup_us = 0.5675, ibias_ua = 13.2718, ibias_n_ua = 13.4024, isupply_ua = 53.7293
     - none
     - 0.06
   * - bias_startup
     - ss_bcs_1p08v_m40c
     - startup_us = 0.4925, ibias_ua = 8.00109, ibias_n_ua = 7.9887, isupply_ua = 32.6459
     - none
     - 0.06
   * - bias_startup
     - ff_wcs_1p32v_125c
     - startup_us = 0.422416, ibias_ua = 13.3298, ibias_n_ua = 14.575, isupply_ua = 55.2925
     - none
     - 0.06
   * - quantizer
     - ss_1p08v_125c
     - q_end1 = 2.722216e-06, q_end2 = 1.079998e+00, q_end3 = 4.876742e-06, q_end4 = 1.079998e+00, q_end5 = 4.876758e-06, tdec_ns = 1.2819, sign_errors = 0
     - none
     - 0.34
   * - quantizer
     - ff_1p32v_m40c
     - q_end1 = 6.281364e-07, q_end2 = 1.319999e+00, q_end3 = 1.318174e-06, q_end4 = 1.319999e+00, q_end5 = 1.317895e-06, tdec_ns = 0.498797, sign_errors = 0
     - none
     - 0.30
   * - quantizer
     - ff_1p08v_125c
     - q_end1 = 7.401991e-05, q_end2 = 1.079996e+00, q_end3 = 7.977195e-05, q_end4 = 1.079996e+00, q_end5 = 7.977196e-05, tdec_ns = 0.743446, sign_errors = 0
     - none
     - 0.27
   * - quantizer
     - tt_1p08v_125c
     - q_end1 = 1.475277e-05, q_end2 = 1.079996e+00, q_end3 = 1.878242e-05, q_end4 = 1.079996e+00, q_end5 = 1.878245e-05, tdec_ns = 0.965822, sign_errors = 0
     - none
     - 0.26
   * - quantizer
     - ss_bcs_1p08v_m40c
     - q_end1 = 3.679094e-08, q_end2 = 1.080000e+00, q_end3 = 4.535748e-08, q_end4 = 1.080000e+00, q_end5 = 4.535754e-08, tdec_ns = 1.60498, sign_errors = 0
     - none
     - 0.32
   * - quantizer
     - ff_wcs_1p32v_125c
     - q_end1 = 7.095938e-05, q_end2 = 1.319996e+00, q_end3 = 7.579421e-05, q_end4 = 1.319996e+00, q_end5 = 7.579421e-05, tdec_ns = 0.5352, sign_errors = 0
     - none
     - 0.27
   * - sarcomp
     - ss_1p08v_125c
     - q_end1 = 2.603016e-06, q_end2 = 1.079998e+00, q_end3 = 4.452225e-06, q_end4 = 1.079998e+00, q_end5 = 4.452309e-06, tdec_ns = 3.11084, sign_errors = 0
     - none
     - 0.19
   * - sarcomp
     - ff_1p32v_m40c
     - q_end1 = 4.523879e-07, q_end2 = 1.319999e+00, q_end3 = 1.038708e-06, q_end4 = 1.319999e+00, q_end5 = 1.042540e-06, tdec_ns = 1.385, sign_errors = 0
     - none
     - 0.23
   * - sarcomp
     - ff_1p08v_125c
     - q_end1 = 7.151754e-05, q_end2 = 1.079997e+00, q_end3 = 7.584943e-05, q_end4 = 1.079997e+00, q_end5 = 7.584955e-05, tdec_ns = 2.34374, sign_errors = 0
     - none
     - 0.20
   * - sarcomp
     - tt_1p08v_125c
     - q_end1 = 1.419716e-05, q_end2 = 1.079997e+00, q_end3 = 1.709663e-05, q_end4 = 1.079997e+00, q_end5 = 1.709677e-05, tdec_ns = 2.68211, sign_errors = 0
     - none
     - 0.23
   * - sarcomp
     - ss_bcs_1p08v_m40c
     - q_end1 = 2.330165e-08, q_end2 = 1.080000e+00, q_end3 = 3.380988e-08, q_end4 = 1.080000e+00, q_end5 = 3.380978e-08, tdec_ns = 2.74711, sign_errors = 0
     - none
     - 0.23
   * - sarcomp
     - ff_wcs_1p32v_125c
     - q_end1 = 6.835173e-05, q_end2 = 1.319997e+00, q_end3 = 7.204264e-05, q_end4 = 1.319997e+00, q_end5 = 7.204263e-05, tdec_ns = 1.85049, sign_errors = 0
     - none
     - 0.21
   * - clkgen
     - ss_1p08v_125c
     - nonoverlap_ns = 1.89512, p1_width_ns = 21.3921, p2_width_ns = 21.3979, p1d_fall_delay_ns = 1.64276, p2d_fall_delay_ns = 1.63949, pd_rise_lead_ns = -0.210738, qclk_skew_ns = 0.319861, qclk_width_ns = 12.4504, clkgen_power_mw = 0.103528
     - none
     - 0.31
   * - clkgen
     - ff_1p32v_m40c
     - nonoverlap_ns = 1.36381, p1_width_ns = 22.827, p2_width_ns = 22.8447, p1d_fall_delay_ns = 0.7718, p2d_fall_delay_ns = 0.771413, pd_rise_lead_ns = -0.0886823, qclk_skew_ns = 0.123152, qclk_width_ns = 7.82169, clkgen_power_mw = 0.140759
     - none
     - 0.38
   * - clkgen
     - ff_1p08v_125c
     - nonoverlap_ns = 1.3019, p1_width_ns = 22.6759, p2_width_ns = 22.7023, p1d_fall_delay_ns = 0.96667, p2d_fall_delay_ns = 0.964233, pd_rise_lead_ns = -0.132031, qclk_skew_ns = 0.185621, qclk_width_ns = 8.11905, clkgen_power_mw = 0.0966748
     - none
     - 0.36
   * - clkgen
     - tt_1p08v_125c
     - nonoverlap_ns = 1.57912, p1_width_ns = 22.0959, p2_width_ns = 22.1137, p1d_fall_delay_ns = 1.26358, p2d_fall_delay_ns = 1.26085, pd_rise_lead_ns = -0.167538, qclk_skew_ns = 0.243564, qclk_width_ns = 10.0972, clkgen_power_mw = 0.099407
     - none
     - 0.35
   * - clkgen
     - ss_bcs_1p08v_m40c
     - nonoverlap_ns = 1.31926, p1_width_ns = 22.1612, p2_width_ns = 22.169, p1d_fall_delay_ns = 1.44725, p2d_fall_delay_ns = 1.44452, pd_rise_lead_ns = -0.213301, qclk_skew_ns = 0.291464, qclk_width_ns = 9.07468, clkgen_power_mw = 0.0872283
     - none
     - 0.27
   * - clkgen
     - ff_wcs_1p32v_125c
     - nonoverlap_ns = 2.10856, p1_width_ns = 21.7997, p2_width_ns = 21.8174, p1d_fall_delay_ns = 1.05135, p2d_fall_delay_ns = 1.05056, pd_rise_lead_ns = -0.0957934, qclk_skew_ns = 0.149463, qclk_width_ns = 11.8826, clkgen_power_mw = 0.185461
     - none
     - 0.32
   * - residue
     - ss_1p08v_125c
     - tqr = 1.259520e-06, tqr4 = 1.459521e-06, tp1f = 1.280854e-06, tp1f4 = 1.480854e-06, tsamp = 1.272371e-06, x2ref = 1.425812e-01, x2ref4 = -8.642246e-02, x2s = 1.506855e-01, x2s4 = -8.701677e-02, v1s = 1.080002e+00, vta = -1.576903e-01, vtb = 4.885418e-02, quantizer_kick_mv = 4.4057, quantizer_kick_idle_mv = 6.4441, array_connect_ns = 12.851, residue_error_lsb = 0.452763, x2_settle_error_lsb = 0.864459, x2_settle_idle_lsb = 0.139691, cdac_gain = 0.688351, x2_cm_mv = 7.56087
     - quantizer_kick_mv (quantizer_kick: above 1.0)
     - 6.79
   * - residue
     - ff_1p32v_m40c
     - tqr = 1.257729e-06, tqr4 = 1.457729e-06, tp1f = 1.280524e-06, tp1f4 = 1.480524e-06, tsamp = 1.265724e-06, x2ref = 1.420416e-01, x2ref4 = -8.716819e-02, x2s = 1.457730e-01, x2s4 = -8.814915e-02, v1s = 1.320002e+00, vta = -1.489354e-01, vtb = 5.332735e-02, quantizer_kick_mv = 5.4749, quantizer_kick_idle_mv = 8.8359, array_connect_ns = 7.9929, residue_error_lsb = 0.024424, x2_settle_error_lsb = 0.398016, x2_settle_idle_lsb = 0.260843, cdac_gain = 0.674097, x2_cm_mv = -15.2382
     - quantizer_kick_mv (quantizer_kick: above 1.0)
     - 9.08
   * - residue
     - ff_1p08v_125c
     - tqr = 1.258013e-06, tqr4 = 1.458014e-06, tp1f = 1.280637e-06, tp1f4 = 1.480637e-06, tsamp = 1.266392e-06, x2ref = 1.430326e-01, x2ref4 = -8.602092e-02, x2s = 1.462390e-01, x2s4 = -8.630931e-02, v1s = 1.079996e+00, vta = -1.481442e-01, vtb = 5.365385e-02, quantizer_kick_mv = 4.3481, quantizer_kick_idle_mv = 6.1654, array_connect_ns = 8.379, residue_error_lsb = 0.106952, x2_settle_error_lsb = 0.342016, x2_settle_idle_lsb = 0.0450773, cdac_gain = 0.671535, x2_cm_mv = 6.61471
     - quantizer_kick_mv (quantizer_kick: above 1.0)
     - 8.98
   * - residue
     - tt_1p08v_125c
     - tqr = 1.258688e-06, tqr4 = 1.458687e-06, tp1f = 1.280732e-06, tp1f4 = 1.480730e-06, tsamp = 1.269108e-06, x2ref = 1.427767e-01, x2ref4 = -8.604280e-02, x2s = 1.409998e-01, x2s4 = -8.654290e-02, v1s = 1.080001e+00, vta = -1.468785e-01, vtb = 5.751742e-02, quantizer_kick_mv = 4.3578, quantizer_kick_idle_mv = 6.3356, array_connect_ns = 10.42, residue_error_lsb = 0.0448426, x2_settle_error_lsb = 0.488885, x2_settle_idle_lsb = 0.082592, cdac_gain = 0.680968, x2_cm_mv = 6.4376
     - quantizer_kick_mv (quantizer_kick: above 1.0)
     - 8.42
   * - residue
     - ss_bcs_1p08v_m40c
     - tqr = 1.258792e-06, tqr4 = 1.458789e-06, tp1f = 1.280867e-06, tp1f4 = 1.480869e-06, tsamp = 1.268257e-06, x2ref = 1.425966e-01, x2ref4 = -8.690267e-02, x2s = 1.424271e-01, x2s4 = -8.757099e-02, v1s = 1.080004e+00, vta = -1.465818e-01, vtb = 5.601678e-02, quantizer_kick_mv = 5.9611, quantizer_kick_idle_mv = 3.29795, array_connect_ns = 9.465, residue_error_lsb = 0.0696501, x2_settle_error_lsb = 0.0787179, x2_settle_idle_lsb = 0.0712875, cdac_gain = 0.675316, x2_cm_mv = -0.723082
     - quantizer_kick_mv (quantizer_kick: above 1.0)
     - 8.50
   * - residue
     - ff_wcs_1p32v_125c
     - tqr = 1.258775e-06, tqr4 = 1.458775e-06, tp1f = 1.280545e-06, tp1f4 = 1.480545e-06, tsamp = 1.270853e-06, x2ref = 1.400534e-01, x2ref4 = -8.750600e-02, x2s = 1.399072e-01, x2s4 = -8.719524e-02, v1s = 1.319995e+00, vta = -1.480270e-01, vtb = 5.825898e-02, quantizer_kick_mv = 4.4579, quantizer_kick_idle_mv = 5.093, array_connect_ns = 12.077, residue_error_lsb = 0.106303, x2_settle_error_lsb = 0.584704, x2_settle_idle_lsb = 0.116624, cdac_gain = 0.686745, x2_cm_mv = -6.33931
     - quantizer_kick_mv (quantizer_kick: above 1.0)
     - 8.55

Each run was made by ``signoff sim signoff/crossings.toml BENCH --corner CORNER --out build/crossings/BENCH_CORNER`` (schematic with estimated wire loads), by ``scripts/crossings.py`` on an export of commit 531f0ca with signoff/crossings.toml added, at most two at once.

.. crossings-table-end

Run at commit 51fa2e3
---------------------

The first run took the tree of commit 51fa2e3 as it was committed, before the CMFB repair. It found three failures:

- The first integrator loses its output common mode at 1.08 V and 125 C at every process corner. Before the step
  x1's common mode sits at 0 V (0.29 to 0.33 V at the other crossings), and the settling error is 38.6 % at ss,
  168 % at tt and 352 % at ff. ota1_ac, whose averaged CMFB stands in for the switches, passes there (gain
  64.3 dB or more, loop margin 76.5 deg or more, CMFB margin 55.4 deg or more).
- The second OTA's CMFB margin is 43.9 deg at ff, 1.32 V, -40 C, 38.0 deg at ff, 1.08 V, 125 C and 41.0 deg at ss
  with bcs passives, against 45 deg. Its loop margin stays at 66.7 deg or more.
- The quantizer kick is 8.1 to 16.8 mV, as above.

Everything else holds: the worst switch on-resistance ratio is 0.99 at ss, 1.08 V, 125 C (the row's limit is 1.0
at ss, 1.08 V, -40 C), bias start-up takes at most 0.77 us, the quantizer decides in at most 1.6 ns and the SAR
comparator in at most 3.1 ns, the clock phases keep at least 1.30 ns apart, and the residue is sampled within
0.31 LSB with the array meeting x2 at least 8.0 ns after qclk. The CPU time of residue at ff, 1.32 V, -40 C was
not recorded.


.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figures
     - Missed rows
     - CPU (min)
   * - switches
     - ss_1p08v_125c
     - vth_l013_vsb0 = 4.355583e-01, vth_l050_vsb0 = 2.277215e-01, vth_l050_vsb025 = 2.648257e-01, vth_l050_vsb045 = 2.909596e-01, vth_l100_vsb0 = 1.856576e-01, vth_l100_vsb045 = 2.492621e-01, ron_um_010 = 3.494452e+03, ron_um_025 = 4.667291e+03, ron_um_030 = 5.278284e+03, ron_um_040 = 7.171621e+03, ron_um_045 = 8.719728e+03, ron_um_050 = 1.104203e+04, r025 = 4.667291e+03, r036 = 6.271888e+03, r040 = 7.171621e+03, r047 = 9.529000e+03, ratio_sc1_sample = 7.0993992424e-01, ratio_sc1_integrate = 9.8657600000e-01, ratio_sc2_sample = 3.1306697917e-01, ratio_sc2_integrate = 5.9151212500e-01, ratio_sc2_dac = 5.1415741667e-01, ratio_cdac_sample = 6.5222238462e-01, ratio_cdac_lsb = 4.3232238462e-01, ratio_cdac_convert = 8.9645262500e-02, ratio_cdac_gamma = 8.9645262500e-02, ratio_cmfb = 2.8794174138e-01, ron_ratio_worst = 9.8657600000e-01
     - none
     - 0.04
   * - switches
     - ff_1p32v_m40c
     - vth_l013_vsb0 = 4.267625e-01, vth_l050_vsb0 = 2.587159e-01, vth_l050_vsb025 = 2.896819e-01, vth_l050_vsb045 = 3.119997e-01, vth_l100_vsb0 = 2.274480e-01, vth_l100_vsb045 = 2.802245e-01, ron_um_010 = 1.232568e+03, ron_um_025 = 1.423491e+03, ron_um_030 = 1.514075e+03, ron_um_040 = 1.762439e+03, ron_um_045 = 1.936055e+03, ron_um_050 = 2.160083e+03, r025 = 1.423491e+03, r036 = 1.649925e+03, r040 = 1.762439e+03, r047 = 2.018596e+03, ratio_sc1_sample = 2.0158596591e-01, ratio_sc1_integrate = 2.6549416667e-01, ratio_sc2_sample = 7.8671070076e-02, ratio_sc2_integrate = 1.4342029167e-01, ratio_sc2_dac = 1.3557165000e-01, ratio_cdac_sample = 1.7160995385e-01, ratio_cdac_lsb = 1.2502696923e-01, ratio_cdac_convert = 2.2030487500e-02, ratio_cdac_gamma = 2.2030487500e-02, ratio_cmfb = 6.5190258621e-02, ron_ratio_worst = 2.6549416667e-01
     - none
     - 0.03
   * - switches
     - ff_1p08v_125c
     - vth_l013_vsb0 = 3.122431e-01, vth_l050_vsb0 = 1.235352e-01, vth_l050_vsb025 = 1.612595e-01, vth_l050_vsb045 = 1.874770e-01, vth_l100_vsb0 = 9.125934e-02, vth_l100_vsb045 = 1.548662e-01, ron_um_010 = 2.976297e+03, ron_um_025 = 3.726803e+03, ron_um_030 = 4.092806e+03, ron_um_040 = 5.138883e+03, ron_um_045 = 5.913310e+03, ron_um_050 = 6.970015e+03, r025 = 3.726803e+03, r036 = 4.657001e+03, r040 = 5.138883e+03, r047 = 6.294886e+03, ratio_sc1_sample = 5.4693589015e-01, ratio_sc1_integrate = 7.3880716667e-01, ratio_sc2_sample = 2.2509641098e-01, ratio_sc2_integrate = 4.1757037500e-01, ratio_sc2_dac = 3.8117091667e-01, ratio_cdac_sample = 4.8036595385e-01, ratio_cdac_lsb = 3.3509935385e-01, ratio_cdac_convert = 6.4236037500e-02, ratio_cdac_gamma = 6.4236037500e-02, ratio_cmfb = 1.9713394828e-01, ron_ratio_worst = 7.3880716667e-01
     - none
     - 0.04
   * - switches
     - tt_1p08v_125c
     - vth_l013_vsb0 = 3.721842e-01, vth_l050_vsb0 = 1.738403e-01, vth_l050_vsb025 = 2.114058e-01, vth_l050_vsb045 = 2.376893e-01, vth_l100_vsb0 = 1.369101e-01, vth_l100_vsb045 = 2.006745e-01, ron_um_010 = 3.194305e+03, ron_um_025 = 4.125449e+03, ron_um_030 = 4.593156e+03, ron_um_040 = 5.978148e+03, ron_um_045 = 7.048696e+03, ron_um_050 = 8.570234e+03, r025 = 4.125449e+03, r036 = 5.331335e+03, r040 = 5.978148e+03, r047 = 7.590095e+03, ratio_sc1_sample = 6.1545077652e-01, ratio_sc1_integrate = 8.4196641667e-01, ratio_sc2_sample = 2.6095205492e-01, ratio_sc2_integrate = 4.8814766667e-01, ratio_sc2_dac = 4.3642236667e-01, ratio_cdac_sample = 5.5088361538e-01, ratio_cdac_lsb = 3.7572757692e-01, ratio_cdac_convert = 7.4726850000e-02, ratio_cdac_gamma = 7.4726850000e-02, ratio_cmfb = 2.3393522414e-01, ron_ratio_worst = 8.4196641667e-01
     - none
     - 0.03
   * - switches
     - ss_bcs_1p08v_m40c
     - vth_l013_vsb0 = 5.389391e-01, vth_l050_vsb0 = 3.600736e-01, vth_l050_vsb025 = 3.909551e-01, vth_l050_vsb045 = 4.133901e-01, vth_l100_vsb0 = 3.201202e-01, vth_l100_vsb045 = 3.735997e-01, ron_um_010 = 1.789722e+03, ron_um_025 = 2.578752e+03, ron_um_030 = 3.049114e+03, ron_um_040 = 4.782284e+03, ron_um_045 = 6.549492e+03, ron_um_050 = 9.931607e+03, r025 = 2.578752e+03, r036 = 3.904797e+03, r040 = 4.782284e+03, r047 = 7.620390e+03, ratio_sc1_sample = 4.1722346591e-01, ratio_sc1_integrate = 6.1341966667e-01, ratio_sc2_sample = 2.1758556818e-01, ratio_sc2_integrate = 4.2496425000e-01, ratio_sc2_dac = 3.2507260000e-01, ratio_cdac_sample = 4.3283907692e-01, ratio_cdac_lsb = 2.5698392308e-01, ratio_cdac_convert = 5.9778550000e-02, ratio_cdac_gamma = 5.9778550000e-02, ratio_cmfb = 2.1383920690e-01, ron_ratio_worst = 6.1341966667e-01
     - none
     - 0.04
   * - switches
     - ff_wcs_1p32v_125c
     - vth_l013_vsb0 = 3.122431e-01, vth_l050_vsb0 = 1.235352e-01, vth_l050_vsb025 = 1.612595e-01, vth_l050_vsb045 = 1.874770e-01, vth_l100_vsb0 = 9.125934e-02, vth_l100_vsb045 = 1.548662e-01, ron_um_010 = 2.419807e+03, ron_um_025 = 2.798295e+03, ron_um_030 = 2.965842e+03, ron_um_040 = 3.396662e+03, ron_um_045 = 3.678075e+03, ron_um_050 = 4.021809e+03, r025 = 2.798295e+03, r036 = 3.206301e+03, r040 = 3.396662e+03, r047 = 3.807074e+03, ratio_sc1_sample = 3.9416823864e-01, ratio_sc1_integrate = 5.1624641667e-01, ratio_sc2_sample = 1.5160069129e-01, ratio_sc2_integrate = 2.7522370833e-01, ratio_sc2_dac = 2.6310960000e-01, ratio_cdac_sample = 3.3239420000e-01, ratio_cdac_lsb = 2.4453864615e-01, ratio_cdac_convert = 4.2458275000e-02, ratio_cdac_gamma = 4.2458275000e-02, ratio_cmfb = 1.2420234483e-01, ron_ratio_worst = 5.1624641667e-01
     - none
     - 0.03
   * - ota1_ac
     - ss_1p08v_125c
     - vmargin_mt = 6.8461571872e-02, vmargin_m1 = 1.7255357296e-01, vmargin_m2 = 1.7255357296e-01, vmargin_m3 = 1.1511431391e-01, vmargin_m4 = 1.1511431391e-01, vmargin_m3c = 4.5642041900e-02, vmargin_m4c = 4.5642041900e-02, vmargin_mtp = 2.1735752213e-01, vmargin_mtn = 2.1735752213e-01, vmargin_msp = 1.7926772341e-01, vmargin_msn = 1.7926772341e-01, vmargin_m5 = 5.3464906300e-01, vmargin_m6 = 5.3464906300e-01, vmargin_m7 = 1.4108808231e-01, vmargin_m8 = 1.4108808231e-01, vmargin_mnc = 1.6962347320e-01, vmargin_mpd = 3.7370940683e-01, vmargin_mnr = 1.2412211087e-01, vmargin_mpr = 4.7324049916e-01, vmargin_mnb = 2.0211946269e-01, vmargin_mpb = 4.9277292484e-02, vmargin_mnb2 = 1.2492437360e-01, vmargin_mpb2 = 4.7421219404e-01, vmargin_min = 4.5642041900e-02, idd_ua = 8.6668978052e+02, vctrl = 3.5423169769e-01, vcmr = 3.2152423656e-01, vxp = 5.7746563714e-01, vfp = 3.1206392176e-01, voutcm = 3.3803769176e-01, dc_gain_db = 6.7192880000e+01, fc = 7.607740e+07, phc = -9.694938e+01, fu = 1.028568e+08, pm_deg = 8.3050620000e+01, gbw_mhz = 1.0285680000e+02, ugf_loop_mhz = 7.6077400000e+01, fcm2 = 1.122162e+07, phcm2 = -1.192380e+02, tcm_lf_db = 5.432385e+01, fcm1 = 1.351592e+07, phcm1 = -1.156100e+02, cm_pm_p2_deg = 6.0762000000e+01, cm_pm_p1_deg = 6.4390000000e+01, cm_pm_deg = 6.0762000000e+01, cm_ugf_mhz = 1.3515920000e+01, gain_low_db = 6.421064e+01, gain_high_db = 6.421064e+01
     - none
     - 0.14
   * - ota1_ac
     - ff_1p32v_m40c
     - vmargin_mt = 4.0451774244e-01, vmargin_m1 = 2.2385940456e-01, vmargin_m2 = 2.2385940456e-01, vmargin_m3 = 2.0216925638e-01, vmargin_m4 = 2.0216925638e-01, vmargin_m3c = 4.2104427157e-01, vmargin_m4c = 4.2104427157e-01, vmargin_mtp = 2.6747810251e-01, vmargin_mtn = 2.6747810251e-01, vmargin_msp = 2.7478936184e-01, vmargin_msn = 2.7478936184e-01, vmargin_m5 = 9.1092859232e-01, vmargin_m6 = 9.1092859232e-01, vmargin_m7 = 1.5632992486e-01, vmargin_m8 = 1.5632992486e-01, vmargin_mnc = 6.7851257901e-01, vmargin_mpd = 3.4856828348e-01, vmargin_mnr = 1.8511298677e-01, vmargin_mpr = 8.2639023735e-01, vmargin_mnb = 2.4275122734e-01, vmargin_mpb = 4.4836138126e-01, vmargin_mnb2 = 1.8604842019e-01, vmargin_mpb2 = 8.2637327907e-01, vmargin_min = 1.5632992486e-01, idd_ua = 7.5549739529e+02, vctrl = 2.8424759925e-01, vcmr = 3.0278988297e-01, vxp = 8.6185427267e-01, vfp = 3.1985401850e-01, voutcm = 2.7401468828e-01, dc_gain_db = 7.3173780000e+01, fc = 1.351359e+08, phc = -1.127769e+02, fu = 1.864739e+08, pm_deg = 6.7223100000e+01, gbw_mhz = 1.8647390000e+02, ugf_loop_mhz = 1.3513590000e+02, fcm2 = 1.472794e+07, phcm2 = -1.223618e+02, tcm_lf_db = 5.647428e+01, fcm1 = 1.782284e+07, phcm1 = -1.174987e+02, cm_pm_p2_deg = 5.7638200000e+01, cm_pm_p1_deg = 6.2501300000e+01, cm_pm_deg = 5.7638200000e+01, cm_ugf_mhz = 1.7822840000e+01, gain_low_db = 7.181968e+01, gain_high_db = 7.181968e+01
     - none
     - 0.20
   * - ota1_ac
     - ff_1p08v_125c
     - vmargin_mt = 9.2875741807e-02, vmargin_m1 = 1.2440074425e-01, vmargin_m2 = 1.2440074425e-01, vmargin_m3 = 6.7731053859e-02, vmargin_m4 = 6.7731053859e-02, vmargin_m3c = 1.3050217781e-01, vmargin_m4c = 1.3050217781e-01, vmargin_mtp = 1.2466974733e-01, vmargin_mtn = 1.2466974733e-01, vmargin_msp = 9.0550991810e-02, vmargin_msn = 9.0550991810e-02, vmargin_m5 = 5.2834645611e-01, vmargin_m6 = 5.2834645611e-01, vmargin_m7 = 1.1733789781e-01, vmargin_m8 = 1.1733789781e-01, vmargin_mnc = 2.1469572835e-01, vmargin_mpd = 2.9367745360e-01, vmargin_mnr = 6.1549739257e-02, vmargin_mpr = 4.9269109988e-01, vmargin_mnb = 1.2610372530e-01, vmargin_mpb = 1.2271394854e-01, vmargin_mnb2 = 6.1650978275e-02, vmargin_mpb2 = 4.9469080578e-01, vmargin_min = 6.1549739257e-02, idd_ua = 1.2154087120e+03, vctrl = 2.9685003708e-01, vcmr = 2.7393330331e-01, vxp = 6.4209912256e-01, vfp = 2.7910711457e-01, voutcm = 3.2871396054e-01, dc_gain_db = 6.4301460000e+01, fc = 1.126552e+08, phc = -1.034804e+02, fu = 1.521544e+08, pm_deg = 7.6519600000e+01, gbw_mhz = 1.5215440000e+02, ugf_loop_mhz = 1.1265520000e+02, fcm2 = 1.309697e+07, phcm2 = -1.245536e+02, tcm_lf_db = 4.985267e+01, fcm1 = 1.609841e+07, phcm1 = -1.210404e+02, cm_pm_p2_deg = 5.5446400000e+01, cm_pm_p1_deg = 5.8959600000e+01, cm_pm_deg = 5.5446400000e+01, cm_ugf_mhz = 1.6098410000e+01, gain_low_db = 5.824412e+01, gain_high_db = 5.824412e+01
     - none
     - 0.13
   * - ota1_ac
     - tt_1p08v_125c
     - vmargin_mt = 8.1715436923e-02, vmargin_m1 = 1.5035071863e-01, vmargin_m2 = 1.5035071863e-01, vmargin_m3 = 9.0472520303e-02, vmargin_m4 = 9.0472520301e-02, vmargin_m3c = 8.9502860467e-02, vmargin_m4c = 8.9502860467e-02, vmargin_mtp = 1.7215524605e-01, vmargin_mtn = 1.7215524605e-01, vmargin_msp = 1.3651302207e-01, vmargin_msn = 1.3651302207e-01, vmargin_m5 = 5.3242121003e-01, vmargin_m6 = 5.3242121003e-01, vmargin_m7 = 1.2895304839e-01, vmargin_m8 = 1.2895304839e-01, vmargin_mnc = 1.9387734418e-01, vmargin_mpd = 3.3389902030e-01, vmargin_mnr = 9.1260474247e-02, vmargin_mpr = 4.8577358120e-01, vmargin_mnb = 1.6220634808e-01, vmargin_mpb = 9.0781133416e-02, vmargin_mnb2 = 9.1717211619e-02, vmargin_mpb2 = 4.8724170723e-01, vmargin_min = 8.1715436923e-02, idd_ua = 1.0213241203e+03, vctrl = 3.2308676203e-01, vcmr = 2.9583599036e-01, vxp = 6.0954502093e-01, vfp = 2.9433714762e-01, voutcm = 3.3281767779e-01, dc_gain_db = 6.6287710000e+01, fc = 9.271975e+07, phc = -9.999214e+01, fu = 1.252497e+08, pm_deg = 8.0007860000e+01, gbw_mhz = 1.2524970000e+02, ugf_loop_mhz = 9.2719750000e+01, fcm2 = 1.215102e+07, phcm2 = -1.215542e+02, tcm_lf_db = 5.262363e+01, fcm1 = 1.477253e+07, phcm1 = -1.178988e+02, cm_pm_p2_deg = 5.8445800000e+01, cm_pm_p1_deg = 6.2101200000e+01, cm_pm_deg = 5.8445800000e+01, cm_ugf_mhz = 1.4772530000e+01, gain_low_db = 6.186563e+01, gain_high_db = 6.186563e+01
     - none
     - 0.12
   * - ota1_ac
     - ss_bcs_1p08v_m40c
     - vmargin_mt = 1.2277309513e-01, vmargin_m1 = 2.7246471543e-01, vmargin_m2 = 2.7246471543e-01, vmargin_m3 = 2.4250219274e-01, vmargin_m4 = 2.4250219274e-01, vmargin_m3c = 5.4384809202e-02, vmargin_m4c = 5.4384809202e-02, vmargin_mtp = 3.6151198036e-01, vmargin_mtn = 3.6151198036e-01, vmargin_msp = 3.3193118525e-01, vmargin_msn = 3.3193118525e-01, vmargin_m5 = 6.2593448102e-01, vmargin_m6 = 6.2593448102e-01, vmargin_m7 = 2.1259026678e-01, vmargin_m8 = 2.1259026678e-01, vmargin_mnc = 2.9212258551e-01, vmargin_mpd = 4.5662082851e-01, vmargin_mnr = 2.5822914137e-01, vmargin_mpr = 5.2992536179e-01, vmargin_mnb = 3.3022597684e-01, vmargin_mpb = 7.4805396788e-02, vmargin_mnb2 = 2.5979597029e-01, vmargin_mpb2 = 5.2922082196e-01, vmargin_min = 5.4384809202e-02, idd_ua = 6.1886932575e+02, vctrl = 3.9200989617e-01, vcmr = 3.7084331763e-01, vxp = 5.3930662168e-01, vfp = 3.5542574010e-01, voutcm = 3.2551381458e-01, dc_gain_db = 7.1644390000e+01, fc = 1.008902e+08, phc = -1.089789e+02, fu = 1.376151e+08, pm_deg = 7.1021100000e+01, gbw_mhz = 1.3761510000e+02, ugf_loop_mhz = 1.0089020000e+02, fcm2 = 1.650049e+07, phcm2 = -1.198916e+02, tcm_lf_db = 5.989996e+01, fcm1 = 2.021233e+07, phcm1 = -1.152732e+02, cm_pm_p2_deg = 6.0108400000e+01, cm_pm_p1_deg = 6.4726800000e+01, cm_pm_deg = 6.0108400000e+01, cm_ugf_mhz = 2.0212330000e+01, gain_low_db = 7.144908e+01, gain_high_db = 7.144908e+01
     - none
     - 0.17
   * - ota1_ac
     - ff_wcs_1p32v_125c
     - vmargin_mt = 3.5369857570e-01, vmargin_m1 = 1.1394517800e-01, vmargin_m2 = 1.1394517800e-01, vmargin_m3 = 8.3001311399e-02, vmargin_m4 = 8.3001311399e-02, vmargin_m3c = 4.0936058072e-01, vmargin_m4c = 4.0936058072e-01, vmargin_mtp = 1.2226722379e-01, vmargin_mtn = 1.2226722379e-01, vmargin_msp = 1.2192556304e-01, vmargin_msn = 1.2192556304e-01, vmargin_m5 = 8.3034762852e-01, vmargin_m6 = 8.3034762852e-01, vmargin_m7 = 7.4944096354e-02, vmargin_m8 = 7.4944096354e-02, vmargin_mnc = 5.6888481505e-01, vmargin_mpd = 2.6200113959e-01, vmargin_mnr = 5.2847093404e-02, vmargin_mpr = 7.7001431623e-01, vmargin_mnb = 1.1603101311e-01, vmargin_mpb = 4.1904088157e-01, vmargin_mnb2 = 5.3006390020e-02, vmargin_mpb2 = 7.7171683015e-01, vmargin_min = 5.2847093404e-02, idd_ua = 1.0143661602e+03, vctrl = 2.3926523760e-01, vcmr = 2.5673083320e-01, vxp = 9.0463593382e-01, vfp = 2.8606502682e-01, voutcm = 2.7800781122e-01, dc_gain_db = 6.7140570000e+01, fc = 1.006945e+08, phc = -9.980517e+01, fu = 1.387729e+08, pm_deg = 8.0194830000e+01, gbw_mhz = 1.3877290000e+02, ugf_loop_mhz = 1.0069450000e+02, fcm2 = 1.046686e+07, phcm2 = -1.174372e+02, tcm_lf_db = 5.092144e+01, fcm1 = 1.252533e+07, phcm1 = -1.125756e+02, cm_pm_p2_deg = 6.2562800000e+01, cm_pm_p1_deg = 6.7424400000e+01, cm_pm_deg = 6.2562800000e+01, cm_ugf_mhz = 1.2525330000e+01, gain_low_db = 5.521754e+01, gain_high_db = 5.521754e+01
     - none
     - 0.10
   * - ota2_ac
     - ss_1p08v_125c
     - vmargin_min = 4.5242474790e-02, idd_ua = 3.8291822793e+02, vctrl = 3.3730890821e-01, vcmr = 3.1695561069e-01, vxp = 5.8292825095e-01, vfp = 3.1945463080e-01, voutcm = 3.2210730226e-01, dc_gain_db = 6.4905580000e+01, fc = 4.495693e+07, phc = -9.519961e+01, fu = 9.255752e+07, pm_p2_deg = 8.4800390000e+01, gbw_mhz = 9.2557520000e+01, ugf_p2_mhz = 4.4956930000e+01, fcm2 = 2.173552e+07, phcm2 = -1.233818e+02, fcm1 = 2.838407e+07, phcm1 = -1.283176e+02, fcm0 = 2.751051e+07, phcm0 = -1.329433e+02, cm_pm_p2_deg = 5.6618200000e+01, cm_pm_p1_deg = 5.1682400000e+01, cm_pm_c0_deg = 4.7056700000e+01, cm_pm_deg = 4.7056700000e+01, cm_ugf_mhz = 2.1735500000e+01, voutcm_c0 = 3.2210531129e-01, fc0 = 6.487917e+07, ph0 = -1.077255e+02, pm_c0_deg = 7.2274500000e+01, ugf_c0_mhz = 6.4879170000e+01, pm_deg = 7.2274500000e+01, gain_swing_db = 6.175701e+01
     - none
     - 0.16
   * - ota2_ac
     - ff_1p32v_m40c
     - vmargin_min = 1.6437882274e-01, idd_ua = 3.2867616033e+02, vctrl = 2.8371541616e-01, vcmr = 2.9912949769e-01, vxp = 8.6629205618e-01, vfp = 3.2824902105e-01, voutcm = 2.8145159961e-01, dc_gain_db = 7.2028210000e+01, fc = 7.642044e+07, phc = -9.668774e+01, fu = 1.592137e+08, pm_p2_deg = 8.3312260000e+01, gbw_mhz = 1.5921370000e+02, ugf_p2_mhz = 7.6420440000e+01, fcm2 = 3.045073e+07, phcm2 = -1.278632e+02, fcm1 = 4.095283e+07, phcm1 = -1.308640e+02, fcm0 = 3.944582e+07, phcm0 = -1.360516e+02, cm_pm_p2_deg = 5.2136800000e+01, cm_pm_p1_deg = 4.9136000000e+01, cm_pm_c0_deg = 4.3948400000e+01, cm_pm_deg = 4.3948400000e+01, cm_ugf_mhz = 3.0450700000e+01, voutcm_c0 = 2.8138502631e-01, fc0 = 9.792346e+07, ph0 = -1.094086e+02, pm_c0_deg = 7.0591400000e+01, ugf_c0_mhz = 9.7923460000e+01, pm_deg = 7.0591400000e+01, gain_swing_db = 7.144734e+01
     - cm_pm_deg (ota2_cm_pm: below 45), ota2_cm_pm_hot_low missed: 43.9484 deg (at least 45) at ff_1p32v_m40c
     - 0.19
   * - ota2_ac
     - ff_1p08v_125c
     - vmargin_min = 2.5344618822e-02, idd_ua = 5.4556086336e+02, vctrl = 2.8707789189e-01, vcmr = 2.7027913202e-01, vxp = 6.4576468773e-01, vfp = 2.8263695331e-01, voutcm = 3.1897763700e-01, dc_gain_db = 6.2088880000e+01, fc = 6.681318e+07, phc = -9.326447e+01, fu = 1.398347e+08, pm_p2_deg = 8.6735530000e+01, gbw_mhz = 1.3983470000e+02, ugf_p2_mhz = 6.6813180000e+01, fcm2 = 2.678209e+07, phcm2 = -1.258178e+02, fcm1 = 3.756717e+07, phcm1 = -1.376128e+02, fcm0 = 3.433484e+07, phcm0 = -1.419513e+02, cm_pm_p2_deg = 5.4182200000e+01, cm_pm_p1_deg = 4.2387200000e+01, cm_pm_c0_deg = 3.8048700000e+01, cm_pm_deg = 3.8048700000e+01, cm_ugf_mhz = 2.6782100000e+01, voutcm_c0 = 3.1892724941e-01, fc0 = 8.997266e+07, ph0 = -1.037818e+02, pm_c0_deg = 7.6218200000e+01, ugf_c0_mhz = 8.9972660000e+01, pm_deg = 7.6218200000e+01, gain_swing_db = 5.678971e+01
     - cm_pm_deg (ota2_cm_pm: below 45), ota2_cm_pm_hot_low missed: 38.0487 deg (at least 45) at ff_1p08v_125c
     - 0.14
   * - ota2_ac
     - tt_1p08v_125c
     - vmargin_min = 5.5221965982e-02, idd_ua = 4.5481636482e+02, vctrl = 3.0977690103e-01, vcmr = 2.9171792755e-01, vxp = 6.1414465076e-01, vfp = 2.9992461479e-01, voutcm = 3.1997664332e-01, dc_gain_db = 6.4086270000e+01, fc = 5.467304e+07, phc = -9.440162e+01, fu = 1.133204e+08, pm_p2_deg = 8.5598380000e+01, gbw_mhz = 1.1332040000e+02, ugf_p2_mhz = 5.4673040000e+01, fcm2 = 2.416028e+07, phcm2 = -1.244606e+02, fcm1 = 3.234524e+07, phcm1 = -1.293570e+02, fcm0 = 3.133197e+07, phcm0 = -1.338742e+02, cm_pm_p2_deg = 5.5539400000e+01, cm_pm_p1_deg = 5.0643000000e+01, cm_pm_c0_deg = 4.6125800000e+01, cm_pm_deg = 4.6125800000e+01, cm_ugf_mhz = 2.4160300000e+01, voutcm_c0 = 3.1996589116e-01, fc0 = 7.629224e+07, ph0 = -1.061748e+02, pm_c0_deg = 7.3825200000e+01, ugf_c0_mhz = 7.6292240000e+01, pm_deg = 7.3825200000e+01, gain_swing_db = 5.989769e+01
     - none
     - 0.16
   * - ota2_ac
     - ss_bcs_1p08v_m40c
     - vmargin_min = 5.3786579510e-02, idd_ua = 2.6151833489e+02, vctrl = 3.7462179163e-01, vcmr = 3.6629906609e-01, vxp = 5.4612688966e-01, vfp = 3.6663037485e-01, voutcm = 3.0926743756e-01, dc_gain_db = 7.0381760000e+01, fc = 7.054577e+07, phc = -9.426010e+01, fu = 1.281700e+08, pm_p2_deg = 8.5739900000e+01, gbw_mhz = 1.2817000000e+02, ugf_p2_mhz = 7.0545770000e+01, fcm2 = 2.971929e+07, phcm2 = -1.284190e+02, fcm1 = 3.974295e+07, phcm1 = -1.334109e+02, fcm0 = 3.805960e+07, phcm0 = -1.390467e+02, cm_pm_p2_deg = 5.1581000000e+01, cm_pm_p1_deg = 4.6589100000e+01, cm_pm_c0_deg = 4.0953300000e+01, cm_pm_deg = 4.0953300000e+01, cm_ugf_mhz = 2.9719300000e+01, voutcm_c0 = 3.0926687068e-01, fc0 = 8.117353e+07, ph0 = -1.133391e+02, pm_c0_deg = 6.6660900000e+01, ugf_c0_mhz = 8.1173530000e+01, pm_deg = 6.6660900000e+01, gain_swing_db = 7.031309e+01
     - cm_pm_deg (ota2_cm_pm: below 45), ota2_cm_pm_hot_low missed: 40.9533 deg (at least 45) at ss_bcs_1p08v_m40c
     - 0.18
   * - ota2_ac
     - ff_wcs_1p32v_125c
     - vmargin_min = 1.7251022055e-02, idd_ua = 4.5725994873e+02, vctrl = 2.4477478441e-01, vcmr = 2.5307398943e-01, vxp = 9.0720035974e-01, vfp = 2.8937728604e-01, voutcm = 2.9062788082e-01, dc_gain_db = 6.5181990000e+01, fc = 5.451686e+07, phc = -9.379035e+01, fu = 1.123670e+08, pm_p2_deg = 8.6209650000e+01, gbw_mhz = 1.1236700000e+02, ugf_p2_mhz = 5.4516860000e+01, fcm2 = 2.238778e+07, phcm2 = -1.208481e+02, fcm1 = 2.997098e+07, phcm1 = -1.228506e+02, fcm0 = 2.914917e+07, phcm0 = -1.272398e+02, cm_pm_p2_deg = 5.9151900000e+01, cm_pm_p1_deg = 5.7149400000e+01, cm_pm_c0_deg = 5.2760200000e+01, cm_pm_deg = 5.2760200000e+01, cm_ugf_mhz = 2.2387800000e+01, voutcm_c0 = 2.9037218951e-01, fc0 = 7.738822e+07, ph0 = -1.036778e+02, pm_c0_deg = 7.6322200000e+01, ugf_c0_mhz = 7.7388220000e+01, pm_deg = 7.6322200000e+01, gain_swing_db = 5.649567e+01
     - none
     - 0.15
   * - int1_step
     - ss_1p08v_125c
     - tp2 = 2.292613e-07, xbefore = 5.841984e-06, x20 = 1.098293e-01, xlong = 1.787578e-01, x1cm_before = -1.155283000e-04, step_mv = 1.7875195802e+02, settle_error_pct = 3.8560976207e+01
     - settle_error_pct (int1_settling: above 0.1), int1_settling_hot_low missed: 38.56098 % (at most 0.1) at ss_1p08v_125c
     - 0.78
   * - int1_step
     - ff_1p32v_m40c
     - tp2 = 2.275746e-07, xbefore = 1.069446e-03, x20 = 1.808302e-01, xlong = 1.808357e-01, x1cm_before = 3.1857980000e-01, step_mv = 1.7976625400e+02, settle_error_pct = 3.0595286254e-03
     - none
     - 0.84
   * - int1_step
     - ff_1p08v_125c
     - tp2 = 2.278189e-07, xbefore = 2.951406e-05, x20 = 1.833766e-01, xlong = 4.061843e-02, x1cm_before = 4.9174530000e-03, step_mv = 4.0588915940e+01, settle_error_pct = 3.5171712940e+02
     - settle_error_pct (int1_settling: above 0.1), int1_settling_hot_low missed: 351.7171 % (at most 0.1) at ff_1p08v_125c
     - 0.70
   * - int1_step
     - tt_1p08v_125c
     - tp2 = 2.284701e-07, xbefore = 9.247257e-06, x20 = 2.202060e-01, xlong = 8.232208e-02, x1cm_before = 2.3198150000e-04, step_mv = 8.2312832743e+01, settle_error_pct = 1.6751205785e+02
     - settle_error_pct (int1_settling: above 0.1), int1_settling_hot_low missed: 167.5121 % (at most 0.1) at tt_1p08v_125c
     - 0.68
   * - int1_step
     - ss_bcs_1p08v_m40c
     - tp2 = 2.284982e-07, xbefore = -6.412727e-04, x20 = 1.791906e-01, xlong = 1.791822e-01, x1cm_before = 3.3331970000e-01, step_mv = 1.7982347270e+02, settle_error_pct = 4.6712477931e-03
     - none
     - 0.91
   * - int1_step
     - ff_wcs_1p32v_125c
     - tp2 = 2.286183e-07, xbefore = 2.431040e-03, x20 = 1.816014e-01, xlong = 1.815510e-01, x1cm_before = 2.9016040000e-01, step_mv = 1.7911996000e+02, settle_error_pct = 2.8137567695e-02
     - none
     - 0.83
   * - bias_startup
     - ss_1p08v_125c
     - startup_us = 0.7725, ibias_ua = 11.2558, ibias_n_ua = 11.2086, isupply_ua = 45.451
     - none
     - 0.06
   * - bias_startup
     - ff_1p32v_m40c
     - startup_us = 0.1725, ibias_ua = 9.94056, ibias_n_ua = 11.3526, isupply_ua = 42.2847
     - none
     - 0.07
   * - bias_startup
     - ff_1p08v_125c
     - startup_us = 0.3725, ibias_ua = 15.8076, ibias_n_ua = 16.1422, isupply_ua = 64.1111
     - none
     - 0.06
   * - bias_startup
     - tt_1p08v_125c
     - startup_us = 0.5675, ibias_ua = 13.2718, ibias_n_ua = 13.4024, isupply_ua = 53.7293
     - none
     - 0.06
   * - bias_startup
     - ss_bcs_1p08v_m40c
     - startup_us = 0.4925, ibias_ua = 8.00109, ibias_n_ua = 7.9887, isupply_ua = 32.6459
     - none
     - 0.06
   * - bias_startup
     - ff_wcs_1p32v_125c
     - startup_us = 0.422416, ibias_ua = 13.3298, ibias_n_ua = 14.575, isupply_ua = 55.2925
     - none
     - 0.06
   * - quantizer
     - ss_1p08v_125c
     - q_end1 = 2.722216e-06, q_end2 = 1.079998e+00, q_end3 = 4.876742e-06, q_end4 = 1.079998e+00, q_end5 = 4.876758e-06, tdec_ns = 1.2819, sign_errors = 0
     - none
     - 0.36
   * - quantizer
     - ff_1p32v_m40c
     - q_end1 = 6.281364e-07, q_end2 = 1.319999e+00, q_end3 = 1.318174e-06, q_end4 = 1.319999e+00, q_end5 = 1.317895e-06, tdec_ns = 0.498797, sign_errors = 0
     - none
     - 0.37
   * - quantizer
     - ff_1p08v_125c
     - q_end1 = 7.401991e-05, q_end2 = 1.079996e+00, q_end3 = 7.977195e-05, q_end4 = 1.079996e+00, q_end5 = 7.977196e-05, tdec_ns = 0.743446, sign_errors = 0
     - none
     - 0.36
   * - quantizer
     - tt_1p08v_125c
     - q_end1 = 1.475277e-05, q_end2 = 1.079996e+00, q_end3 = 1.878242e-05, q_end4 = 1.079996e+00, q_end5 = 1.878245e-05, tdec_ns = 0.965822, sign_errors = 0
     - none
     - 0.35
   * - quantizer
     - ss_bcs_1p08v_m40c
     - q_end1 = 3.679094e-08, q_end2 = 1.080000e+00, q_end3 = 4.535748e-08, q_end4 = 1.080000e+00, q_end5 = 4.535754e-08, tdec_ns = 1.60498, sign_errors = 0
     - none
     - 0.36
   * - quantizer
     - ff_wcs_1p32v_125c
     - q_end1 = 7.095938e-05, q_end2 = 1.319996e+00, q_end3 = 7.579421e-05, q_end4 = 1.319996e+00, q_end5 = 7.579421e-05, tdec_ns = 0.5352, sign_errors = 0
     - none
     - 0.37
   * - sarcomp
     - ss_1p08v_125c
     - q_end1 = 2.603016e-06, q_end2 = 1.079998e+00, q_end3 = 4.452225e-06, q_end4 = 1.079998e+00, q_end5 = 4.452309e-06, tdec_ns = 3.11084, sign_errors = 0
     - none
     - 0.23
   * - sarcomp
     - ff_1p32v_m40c
     - q_end1 = 4.523879e-07, q_end2 = 1.319999e+00, q_end3 = 1.038708e-06, q_end4 = 1.319999e+00, q_end5 = 1.042540e-06, tdec_ns = 1.385, sign_errors = 0
     - none
     - 0.22
   * - sarcomp
     - ff_1p08v_125c
     - q_end1 = 7.151754e-05, q_end2 = 1.079997e+00, q_end3 = 7.584943e-05, q_end4 = 1.079997e+00, q_end5 = 7.584955e-05, tdec_ns = 2.34374, sign_errors = 0
     - none
     - 0.23
   * - sarcomp
     - tt_1p08v_125c
     - q_end1 = 1.419716e-05, q_end2 = 1.079997e+00, q_end3 = 1.709663e-05, q_end4 = 1.079997e+00, q_end5 = 1.709677e-05, tdec_ns = 2.68211, sign_errors = 0
     - none
     - 0.18
   * - sarcomp
     - ss_bcs_1p08v_m40c
     - q_end1 = 2.330165e-08, q_end2 = 1.080000e+00, q_end3 = 3.380988e-08, q_end4 = 1.080000e+00, q_end5 = 3.380978e-08, tdec_ns = 2.74711, sign_errors = 0
     - none
     - 0.22
   * - sarcomp
     - ff_wcs_1p32v_125c
     - q_end1 = 6.835173e-05, q_end2 = 1.319997e+00, q_end3 = 7.204264e-05, q_end4 = 1.319997e+00, q_end5 = 7.204263e-05, tdec_ns = 1.85049, sign_errors = 0
     - none
     - 0.23
   * - clkgen
     - ss_1p08v_125c
     - nonoverlap_ns = 1.89512, p1_width_ns = 21.3921, p2_width_ns = 21.3979, p1d_fall_delay_ns = 1.64276, p2d_fall_delay_ns = 1.63949, pd_rise_lead_ns = -0.210738, qclk_skew_ns = 0.319861, qclk_width_ns = 12.4504, clkgen_power_mw = 0.103528
     - none
     - 0.35
   * - clkgen
     - ff_1p32v_m40c
     - nonoverlap_ns = 1.36381, p1_width_ns = 22.827, p2_width_ns = 22.8447, p1d_fall_delay_ns = 0.7718, p2d_fall_delay_ns = 0.771413, pd_rise_lead_ns = -0.0886823, qclk_skew_ns = 0.123152, qclk_width_ns = 7.82169, clkgen_power_mw = 0.140759
     - none
     - 0.40
   * - clkgen
     - ff_1p08v_125c
     - nonoverlap_ns = 1.3019, p1_width_ns = 22.6759, p2_width_ns = 22.7023, p1d_fall_delay_ns = 0.96667, p2d_fall_delay_ns = 0.964233, pd_rise_lead_ns = -0.132031, qclk_skew_ns = 0.185621, qclk_width_ns = 8.11905, clkgen_power_mw = 0.0966748
     - none
     - 0.37
   * - clkgen
     - tt_1p08v_125c
     - nonoverlap_ns = 1.57912, p1_width_ns = 22.0959, p2_width_ns = 22.1137, p1d_fall_delay_ns = 1.26358, p2d_fall_delay_ns = 1.26085, pd_rise_lead_ns = -0.167538, qclk_skew_ns = 0.243564, qclk_width_ns = 10.0972, clkgen_power_mw = 0.099407
     - none
     - 0.36
   * - clkgen
     - ss_bcs_1p08v_m40c
     - nonoverlap_ns = 1.31926, p1_width_ns = 22.1612, p2_width_ns = 22.169, p1d_fall_delay_ns = 1.44725, p2d_fall_delay_ns = 1.44452, pd_rise_lead_ns = -0.213301, qclk_skew_ns = 0.291464, qclk_width_ns = 9.07468, clkgen_power_mw = 0.0872283
     - none
     - 0.33
   * - clkgen
     - ff_wcs_1p32v_125c
     - nonoverlap_ns = 2.10856, p1_width_ns = 21.7997, p2_width_ns = 21.8174, p1d_fall_delay_ns = 1.05135, p2d_fall_delay_ns = 1.05056, pd_rise_lead_ns = -0.0957934, qclk_skew_ns = 0.149463, qclk_width_ns = 11.8826, clkgen_power_mw = 0.185461
     - none
     - 0.35
   * - residue
     - ss_1p08v_125c
     - tqr = 1.259520e-06, tqr4 = 1.459521e-06, tp1f = 1.280853e-06, tp1f4 = 1.480851e-06, tsamp = 1.272368e-06, x2ref = 1.427318e-01, x2ref4 = -8.681245e-02, x2s = 1.524115e-01, x2s4 = -8.783205e-02, v1s = 1.080002e+00, vta = -1.581607e-01, vtb = 4.839881e-02, quantizer_kick_mv = 8.0904, quantizer_kick_idle_mv = 13.662, array_connect_ns = 12.848, residue_error_lsb = 0.313279, x2_settle_error_lsb = 1.0325, x2_settle_idle_lsb = 0.312853, cdac_gain = 0.688375, x2_cm_mv = 29.3043
     - quantizer_kick_mv (quantizer_kick: above 1.0)
     - 8.70
   * - residue
     - ff_1p32v_m40c
     - tqr = 1.257729e-06, tqr4 = 1.457729e-06, tp1f = 1.280523e-06, tp1f4 = 1.480523e-06, tsamp = 1.265723e-06, x2ref = 1.430158e-01, x2ref4 = -8.779383e-02, x2s = 1.473487e-01, x2s4 = -8.872311e-02, v1s = 1.320002e+00, vta = -1.499160e-01, vtb = 5.234928e-02, quantizer_kick_mv = 16.8333, quantizer_kick_idle_mv = 27.7035, array_connect_ns = 7.9938, residue_error_lsb = 0.00261819, x2_settle_error_lsb = 0.462176, x2_settle_idle_lsb = 0.30704, cdac_gain = 0.674096, x2_cm_mv = -4.7278
     - quantizer_kick_mv (quantizer_kick: above 1.0)
     - not recorded
   * - residue
     - ff_1p08v_125c
     - tqr = 1.258014e-06, tqr4 = 1.458013e-06, tp1f = 1.280635e-06, tp1f4 = 1.480635e-06, tsamp = 1.266392e-06, x2ref = 1.432117e-01, x2ref4 = -8.635650e-02, x2s = 1.465605e-01, x2s4 = -8.698314e-02, v1s = 1.079996e+00, vta = -1.478563e-01, vtb = 5.392618e-02, quantizer_kick_mv = 9.2826, quantizer_kick_idle_mv = 14.9568, array_connect_ns = 8.3777, residue_error_lsb = 0.18509, x2_settle_error_lsb = 0.357205, x2_settle_idle_lsb = 0.219829, cdac_gain = 0.67116, x2_cm_mv = 33.1875
     - quantizer_kick_mv (quantizer_kick: above 1.0)
     - 7.99
   * - residue
     - tt_1p08v_125c
     - tqr = 1.258687e-06, tqr4 = 1.458687e-06, tp1f = 1.280729e-06, tp1f4 = 1.480729e-06, tsamp = 1.269108e-06, x2ref = 1.427311e-01, x2ref4 = -8.658682e-02, x2s = 1.417152e-01, x2s4 = -8.762737e-02, v1s = 1.080002e+00, vta = -1.472222e-01, vtb = 5.716886e-02, quantizer_kick_mv = 8.639, quantizer_kick_idle_mv = 14.6165, array_connect_ns = 10.4195, residue_error_lsb = 0.0667945, x2_settle_error_lsb = 0.413973, x2_settle_idle_lsb = 0.278219, cdac_gain = 0.680897, x2_cm_mv = 30.1029
     - quantizer_kick_mv (quantizer_kick: above 1.0)
     - 9.03
   * - residue
     - ss_bcs_1p08v_m40c
     - tqr = 1.258792e-06, tqr4 = 1.458789e-06, tp1f = 1.280866e-06, tp1f4 = 1.480866e-06, tsamp = 1.268257e-06, x2ref = 1.430295e-01, x2ref4 = -8.713794e-02, x2s = 1.427173e-01, x2s4 = -8.874208e-02, v1s = 1.080005e+00, vta = -1.465392e-01, vtb = 5.607141e-02, quantizer_kick_mv = 10.4597, quantizer_kick_idle_mv = 5.58822, array_connect_ns = 9.4647, residue_error_lsb = 0.109559, x2_settle_error_lsb = 0.132085, x2_settle_idle_lsb = 0.171108, cdac_gain = 0.675367, x2_cm_mv = 15.0402
     - quantizer_kick_mv (quantizer_kick: above 1.0)
     - 8.80
   * - residue
     - ff_wcs_1p32v_125c
     - tqr = 1.258775e-06, tqr4 = 1.458775e-06, tp1f = 1.280543e-06, tp1f4 = 1.480543e-06, tsamp = 1.270853e-06, x2ref = 1.401767e-01, x2ref4 = -8.832199e-02, x2s = 1.414445e-01, x2s4 = -8.791285e-02, v1s = 1.319994e+00, vta = -1.492825e-01, vtb = 5.701317e-02, quantizer_kick_mv = 12.7297, quantizer_kick_idle_mv = 21.2822, array_connect_ns = 12.078, residue_error_lsb = 0.125939, x2_settle_error_lsb = 0.446112, x2_settle_idle_lsb = 0.113232, cdac_gain = 0.686808, x2_cm_mv = 5.09145
     - quantizer_kick_mv (quantizer_kick: above 1.0)
     - 7.38

Each run was made by ``signoff sim signoff/crossings.toml BENCH --corner CORNER --out build/crossings/BENCH_CORNER`` (schematic with estimated wire loads) by ``scripts/crossings.py``, the command behind ``make crossings``, on an export of commit 51fa2e3 with
signoff/crossings.toml added, at most two at once.
