Design note
===========

Ravix follows the reduced-sample-rate cascade of *Sigma-Delta ADC with Reduced Sample Rate Multibit Quantizer*
(Qin, Hu and Ling, IEEE Transactions on Circuits and Systems II, 1999), Section IV, with the coefficients of its
design example: a1 = 0.4, a2 = 0.625, gamma = 0.25, beta = 1, OSR 32 and N = 8. The first stage is a second-order
loop with a 1-bit quantizer. Its residue v - gamma*v1 is sampled onto the capacitor array of a 6-bit SAR once every
eight cycles and resolved one bit a cycle over the rest of the frame.

Changes from the published design
---------------------------------

.. list-table::
   :header-rows: 1

   * - Published
     - Ravix
     - Why
   * - 8-bit quantizer, peak SNR 89 dB
     - 6-bit SAR, ideal peak 76.5 dB
     - 66 dB at -6 dBFS leaves 7.6 dB for circuit noise, and a 6-bit array of 5 fF units fits the second OTA's load
   * - ideal integrators clipped at 1.25 steps
     - OTA outputs of about +-0.165 V per side around 0.30 V
     - every switch must conduct at 1.08 V, ss and -40 C without bootstrapping
   * - second DAC coefficient not given
     - b2 = 0.5
     - gives exactly (1 - z^-1)^2 with quantizer gain 4
   * - multibit quantizer sampled at fs/8
     - SAR that uses all eight cycles, one comparison a cycle
     - relaxed comparator and array settling

Switch decision
---------------

Every switch is one ``sg13_lv_nmos`` with its gate driven from 0 to vdd. The switch bench (``benches/switches.sp``,
run at ss, 1.08 V, -40 C) gives these figures:

.. list-table::
   :header-rows: 1

   * - Quantity
     - L = 0.13 um
     - L = 0.5 um
     - L = 1 um
   * - Vth at VSB = 0
     - 0.54 V
     - 0.36 V
     - 0.32 V
   * - Vth at VSB = 0.45 V
     -
     - 0.41 V
     - 0.37 V

On-resistance of a 1 um wide, 0.5 um long switch with its body at ground, at ss, 1.08 V, -40 C:

.. list-table::
   :header-rows: 1

   * - Node
     - 0.10 V
     - 0.25 V
     - 0.30 V
     - 0.40 V
     - 0.45 V
     - 0.50 V
   * - R x W (kohm um)
     - 1.79
     - 2.58
     - 3.05
     - 4.78
     - 6.55
     - 9.93

A 0.13 um switch loses its drive above 0.35 V (5.2 kohm um, then 9.1 at 0.40 V), while the 0.5 um device holds
6.5 kohm um at 0.45 V. We take L = 0.5 um for every switch and V_sw,max = 0.45 V, which agrees with
1.08 V - Vth(0.5 um, VSB 0.45 V) - 0.15 V = 0.52 V with some margin for the resistance knee.

With that limit VR stays at its largest value, 0.30 V, so Cs1 stays at 2.0 pF:

.. list-table::
   :header-rows: 1

   * - Node
     - Level
   * - refp, refn (VR = 0.30 V)
     - 0.40 V, 0.10 V
   * - vicm = refcm
     - 0.25 V
   * - vocm
     - 0.30 V, the centre of 0.15 V to 0.45 V
   * - x1 and x2 at -6 dBFS
     - about +-0.165 V per side (0.135 V to 0.465 V)

Changes from the plan
---------------------

- The OTAs are folded-cascode first stages with a PMOS input pair, into a PMOS-driver second stage over a long NMOS
  sink, with Miller compensation and a switched-capacitor CMFB. The plan's PMOS pair into an NMOS common-source
  stage lost its first-stage cascodes at ff (48.7 dB, see the design failures).
- The plan's output NMOS Vdsat of at most 0.12 V at both extremes cannot be met with this kit's model, whose
  saturation voltage has a floor of about 0.11 V at 27 C and 0.14 V at 125 C. The swing is judged by the gain at
  the swing ends instead.
- OTAs take local re-mirrors at other lengths from vbp and vbn, which keep the first-stage headroom.
- The quantizer has a static preamplifier ahead of its StrongARM, which stops most of its kick into x2 and
  divides the latch's offset (see Comparators).
- The array has a qclk input. Its bottom plates meet x2 from qclk fall to p1d fall of cycle 0, so the quantizer has
  decided (1.77 ns at ss, -40 C) long before the array loads the second integrator. qclk is 9.9, 13.0 and 8.1 ns
  wide at tt, ss and ff, set by an RC in the clock generator.
- The clock generator is open loop (each phase rises an RC delay after its clock edge). The first cut, with
  cross-coupled gates, had no operating point at ss and -40 C.
- The SAR logic's frame marker is high in cycle 7, when the code of the residue sampled in that frame's cycle 0 is
  valid. The logic's first cycle 0 starts at the third clock rise after reset is released.

Bias current over corners
-------------------------

The constant-gm bias gives the reference devices 10.1 uA at tt, 6.1 uA at ss, 1.08 V, -40 C and 17.5 uA at ff,
1.32 V, 125 C (``bias_startup`` at the rows' points and hand runs of the same bench).

Common-mode feedback of the OTAs
--------------------------------

Both OTAs take their common-mode feedback on the fold node. A switched-capacitor network (sense caps Cs from
each output to ctrl, refresh caps Cr charged to vocm - vcmr in the other phase) sets ctrl, the NMOS MNC turns
it into a current, and a PMOS mirror (MPD into MSP and MSN) adds that current to the fold load. A fixed share
(MTP, MTN) carries the rest.

.. list-table::
   :header-rows: 1

   * - Item
     - First OTA
     - Second OTA
   * - CMFB share of the fold current at tt
     - 40 uA of 60 uA (mirror ratio 1)
     - 20 uA of 25 uA (mirror ratio 1)
   * - Mirror devices
     - 12 um, L = 0.75 um
     - 4 um, L = 0.5 um
   * - Cs, Cr
     - 200 fF, 100 fF
     - 100 fF, 100 fF
   * - Refresh across the outputs
     - p1
     - p2, so nothing meets x2 while the quantizer decides
   * - Control device and replica
     - MNC 40 um / 2 um with a cascode (MNCC, gate on vnc); MNR 40 um / 2 um at 40 uA
     - MNC 40 um / 2 um with a cascode; MNR 20 um / 2 um at 10 uA
     - MNC 40 um / 2 um with a cascode (MNCC, gate on vnc); MNR 40 um / 2 um at 20 uA
     - MNC 44 um / 2 um with a cascode; MNR 20 um / 2 um at 10 uA

The CMFB must be able to turn the output stage off with the input pair cut off, because the summing nodes follow
the outputs through Ci, and above about 0.6 V the pair is off and the p2 switches do not conduct. The design
failures note the latch that this caused at 1.08 V and 125 C. The ctrl-side refresh switches are 0.4 um wide, and
a dummy as wide as both takes their channel charge back, because that charge moves the output common mode by
q/2Cs.

``cm_recovery`` runs both integrators with the quantizer closing the loop at 0 FS, after kit transistors hold
every integrator output at a rail for 40 ns. It prints the recovery time to within 20 mV of vocm and the common
modes 1 ns before each clock edge of the last two cycles. The first integrator is its extraction at the locked
corners (``signoff sim signoff/ravix.toml cm_recovery``) and its schematic at the crossings (``signoff sim
signoff/crossings.toml cm_recovery``); the worst of the two starts is shown.

.. list-table::
   :header-rows: 1

   * - Corner
     - Recovery
     - x1 at p1 end, p2 end
     - x2 at p1 end, p2 end
   * - tt
     - 150 ns
     - -1.5 mV, -4.6 mV
     - -6.8 mV, -4.8 mV
   * - ss, 1.08 V, -40 C
     - 250 ns
     - 7.1 mV, 3.5 mV
     - -4.9 mV, -1.0 mV
   * - ff, 1.32 V, 125 C
     - 250 ns
     - -9.5 mV, -13.8 mV
     - 1.9 mV, -4.7 mV
   * - ff, 1.08 V, 125 C (schematic)
     - 250 ns
     - 3.1 mV, 6.9 mV
     - 16.5 mV, 5.4 mV
   * - ff, 1.32 V, -40 C (schematic)
     - 250 ns
     - -9.2 mV, -13.7 mV
     - -6.2 mV, -15.4 mV

The table predates the first OTA's common-mode redesign below. Every start returns within 250 ns, five cycles. The
steady common modes are within 10 mV at tt and ss, but not at ff: the first OTA's is 13.8 mV low on its extraction
at ff, 1.32 V, 125 C (2.7 mV on the schematic), and the second OTA's is 16.5 mV high at ff, 1.08 V, 125 C and 15.4
mV low at ff, 1.32 V, -40 C. What is left is the supply and temperature dependence of the fold currents against the
replica, which the CMFB turns into a ctrl offset, and the part of the refresh switches' charge that the dummy does
not take back. The second OTA's dummy at the full width of its switches gave -16.8 mV at tt, at half width 16.5 mV
at ff, 1.08 V, 125 C, so no dummy size meets 10 mV at every corner with this control stage.

The common-mode loops' phase margins come from the Blackman probe of ``ota1_ac`` and ``ota2_ac``. The first
OTA's are given below. The second OTA's are 50.0 to 58.5 degrees (schematic, with ``ravix_cdac`` as the cycle-0 load)
over tt, ss, ff and ff at 1.08 V, 125 C in its three states, the worst in the refresh phase at ss.
Every start returns within 250 ns, five cycles. The table and this paragraph are from before the second OTA's
rework (next section). The steady common modes are within 10 mV at tt and ss, but not at ff: the first OTA's is 13.8 mV low on its extraction at ff, 1.32 V, 125 C (2.7 mV on the schematic), and the
second OTA's is 16.5 mV high at ff, 1.08 V, 125 C and 15.4 mV low at ff, 1.32 V, -40 C. What is left is the
supply and temperature dependence of the fold currents against the replica, which the CMFB turns into a ctrl
offset, and the part of the refresh switches' charge that the dummy does not take back. The second OTA's dummy
at the full width of its switches gave -16.8 mV at tt, at half width 16.5 mV at ff, 1.08 V, 125 C, so no dummy
size meets 10 mV at every corner with this control stage.

The common-mode loops' phase margins come from the Blackman probe of ``ota1_ac`` and ``ota2_ac``. The first
OTA's are 51.3 to 52.4 degrees at tt, ss and ff on the schematic and 46.6 to 50.4 degrees on its extraction
(layout note). The second OTA's were 50.0 to 58.5 degrees before its rework (schematic, with ``ravix_cdac`` as the
cycle-0 load) over tt, ss, ff and ff at 1.08 V, 125 C in its three states, the worst in the refresh phase at ss.

Second OTA's mirrors, common mode and margin
--------------------------------------------

The second OTA was reworked after the review of the landed design. The figures below are schematic runs of this
design (``signoff sim signoff/ravix.toml`` or ``signoff/crossings.toml``, bench and corner as named, folders
``build/run-*-final*`` and ``build/run-*-v2*``).

- Every mirror is drawn in its reference's finger width, because the kit sets Vth by finger width. The tail XMT
  is eight fingers of the bias cell's 4/1 um PMOS reference, the fixed fold loads XMTP and XMTN are each two of
  those devices in series, and the sinks and their replica XMNB2 share 5.2 um fingers (25 and 28 against 4).
  ``ota2_ac`` prints each mirror's current against its reference over the design ratio (``ratio_mt`` and so on)
  and the worst deviation (``mirror_ratio_error_pct``). What is left, 3.9 to 4.9% at the locked corners, is the
  Vds difference between a mirror and its reference.
- The tail now comes from vbp directly. Its local re-mirror from vbn had a drain that followed vdd, and the output
  common mode moved by -38 mV/V at tt (298.5 mV at 1.08 V, 289.3 mV at 1.32 V). It now moves by -2.8 mV/V
  (294.7 and 294.1 mV), both from ``ota2_ac`` in the cycle-0 state with the averaged refresh. The re-mirror's
  10 uA is saved and the output sinks gained 1 uA each. The OTA draws 328 uA at tt (``ota2_ac``, its own
  supply branch); the first design's current was not measured on the same bench.
