Design review
=============

The plan was reviewed before design work. Each finding below was worked as a concrete failing case, the plan was
changed, and the test or run that covers it is named. Rows marked *not built* name a bench or row that is still on
the pending list (``signoff/pending``); they are not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - At -0.5, 0 and +0.5 FS the loop settles into limit cycles of period 8 or 4, so every SAR code of a run is
       the same. A dead or inverted array, comparator or recombination still gives the right mean.
     - breaks the check
     - The converter bench compares every SAR code with the residue x2 - gamma*v1 it sampled. The recombination
       tests use an ideal -6 dBFS stream that must fail with F2 inverted or F1 one cycle late.
     - row ``sar_code_error`` (at most 2 LSB, every corner); ``tests/test_recombine.py``
   * - DR-2
     - With vicm at 0.15 V the PMOS input pair sits in triode at ss and ff, and OTA gain falls below 60 dB.
     - breaks ``ota1_dc_gain``
     - vicm = refcm = 0.25 V, second-stage Vov at most 0.07 V at tt.
     - ``ota1_ac`` and ``ota2_ac`` print Vds - Vdsat of every device; row ``ota1_dc_gain``
   * - DR-3
     - Switched-capacitor CMFB switches at bias gate levels (0.45 to 0.88 V) never conduct at ss and -40 C.
     - breaks the check at ss or ff
     - The CMFB acts on a long-L NMOS whose gate stays below V_sw,max, and its nodes are in the switch bench.
     - row ``switch_ron``; rows ``ota1_cm_pm`` and ``ota2_cm_pm``
   * - DR-4
     - The array's sampling enable came through a logic bridge, so it opened early (charge sharing with x2 while
       the quantizer decides) or closed late (part of the p2 step sampled).
     - breaks ``sndr`` on transistors
     - The array gates a whole-cycle enable with p1 and p1d itself. Its bottom plates meet x2 only after qclk
       falls, and leave on p1d fall.
     - ``residue`` bench: rows ``residue_error`` (at most 0.5 LSB) and ``array_connect_delay`` (at least 5 ns after
       qclk rises), every corner; row ``sar_code_error`` in the converter
   * - DR-5
     - At -6 dBFS an output swings to 0.14 V, below an output-stage Vdsat of 0.16 to 0.19 V, and the model sees
       one gain figure only.
     - can break ``sndr``
     - Output NMOS Vdsat at most 0.12 V at both extremes, swing fitted between 0.15 V and V_sw,max.
     - ``ota1_ac`` and ``ota2_ac`` print the gain at the swing ends (the first bench does not yet move its output
       to the ends, so that figure is not a measurement); the model takes gain against output voltage (*not built*)
   * - DR-6
     - At ss, 1.08 V, -40 C a short switch (Vth 0.62 to 0.65 V with body effect) conducts only below about
       0.3 V, where x1, x2 and refp must pass.
     - breaks the switch requirement
     - The switch bench measured Vth against L and VSB first. Switches are 0.5 um long, which conducts to 0.45 V,
       and VR stays at 0.30 V.
     - row ``switch_ron`` at ``ss_1p08v_m40c``
   * - DR-7
     - At power-up nothing sets the CMFB capacitors' charge, so the output common mode can settle where every
       refreshing switch is off.
     - breaks the check at ss
     - The CMFB nodes get a defined start.
     - ``powerup`` bench at ss, 1.08 V, -40 C and row ``powerup_cm``. Nothing sticks, but a static offset of
       27 mV on x1 misses the 20 mV row, which is listed as unmet.
   * - DR-8
     - A constant-gm bias at ff, 1.32 V, 125 C costs 7 to 9 dB of OTA gain against tt.
     - breaks ``ota1_dc_gain`` at ff
     - OTA1 targets 70 dB at tt.
     - row ``ota1_dc_gain`` at ``ff_1p32v_125c``
   * - DR-9
     - At 0 FS the deck is symmetric, so the first strobe is a tie, and a v1 recorded differently from the v1 the
       DACs used moves the mean by 1.25% FS per cycle in 80.
     - can break ``dc_error``
     - Latches start from .ic and x1 from a few millivolts. DAC select is v1 and p2d, from one latch. v1 is
       recorded at mid-p2 with the drivers' threshold.
     - rows ``dc_error_tt`` and ``dc_error`` at vin_fs = 0
   * - DR-10
     - A two-pole loop at 55 degrees settles to 0.1% only after 29 ns, and 350 uA cannot buy the phase margin
       that 20 ns needs.
     - breaks ``int1_settling``
     - OTA1 at about 650 uA, PM about 70 degrees at the worst corner, Cc at least 1.3 pF.
     - rows ``int1_settling`` and ``int1_pm``
   * - DR-11
     - OTA2 compensated for its p2 case has 33 to 36 degrees in cycle 0, when the array loads it at a feedback
       factor near 1.
     - breaks ``int2_pm``
     - OTA2 is sized on the cycle-0 case at about 220 uA, with a 5 fF array unit.
     - row ``int2_pm``, both phases, array load in cycle 0
   * - DR-12
     - A large reference decoupling behind 100 ohm averages the signal-dependent DAC charge into a sag that
       follows u squared (HD3 of -74 dBc with 1 nF).
     - degrades ``sndr``
     - 50 to 100 pF of MIM decoupling per reference. Behind 100 ohm the kick does not settle to 0.1 % inside its
       phase, and the model carries what is left as the DAC level k.
     - converter deck; reference error measured by the model bench (*not built*)
   * - DR-13
     - The noise table left out the second integrator and assumed Cc of at least 1.3 pF without saying so.
     - degrades ``sndr``
     - The second integrator has its own line, total 1.57e-9 V2, 68.6 dB.
     - model noise from .noise of both integrators (*not built*)
   * - R2-1
     - dac[2] and dac[1] crossed between logic and array give codes 0, 1, 4, 5, 5, 5, 6, 7 for remainders 0 to 7.
       The error never exceeds 2 LSB, so ``sar_code_error`` passes while SNDR falls to about 63 dB. Each DC
       run repeats one code, so three levels exercise about three residues.
     - breaks ``sndr`` unseen
     - A transistor bench of array, comparator and co-simulated logic, wired as in the converter, steps the residue
       across the SAR range at every corner and holds the rms error beyond ideal quantization to 0.3 LSB.
     - ``sar_ramp`` bench and row ``sar_ramp_error`` (at most 0.3 LSB, every corner)
   * - R2-2
     - The first integrator drawn as two separate leaves leaves its assembly (gp, gn, outp, outn wiring, clock
       coupling, spacing) out of DRC, LVS and extraction, and crossed gp and gn would go unseen.
     - breaks the drawn-core requirement
     - The drawn core is ravix_int1 as one layout of both leaves and their wiring, with DRC, LVS and extraction on
       it, and int1_pm and int1_settling taken from that netlist. The OTA leaf keeps its own layout for open-loop gain.
     - ``signoff/int1.toml`` (*not built*)

