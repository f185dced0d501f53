Crossings
=========

The locked corners are tt, ss at 1.08 V and -40 C, and ff at 1.32 V and 125 C. Together with the six corners
below, every combination of process (ss, ff), supply (1.08, 1.32 V) and temperature (-40, 125 C) is covered,
plus typical at 1.08 V and 125 C and the passives against the transistors. We run each block's shortest bench
once at each of them outside CI (``make crossings``, ``CROSSINGS_JOBS`` runs at once). The corners are in
``signoff/crossings.toml``:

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
   * - ss_1p32v_m40c
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - ss_1p32v_125c
     - ss
     - 1.32 V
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
   * - ff_1p08v_m40c
     - ff
     - 1.08 V
     - -40 C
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

The benches are switches, ota1_ac, ota2_ac, int1_step, cm_recovery, bias_startup, quantizer, sarcomp, clkgen and
residue. The converter, sar_ramp and powerup are not run here because of their length. All figures are from the
schematic with estimated wire loads.

Rows kept in CI
---------------

``signoff/crossings.toml`` holds the cases that once failed at a crossing as project rows at those corners only,
so the locked rows keep their three corners and the converter is not rerun there. CI runs only the benches that a
row uses (int1_step, ota2_ac and cm_recovery); the rows are ``int1_settling_hot_low``, ``int2_pm_hot_low``,
``ota2_cm_pm_crossings``, ``cm_recovery_hot_low`` and ``cm_error_hot_low``.

Generated table
---------------

The table below is written by ``scripts/crossings.py``. A whole ``make crossings`` of the final tree (both OTAs,
the array and the comparators reworked) has not been run yet: the table holds the first OTA's AC bench and the
bias start-up, whose cells did not change after commit d986f2a. The table's ``pm_deg`` is the integration phase's
loop margin read by voltage injection at the input pair's gates alone, which overstates it (design note, First OTA's
common-mode loop).

.. crossings-table-start

Latest run (2026-12-22 07:41 UTC, commit d986f2a, working tree as it stood)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``ota1_ac``: ``cm_pm_deg`` (ota1_cm_pm at least 45); ``dc_gain_db`` (ota1_dc_gain at least 60); ``gain_swing_min_db`` (ota1_swing_gain at least 45); ``pm_deg`` (int1_pm at least 55)

.. list-table::
   :header-rows: 1

   * - Corner
     - ``cm_pm_deg``
     - ``dc_gain_db``
     - ``gain_swing_min_db``
     - ``pm_deg``
     - CPU (min)
   * - ss_1p08v_125c
     - 65.25
     - 68.3
     - 55.99
     - 79.67
     - 0.20
   * - ff_1p32v_m40c
     - 62.46
     - 72.93
     - 69.48
     - 65.89
     - 0.28
   * - ff_1p08v_125c
     - 61.31
     - 66.22
     - 51.14
     - 73.04
     - 0.18
   * - ss_1p32v_m40c
     - 66.17
     - 74.33
     - 72.56
     - 72.67
     - 0.28
   * - ss_1p32v_125c
     - 67.21
     - 70
     - 55.77
     - 77.77
     - 0.22
   * - ff_1p08v_m40c
     - 61.24
     - 72.02
     - 69.49
     - 67.08
     - 0.30
   * - tt_1p08v_125c
     - 63.43
     - 67.75
     - 54.01
     - 76.54
     - 0.19
   * - ss_bcs_1p08v_m40c
     - 60.76
     - 72.5
     - 70.67
     - 66.67
     - 0.26
   * - ff_wcs_1p32v_125c
     - 67.81
     - 68.07
     - 52.85
     - 77.97
     - 0.20

``bias_startup``: ``startup_us`` (bias_startup at most 2)

.. list-table::
   :header-rows: 1

   * - Corner
     - ``startup_us``
     - CPU (min)
   * - ss_1p08v_125c
     - 0.7725
     - 0.05
   * - ff_1p32v_m40c
     - 0.1725
     - 0.06
   * - ff_1p08v_125c
     - 0.3725
     - 0.06
   * - ss_1p32v_m40c
     - 0.4475
     - 0.06
   * - ss_1p32v_125c
     - 0.5725
     - 0.06
   * - ff_1p08v_m40c
     - 0.3125
     - 0.06
   * - tt_1p08v_125c
     - 0.5675
     - 0.06
   * - ss_bcs_1p08v_m40c
     - 0.4925
     - 0.06
   * - ff_wcs_1p32v_125c
     - 0.4224
     - 0.06

Each run was made by ``signoff sim signoff/crossings.toml BENCH --corner CORNER --out build/crossings/BENCH_CORNER`` (schematic with estimated wire loads). A figure marked missed is outside the limit of the locked or project row of the same figure, whatever corners that row names.

.. crossings-table-end

Hand runs of the other benches
------------------------------

The other benches were run at the crossings by hand while the common-mode loops and the kick were reworked, each
on its own branch before the merge (design note, First OTA's common-mode loop and Second OTA's mirrors, common
mode and margin). On the merged tree we ran ``cm_recovery`` at ss and ff, 1.08 V, 125 C from both rails
(``build/chk-cm-*``): both output common modes are within 6.4 mV of vocm and recover in 100 to 250 ns. The
second OTA's common-mode margin from ``ota2_ac`` is 52.6 deg at ss with bcs passives and 54.5 deg at ff, 1.08 V,
-40 C, above the 45 deg limit but short of the 55 deg we aim at; every other crossing gives at least 55.1 deg.
The quantizer kick (``residue``) was 0.38 to 0.79 mV at the six crossings of process, supply and temperature that
were run, and residue was not run at tt, 1.08 V, 125 C or at the passives crossings.