- MNC is 2.2 times its replica MNR. The refresh switches' charge leaves x2's common mode higher at the end of p1
  than at the end of p2 (up to 11 mV at ff, 125 C), and the larger MNC centres the two.
- The zero resistors are 10 um of rppd in place of 5 um. That is what the common-mode loop's margin needed
  (design failures, Second OTA's common-mode margin, second round), and it moves the differential loop's margin
  to 88 to 98 degrees.
- ``ota2_ac`` takes its averaged refresh from the cell's ``ota2_refresh_side`` and the kit's MIM model, so the
  stand-in follows the capacitor at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - quantizer_kick (mV)
     - residue_error (LSB)
     - ota2_cm_pm (deg)
     - x2 common mode, worst phase end (mV)
     - int2_pm (deg)
   * - tt
     - 0.58 (a)
     - 0.015 (a)
     - 57.5
     - 7.1
     - 92.3
   * - ss, 1.08 V, -40 C
     - 0.76 (a)
     - 0.062 (a)
     - 56.4
     - 8.7
     - 87.6
   * - ff, 1.32 V, 125 C
     - 0.98
     - 0.158
     - 57.4
     - 6.9
     - 97.6
   * - ss, 1.08 V, 125 C
     - 0.53
     - 0.063
     - 57.4
     - 5.7 (b)
     - 93.3
   * - ss, 1.32 V, -40 C
     - 0.70
     - 0.012
     - 59.0
     - 3.3 (b)
     - 89.9
   * - ss, 1.32 V, 125 C
     - 0.38
     - 0.008
     - 60.2
     - 7.6 (b)
     - 94.3
   * - ff, 1.08 V, -40 C
     - 0.79
     - 0.044
     - 54.5
     - 3.6 (b)
     - 92.0
   * - ff, 1.08 V, 125 C
     - 0.39
     - 0.077
     - 55.1
     - 6.8 (b)
     - 97.2
   * - ff, 1.32 V, -40 C
     - 0.60
     - 0.022
     - 56.3
     - 7.0 (b)
     - 93.9
   * - tt, 1.08 V, 125 C
     - not run
     - not run
     - 56.4
     - 6.3 (b)
     - 95.0
   * - ss, bcs passives, 1.08 V, -40 C
     - not run
     - not run
     - 52.6
     - 3.2 (b)
     - 86.6
   * - ff, wcs passives, 1.32 V, 125 C
     - not run
     - not run
     - 61.2
     - 7.4 (b)
     - 98.2

The kick and residue come from ``residue``, the margins from ``ota2_ac`` and the common mode (``cm2_error_mv``)
from ``cm_recovery``, worst of both rails at the locked corners. Every start is back within 250 ns. (a) was run
with MNC at 10 fingers, before the last step above, which moves only the common mode. (b) rail 1 only.

The common-mode loop keeps at least 55 degrees at the locked corners, but not at ss with bcs passives (52.6
degrees) and ff, 1.08 V, -40 C (54.5 degrees), still above the 45 degrees of ``ota2_cm_pm_crossings``. A larger
zero resistor would reach 55 degrees there, and costs the kick its margin at ff (design failures).

First OTA's common-mode loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The refresh stand-in of ``ota1_ac``, ``model_gain`` and ``design/ota1_headroom`` is 2·fs·Cr with the cell's own
Cr, which ``make layout`` reads from XCRP into ``build/layout/ravix_ota1_refresh.spice``. The benches had typed
50 fF against the cell's 100 fF. With 100 fF the first OTA's margin was 49.0 degrees at tt on its extraction
(``build/run-base-ota1ac-tt``) and 46.1 degrees at ff, 1.32 V, 125 C (``build/run-e100-ota1ac-ff``), short of
the 55 degrees we design for. The loop was reworked as follows:

- The CMFB mirror runs at ratio 1 at L = 0.75 um (MPD, MSP and MSN 12 um each), with MNC carrying the whole
  share. The cmp node's pole had been the largest lag near the 20 to 30 MHz crossover.
- The sense caps are 200 fF. Above the pole and zero that the refresh conductance makes with the ctrl node
  (about 0.6 and 3 MHz), more of the output swing then reaches ctrl against MNC's gate capacitance.
- XMNP2 has a cascode with its gate on vnc, for the supply tracking below.
- The tail is 19 fingers of XMPP2's 6 um (nominally 190 uA), so the share is 35 uA of a 45 uA fold load. The
  share devices at L = 0.75 um are noisier, and the smaller share keeps the first integrator's noise where it
  was. The replica MNR is 9 fingers of MNC's 5 um at 40 uA, which centres the common mode.

Before the change the output common mode of x1 followed the supply at -40 mV/V at 125 C and -34 mV/V at 27 C (hand
runs of ``ota1_ac`` on the schematic, tt models at 1.08 and 1.32 V). At 125 C the bias current rises 11 % over that
range, and the replica (XMPR), XMPB2 and the sinks follow it alike, but the tail rose 18 % because XMNP2's drain
(vp2) follows the supply. The fold then needed the same CMFB current while the replica's grew, so ctrl fell against
vcmr. With the cascode it is -21 mV/V at 125 C and -11 mV/V at 27 C (same runs). The cascode leaves saturation at
1.08 V and 125 C (``ota1_headroom``), so there the tail follows the supply again, within the margin below.

The change adds 35 uA at tt (812 against 777 uA in ``ota1_ac``), 42 uW at 1.2 V.

The figures below are on the first integrator's extraction, from ``signoff sim signoff/ravix.toml ota1_ac``
and ``cm_recovery`` at the locked corners (``build/run-n4-*``) and from hand runs of the ``ota1_ac`` deck on the
same extraction at the crossings (``build/exp/e6-*``). The exception is ``cm_recovery`` at the crossings, which
``signoff/crossings.toml`` runs on the first OTA's schematic (``build/run-n4-cmrec-*``). The x1 columns give
cm1_error_mv, the worst of the last two cycles' phase ends, and the recovery time from the rail named.

.. list-table::
   :header-rows: 1

   * - Corner
     - CM margin (deg)
     - x1 in ``ota1_ac`` (mV)
     - x1 in ``cm_recovery``, rail 1 / rail 0 (mV)
     - Recovery, rail 1 / rail 0 (ns)
     - DC gain (dB)
     - int1_pm (deg)
   * - tt
     - 61.4
     - +1.2
     - 2.7 / 1.4
     - 250 / 100
     - 71.7
     - 68.6
   * - ss_1p08v_m40c
     - 61.5
     - +3.2
     - 3.3 / 2.9
     - 250 / 100
     - 73.3
     - 70.7
   * - ff_1p32v_125c
     - 60.2
     - +0.0
     - 2.0 / 2.2
     - 250 / 100
     - 67.0
     - 67.4
   * - ss_1p08v_125c
     - 62.2
     - +7.1
     - 6.4 / 6.1
     - 250 / 100
     - 68.3
     - 76.6
   * - ff_1p32v_m40c
     - 59.4
     - -0.8
     - 2.1 / 3.3
     - 300 / 50
     - 72.9
     - 62.3
   * - ff_1p08v_125c
     - 58.3
     - +4.7
     - 5.5 / 5.4
     - 250 / 150
     - 66.2
     - 69.4
   * - ss_1p32v_m40c
     - 63.1
     - +1.1
     - 3.0 / 3.1
     - 250 / 50
     - 74.3
     - 69.4
   * - ss_1p32v_125c
     - 64.1
     - +1.2
     - 1.9 / 2.2
     - 200 / 100
     - 70.0
     - 74.4
   * - ff_1p08v_m40c
     - 58.3
     - +1.3
     - 2.9 / 1.1
     - 250 / 100
     - 72.0
     - 63.6
   * - tt_1p08v_125c
     - 60.4
     - +5.4
     - 4.9 / 4.5
     - 250 / 50
     - 67.8
     - 73.1
   * - ss_bcs_1p08v_m40c
     - 57.6
     - +3.6
     - 4.0 / 3.1
     - 200 / 100
     - 72.5
     - 63.6
   * - ff_wcs_1p32v_125c
     - 65.0
     - -0.2
     - 0.4 / 1.6
     - 150 / 100
     - 68.1
     - 74.5

The int1_pm column is the integration phase's loop margin read by ``ota1_ac`` with voltage injection at the
input pair's gates alone. Near crossover the gates' impedance is not far above the summing node's, so that reading
overstates the margin; no bench of the project runs the current injection that would complete it.

The other first-integrator rows on the extraction: ``int1_settling`` 0.0031, 0.015 and 0.0049 % at tt, ss and ff
with refp and refn fed through 10 ohm (``build/run-n4-int1step-*``), ``ota1_swing_gain`` 63.7, 72.1 and 50.4 dB
(``build/run-n4-ota1ac-*``) and ``int1_noise_snr`` 71.46, 72.98 and 69.92 dB (``build/run-n4-int1noise-*``), against
71.40, 72.88 and 69.87 dB for the design before the change (``build/run-base-int1noise-*``, commit 4b4f9c5).
``powerup`` at ss, 1.08 V, -40 C gives powerup_cm 6.0 mV (x1 6.0 mV, x2 -2.6 mV, first integrator extracted,
``build/run-n4-powerup-ss``).

Device headroom
---------------

Vds - Vdsat of every OTA device at its operating point is a design run on the schematic (``make headroom``,
``design/headroom.toml``), since extraction renumbers devices. The OTAs sit in their integrators' integration
phase as in ``ota1_ac`` and ``ota2_ac``.

.. list-table::
   :header-rows: 1

   * - Corner
     - First OTA, least margin
     - Second OTA, least margin
   * - tt
     - 105 mV (MNP2C)
     - 89 mV (MNCC)
   * - ss, 1.08 V, -40 C
     - 7 mV (MNCC), then 17 mV (MNP2C)
     - -17 mV (MNCC), then 87 mV (fold cascodes)
   * - ff, 1.32 V, 125 C
     - 47 mV (MNB2), 57 mV (replica MNR)
     - 30 mV (MNB2), 32 mV (replica MNR)

The CMFB cascode MNCC is 16 mV into triode at ss, 1.08 V, -40 C, where the PMOS diode of the mirror leaves little
room above it. It still holds MNC's drain within a few tens of millivolts there, and the common mode stays within
6.2 mV of vocm at that corner (``cm_recovery``). A narrower cascode (5 um) was saturated there but limited the
CMFB current so far that the first integrator latched low at ff, 1.08 V, 125 C, so the 20 um device stays.
With the OTA redrawn in wider fingers and XMNB2 at 10 um, ``signoff sim design/headroom.toml ota1_headroom
--corner ss_1p08v_m40c --schematic`` gave MNCC 19 mV into triode and the fold cascodes 83 mV of margin. The
first OTA's column is now the reworked common-mode loop (``build/run-n4-headroom-*``). At 1.08 V and 125 C
MNP2C and MNCC leave saturation, by 68 and 29 mV at ff and 112 and 97 mV at ss (hand runs of the same deck).

Comparators
-----------

Both comparators are StrongARM latches with PMOS input pairs, followed by two kit inverters and a NAND SR latch
that holds q and qb through the reset phase. Every StrongARM node resets to vss while the strobe is low. The
inverters give both outputs the same load whatever the last decision was (see the design failures).

.. list-table::
   :header-rows: 1

   * - Cell
     - Input
     - Front end
     - Static current
   * - ravix_quantizer
     - x2, about 0.30 V
     - static preamplifier, gain 4.3 to 4.7, into a small StrongARM
     - 11 uA at ss, 18 uA at tt, 28 uA at ff
   * - ravix_sarcomp
     - array top plates, about 0.25 V
     - StrongARM with a 24/0.5 um pair and a weak 2/1 um tail
     - none

The quantizer's row on kickback (1 mV on x2 in the first 3 ns of the strobe) and its offset row pull the same
input pair in opposite directions. A smaller pair kicks less but mismatches more, and a larger latch and pair
lower the offset but take more gate charge from x2 when they turn on and regenerate. Isolation without gain
did not close it either: cross-coupled neutralising capacitors left 3.2 mV at tt and moved x2's common mode,
and series switches or a sampled input would put switching charge and a capacitor on x2 in place of the
latch. We placed a static preamplifier ahead of the latch, because it settles both rows at once. Its gate
charge does not change at the strobe, the latch's kick reaches x2 only through the preamplifier's Cgd, and
its gain divides the latch's offset, so the latch pair can be small (2/0.2 um), which in turn reduces the
kick on the preamplifier's outputs. It costs two transistors and three rppd resistors.

The cell has no bias input, so the preamplifier's tail is a 20 kohm resistor and its loads are 40 kohm. The
current then rises with supply and temperature, which keeps the gain near 4.5 at the hot corner, where the
latch's mismatch is largest. The outputs sit at 0.24 to 0.52 V, low enough for the PMOS latch pair at every
corner. The gain is gm times the load, that is gm/I times the output level, so a larger load raised the gain
from 2.5 to 4.7 at tt (hand DC runs of the preamplifier alone), and the quantizer's offset sigma at ff fell
from 3.8 to 1.8 mV on six samples.

The SAR comparator has no kickback row. A static preamplifier there took its offset sigma at ff to 1.9 mV on
six samples, but the pair's gate capacitance then changes with the top plates' differential voltage, and the
array's gain to the comparator fell from 0.689 to 0.576 to 0.603 depending on the residue, which took
residue_error to 0.50 LSB at ss, 1.08 V, -40 C (``residue`` bench). It keeps its StrongARM and gets a weaker
tail instead. The gain that the input pair builds on dp and dn before the latch devices turn on is about
gm/I times their threshold, and a 2/1 um tail in place of the 4/0.3 um one keeps the pair in weak inversion
for longer. This cuts the offset by about 2.5 and costs decision time (5.1 ns at ss against 2.8 ns), which
the 10 ns row allows. Its input pair is unchanged, so the array's gain to the comparator stays at 0.67 to
0.69 and the 9 mV row still stands for 1.5 LSB at the comparator.

The figures below are from ``signoff sim signoff/ravix.toml quantizer sarcomp --schematic --corner C``, the
``residue`` bench at each corner (schematic) and the ``offsets`` bench with twenty samples at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss, 1.08 V, -40 C
     - ff, 1.32 V, 125 C
   * - quantizer tdec_ns at 1 mV
     - 5 ns
     - 0.99 ns
     - 1.77 ns
     - 0.73 ns
   * - sarcomp tdec_ns at 1 mV
     - 10 ns
     - 3.90 ns
     - 5.13 ns
     - 3.68 ns
   * - quantizer_kick_mv, cycle 0
     - 1 mV
     - 0.58 mV
     - 0.76 mV
     - 0.98 mV
   * - quantizer_kick_idle_mv, cycle 4
     -
     - 0.72 mV
     - 0.59 mV
     - 1.71 mV
   * - residue_error_lsb
     - 0.5 LSB
     - 0.015 LSB
     - 0.062 LSB
     - 0.184 LSB
   * - array_connect_ns
     - at least 5 ns
     - 9.8 ns
     - 11.5 ns
     - 9.1 ns
   * - cdac_gain
     -
     - 0.682
     - 0.688
     - 0.672

The preamplifier took the kick from 5.1, 5.6 and 4.1 mV to 1.54, 1.24 and 2.76 mV, and a smaller preamplifier
pair (4/0.5 um) and latch pair (1/0.2 um) gave 3.12 mV at ff, no better. With the quantizer's inputs on ideal
unity-gain buffers the residue deck still read 1.42 mV at ss and 3.62 mV at ff, so most of what was left came
from the second integrator. x2 was still recovering at the strobe from two steps at p2 fall, 1.6 to 1.9 ns
earlier:

- the channel charge of OTA2's refresh switches, which follows x2 and is therefore differential (up to 15 mV at
  -271 mV of x2 at ff),