Review of the revised plan and of the first landing
---------------------------------------------------

The plan was revised after the first design landed with every locked transistor row met on the schematic at three
corners. One reviewer who had no part in it read the revised plan and the landed netlists and worked cases by
hand (R3-1 to R3-5). The rows after them are the faults that runs at the crossings and a second reading of the
landing showed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - ``ota1_ac`` read 23 device operating points and ``powerup`` read OTA-internal nets. Extraction renumbers
       devices and flattens names, so those decks stop once the first integrator is drawn.
     - breaks the check
     - The per-device headroom is a design run on the schematic, outside CI. CI decks probe ports and named nets
       only (ctrl, cmp, vcmr and xp are labelled in the drawn OTA).
     - ``design/headroom.toml`` (``make headroom``), recorded in the design note; ``ota1_ac`` and ``powerup`` in CI
   * - R3-2
     - Integrated only to 312.5 kHz, .noise reads the sampling switch's kT/C about 15 dB low, so a noise row on it
       cannot fail.
     - breaks the check
     - Whole-band .noise in each phase, referred to charge on Cs1, folded, 1/OSR of the sum.
     - ``int1_noise`` bench and row ``int1_noise_snr``; ``tests/test_noise.py`` (kT/C within 5%, a 312.5 kHz
       cut-off fails)
   * - R3-3
     - The CI budget held 20 block runs where 26 landed, and the converter and SAR ramp runs overran, so CI could
       not finish on a 2-core machine.
     - schedule
     - The budget is rebuilt from each bench's recorded CPU time, and each bench's time limit is at least three
       times its measured run.
     - the README's record of the last CI run
   * - R3-4
     - 0.88 %FS at ff, 1.32 V, 125 C, -0.5 FS against 0.08 %FS at tt is more than leak and the reference drop
       explain, so a model without the cause misses ``model_agreement``.
     - breaks ``model_agreement``
     - The cause is found by runs (design failures).
     - ``dc_error`` at ff
   * - R3-5
     - A Miller-capacitor fault typed in the schematic alone leaves the extracted 1.3 pF, so ``int1_pm`` on the
       extraction does not see it.
     - breaks the check
     - The fault patches the schematic and the layout script together and redraws the layout.
     - ``[[fault]]`` on ``int1_pm``
   * - R3-6
     - At 1.08 V and 125 C the first integrator latched with its outputs at a rail and its summing nodes above the
       switches' range. The locked corners never pair low supply with heat, and the AC probe's averaged refresh
       hides the large-signal case.
     - breaks the converter at a corner of the range
     - CMFB with the authority to turn the output stage off with the input pair cut off; a tail that stays
       saturated at 1.08 V.
     - ``cm_recovery`` (rows ``cm_recovery`` and ``cm_error``, outputs kicked to either rail);
       ``int1_step`` and ``ota2_ac`` at 1.08 V, 125 C in ``signoff/crossings.toml``
   * - R3-7
     - The second OTA's CMFB margin was 38 degrees at ff, 1.08 V, 125 C, under the locked 45.
     - breaks ``ota2_cm_pm`` at a crossing
     - A short 1:1 mirror in the CMFB. 50 to 58.5 degrees, short of the 55 we aimed at.
     - row ``ota2_cm_pm``; ``ota2_ac`` in ``signoff/crossings.toml``
   * - R3-8
     - Both the first integrator's settling and ``switch_ron`` were judged at ss, -40 C alone, but mobility falls
       with heat: the CMFB refresh path read 1.15 of its budget at ss, 1.08 V, 125 C.
     - degrades settling at a crossing
     - The refresh switches were widened on the output side and the row is judged at every corner.
     - row ``switch_ron`` at every corner and in ``make crossings``
   * - R3-9
     - ``ota1_ac`` printed the same gain at both swing ends, which by the symmetry of a differential loop it
       always will, so the model could not see the gain fall at the swing ends.
     - degrades ``sndr`` unseen
     - Both OTA benches print the gain at eleven differential output voltages across the -3 dBFS swing.
     - rows ``ota1_swing_gain`` and ``ota2_swing_gain``; ``ravix/loop.py`` takes the curves
   * - R3-10
     - The first OTA's output common mode sat 27 mV off vocm after the ramp, and a switching run showed 20 to
       42 mV in p2: ctrl against its replica at different drain voltages, and charge from the refresh switches.
     - degrades swing headroom
     - A cascode on the CMFB control device, narrow refresh switches with dummies.
     - rows ``cm_error`` and ``powerup_cm``
   * - R3-11
     - The second OTA's refresh caps met x2 at p1 rise, during the quantizer's decision.
     - degrades the residue
     - The second OTA refreshes in p2.
     - row ``quantizer_kick``
   * - R3-12
     - ``ota2_ac`` loaded the second OTA in cycle 0 with a 0.4 pF, 300 ohm stand-in for the SAR array.
     - degrades ``int2_pm``
     - The bench places ``ravix_cdac`` in its cycle-0 state.
     - rows ``int2_pm`` and ``ota2_cm_pm``