- in cycle 0 only, a further 6 to 8 mV from the array. Its conversion switches opened on en0 at the clock edge
  that ends p2, just as the SAR comparator's reset kicked the floating top plates down, and the floating bottom
  plates followed to -0.28 V, where the bottom-plate switches to x2 conduct.

The array now holds its bottom plates on the references until p1d rises in cycle 0, and OTA2 has dummies on
its outputs on the complement of p2 (design failures, Second integrator's kick at p2 fall). The figures in the
table are from ``signoff sim signoff/ravix.toml residue --corner C`` on this design (folders
``build/run-residue-final-C``). What is left (0.6 to 0.8 mV in most cycles at ff) appears to follow v1 and the
width of the summing-node switches in ``ravix_sc2`` (0.4 to 0.6 mV with them at 1.5 um), and the row keeps
little margin at ff. The SAR ramp at ss, 1.08 V, -40 C gives 0 LSB (gain 0.999, offset 0.09 LSB, 533 CPU seconds).

Noise and distortion budget
---------------------------

We hold the converter to 69 dB SNDR at -6 dBFS at the worst corner, 3 dB over the specification's 66 dB. With the
signal at 11.25e-3 V^2 (0.15 V differential amplitude), every error together must stay at or below 1.42e-9 V^2
in band, and the thermal noise and distortion together at or below about 0.81e-9 V^2 next to the quantization
noise of the 6-bit SAR. The lines below are in-band, differential and referred to the input, at the worst corner
(ff, 1.32 V, 125 C) unless named otherwise, from the schematics of commit 531f0ca.

.. list-table::
   :header-rows: 1

   * - Line
     - In-band power
     - Run
     - Source
   * - Quantization, ideal loop with the 6-bit SAR
     - 0.55e-9 V^2 (73.1 dB)
     - ``python3 -m ravix.loop OTA1_LOG OTA2_LOG``, ideal rows, mean over six tones
     - model
   * - First integrator: kT/C, OTA1 and its flicker noise
     - 1.25e-9 V^2 (69.6 dB); 0.88e-9 at tt, 0.63e-9 at ss, 1.08 V, -40 C
     - ``signoff sim signoff/ravix.toml int1_noise --corner ff_1p32v_125c``
     - schematic, estimate from .noise
   * - Second integrator: kT/C of Cs2 and Cd2, OTA2, OTA1's output in p1
     - 0.19e-9 V^2; 0.12e-9 at tt, 0.08e-9 at ss, 1.08 V, -40 C
     - ``signoff sim signoff/ravix.toml int2_noise --corner ff_1p32v_125c``
     - schematic, estimate from .noise
   * - Array and comparators
     - 0.02e-9 V^2
     - not simulated, the plan's estimate
     - plan
   * - Leak from finite OTA gain
     - below 0.01e-9 V^2 (the leak-only loop is at or below the ideal loop at every corner)
     - ``python3 -m ravix.loop OTA1_LOG OTA2_LOG``, leak rows
     - model, gain from the schematic
   * - Distortion from the OTA gain against output voltage
     - below 0.05e-9 V^2, near the run's floor (HD3 at most -84.2 dBc)
     - ``python3 -m ravix.loop OTA1_LOG OTA2_LOG``, curve rows
     - model, gain curves from the schematic
   * - Distortion from switches and reference settling
     - not estimated
     -
     -
   * - Thermal noise and distortion
     - 1.50e-9 V^2, against 0.81e-9 V^2
     -
     -
   * - Total
     - 2.05e-9 V^2, SNDR 67.4 dB
     -
     -

The total misses our 69 dB target by 1.6 dB and meets the specification's 66 dB by 1.4 dB, before any distortion of
the switches and the references, which no run has estimated yet (the plan allowed 0.30e-9 V^2 for the output
stage, the switches and the references, which would leave 66.8 dB). The first integrator alone is 2.4 times the
0.51e-9 V^2 that the plan gave it, and the ``int1_noise_snr`` row (73.4 dB, that share) fails at every corner:
71.1 dB at tt, 72.5 dB at ss, 1.08 V, -40 C and 69.6 dB at ff, 1.32 V, 125 C.

The second integrator's line is found the same way by ``int2_noise``: the charge on the shared top plate of Cs2
and Cd2, in volts of x1, in both phases, with the first integrator as its source and the quantizer as its load.
Referred to the input it is shaped by (1 - z^-1)/a1, so pi^2/(3 OSR^3)/a1^2 of it lies in the band.

Every line of the first integrator scales as 1/k when Cs1, Ci1 and OTA1's Miller capacitors, device widths and
currents are all scaled by k, since a1 stays 0.4 and the OTA's bandwidth and phase margin stay where the settling
row put them. Holding the thermal noise and distortion to 0.81e-9 V^2 needs k of at least 2.2. With k = 2.5
(Cs1 = 5 pF, Ci1 = 12.5 pF, Cc1 = 3.3 pF, OTA1 at about 2.5 times its current) the first integrator drops to
0.50e-9 V^2, the thermal noise and distortion to 0.75e-9 V^2 and the total to 1.30e-9 V^2 (69.4 dB).
OTA1's 0.78 mW of the plan's power table then becomes about 1.95 mW, and the converter's 1.43 mW at tt about
2.6 mW, inside the 3.5 mW of the specification. The input and reference switches and the reference decoupling
grow by the same factor, because the DAC charge per cycle does. Switch and reference distortion of 0.30e-9 V^2,
if a run finds that much, would take the resized total to 68.5 dB.

Resize tried and not kept
~~~~~~~~~~~~~~~~~~~~~~~~~

We built the resize with k = 2.5 in the cells and the drawn core: Cs1 = 5 pF and Ci1 = 12.5 pF in 0.625 pF
units, Cc1 = 3.5 pF (3.25 pF rang on the extraction), OTA1's widths, currents, CMFB capacitors and switches
scaled, each mirror at its reference's finger width, 201 transistors extracted, and 2 pF on vbp and vbn at
OTA1's taps, whose switching otherwise moved OTA2's output common mode by 10 mV. DRC, LVS and the drawn core's
settling passed. On its extraction ``int1_noise`` gave 75.5, 77.0 and 73.9 dB at tt, ss and ff against the
73.4 dB row, ``int1_settling`` 0.002 to 0.009%, ``ota1_dc_gain`` 65.2 dB worst (ss, where the fold cascodes sit
40 mV into triode), ``cm_error`` 4.9 mV worst, and the model bench 69.8 dB worst for ``sndr`` and 69.4 dB for
``sndr_mismatch`` (``signoff sim signoff/ravix.toml model --samples 20``).

The whole converter on it (``signoff sim signoff/ravix.toml converter``, comparators of the first cut) gave
0.98 %FS at tt, +0.5 FS and 0.47 %FS at ff, 1.32 V, 125 C, -0.5 FS, both errors positive, against 0.04 and
0.27 %FS with the first cut, at 2.83 mW (tt) and 5.38 mW (ff). The tt figure sits at the 1 %FS of ``dc_error``
with no margin for the other corners and levels, and the model, which carries the references' drop and the
integrator's offset from block runs, put the same input at -0.02 %FS (``model_agreement`` 1.08 %FS). The
references' draw grew with Cs1 (refp 13.9 uA at tt, a 1.4 mV drop behind the bench's 100 ohm), but a drop of VR
makes the error follow the sign of the input, and both runs moved up, so the larger part acts as an offset
whose cause was not found in the time we had. The cells and the drawn core therefore stay at the first cut's
sizes, and ``int1_noise_snr`` stays missed at 69.9 dB (ff).

First-integrator noise
~~~~~~~~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis and its devices make no noise in transient, so the sampled noise of the
first integrator is an estimate from .noise. The ``int1_noise`` bench holds the switches static in each phase
(p1 sampling, then p2 integrating with v1 = 1), with the bias cell, the references and levels fed through
100 ohm with their decoupling, and the second integrator's input as load. In each phase it integrates the noise
across the two Cs1 halves from 1 MHz to 10 GHz, far past the loop's crossover. At the end of p1 that is the
sampled input. In p2 the summing node, the Ci1 plate on it and the Cs1 top plate hold a fixed charge, so the
charge that the summing node keeps when p2 ends is minus that on Cs1, and the same probe refers it to the
input. Both phases fold into 0 to fs/2, and 1/OSR of their sum lies in the band.

Three things in the estimate are not obvious:

- The OTA output is not the quantity to integrate. It also carries the summing node's noise, which the OTA takes
  back in p1, and referred to the input through Ci1/Cs1 it read about 20 times the held charge at tt.
- Below about 1 MHz the static summing node integrates the shot noise of the switches' and the OTA's gate
  current, which rises as 1/f^2 and runs the integral up to 2.4e-6 V^2 from 1 Hz. In the converter that current
  flows for one phase per sample, and its in-band share is far below 1e-12 V^2, so the integral starts at 1 MHz.
- OTA1's flicker noise is not shaped. The bench takes every device's flicker share at the summing nodes at 1 MHz,
  extends it as 1/f from 1 kHz (the lowest tone that a 4096-word record resolves) to 312.5 kHz, and adds it
  unscaled: 0.18e-9 V^2 at ff, 1.32 V, 125 C.

The known answer guards the method (``tests/test_noise.py``): a lone resistor on 2 pF gives kT/C within 5% at
27 C, from 1 MHz as from 1 Hz, and the same code with a 312.5 kHz cut-off fails. The kit's poly resistors make
noise in .noise: the bench's device summary shows the thermal noise of OTA1's rppd zero resistors and of the bias
cell's rppd, and a hand run of one rppd (1 um by 5 um) on 2 pF at tt gave 2.06e-9 V^2 against kT/C of
2.07e-9 V^2. The noise run uses the sparse solver, because KLU gives no noise output.

At ff, 1.32 V, 125 C the sampling phase gives 6.0e-9 V^2 (2kT/Cs1 with the bcs capacitors) and the integration
phase 28.0e-9 V^2, most of it OTA1's input pair, fold sinks and CMFB share devices over a closed-loop bandwidth
of about 100 MHz. The plan's line assumed that OTA1 adds at most half of kT/C; it adds 4.7 times as much. Each run
costs about 0.1 core-minute.

Distortion and leak from the gain curve
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``ravix/loop.py`` runs the loop of the architecture with each integrator's pole and charge gain taken, every
cycle, from its OTA's DC gain at its present output voltage, interpolated in the measured curve and held at its
ends. For a delaying integrator whose input capacitors sum to c times Ci, the pole is (1 + 1/A)/(1 + (1 + c)/A),
with c = 0.4 for the first integrator and 1.125 for the second. The gain curves come from the swing-end section of
the OTA benches extended to eleven points (OTA1 over -380 to +380 mV of differential output in 76 mV steps, OTA2
over -450 to +450 mV in 90 mV steps), run on the schematic at the three corners. OTA1 falls from 66.3 dB at 0 V
to 59.7 dB at 228 mV and 48.5 dB at 380 mV at ff, 1.32 V, 125 C, and OTA2 from 62.2 dB to 57.2 dB at 270 mV and
41.8 dB at 450 mV. The OTA benches print the same gain_vod figures, and the loop run on their logs at ff, 1.32 V,
125 C gives the same results within 0.3 dB.

One record's SNDR moves by about 1 dB with the tone alone, so each figure is the mean error power over six tones
(bins 17, 41, 67, 101, 131 and 163 of 4096 words). The ideal loop's harmonic bins hold 0.027e-9 V^2 of shaped
quantization noise, which is the floor of the distortion line.

.. list-table::
   :header-rows: 1

   * - Corner
     - Level
     - Ideal loop
     - Leak only
     - Gain curve
     - Worst HD3 with the curve
   * - ff, 1.32 V, 125 C
     - -6 dBFS
     - 73.13 dB
     - 73.17 dB
     - 73.13 dB
     - -84.2 dBc
   * - ff, 1.32 V, 125 C
     - -3 dBFS
     - 76.05 dB
     - 76.56 dB
     - 73.99 dB
     - -77.6 dBc
   * - tt
     - -6 dBFS
     - 73.13 dB
     - 73.28 dB
     - 73.31 dB
     - -88.3 dBc
   * - tt
     - -3 dBFS
     - 76.05 dB
     - 76.09 dB
     - 76.10 dB
     - -89.1 dBc
   * - ss, 1.08 V, -40 C
     - -6 dBFS
     - 73.13 dB
     - 73.25 dB
     - 73.11 dB
     - -83.0 dBc
   * - ss, 1.08 V, -40 C
     - -3 dBFS
     - 76.05 dB
     - 76.57 dB
     - 76.50 dB
     - -87.1 dBc

At -6 dBFS the gain curve costs nothing that the run can resolve at any corner. At -3 dBFS it costs 2.1 dB at ff,
1.32 V, 125 C (0.40e-9 V^2, HD3 -77.6 dBc), where x2 reaches 0.48 V and OTA2 is down to about 42 dB. Finite gain
alone moves the SNDR by less than the spread between tones.

Offsets
~~~~~~~

The three untrimmed offsets were first measured by an ``offsets`` bench of two decks: the first integrator's
operating point in the integration phase, where a DC feedback through 1 kohm holds x1 at the OTA's offset, and
both comparators, loaded as in the converter and bisected at once, one strobe a step over +-40 mV
(0.31 mV resolution). An offset at the edge of the search fails the run. The model bench now prints the same
three figures from its own block runs (Behavioural model, below), and the table of samples further down is the
record of the ``offsets`` bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Reason
   * - int1_offset_pct_fs
     - +-0.5 %FS
     - the DC rows allow 1 %FS; the systematic error keeps the 0.5 %FS of the stretch row
   * - quantizer_offset_mv
     - +-18 mV
     - shaped by the loop, so it only shifts x2 and the residue; 2 LSB of the residue (9.4 mV at x2)
   * - sarcomp_offset_mv
     - +-9 mV
     - F2 removes a constant code offset, but the code range moves; 1.5 LSB at the comparator (0.67 of 9.4 mV)

The ideal residue leaves at least 7.4 LSB free at -6 dBFS over seven tones, and the two comparators take 3.5 LSB of
it. The rest is left for the residue gain of the array and for x2 settling. Twenty mismatch samples at each corner
(``signoff sim -j 1 signoff/ravix.toml offsets --corner CORNER``) gave the figures below. The integrator's rows
are from the schematics of commit 531f0ca, the comparators' from the preamplified quantizer and the weak-tail
SAR comparator (runs of 149, 201 and 151 CPU seconds at tt, ss and ff).

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Mean
     - Sigma
     - Range
     - Outside the limit
   * - int1_offset_pct_fs
     - tt
     - 0.020 %FS
     - 0.222 %FS
     - -0.428 to +0.343 %FS
     - 0
   * - int1_offset_pct_fs
     - ss, 1.08 V, -40 C
     - 0.018 %FS
     - 0.239 %FS
     - -0.513 to +0.365 %FS
     - 1
   * - int1_offset_pct_fs
     - ff, 1.32 V, 125 C
     - 0.027 %FS
     - 0.220 %FS
     - -0.365 to +0.404 %FS
     - 0
   * - quantizer_offset_mv
     - tt
     - -0.44 mV
     - 2.14 mV
     - -6.4 to +3.3 mV
     - 0
   * - quantizer_offset_mv
     - ss, 1.08 V, -40 C
     - -0.39 mV
     - 2.18 mV
     - -6.1 to +3.9 mV
     - 0
   * - quantizer_offset_mv
     - ff, 1.32 V, 125 C
     - -0.58 mV
     - 2.70 mV
     - -7.3 to +4.5 mV
     - 0
   * - sarcomp_offset_mv
     - tt
     - -0.25 mV
     - 1.20 mV
     - -2.3 to +1.7 mV
     - 0
   * - sarcomp_offset_mv
     - ss, 1.08 V, -40 C
     - -0.19 mV
     - 0.90 mV
     - -1.7 to +1.1 mV
     - 0
   * - sarcomp_offset_mv
     - ff, 1.32 V, 125 C
     - -0.30 mV
     - 2.09 mV
     - -3.6 to +3.3 mV
     - 0

The same seeds give the same devices at every corner. With the StrongARMs alone, both comparators' offsets
grew about threefold from ss, -40 C to ff, 125 C, sample by sample, because the latch's own mismatch, referred
through a pair gain that falls when hot, dominated (quantizer sigma 12.6 mV and SAR comparator 4.65 mV at ff).
The quantizer's preamplifier and the SAR comparator's weak tail (see Comparators) take the worst samples to
7.3 mV and 3.6 mV against 18 and 9 mV. The SAR comparator's 3.6 mV is 0.6 LSB at the comparator (0.67 of the
9.4 mV residue LSB), since its input pair and so the array's gain are unchanged. int1_offset fails by one
sample at ss, 1.08 V, -40 C on the schematics of commit 531f0ca. The same seeds on the present extraction give
at most 0.38 %FS.

Behavioural model
-----------------

``ravix/model.py`` runs the loop of the architecture cycle by cycle with each part as the blocks were built,
and the words go through the F1 and F2 recombination of ``ravix/recombine.py``. In loop units (a 1-bit level is
+-0.5, full scale 0.5, one unit 2 VR of differential voltage):

- x1[n+1] = p1 x1[n] + g1 (a1_in (u[n] + o1 + e1[n]) - a1 k[n] v1[n])
- x2[n+1] = p2 x2[n] + g2 (a2 (x1[n] + e2[n]) - b2 k[n] v1[n])
- v1[n] = +0.5 when x2[n] is above the quantizer's offset, else -0.5
- in cycle 0 of each frame the SAR converts r = beta x2 - gamma v1 against the array's own weights, with the
  comparator's offset and noise on each decision

The poles p and charge gains g follow each OTA's DC gain at its present output, as in the loop model of the
gain curve. e1 and e2 are the sampled noise of the two integrators, white with the per-sample power of the
folded-noise method, plus the first OTA's flicker noise as a 1/f sequence with its in-band power. k is the
DAC level that the references leave when p2 ends: the DAC capacitors pull the decoupled reference by their
charge, which depends on the sampled input, and it recovers through the bench's 100 ohm.

The model bench (``scripts/model.py``) runs four decks through the netlists of its corner and sample, then the
model. It writes no cache and reads no other bench's results.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Deck
     - How
   * - Gain curves of both OTAs
     - ``model_gain.sp``
     - open-loop DC gain at five differential outputs (OTA1 to 0.38 V, OTA2 to 0.45 V), loop broken at the gates
       as in the OTA benches
   * - First-integrator offset (int1_offset_pct_fs)
     - ``model_noise.sp``
     - x1 of the drawn integrator in the integration phase, where a DC feedback holds it at the offset
   * - a1, a1_in, a2, b2
     - ``model_ratios.sp``
     - 1 MHz current through each capacitor as the switches connect it, in the sampling and the integration phase
   * - gamma, beta, array weights, array share of the top plate
     - ``model_ratios.sp``
     - current into the held top plates from each code bit's group, the gamma group and x2, comparator attached
   * - Reference decoupling
     - ``model_ratios.sp``
     - the modulator level's refp decoupling alone
   * - Sampled noise of both integrators
     - ``model_noise.sp``
     - .noise in each phase as in ``int1_noise`` and ``int2_noise`` (estimate)
   * - Quantizer and SAR comparator offsets
     - ``model_comparators.sp``
     - bisection over +-40 mV, as in the former ``offsets`` bench
   * - SAR comparator noise
     - none
     - 0.6 mV rms at the comparator, an estimate: ngspice gives no noise of a regenerating latch

The noise lines are estimates from .noise, not simulated noise. Every other parameter is a measured figure
of the block at the corner and sample, so a mis-wired capacitor moves it. The decks hold the switches static,
so charge injection and incomplete settling are not in the model, and distortion of the switches and
references is not either.

The bench prints sndr_db at -6 dBFS (mean error power over tones 41, 67 and 101 of 4096 words), peak_sndr_db over
-12 to -2 dBFS (one tone each), the in-band line of each error source (V^2, differential, at the input) and the
three offsets. The noise lines of both integrators are the folded estimates. The other lines are what the full
model loses against the full model without that source, for one tone. The loop does not repeat its pattern
when any parameter moves, so those lines move by up to about 0.3e-9 V^2 and the SNDR by about 0.3 dB from run
to run, even with the offsets of a nominal run at a few nanovolts. Only a line well above that spread (a
mis-wired array, a collapsed gain) says anything.

Results
~~~~~~~