Review of the landed design after the drawn core and the model
--------------------------------------------------------------

Every binding row was met in CI with the first integrator drawn and extracted. One reviewer who had no part in
the design read the landed netlists and benches; the findings marked "run" were also simulated on a scratch copy.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - The AC benches stood in for the first OTA's refresh with 50 fF where the cell has 100 fF (run). With the
       cell's value the first OTA's common-mode margin was 46 to 49 deg, about 1 deg over the locked 45 at one
       crossing.
     - breaks ``ota1_cm_pm`` at a crossing
     - Both stand-ins take their value from the cell (the first OTA's through ``make layout``, the second's from
       a parameter beside its capacitors). First OTA: CMFB mirror at ratio 1 with L 0.75 um, 200 fF sense caps.
       Second OTA: zero resistors doubled. The first OTA keeps at least 57.6 deg on the extraction at every
       corner and crossing; the second 56.4 deg at the locked corners and 52.6 deg at worst at a crossing (ss,
       bcs passives), short of the 55 deg aimed at.
     - rows ``ota1_cm_pm``, ``ota2_cm_pm`` and ``ota2_cm_pm_crossings``; ``cm_recovery`` from either rail
   * - R4-2
     - The replicas' current sources had drains that follow vdd while their references sit at Vds = Vgs, so the
       output common modes moved by about -40 mV/V with supply.
     - misses ``cm_error_hot_low``
     - First OTA: the tail's reference device XMNP2 is cascoded (the bias current itself tracks the supply, so
       cascodes on the replica alone did not help): -40 to -21 mV/V at 125 C. Second OTA: its tail is mirrored
       from vbp in the reference's finger width and the re-mirror is gone: -38 to -2.8 mV/V at tt.
     - rows ``cm_error`` and ``cm_error_hot_low`` (``cm_recovery``)
   * - R4-3
     - The second OTA's refresh switches open just before the quantizer strobe and leave their channel charge on
       x2 (run). Runs showed a second source: in cycle 0 the array's floating bottom plates followed the SAR
       comparator's reset kick below ground and its off switches leaked onto x2.
     - misses ``quantizer_kick``
     - Output-side dummy switches on the complement of p2 take the refresh switches' charge back, and the array
       holds its bottom plates on the references until p1d rises in cycle 0. An early refresh phase moved x2's
       common mode and was not kept (design failures).
     - row ``quantizer_kick`` (``residue``) at every corner, and by hand at six crossings
   * - R4-4
     - The second OTA's mirrors were drawn in other finger widths than their references, and the kit sets the
       threshold by finger width.
     - shifts currents and common mode over corners
     - Every mirror of the second OTA in its reference's finger width.
     - ``ota2_ac`` prints each mirror's ratio against its design ratio
   * - R4-5
     - Converter runs stopped with "timestep too small" at the fastest edges (run): latch nodes with junction
       capacitance only.
     - CI cost and fragility
     - Both comparators' internal nodes carry estimated wire loads. The nine points, two 16-frame runs and six
       more levels got through at the first setting on the comparator work, but the merged tree's tt, 0 FS run
       stopped there in CI, so a stopped run is still repeated at the next of four settings. Open: the cause of
       the remaining stops (design failures, Converter stop with one setting).
     - ``converter`` at nine points; ``make converter-levels``
   * - R4-6
     - The DC window carried the loop's start-up through F2's edge term (run).
     - can break ``dc_error`` for a slower start
     - Reset is released at 1.01 us, after the bias and both common modes have settled, and the datasheet asks for
       rst_n held low for 1 us after the supply is up. The converter prints the edge term, with known-answer tests.
     - ``converter`` (``edge_term_pct_fs``); a 16-frame run at ss, -0.5 FS: words 3 to 12 and 7 to 16 agree
       within one step of a ten-word mean
   * - R5-1
     - The documents gave int1_settling without its 10 ohm reference source, int1_pm from voltage injection
       alone, and no output coding.
     - misleads a user
     - Pin table and result notes state them; ``ota1_ac``'s comment corrected.
     - datasheet and README