Hand runs of the model bench on the tree of this change (``signoff sim -j 1 --samples 0 signoff/ravix.toml model
--corner CORNER``; first integrator extracted, the other blocks schematic). The SNDR is at -6 dBFS, the CPU time
is that of the whole bench run (block decks and model).

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR
     - Peak SNDR
     - OTA1, OTA2 gain at the swing ends
     - First integrator, second integrator (in band)
     - CPU
   * - tt
     - 68.6 dB
     - 71.6 dB at -3 dBFS
     - 63.6 dB, 54.6 dB
     - 0.81e-9 V^2, 0.12e-9 V^2
     - 28.5 s
   * - ss, 1.08 V, -40 C
     - 69.6 dB
     - 72.0 dB at -4 dBFS
     - 71.8 dB, 63.8 dB
     - 0.58e-9 V^2, 0.08e-9 V^2
     - 42.8 s
   * - ff, 1.32 V, 125 C
     - 67.5 dB
     - 69.6 dB at -3 dBFS
     - 49.1 dB, 41.8 dB
     - 1.16e-9 V^2, 0.17e-9 V^2
     - 27.6 s

The sndr row (66 dB) holds at every corner, and our 69 dB target misses at tt and at ff, 1.32 V, 125 C by
the first integrator's noise, as the noise budget foresaw. The stretch row peak_sndr (72 dB) misses at ff, and
at tt and ss it lands within 0.4 dB either side of 72 dB from run to run.
The ss run took 42.8 s of the 48 s (0.8 core-minute) that a run may take, 15.6 s of it in the gain deck, whose
operating point after each reset starts from the nodesets. The nodesets of the ratio deck's logic gates were added
after these runs, and took that deck at ss from 10.4 s to 3.8 s by hand.

Twenty mismatch samples at each corner (``signoff sim -j 1 --samples 20 signoff/ravix.toml model --corner
CORNER``) gave the worst SNDR below. The same seeds give the same devices as in the offsets runs above. The
comparators' offsets came out exactly as that table has them. The first integrator's differ, because the
integrator is now the extraction of the redrawn core, and the table below has them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst SNDR of 20
     - Best
     - int1_offset_pct_fs
   * - tt
     - 68.6 dB (sample 5)
     - 69.1 dB
     - -0.23 to +0.36 %FS
   * - ss, 1.08 V, -40 C
     - 69.2 dB (sample 11)
     - 69.9 dB
     - -0.27 to +0.38 %FS
   * - ff, 1.32 V, 125 C
     - 67.3 dB (sample 7)
     - 67.9 dB
     - -0.18 to +0.33 %FS

In these runs some samples took up to 70 s of CPU time, because the latches of the quantizer and the SAR
comparator, which rest balanced in the nominal sample, and the floating stack nodes of the DAC-select gates sent
the operating points into hundreds of iterations or gmin stepping. Nodesets on those nodes were added after the
runs. With them, the 21 runs at ss, 1.08 V, -40 C (nominal and 20 samples, ``signoff sim -j 2``)
took 19.8 to 40.9 s of CPU time each, 31.3 s on average, and gave the same SNDR within 0.1 dB and the same
offsets. The runs at tt and at ff, 1.32 V, 125 C were not repeated after that change.

A first cut took the first integrator's offset from the OTA1 leaf of the gain deck. At the same seeds that
instance gave -0.66 %FS at ff, 1.32 V, 125 C and -0.73 %FS at ss, 1.08 V, -40 C, in sample 20 both times, and
the rest within +-0.33 %FS. The row names the drawn integrator, which the bench now measures. With a sigma of
0.15 to 0.22 %FS, a sample beyond 0.5 %FS in twenty is not rare, so the row holds for this draw of devices
without margin.

Run ideal at 8 bits with the published coefficients (``python3 scripts/model.py --ideal``, the
``model_ideal`` bench), the model peaks at 87.6 dB SNR at -2 dBFS over -10 to -2 dBFS, one tone each.

DC output
~~~~~~~~~

``ravix.blocks.model_dc_word`` runs the gain, ratio and noise decks at the converter's corner (the noise deck
for the offset alone, since the mean of a long record averages noise away, and no comparator deck, since the
loop shapes the comparators' offsets) and returns the model's mean word over words 3 to 64 at the converter's DC
input. The converter bench prints model_agreement_pct_fs, its distance from the mean of the transistor words 3
to 12. No converter run has printed it yet. Called alone at tt with the netlists of a model bench run, it took
21.0 to 22.5 s of ngspice CPU time for each of -0.5, 0 and +0.5 FS.

Mean DC output of the model in % of FS against the input, from the block runs above (``dc_output`` at the
parameters of each run's gain and ratio decks):

.. list-table::
   :header-rows: 1

   * - Corner
     - -0.5 FS
     - 0
     - +0.5 FS
   * - tt
     - +0.113
     - -0.003
     - -0.117
   * - ss, 1.08 V, -40 C
     - +0.104
     - 0.000
     - -0.098
   * - ff, 1.32 V, 125 C
     - +0.136
     - -0.003
     - -0.139

The CI run of commit ba4aa2a gave the transistor converter 0.098 %FS at tt and 0.27 %FS at ff, both at -0.5 FS.

The model's DC error is mostly a gain error of the first integrator: its input path (the input to vicm
through Cs1 in p1) reads 0.22% less capacitance than its DAC path (refp to the summing node in p2) on the
extraction, so the loop's DC gain is about 0.998. The leak adds about 0.02 %FS at -0.5 FS, and the reference
kick less than 0.01 %FS. The first landing's 0.88 %FS at ff (design failures, DC error at ff) is not
explained by any of these.

Planted fault
~~~~~~~~~~~~~

The planted fault ``tests/faults/gamma_eight.patch`` makes ``scripts/make_cdac.py`` write the gamma group with
8 units a side in place of 16, and the fault entry regenerates the array (``make cdac``) before it judges the
sndr row. On a patched copy of the tree, the model bench at tt measured gamma = 0.125 and gave 50.9 dB SNDR
(the ratios line 1.0e-7 V^2), against 68.6 dB without the patch. In ``signoff run signoff/ravix.toml --only
faults`` the patched copy gave 50.5 to 51.5 dB at the three corners. That run was stopped before its verdict,
because its run of the rows without the faults went on to the converter bench.

Simulation time
---------------

The converter bench runs the whole modulator on transistors with the SAR logic co-simulated, so every step of
the transient evaluates all 455 PSP devices at each Newton iteration. The solver is not the cost: KLU saved
2% on the first landing's deck. At reltol = 1e-4 the landed deck took about 700 time points per 50 ns clock
cycle at 3.6 iterations each. The 0.25 ns step bound accounted for 160 of them (four a nanosecond over the
40 ns between edges), and the other 540 fell in bursts within 5 ns of each clock edge and at the qclk fall
13 ns after the rise, where the clock generator, the comparators, the array's switches and the SAR logic
switch. Steps of 7 to 10 ps there come from the truncation-error control, not from the bound.

We measured each change alone on short records of the same deck (tt, 0 FS, schematic, ngspice run by hand on
the deck that ``signoff sim signoff/ravix.toml converter --corner tt --at vin_fs=0`` wrote). CPU time per
Newton iteration varied from 3.8 to 6.2 ms with the other runs on the machine, so the point and iteration
counts are the figures to compare.

.. list-table::
   :header-rows: 1

   * - Change from the landed deck
     - Record
     - Points
     - Iterations
     - CPU (s)
     - Result
   * - none (xtrtol 7, bound 0.25 ns)
     - 2 frames, 1.235 us
     - 23494
     - 84773
     - 529
     - codes 28, 38
   * - none
     - 3 frames, 1.635 us
     - 31199
     - 112400
     - 634
     - codes 28, 38, 33
   * - reltol 1e-3
     - 3 frames
     - 14593
     - 59491
     - 373
     - codes 28, 37, 32
   * - KLU and reltol 1e-3
     - 3 frames
     -
     -
     - 174
     - stopped at 0.988 us
   * - chgtol 1e-13 (also with itl4 = 100)
     - 2 frames
     -
     -
     - 114
     - stopped at 0.428 us
   * - bound 1 ns
     - 3 frames
     -
     -
     - 58
     - stopped at 0.137 us
   * - bound 1 ns, rshunt 1e12
     - 3 frames
     - 28425
     - 108486
     - 564
     - codes 28, 37, 33
   * - xtrtol 14
     - 2 frames
     - 19053
     - 72014
     - 379
     - codes 28, 37
   * - xtrtol 35, rshunt 1e12
     - 3 frames
     - 18916
     - 76279
     - 437
     - codes 28, 37, 33
   * - xtrtol 70, rshunt 1e12
     - 2 frames
     - 11047
     - 46981
     - 238
     - codes 27, 37
   * - xtrtol 140, rshunt 1e12
     - 2 frames
     -
     -
     - 102
     - stopped at 0.588 us
   * - xtrtol 140, rshunt 1e12, trapezoidal
     - 2 frames
     - 6324
     - 26672
     - 141
     - codes 29, 33

Every stop was "timestep too small" with the step cut to about 1e-21 s, and each fell where an RC-delayed
inverter of the clock generator switches: the qclk delay 12.2 to 13.1 ns after a clock rise (0.137, 0.238,
0.588, 0.988 and 2.438 us) or the p1 delay 2.9 to 3.3 ns after it (0.428 and 2.228 us). The same iteration count with itl4 = 10 and 100 shows
that Newton does not run out of iterations there. The stop moves with anything that moves the steps, so it
comes at random, more often the wider the truncation tolerance, and now and then at the landed setting too
(an earlier run at one level between -0.5 and 0 FS stopped at 1.18 us on a clock edge).

Whole runs of twelve frames at tt and 0 FS on the present schematic:

.. list-table::
   :header-rows: 1

   * - Setting
     - Points
     - Iterations
     - CPU (min)
     - DC error
     - SAR codes
   * - xtrtol 35, rshunt 1e12, bound 1 ns
     -
     -
     -
     - stopped at 2.438 us
     -
   * - xtrtol 70, rshunt 1e12 (``signoff sim``)
     -
     -
     -
     - stopped at 0.238 us
     -
   * - xtrtol 140, rshunt 1e12, trapezoidal
     -
     -
     -
     - stopped at 2.228 us
     -
   * - xtrtol 35, rshunt 1e12, bound 0.25 ns
     - 61148
     - 247283
     - 21.0
     - 0.000 %FS
     - 25, 30, 35 (code error 0.45 LSB)

At ff, 1.32 V, 125 C with the same setting (hand runs of the same deck), -0.5 FS took 61105 points, 246902
iterations and 23.1 core-minutes and gave 0.879 %FS (codes 25 to 38 after the first two words, code error
0.54 LSB), while 0 FS stopped with "timestep too small" at 2.477 us after 11.0 core-minutes.

The bench now runs twelve frames instead of fourteen (words 1 to 12 and the power window's last marker fall
are all that the rows read), with xtrtol = 35 and a 1 Tohm shunt on every node, at reltol = 1e-4 and the
0.25 ns bound. That takes about 0.59 of the landed deck's iterations, which we estimate at about 420000 for
fourteen frames from the short records. The run is 21 core-minutes on this machine under load, so it misses
the 10 core-minutes of the CI budget by a factor of two. Wider truncation tolerances (xtrtol 70 and 140) and
the trapezoidal rule each cut the iterations by another factor of 1.6 to 3 and keep the codes, but no whole
run at those settings got through. xtrtol = 35 is not safe either: at -0.375 FS the run stopped, and so did
its repeat with the step bound at 0.2 ns (at 1.855 us, where the p2 delay switches after a clock fall). The
bench script therefore repeats a run that stops with "timestep too small" at the landed setting (xtrtol = 7),
and prints in ``attempts`` how many runs it took. Such a run costs the stopped part plus a landed run of about
35 core-minutes, which the bench's 75-minute limit covers.

The shunt leaks 0.3 pA at 0.3 V. On the array's top plates (about 0.4 pF, floating for seven cycles) that is
0.3 uV, far below an LSB. The start-up is not shortened: releasing reset 200 ns earlier would save 4 of the
113 cycles. The saved vectors are 23, and writing them is not a measurable part of the run.

With reltol = 1e-3 the loop did not collapse in 1.6 us with the sparse solver, and x2 stayed inside its swing.
With KLU the run stopped at 0.988 us at the qclk fall, with x2 still in its swing, so in our runs the looser
tolerance first showed as a stop at a clock-generator edge and not as a latched first integrator.

Extracted first OTA, integration method and stops
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the first integrator on its extraction the converter deck evaluated 863 MOS transistors, 401 of them the
first OTA's fingers, and took 9.8 ms a Newton iteration where the schematic had taken 4 to 6. CI at
xtrtol = 7 then cost 40 to 45 core-minutes a converter run and about 720 core-minutes in all, and one run (ss,
0 FS) stopped with "timestep too small" at 1.89247 us. A hand run of that run's deck here stopped at the same
time, so the stops are repeatable for a given deck and setting and not caused by the machine.

Drawing the OTA's large devices in wider fingers took its extraction to 208 transistors (the finger widths
follow the mirrors' references; design failures, Finger width and mirror ratio). On the first 1.025 us with
three runs sharing the machine, a Newton iteration took 8.7 ms on the first try's 190 transistors against
11.8 ms on the 401-transistor extraction; the 208-transistor one was not timed alone. We measured the settings on the first 1.025 us of the tt, 0 FS deck (ngspice by hand on the deck
that ``signoff sim`` wrote, several runs sharing the machine, so the iteration counts are the figures to
compare):

.. list-table::
   :header-rows: 1

   * - Setting
     - Accepted points
     - Rejected
     - Iterations
     - Result
   * - Gear, xtrtol 7, bound 0.25 ns (401 fingers)
     - 13934
     - 4885
     - 67461
     - through, 659 s alone
   * - Gear, xtrtol 7, bound 1 ns
     - 12096
     - 5079
     - 65529
     - through
   * - Gear, xtrtol 140, bound 0.25 ns
     - 5770
     - 1007
     - 29977
     - through
   * - Gear, xtrtol 140, bound 1 ns (190 transistors, first try)
     - 3305
     - 1133
     - 27186
     - through
   * - Gear, xtrtol 140, bound 2 ns or 5 ns
     -
     -
     -
     - stopped at 0.137 and 0.236 us
   * - trapezoidal, xtrtol 140, bound 2 ns
     -
     -
     - 14176
     - through; whole runs stopped at 1.638 us (tt) and 1.791 us (ss)

Above about 0.25 ns the step bound hardly changes the iterations: at the wider steps Newton takes six
iterations a point instead of four. At xtrtol = 140 and a 0.25 ns bound the points fall four a nanosecond
between the edges and in bursts at the clock edges, the p1 and p2 delays and the qclk fall.

Every stop had the step cut to about 1e-21 s with no node named, and every one that we opened fell where an
RC-delayed inverter of the clock generator switches: the last accepted step of a stop at 0.378 us (Gear,
xtrtol 140, bound 0.25 ns) moved the p1 delay inverter's output by 0.29 V in 0.21 ns, and a stop at 0.137 us
fell on the qclk delay inverter. What we tried, each on the shortest deck that stopped:

- 20, 100 and 300 fF on the five delay inverters' outputs, to slow them: stopped at 0.34 to 0.70 us.
- Ideal resistors in place of the rppd ones, to rule out the resistor model: through 1.025 us, but whole runs
  stopped at 1.387 us (tt) and 2.139 us (ss).
- Transmission gates of long transistors in place of the resistors: stopped at 0.286 us.
- The quantizer clocked from the bench's clock instead of qclk: stopped at the qclk fall all the same.
- No XSPICE device (the SAR logic replaced by sources, trtol = 140): stopped at 0.937 us with Newton failing
  on vdd.

None of these is in the cells. The clock generator keeps its poly resistors, which hold its delays within
1.4 to 2.1 ns (gap) and 8 to 13 ns (qclk) over the corners, where the transistor versions spread further.

Whole runs at tt and at ss, 1.08 V, -40 C, 0 FS (208 fingers, four to eight runs sharing the machine):

.. list-table::
   :header-rows: 1

   * - Setting
     - tt
     - ss
   * - trapezoidal, xtrtol 140, bound 2 ns
     - stopped at 0.987 us
     - stopped at 0.182 us
   * - Gear, xtrtol 140, bound 0.25 ns
     - stopped at 0.378 us
     - through, 143218 iterations, -0.020 %FS
   * - trapezoidal, xtrtol 35, bound 0.5 ns
     - through, 161694 iterations, 0.039 %FS, code error 0.38 LSB
     - through, 153913 iterations, -0.020 %FS, code error 0.42 LSB

The trapezoidal run at ss gave the same ten SAR codes as the Gear run there, but through the bench at tt,
+0.5 FS it stopped at 0.705 us, and at ff, 1.32 V, 125 C, -0.5 FS it got through with a residue outside the
SAR's range in two of twelve frames (codes down to 0, sar_code_error 4.52 LSB, 0.35 %FS), where Gear at
xtrtol = 7 on the same deck gave codes 22 to 37, 0.65 LSB and 0.27 %FS (design failures, Trapezoidal rule in
the converter). Gear at xtrtol = 35 and a 0.5 ns bound took 389356 iterations to 4.288 us at tt and stopped
there, and at 0.25 ns it stopped at 1.977 us at ff, -0.5 FS.

The bench therefore stays with Gear: xtrtol = 35 and a 0.25 ns bound first, then the first landing's
xtrtol = 7, then xtrtol = 20 with a 0.2 ns bound. A run at xtrtol = 7 took 45 to 50 core-minutes with two to
four other runs on the machine; at 35 about 30. That is three to five times the 10 core-minutes a run that
the CI budget allows, and the nine runs alone take more than the whole budget of 210 core-minutes.

Where the time goes
~~~~~~~~~~~~~~~~~~~

On the tt, 0 FS deck with the extracted first integrator (ngspice by hand, xtrtol 35, 0.25 ns bound,
``rusage all``, a run that stopped at 0.988 us), 90% of the analysis time was device evaluation (matrix load 417 of 465 s),
factoring took 6% and solving 1%. The steady cycles took about 450 accepted and 120 rejected points each, at
about four Newton iterations a point. Of the accepted points 160 come from the step bound between edges, and
the rest fall in bursts at the clock edges: 95 at the clock rise, 56 at the p1 rise and strobe, 28 at the qclk
fall, 63 at the clock fall and 53 at the p2 rise and SAR comparator strobe.

With the clock generator's delay capacitors made MOS gates (design failures, MIM capacitors in the clock
generator's delays) the same deck got through 1.235 us at xtrtol 35 (57052 iterations, 434 s) and at
xtrtol 140 (36778 iterations, 257 s), and at xtrtol 140 with a 0.5 ns bound (34144 iterations, 236 s). At
xtrtol 140 most points come from the bound. Whole runs at xtrtol 140 and a 0.25 ns bound through ``signoff
sim``, four runs sharing the machine with four other simulations:

.. list-table::
   :header-rows: 1

   * - Corner and level
     - Result
     - DC error
     - Code error
     - CPU (min)
   * - tt, -0.5 FS
     - through
     - 0.078 %FS
     - 0.53 LSB
     - 24.7
   * - ss, 1.08 V, -40 C, 0 FS
     - through
     - 0.000 %FS
     - 0.53 LSB
     - 22.4
   * - ff, 1.32 V, 125 C, -0.5 FS
     - through, codes 0 to 45
     - 0.293 %FS
     - 22.8 LSB
     - 23.6
   * - tt, +0.5 FS
     - stopped at 3.438 us, and at 0.888 us with a 0.2 ns bound, both at the qclk fall
     -
     -
     -

At ff, -0.5 FS the wider tolerance let the loop leave its track, as the trapezoidal rule did on the same deck,
so xtrtol 140 is not accurate enough for the code check, and it still stops. The bench keeps xtrtol 35 first.
A converter run therefore stays at about three times the 10 core-minutes of the CI budget on this machine.
The remaining levers are fewer device evaluations (the extracted first OTA is 208 of the deck's 650 transistors)
and fewer events a cycle.

In the CI run of commit acab118 (clock generator with MOS delay capacitors, comparators with the preamplifier),
eight of the nine converter runs got through at the first setting, in 2139 to 2266 CPU seconds each with ten
jobs on eight cores. The run at ss, 1.08 V, -40 C and -0.5 FS stopped at every setting: at 0.040 us (xtrtol 35),
2.090 us (xtrtol 7) and 1.390 us (xtrtol 20, 0.2 ns bound), each 15.0 to 15.2 ns after a clock rise, where qclk
falls at ss and the quantizer resets. That level and corner therefore has no figure, and its rows are listed
in ``signoff/pending``. Since the stops repeat for a given deck and setting, the next step is the qclk edge
itself: the quantizer's reset and the RC-delayed inverter that ends the strobe.
The same deck by hand at xtrtol 50 with a 0.3 ns bound stopped at 0.340 us, again 15.3 ns after a clock rise.

Merged fingers and reltol 1e-3
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Extraction gives each finger of a drawn transistor as an instance of its own: the first integrator comes
back as 270 of the converter netlist's MOS instances, which merge into 59. Fingers that share all four nets,
the model, w and l carry the same current and charge, so the converter bench now writes a copy of the netlist
with each such group as one instance, m = the group's size, and the mean of their junction areas and
perimeters (``merge_fingers`` in ``ravix/bench.py``, with a test). The total junction area and perimeter, and
with them the junction capacitance, are unchanged, and the parasitic capacitors are kept. The netlist file goes
from 771 MOS instances to 346 (it also holds cells that the converter does not place). A mismatch run draws each
finger apart and m copies share one draw, so the merge refuses a mismatch header; the converter runs no
mismatch.

The converter deck also overrides the header's reltol = 1e-4. Each line below is one whole run by hand (ngspice,
one thread, ``rusage``) of the decks that the CI run of commit acab118 wrote, with four to eight other
simulations on the eight cores. DC error, SAR code error and the code range are worked out from the
waveform by the bench's own code (``ravix.recombine``, ``ravix.sar_check``).

.. list-table::
   :header-rows: 1

   * - Deck and change
     - Result
     - CPU (s)
     - DC error (%FS)
     - Code error (LSB)
     - Codes
   * - tt, 0 FS, as in CI (reltol 1e-4)
     - through
     - 2006
     - 0.020
     - 0.44
     - 25 to 39
   * - tt, 0 FS, merged fingers
     - through
     - 1371
     - 0.020
     - 0.46
     - 22 to 36
   * - tt, 0 FS, reltol 1e-3
     - through, 26002 points, 3.9 iterations each
     - 845
     - 0.000
     - 0.45
     - 25 to 38
   * - tt, 0 FS, reltol 1e-3, 1 ns bound
     - through
     - 602
     - -0.020
     - 25.8
     - 7 to 63
   * - tt, 0 FS, reltol 1e-3, 0.5 ns bound
     - stopped at 0.228 us
     -
     -
     -
     -
   * - tt, 0 FS, reltol 1e-3, xtrtol 7, 1 ns bound
     - stopped at 1.387 us
     -
     -
     -
     -
   * - tt, 0 FS, reltol 1e-3, merged fingers
     - stopped at 1.278 us
     -
     -
     -
     -
   * - tt, +0.5 FS, reltol 1e-3, merged fingers, abstol 1e-10
     - through
     - 549
     - 0.000
     - 0.55
     - 28 to 42
   * - ss, 1.08 V, -40 C, -0.5 FS, reltol 1e-3
     - stopped at 0.940 us
     -
     -
     -
     -
   * - the same, abstol 1e-10 and 1e-11
     - stopped at 0.690 and 0.729 us
     -
     -
     -
     -
   * - the same, merged fingers
     - through
     - 573
     - -0.059
     - 0.60
     - 23 to 37
   * - the same, merged fingers, abstol 1e-10
     - through
     - 537
     - -0.059
     - 0.51
     - 10 to 39

Merging the fingers took 32% off the run and reltol 1e-3 58%; together, at xtrtol 35, a run takes 9 to 10 CPU
minutes on this machine. A step bound above 0.25 ns is not accurate enough: at 1 ns the words still gave the DC figure, but
the residue left its track (codes 7 to 63, 25.8 LSB from the residue).

In ``signoff run signoff/ravix.toml --only spec`` on commit e796ff0, with the bench at xtrtol 35 first, seven
of the nine runs stopped at that setting, five of them got through at xtrtol 7, one more at xtrtol 20 with a
0.2 ns bound, and the last (tt, +0.5 FS) went on to reltol 1e-4. The runs took 635 to 1496 CPU seconds, the
ones that stopped about twice those that did not, and 2622 s for the run that needed all four settings.
``signoff sim`` of the nine runs with xtrtol 7 first stopped two of them (ff, 0 FS and tt, +0.5 FS, the two that had also stopped twice before). The bench therefore runs
with merged fingers at reltol 1e-3, xtrtol 7 and the 0.25 ns bound, and a stopped run is repeated at xtrtol
35, then at xtrtol 20 with a 0.2 ns bound, and last at reltol 1e-4, the setting at which eight of the nine CI
runs of commit acab118 got through at once.

In the CI run of commit c9c4d42 (clean clone, ten jobs on eight cores) the nine runs took the settings that the
``signoff sim`` runs had predicted: seven got through at xtrtol 7 in 1020 to 1085 CPU seconds, ff, 0 FS at the
third setting (1245 s) and tt, +0.5 FS at the fourth (2288 s), 181.5 core-minutes in all against about 330 in
the CI run of commit acab118. The worst figures were 0.273 %FS DC error (ff, -0.5 FS), 0.73 LSB code error
(ss, +0.5 FS) and 0.18 %FS model agreement (ss, +0.5 FS).

The stops were not tied to one element. The 0.040 us stop of the ss, -0.5 FS deck at reltol 1e-4 is repeatable
to the last digit and fell as the qclk delay's RC node passed the inverter threshold. That deck got past it
with the delay's poly resistor made ideal, with its MOS capacitor made a MIM or an ideal capacitor, with the
SAR logic's clock input grounded (no XSPICE event), and with any of cshunt 1e-16, abstol 1e-10 or 1e-11,
vntol 1e-5 and chgtol 1e-12, each alone; it stopped at the same time with gmin 1e-10, maxord 2, itl4 100, a
1 fF load on the input bridges and a 300 ps co-simulation delay. But the tt, 0 FS deck at reltol 1e-3 with
merged fingers and with the quantizer's three poly resistors and the qclk delay's resistor made ideal stopped
at 0.628 us, so no single element carries them. Of the stops that we located, all but one fell 2.7 to 4.5 ns
after a clock rise, while the quantizer decides, or at the qclk fall; one fell 2.5 ns after a clock fall, while
the SAR comparator decides. Each of those changes moves the steps, so a run that gets past one stop may meet
another: we read them as step-control failures at the fastest edges of the loop, not as a fault of the
circuit, and the bench kept its fallback settings until the comparators got their wire loads (Comparator wire
loads and one setting, below).

The other long transient benches also run at reltol 1e-3. Each was run once by hand on the deck of the same CI
run:

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - reltol 1e-4 (CI run of acab118)
     - reltol 1e-3
     - CPU at 1e-3 (s)
   * - residue, tt
     - residue error 0.066 LSB, kick 1.68 mV, connect 9.87 ns
     - 0.063 LSB, 1.70 mV, 9.84 ns
     - 293
   * - cm_recovery, tt, rail 1
     - 200 ns, cm_error 9.62 mV
     - 200 ns, 9.52 mV
     - 101
   * - powerup, ss, 1.08 V, -40 C
     - x1 7.94 mV, x2 -2.52 mV
     - 7.91 mV, -2.40 mV
     - 550
   * - sar_ramp, tt (``signoff sim``)
     - 0 LSB, gain 0.999, offset 0.09 LSB, 0.39 LSB worst after the fit, 557 s
     - 0.247 LSB, gain 1.004, offset -0.09 LSB, 0.70 LSB worst, 2 missed codes
     - 194

At reltol 3e-4 the ramp gave 0 LSB, gain 0.995, offset 0.33 LSB and 0.43 LSB worst after the fit, in 324 s.
At 1e-3 its figure moved by most of the row's 0.3 LSB, and at 3e-4 its offset by a quarter of an LSB: the
array's floating top plates hold their charge only to the tolerance. The SAR ramp stays at reltol 1e-4.

Comparator wire loads and one setting
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The StrongARM, preamplifier and latch-inverter nodes of both comparators carried only junction capacitance,
although schematics are to be simulated with estimated wire loads. Each cell now has them, sized from a
floorplan of the cell at about 0.1 fF per um of Metal1 and Metal2: 1 to 3 fF on the quantizer's nodes (a cell of
about 12 by 20 um) and 1 to 4 fF on the SAR comparator's (about 20 by 30 um around its 24 um pair). The loads
are the same on both sides, so they add no offset of their own. They slow the decisions a little
(``signoff sim signoff/ravix.toml quantizer sarcomp --corner C``, schematic, folders
``build/run-quantizer-wire`` and ``build/run-sarcomp-wire`` against ``build/run-q-before`` and
``build/run-sarcomp-before``):

.. list-table::
   :header-rows: 1

   * - Decision at 1 mV
     - Limit
     - tt
     - ss, 1.08 V, -40 C
     - ff, 1.32 V, 125 C
   * - quantizer, without wire loads
     - 5 ns
     - 0.99 ns
     - 1.77 ns
     - 0.73 ns
   * - quantizer, with wire loads
     - 5 ns
     - 1.05 ns
     - 1.86 ns
     - 0.76 ns
   * - SAR comparator, without wire loads
     - 10 ns
     - 3.90 ns
     - 5.13 ns
     - 3.68 ns
   * - SAR comparator, with wire loads
     - 10 ns
     - 4.06 ns
     - 5.38 ns
     - 3.79 ns

The converter bench runs first at Gear, xtrtol 7, a 0.25 ns step bound and reltol 1e-3, with the merged
fingers, and repeats a stopped run at the next of four settings (design failures, Converter stop with one
setting). The runs below were made with the bench at that first setting alone. It is the one at which most runs got through
before, reltol 1e-4 took about twice the CPU time, and the wider xtrtol and the 1 ns bound moved the code
check (Merged fingers and reltol 1e-3, above). Every run of the table
below is ``signoff sim signoff/ravix.toml converter --corner C --at vin_fs=X`` (with ``--at frames=16`` for
the 16-frame runs) on the extracted first integrator and the schematics of the other blocks, with up to eight
simulations sharing the eight cores. The levels between the rows' three are ``make converter-levels``. Reset is
the release time of rst_n (Converter start-up, below). The runs are of commit 7aeeed4, those with reset at
310 ns with that one line changed back, and from ss, +0.5 FS on of commit c322a96, whose power window starts
at frame 3 (before it, a start-up glitch on rst_n started the window one frame early, which moves no figure of
the table).

.. CONVERTER RUNS

.. list-table::
   :header-rows: 1

   * - Corner
     - vin_fs
     - Frames
     - Reset
     - CPU (min)
     - DC error (%FS)
     - Code error (LSB)
     - Model agreement (%FS)
     - Edge term (%FS)
     - Words 7 to 16 (%FS)
     - Result
     - Run folder
   * - tt
     - +0.500
     - 16
     - 310 ns
     - 17.6
     - 0.000
     - 0.50
     - 0.117
     - 0.312
     - 0.020
     - through
     - ``build/run-conv-a-ttp05f16``
   * - ss, 1.08 V, -40 C
     - -0.500
     - 16
     - 310 ns
     - 16.4
     - -0.059
     - 0.66
     - 0.163
     - -0.059
     - -0.059
     - through
     - ``build/run-conv-a-ssm05f16``
   * - ff, 1.32 V, 125 C
     - 0.000
     - 12
     - 310 ns
     - about 7
     -
     -
     -
     -
     -
     - stopped at 2.803 us
     - ``build/run-conv-a-ff0``
   * - tt
     - -0.500
     - 12
     - 1010 ns
     - 16.0
     - 0.039
     - 0.44
     - 0.074
     - 0.039
     -
     - through
     - ``build/run-conv-b-ttm05``
   * - tt
     - 0.000
     - 12
     - 1010 ns
     - 16.3
     - 0.039
     - 0.35
     - 0.042
     - 0.039
     -
     - through
     - ``build/run-conv-b-tt0``
   * - tt
     - +0.500
     - 12
     - 1010 ns
     - 17.4
     - 0.020
     - 0.38
     - 0.136
     - 0.020
     -
     - through
     - ``build/run-conv-b-ttp05``
   * - tt
     - +0.500
     - 16
     - 1010 ns
     - 25.6
     - 0.020
     - 0.38
     - 0.136
     - 0.020
     - 0.020
     - through
     - ``build/run-conv-b-ttp05f16``
   * - ss, 1.08 V, -40 C
     - -0.500
     - 16
     - 1010 ns
     - 20.7
     - -0.078
     - 0.41
     - 0.182
     - -0.391
     - -0.059
     - through
     - ``build/run-conv-b-ssm05f16``
   * - ss, 1.08 V, -40 C
     - 0.000
     - 12
     - 1010 ns
     - 14.7
     - 0.020
     - 0.43
     - 0.020
     - 0.020
     -
     - through
     - ``build/run-conv-b-ss0``
   * - ss, 1.08 V, -40 C
     - +0.500
     - 12
     - 1010 ns
     - 14.5
     - 0.078
     - 0.46
     - 0.176
     - 0.078
     -
     - through
     - ``build/run-conv-b-ssp05``
   * - ff, 1.32 V, 125 C
     - -0.500
     - 12
     - 1010 ns
     - 16.0
     - 0.273
     - 0.53
     - 0.138
     - -0.039
     -
     - through
     - ``build/run-conv-b-ffm05``
   * - ff, 1.32 V, 125 C
     - 0.000
     - 12
     - 1010 ns
     - 16.7
     - 0.039
     - 0.42
     - 0.042
     - 0.039
     -
     - through
     - ``build/run-conv-b-ff0``
   * - ff, 1.32 V, 125 C
     - +0.500
     - 12
     - 1010 ns
     - 17.4
     - -0.195
     - 0.49
     - 0.057
     - 0.117
     -
     - through
     - ``build/run-conv-b-ffp05``

The bench's time limit stays at 110 minutes, more than four times the longest run here (25.6 minutes) and about 2.5 times a run on the
slowest machine seen, which was about twice as slow as this one.

Converter start-up
~~~~~~~~~~~~~~~~~~

The converter deck starts with the supply up and every node at its .ic value (uic), so the bias and the loop
start from rest. As the bias comes up, both integrators' output common modes swing to a rail and back. At ss,
1.08 V, -40 C (``build/run-conv-a-ssm05f16``, 50 ns averages) x1's common mode went to 0.99 V, down to 0.01 V
and was back within 3 mV of its final 0.307 V from 0.58 us on, and x2's from 0.48 us. vbn and vbp had settled
by about 0.4 us. At tt and ff both common modes were within 3 mV by 0.43 us. With reset released at 310 ns,
frame 1's residue was sampled at about 0.43 us, before the loop had settled at ss, and words 1 and 2 read 0.204
and 0.493 FS for an input of 0.5 FS at tt and 0.007 and -0.468 FS for -0.5 FS at ss.

Reset is now released at 1.01 us, so frame 1 starts at 1.125 us, about twice the slowest settling seen. That
adds 0.7 us, about an eighth, to a 12-frame run. Words 1 and 2 now read 0.495 and 0.499 at tt, +0.5 FS
(``build/run-conv-b-ttp05``) and -0.509 and -0.499 at ss, -0.5 FS (``build/run-conv-b-ssm05f16``). rst_n must
therefore be held low for at least 1 us after the supply is up. The bias alone starts within 0.67 us of the end
of a 1 us supply ramp at ss, 1.08 V, -40 C (``bias_startup``, ``build/run-bias-now``).

F2 telescopes over the ten counted words, so their mean is F1's mean plus the edge term
(r[12] - r[11] - r[2] + r[1])/160 of the frame residues. The bench prints it as ``edge_term_pct_fs``, and with 16
frames it also prints the mean of words 7 to 16 and its edge term (``dc_error_late_pct_fs``,
``edge_term_late_pct_fs``). The edge term is not an error in itself. At these DC inputs the residue moves by up
to 13 codes from frame to frame, so the edge term reaches 0.4 %FS. Where the 1-bit stream repeats within the
window, F1's mean is exact and the edge term is the whole DC error (0.039 %FS of both at tt, 0 FS), and
elsewhere F1's mean carries most of the opposite share (+0.313 %FS against -0.391 %FS at ss, -0.5 FS). The
start-up can only spoil r[1] and r[2], and the check is that the two windows agree. In the 16-frame run at
ss, 1.08 V, -40 C and -0.5 FS with reset at 1.01 us, words 3 to 12 give -0.078 %FS and words 7 to 16 give
-0.059 %FS, with edge terms of -0.391 and -0.371 %FS. The difference, 0.020 %FS, is one step of a ten-word mean
(one word moved by 1/512 of FS), as in the tt, +0.5 FS run with the old reset (0.000 and 0.020 %FS).

SAR ramp
~~~~~~~~

The ramp bench costs the same per microsecond as the converter, for the same reason: the clock generator,
the array's switches, the SAR logic and the comparator switch every cycle, and without xtrtol ngspice runs it
at trtol = 1. Its 64 steps took 29 core-minutes a corner. It now takes eight steps, one in each octave at
code 9k (0, 9, ... 63) and at 1/6, 1/2 or 5/6 of the code in turn. Every remainder modulo 8 is met once, so
crossed dac[2] and dac[1] still give 0.79 LSB beyond quantization against the row's 0.3 LSB, and a slow major
transition that puts every code above mid-scale 2 LSB low gives 0.50 LSB (1 LSB gives 0.24 LSB). The
measurement tests hold both cases on these steps and on a dense ramp.

On two-frame records at tt, xtrtol = 35 took 9666 points and 43043 iterations (149 s) and xtrtol = 140 took
4803 and 23037 (82 s). At xtrtol = 70 the ff run got through but the ss run stopped with "timestep too small"
at 2.906 us, also with the step bound at 0.4 ns, so the bench runs at xtrtol = 35 with the 1 Tohm shunt and
repeats a stopped run at trtol = 1. The ff stop that the landed bench met at xtrtol = 7 after 50 frames did not
recur in the runs below.

.. list-table::
   :header-rows: 1

   * - Corner
     - sar_ramp_error
     - Gain
     - Offset
     - Worst after the fit
     - CPU (min)
   * - tt
     - 0.000 LSB
     - 0.972
     - 0.92 LSB
     - 0.59 LSB
     - 9.0
   * - ss, 1.08 V, -40 C
     - 0.000 LSB
     - 0.972
     - 0.92 LSB
     - 0.59 LSB
     - 7.7
   * - ff, 1.32 V, 125 C
     - 0.000 LSB
     - 0.963
     - 1.35 LSB
     - 0.02 LSB
     - 7.3

These come from ``signoff sim signoff/ravix.toml sar_ramp --corner C`` on the schematic, each in one run. The
rms left after the fit is below that of ideal quantization on eight steps, so the figure is zero at every
corner. The ramp misses the CI budget's 5 core-minutes a corner by about half, and its limit is 40 minutes, to
cover a repeated run.

With the trapezoidal rule (xtrtol = 35, 0.5 ns bound) the ramp at ss, 1.08 V, -40 C (``signoff sim
signoff/ravix.toml sar_ramp --corner ss_1p08v_m40c``) gave the same figures as above (0 LSB; gain 0.972,
offset 0.93 LSB, 0.59 LSB worst after the fit) in 296 CPU seconds, against 7.7 core-minutes. Since the same
rule let the converter's residue leave the SAR's range at ff, the ramp stays with Gear.

Power-up
~~~~~~~~

The power-up bench now stops 1.5 us after the 1 us supply ramp and reads only ports and named nets of the
modulator (x1, x2, vocm, vbn and vbp), since extraction renames the nets inside the first integrator. Its clock
source swings to the corner's supply. It also stopped with "timestep too small" at 0.962 us at ss, during the
ramp, and runs with the same 1 Tohm shunt. At ss, 1.08 V, -40 C (``signoff sim signoff/ravix.toml powerup
--corner ss_1p08v_m40c``, schematic) powerup_cm is 6.3 mV (x1 6.3 mV, x2 -2.0 mV), within 20 mV of vocm
0.3 us after the ramp. The run took 11.2 core-minutes (674 s in a hand run of the same deck), against the
budget's 5, and the bench's limit is 35 minutes.

With the trapezoidal rule (trtol 7, no XSPICE device in this deck) the same run gave powerup_cm 8.42 mV
(x1 8.42 mV, x2 -2.77 mV) against 8.43 mV with Gear in the CI run of commit 488d198, in 809 s with seven other
runs on the machine against about 1300 s in that CI run. The bench stays with Gear all the same, for the
reason given under SAR ramp.

Common-mode recovery
~~~~~~~~~~~~~~~~~~~~

With the trapezoidal rule, at tt and ff, 1.32 V, 125 C with the outputs kicked to the supply (``signoff sim
signoff/ravix.toml cm_recovery --corner tt,ff_1p32v_125c --at rail=1``) the recovery bench gave 200 and 250 ns
and cm_error 9.209 and 4.505 mV, against 200 and 250 ns and 9.217 and 4.506 mV with Gear, in 149 to 162 s a run
against 224 to 260 s. It stays with Gear, for the reason given under SAR ramp.

Converter at more DC levels
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make converter-levels`` runs the converter bench at tt at the levels in ``CONVERTER_LEVELS`` (by default
-0.375, -0.25, -0.125, 0.125, 0.25 and 0.375 FS), each in its own folder under ``build/converter-levels``, and
writes the table below to ``build/converter-levels/table.rst`` with every failure in it. ``make -j2`` takes two
levels at a time. With the comparators' wire loads and the bench at its one setting, every level got through
(commit c322a96, schematic but for the extracted first integrator):

.. list-table::
   :header-rows: 1

   * - vin_fs
     - DC error (%FS)
     - SAR codes
     - code error (LSB)
     - CPU (min)
   * - -0.375
     - 0.039
     - 23 to 38
     - 0.43
     - 20.3
   * - -0.250
     - 0.039
     - 21 to 39
     - 0.41
     - 19.9
   * - -0.125
     - 0.020
     - 24 to 37
     - 0.50
     - 19.5
   * - +0.125
     - 0.039
     - 31 to 39
     - 0.54
     - 17.4
   * - +0.250
     - 0.020
     - 25 to 43
     - 0.43
     - 20.1
   * - +0.375
     - 0.020
     - 28 to 41
     - 0.48
     - 20.7

An earlier run of two levels, at xtrtol 35 with a repeat at a 0.2 ns bound, stopped twice at -0.375 FS (the
second time at 1.855 us) and gave 0.039 %FS at -0.25 FS in 21.7 CPU minutes.

In the first whole CI run of this tree, with eight runs sharing the cores, a converter run at xtrtol = 35 cost
39 to 40 core-minutes, and all three typical points stopped with "timestep too small" (at 0.59, 1.54 and
2.69 us) and reran at xtrtol = 7, which took them to 66 to 72 core-minutes, and the ff, +0.5 FS point did the same.
The converter therefore runs at xtrtol = 7 alone, about 40 core-minutes a run under that load, with a time limit
of 115 minutes. That is four times the converter budget of 10 core-minutes, and the whole CI run stays far above
its 210 core-minutes. The stops all fall where an RC-delayed inverter of the clock generator switches, so
sharper switching there is the next step.


SAR logic verification and flow
-------------------------------

The SAR logic (``rtl/ravix_sar.sv``) is checked by the ``sar_logic`` command bench and taken through the kit's
stock OpenROAD flow by the ``sar_flow`` command bench. Neither depends on a process corner, so both run once,
and their rows are judged at tt.

The testbench (``benches/sar_logic_tb.sv``) runs the RTL beside a reference model that counts clock rises from
the release of reset and rebuilds the frame from them: en0 in cycle 0, the MSB tried in cycle 1, one decision
and the next trial bit at each rise up to cycle 6, and the code and the frame marker in cycle 7. A comparator
in the testbench answers in the second half of every cycle as a residue inside the given code would, against the
DAC word that the RTL drives. The bench compares all 14 outputs with the model early in every cycle and just
before the next rise, and checks each frame's code against its residue. It runs 64 frames with every code once
(code 37k + 5 modulo 64 in frame k, so each code follows a different one), then asserts reset in each of the
eight cycles of a frame, once in the high and once in the low half of the clock. After each assertion the
outputs are checked 1 ns later, reset is held for two rises and released, and two more frames are checked. The
same bench runs in Icarus and in Verilator, the simulator that d_cosim uses in the converter, and
``sar_logic.failures`` is the sum of the two counts of failed checks.

The reset test (``benches/sar_reset_tb.sv``, Icarus) asserts reset with the clock stopped and every register
unknown, starts the clock while reset is held, releases it, asserts it again in the middle of a frame and
releases it once more. From the first assertion on it samples every output bit every 5 ns, and
``sar_logic.unknown_outputs`` counts the samples that are X or Z. The driver (``scripts/sar_logic.py``) fails
when a simulator is missing or stops, when a summary line is missing or cannot be read, or when the sweep did not
reach all 64 codes and all 16 reset cases.

The flow (``scripts/sar_flow.py`` with ``flow/sar``) runs ORFS on ``ihp-sg13g2`` with ``sg13g2_stdcell`` at a
20 MHz clock, with CORNERS = slow fast (1.08 V, 125 C and 1.32 V, -40 C) and a 5% derate (early 0.95, late 1.05)
in the SDC, so the repair steps see both corners. A wrapper gives the logic scalar ports, because the clock
tree's cells take their names from the clock port and a bit of the RTL's vector port gave names that the final
SPEF did not match. The routed database is then timed with each corner loaded on its own and the final SPEF.
The constraints are:

.. list-table::
   :header-rows: 1

   * - Port
     - Constraint
     - Reason
   * - clk
     - 50 ns, 0.25 ns uncertainty, propagated
     - fs = 20 MHz
   * - cmp
     - input delay 25 ns (min) to 40 ns (max)
     - the SAR comparator is strobed on p2 from the clock fall, decides within 10 ns and holds its decision
   * - rst_n
     - false path
     - asserted asynchronously and released through the two-flop synchroniser
   * - en0, dac5 to dac0, code5 to code0, frame
     - output delay 0 ns (min) to 40 ns (max), 10 fF load
     - the array must settle before the comparator's strobe

``sar_flow.violations`` adds the detailed router's remaining DRC errors, its antenna violations and the markers
of the kit's KLayout deck (``sg13g2_minimal``) on the final GDS. The deck's global density rules (Activ,
GatPoly and metal density) apply to a whole chip, where fill is added around the blocks, so the judged run sets
densityRules = false, and a second run with them on prints ``density_markers`` apart. On the 110 um square block
that run finds 15 markers, one for each density rule. The flow's ``make lvs`` fails as installed, so no LVS is
made of the routed logic.

Results from ``signoff sim signoff/ravix.toml sar_logic --corner tt`` and ``signoff sim signoff/ravix.toml
sar_flow --corner tt`` on commit d35c8e9:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Where
   * - ``sar_logic.failures``
     - 0 of 1880 checks in each simulator
     - 101 frames, 64 codes, 16 reset cases
   * - ``sar_logic.unknown_outputs``
     - 0 of 563 samples
     - Icarus
   * - ``sar_flow.setup_slack_ns``
     - 8.12 ns
     - slow, cmp to dac5 (9.07 ns at fast)
   * - ``sar_flow.hold_slack_ns``
     - 0.206 ns
     - fast, cycle[2] to en0 (0.82 ns at slow)
   * - ``sar_flow.violations``
     - 0
     - router 0, antenna 0, KLayout 0

The bench took 21 CPU seconds, most of it Verilator's build, and the flow 179 CPU seconds on two cores. The
planted fault ``fault_sar_counter`` loads the first trial bit one cycle late, so the LSB is never decided. In a
clone of the same commit with its patch applied, ``signoff sim`` of ``sar_logic`` gave 3430 failures (1715 in
each simulator) in 22 CPU seconds. The fault has not been run through ``signoff run``, whose faults check runs
every fault of the configuration.
