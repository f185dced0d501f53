Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that went in.

First OTA loses its gain at ff
------------------------------

The first cut of ``ravix_ota1`` was a two-stage Miller amplifier with a PMOS pair into cascoded NMOS loads and an
NMOS common-source output. It gave 62.6 dB at tt and 48.7 dB at ff, 1.32 V, 125 C (``ota1_ac``).

- Cause: the first-stage output is the gate of the NMOS output device, only 0.28 V above ground at ff, so the NMOS
  cascodes under it fell into triode (Vds - Vdsat of -0.16 V). The lv NMOS gives gds/Id of 0.34 to 0.6 per volt at
  any length, so an uncascoded stage cannot make up the loss.
- Fix: a folded-cascode first stage into a PMOS-driver output stage over a long NMOS sink. It gives 71.1, 72.5 and
  65.7 dB at tt, ss and ff with 105 MHz GBW at ss.

Output-stage saturation voltage
-------------------------------

The plan asked for an output NMOS Vdsat of at most 0.12 V at both extremes. The kit's model gives a saturation
voltage floor of about 0.11 V at 27 C and 0.14 V at 125 C, even in weak inversion, so the figure cannot be met as
written at ff.

- Fix: the swing is judged by the gain at the swing ends (``gain_low_db``, ``gain_high_db`` in ``ota1_ac``) instead
  of by Vdsat. Note that the bench prints the same figure at both ends, so that measurement is not yet working.

Comparator hysteresis
---------------------

The first StrongARM comparators drove the SR latch gates directly and showed about 1.3 mV of hysteresis that
depended on the previous decision.

- Cause: the latch's input capacitance and feedback loaded the StrongARM outputs unequally.
- Fix: kit inverters buffer both outputs into the latch, which leaves 0.15 mV.

CMFB loop probe
---------------

The first common-mode loop probe gave about 350 degrees or failed.

- Cause: the weak start path from ctrl to vcmr made ctrl resistive at low frequency, and the summing nodes' common
  mode follows the outputs through Ci into the tail, a positive loop that the probe did not break.
- Fix: a Blackman probe at ctrl with two common-mode-only current sources standing for the switched-capacitor refresh
  and the Cs1 charge sharing.

CMFB start path
---------------

The weak NMOS that gives the CMFB capacitors a defined charge at power-up had its gate on vdd. At about 550 kohm it
was as strong as the refresh network (about 500 kohm) and doubled the output common-mode error.

- Fix: its gate moved to the local bias node vnc, which is lower and follows the bias current.

Reference sag in the settling bench
-----------------------------------

Behind 100 ohm and 59 pF, the DAC kick sags refp and refn by about 9 mV, recovering with a 5.9 ns time constant.
In the first-integrator step bench that left about 0.2% error at 20 ns at ss, most of the measured settling error.

- Fix: the step bench feeds its references through 10 ohm, so ``int1_settling`` judges the integrator. The sag is a
  property of the bench-fed references and belongs to the model's reference error (DR-12).

First integrator latched at 1.08 V and 125 C
--------------------------------------------

At 1.08 V and 125 C, at every process corner, ``int1_step`` began with x1 at ground (settling error 38 to 350%).
At ff the outputs ran from their .ic at 0.30 V to 1.03 V within 3 ns, stayed there, then fell to ground. The AC
probe reported 64 dB and 55 to 76 degrees there, because its averaged refresh hides the large-signal case.

- Cause: a latch of the common mode. The outputs rose, the summing nodes followed through Ci to 0.76 to 0.95 V,
  the PMOS input pair was cut off, and the p2 switches (NMOS) stopped conducting above about 0.6 V, so nothing
  could bring the summing nodes back. With the pair off the fold sinks drew their whole 230 uA through the
  cascodes, while the CMFB share device could add at most about 150 uA to the 56 uA fixed share at 1.08 V: the
  CMFB had no authority left to pull xp up and turn the output stage off.
- Fix: the CMFB share devices are twice as wide as their mirror (k = 2), the fixed share fell from 32 to 10 uA,
  and the tail is 1.5 times wider at the same current, so it stays saturated at 1.08 V. The CMFB now carries
  40 uA of the fold current at tt and can carry several times that. ``cm_recovery`` kicks both integrators'
  outputs to either rail for 40 ns with kit transistors, and their common modes come back within 20 mV in 100 to
  350 ns at every corner and crossing that was run. ``int1_step`` at 1.08 V and 125 C settles to 0.001 to 0.03%
  at ff, tt and ss.

Output common-mode offset
-------------------------

``powerup_cm`` read 27 mV on x1 at ss, 1.08 V, -40 C, and a switching run of both integrators showed the first
OTA's output common mode 12 to 14 mV off at the end of p1 and 20 to 42 mV off at the end of p2.

- Cause, static part: the control device MNC ran at the drain voltage of the PMOS diode (0.45 to 0.70 V over the
  corners) while its replica MNR ran at vcmr (0.27 to 0.36 V). The kit's NMOS has a gds/Id of 0.3 to 0.6 per volt
  at any length, so the two carried 13 to 20% apart at equal gate voltage, and ctrl, which the refresh ties to
  the output common mode, moved by that much current over gm.
- Cause, switched part: when the ctrl-side refresh switches opened, their channel charge (about 2 to 6 fC) landed
  on ctrl and moved the output common mode by q/2Cs for the rest of the cycle. Swapping the phases of the refresh
  moved the 28 mV step to the other phase, which showed it was the refresh and not the signal path.
- Fix: a cascode (MNCC, gate on vnc) holds MNC's drain near vcmr, MNC and its replica are twice as wide so MNC
  runs near weak inversion, the ctrl-side switches are 0.4 um wide and a dummy as wide as both (XDC) takes their
  charge back in the other phase, and the refresh caps are as large as the sense caps, so the refresh converges in
  half the cycles. Both OTAs now hold their output common mode within 7.4 mV of vocm at both phase ends at tt, ss,
  ff and ff at 1.08 V, 125 C (``cm_recovery``).

Second OTA's common-mode margin
-------------------------------

The second OTA's CMFB margin was 38 degrees at ff, 1.08 V, 125 C. Giving it the first OTA's CMFB authority (k = 2)
took it to 16 to 22 degrees.

- Cause: two things set the phase at the CM crossover (about 30 MHz). The cmp node of the 1 um long mirror sat at
  about 120 MHz with the wider share devices, and the averaged refresh is a lag network whose zero,
  2 fs Cr / (2 pi 2 Cs), lies at a few MHz. A capacitor on ctrl lowered the crossover but moved the lag pole down
  with it and gained nothing. A smaller sense capacitor moved the lag zero up and lost more.
- Fix: a 1:1 mirror of 0.5 um devices (4 um wide), which puts the cmp pole far above the crossover. The margin is
  50 to 58.5 degrees over tt, ss, ff and ff at 1.08 V, 125 C in the three probed states, against the 55 degrees we
  aimed at: the worst is 50.0 degrees in the refresh phase at ss, 1.08 V, -40 C. With the refresh caps at 50 fF it
  was 52.7 degrees at worst, but the common mode then took 11 cycles to come back from a rail. The second OTA's
  gain fell from 64 to 61 dB at ff, 1.08 V, 125 C with the shorter mirror, which the shaped second integrator
  tolerates.

Refresh onto x2 during the quantizer strobe
-------------------------------------------

``quantizer_kick`` read 13.3 mV against its 1 mV row.

- Cause: the second OTA's refresh caps met x2 at p1 rise, while the quantizer decided, and pulled x2 about 10%
  toward zero.
- Fix: the second OTA refreshes in p2 and charges its refresh caps in p1, so nothing of the CMFB connects to x2
  during the strobe. The ctrl dummy switches at p1 rise but moves only the common mode.

Quantizer kickback and comparator offsets
-----------------------------------------

With the refresh moved off the strobe, ``quantizer_kick`` still read 5.6 mV at ss, 1.08 V, -40 C (5.1 mV at tt,
4.1 mV at ff), 3 to 8 mV of it in idle cycles. ``quantizer_offset`` and ``sarcomp_offset`` failed at ff, 1.32 V,
125 C, with -25.2 mV against 18 mV (sigma 12.6 mV) and 13.3 mV against 9 mV (sigma 4.65 mV) over twenty samples
(``offsets`` bench, schematics of commit 531f0ca).

- Cause, kick: the quantizer's StrongARM pair sat on x2. Its gates took the channel charge of the pair turning
  on at the strobe, and dp and dn, which swing by the supply as the latch regenerates, coupled back through
  Cgd. A half-width pair gave 2.3 mV at tt but raised the offset, and cross-coupled 2 fF neutralising
  capacitors gave 3.2 mV at tt and moved x2's common mode by 10 mV, so neither was kept.
- Cause, offsets: the latch's own mismatch, divided by the gain that the input pair builds on dp and dn before
  the latch devices turn on. That gain is about gm/I times a threshold, and both fall when hot. In the SAR
  comparator, latch devices of 8/1 um in place of 4/0.5 um made it worse (sigma 12 mV against 6.3 mV at ff on
  six samples).
- Fix, quantizer: a static PMOS preamplifier (8/0.5 um pair, 20 kohm tail, 40 kohm loads, gain 4.3 to 4.7)
  ahead of a StrongARM with a 2/0.2 um pair. It adds two transistors and three resistors and draws 18 uA at
  tt.
- Fix, SAR comparator: the StrongARM's tail went from 4/0.3 um to 2/1 um, which keeps the pair in weak
  inversion through the integration. A static preamplifier like the quantizer's gave a similar offset, but
  its gate capacitance followed the top plates' differential voltage: the array's gain to the comparator
  fell from 0.689 to 0.576 to 0.603 with the residue, and ``residue_error`` rose to 0.50 LSB at ss.
- Result: over twenty samples at tt, ss and ff every sample is within its row, the worst being 7.3 mV for the
  quantizer (sigma 2.70 mV) and 3.6 mV for the SAR comparator (sigma 2.09 mV), both at ff (``offsets`` bench on
  the cells of commit 4eb8c10). ``quantizer_kick`` reads 1.54 mV at tt, 1.24 mV at ss and 2.76 mV at ff
  (``signoff sim signoff/ravix.toml residue --schematic --corner C``), so that row still misses.
- Open: with the quantizer's inputs taken from x2 through ideal unity-gain buffers, hand runs of the residue
  deck still read 1.42 mV at ss and 3.62 mV at ff (0.61 and 2.83 mV in the idle cycle). What is left is
  therefore not the quantizer's own kick, and its source has not been found.

DC error at ff
--------------

The first landing gave 0.88 %FS at ff, 1.32 V, 125 C and -0.5 FS against 0.08 %FS at tt, more than the
first integrator's leak (about 0.08 %FS from 65.7 dB) and the reference drop explain. The present schematic gives
the same figure: 0.879 %FS (hand run of the converter deck at ff, -0.5 FS, xtrtol = 35, twelve frames, with the
references, the input and both integrators' nodes recorded). What the run shows:

- The SAR is not the cause. Recombined with the residue x2 - gamma*v1 read from x2 at each p1 fall in place of
  the SAR codes, the words give 0.892 %FS. The codes differ from that residue by at most 0.54 LSB.
- The reference drop has the wrong sign. refp - refn averages 0.2989 V over words 3 to 12, 0.36% low, which
  would make the output 0.18 %FS more negative, while it reads 0.88 %FS less negative.
- The first integrator's summing nodes sit 0.23 mV apart on average, and x1 averages -0.123 V differential.
- At tt, 0 FS the loop settles into a period of three frames (codes 25, 30, 35) and the same recombination gives
  0.000 %FS. At ff the codes wander from 25 to 38, so the mean of ten words carries the states at the ends of the
  window, and those cancel only if the loop matches the coefficients that F1 and F2 assume.

The cause is open. The next step is the loop model (``ravix/loop.py``) with each integrator's gain curve at ff,
second integrator included (OTA2 is down to about 50 dB where x2 reaches 0.45 V), to see whether leak in the
second integrator breaks the cancellation by this much, and a converter run at ff and 0 FS to tell an offset
from a gain error. That run stopped with "timestep too small" at 2.477 us at xtrtol = 35 and has not been
repeated at the landed setting.

The CI run of the tree with the repaired CMFBs gives 0.29 %FS at ff, 1.32 V, 125 C and -0.5 FS, and 0.04 %FS at
0 FS, inside the 0.4 %FS we aimed at. Between the two runs both OTAs' CMFBs changed (control stage, refresh
switches, the second OTA's refresh phase and mirror), the first integrator became its extraction, and the
deck's tolerances changed, so the earlier error followed one of those, but no run has isolated which.

Finger width and mirror ratio
-----------------------------

The extracted first OTA had 401 transistors, one a finger, which made it half of every converter step's device
evaluations. Drawing the large devices in fewer, wider fingers (up to 12.5 um where the references stay at 3.5 to
6 um) took the device count to 190, DRC and LVS clean, but ota1_ac at ff, 1.32 V, 125 C on the schematic gave
60.7 dB of gain against 66.3 dB, 1633 uA against 1322 uA and an output common mode 77 mV higher
(``signoff sim signoff/ravix.toml ota1_ac --corner ff_1p32v_125c --schematic``, both trees).

- Cause: in the kit's model the threshold depends on finger width, so a mirror whose fingers differ from its
  reference's does not copy the current in the ratio of the total widths. The vn2 sinks had 11 to 12.5 um fingers
  against XMNB2's 3.5 um.
- Fix: every mirror's fingers are as wide as its reference's: XMNB2 became one 10.4 um finger and the vn2 sinks
  9.7 to 10 um fingers, XMT took XMPP2's 6 um, and the CMFB pair kept XMPD's 4 um. The same run then gave 66.5 dB,
  1295 uA and 0.286 V. The OTA has 208 transistors extracted.
- A first try at wider fingers also failed DRC on LU.a and LU.b, where rows with many buses put the far end of a
  10 um finger more than 20 um from the tap; those rows keep 5 to 6 um fingers.

Trapezoidal rule in the converter
---------------------------------

To cut the converter's run time we ran it with the trapezoidal rule at xtrtol = 35 and a 0.5 ns bound, which
took half the Newton iterations of Gear at xtrtol = 7. At tt and at ss, 0 FS it gave the same codes as Gear.
At ff, 1.32 V, 125 C and -0.5 FS (``signoff sim signoff/ravix.toml converter --corner ff_1p32v_125c --at
vin_fs=-0.5``) the residue left the SAR's range in two of the twelve frames, the codes fell to 0 and
sar_code_error was 4.52 LSB. The same deck with Gear at xtrtol = 7 gave codes 22 to 37 and 0.65 LSB.

- Cause: the integration rule, not the circuit, since Gear on the same deck converts correctly. The
  trapezoidal rule does not damp stiff modes, and the deck has them (the kit's MIM model puts 55 mOhm in series
  with every capacitor; the comparators regenerate); a wrong quantizer decision would move x2 by a full
  reference step. Which node went wrong was not found.
- Fix: the converter, the SAR ramp, power-up and recovery benches stay with Gear.

MIM capacitors in the clock generator's delays
----------------------------------------------

The converter run stopped now and then with "timestep too small", and every stop that we opened fell where an
inverter behind one of the clock generator's RC delays switched. On the first 1.235 us of the tt, 0 FS deck
(ngspice by hand on the deck that ``signoff sim`` wrote, xtrtol 35, 0.25 ns bound) the run stopped at 0.988 us.
The same deck with the series resistor left out of the five delay capacitors' model got through, and so did a
deck without it in every MIM capacitor, and a second deck that had stopped at 0.528 us.

- Cause: the kit's MIM model puts 55 mOhm in series with the plate, a pole near 1e15 rad/s on a node that the
  RC ramps slowly through the inverter's threshold. We did not find which step of the truncation control
  collapses there.
- Fix: the delay capacitors are MOS gates, NMOS where the timed edge falls from vdd and PMOS where it rises
  from vss, so each stays in inversion through its edge. ``clkgen`` at tt gives a 1.61 ns gap (1.64 ns with
  the MIMs), 1.07 ns p1d lag and 9.6 ns qclk, and at ss, 1.08 V, -40 C and ff, 1.32 V, 125 C gaps of 1.85 and
  1.57 ns. The tt, 0 FS deck then got through 1.235 us at xtrtol 35 and at xtrtol 140.
- Stops remain: the same deck at xtrtol 70 with a 0.5 ns bound stopped at 0.179 us, on the p1 delay, and at
  xtrtol 140 with a 1 ns bound at 0.887 us, on the qclk delay. A whole run at tt, +0.5 FS on the first cut's
  integrator stopped at xtrtol 140 (3.438 us), at xtrtol 140 with a 0.2 ns bound (0.888 us) and at xtrtol 35
  (4.688 us), each 12.6 to 12.8 ns after a clock rise, where qclk falls and the quantizer resets. The MOS
  capacitors therefore did not remove the stops, and the bench keeps its fallback settings.

Extracted settling of the resized first integrator
--------------------------------------------------

With Cs1, Ci1, Cc1 and OTA1 scaled by 2.5 for the noise budget (Cc1 = 3.25 pF), ``int1_step`` at ss, 1.08 V,
-40 C gave 0.055% on the schematic, as the first cut did (0.058%), but 0.095% on the extraction, against the
first cut's 0.038% there (``int1_drawn_step`` 0.094%).

- Cause: the large step rings, and the figure at 20 ns depends on where the ringing crosses. On the extraction x1
  overshoots by 14% at 10 ns and is still 0.86% high at 15 ns, where the schematic is at 12.7% and 0.04%. The
  extracted deck by hand with every capacitor of the OTA's own nets removed still gave 0.9% at 15 ns, and with
  every extracted capacitor of ``ravix_int1`` removed 0.4%, so the wiring of the larger array adds to the ringing
  and the extracted devices (the switches in 10 um fingers among them) account for the rest. It was not traced
  further.
- Tried, on the same deck: the zero resistors 25% higher (rppd 2 um wide) left a slow tail, 0.21% at 20 ns, and
  22% lower (3.2 um) rang more, 0.92%. Cc1 at 3.5 pF with the higher resistor gave 0.20%.
- Fix, in the resize that was not kept (see Converter DC error of the resized first integrator): Cc1 = 3.5 pF (48.3 um squares) with the zero resistors as scaled (2.5 um by 5 um). The extraction gives
  0.029% at ss, 1.08 V, -40 C (``int1_step``), and 0.005% once the bias decoupling of the next entry was in. The
  larger Cc1 lowers OTA1's noise a little more (73.9 against 73.8 dB at ff).

Second OTA's common mode after the resize
-----------------------------------------

With the first integrator resized, ``cm_recovery`` on its extraction gave cm_error of 15.2 mV at tt, 11.8 mV at
ss, 1.08 V, -40 C and 10.7 mV at ff, 1.32 V, 125 C, all of it on x2 at the end of p1, where the first cut had
9.2 mV at worst. The first integrator's own common mode stayed within 9 mV.

- Cause: the shared bias lines. The resized OTA1 taps vbp with 15 fingers and vbn with 5 (6 and 1 before), and
  its switching kicks them through those gates. The tt deck by hand with a second bias cell for the second
  integrator gave 5.0 mV on x2, and with separate references and levels for it 15.3 mV, so the coupling is in
  vbn and vbp and not in the references.
- Tried: a 50 kohm and 2 pF low-pass between each line and OTA1's taps gave 9.0 mV on x2.
- Fix, in the resize that was not kept (see Converter DC error of the resized first integrator): 2 pF of MIM from vbp to vdd and from vbn to vss at OTA1's taps (XCBP, XCBN). The same hand run gave
  4.9 mV on x2 and 3.6 mV on x1, and ``cm_recovery`` on the extraction gives 4.9, 3.7 and 4.2 mV at tt, ss and
  ff. The bias start-up bench carries the two capacitors as loads, and the start-up at ss, 1.08 V, -40 C takes
  1.44 us, against 0.67 us without them and the 2 us row.

Cascode headroom at ss after the resize
---------------------------------------

The resized OTA draws its fold cascodes and MNCC in 25 um fingers (5 um before). At ss, 1.08 V, -40 C the fold
cascodes sit 40 mV and MNCC 61 mV into triode (``ota1_headroom`` on the schematic), where the first cut had 83 mV
and -19 mV, and ``ota1_ac`` gives 65.2 dB there against 72.5 dB before.

- Tried: the cascode gate diode XMNB at 14 um in place of 4 um, which lowers vnc. Every device was then saturated
  at ss (16 mV least) and the gain was 73.4 dB, with the fold sinks at 18 mV at ff, 1.32 V, 125 C. But
  ``cm_recovery`` put the first OTA's steady common mode 12.0 mV off at ff, against 2.5 mV with XMNB at 4 um.
  The likely cause is MNC's drain, which MNCC then holds lower than the replica's, but no run checked it.
- Open: XMNB stays at 4 um, and the ss gain keeps 5 dB over the 60 dB row. Narrower cascode fingers (four of
  12.5 um) left the cascodes 23 mV into triode at ss. A cascode bias that tracks the 25 um fingers without moving
  MNC's drain, for example a separate gate for MNCC, was not tried.

Converter DC error of the resized first integrator
--------------------------------------------------

The first integrator scaled by 2.5 for its noise budget met every block row on its extraction, but the whole
converter on it gave 0.98 %FS at tt, +0.5 FS and 0.47 %FS at ff, 1.32 V, 125 C, -0.5 FS (``signoff sim
signoff/ravix.toml converter``), against 0.04 and 0.27 %FS with the first cut.

- Cause: not isolated. Both errors are positive, so the larger part acts as an offset rather than the
  references' drop (refp drew 13.9 uA at tt, 1.4 mV behind the bench's 100 ohm), and the model with the
  block-run offset and reference drop gave -0.02 %FS at the tt input.
- Fix: none kept. The cells and the drawn core stay at the first cut's sizes, and ``int1_noise_snr`` stays
  listed as missed. The next runs are the converter at 0 FS on the resized core and the same with ideal
  references, to split offset from gain.

Converter stops at reltol 1e-3
------------------------------

With the first integrator's fingers merged and reltol 1e-3 the converter run costs 9 to 11 CPU minutes at
xtrtol 35, a third of the run at 1e-4, but most runs stop with "timestep too small" at that setting. In
``signoff run signoff/ravix.toml --only spec`` on commit e796ff0, seven of the nine runs stopped at xtrtol 35,
between 0.33 and 4.58 us, and two of those seven stopped again at xtrtol 7. At reltol 1e-4 eight of nine had
got through at once (CI run of commit acab118).

- Cause: not found. The stops are repeatable for a given deck and setting, fall at the quantizer's decision or
  at the qclk fall (one at the SAR comparator's decision), and move when any element or tolerance there changes (design note, Merged fingers and
  reltol 1e-3). No single element carries them: with the quantizer's and the qclk delay's poly resistors made
  ideal, a run still stopped at a decision.
- Fix, partial: the bench starts at xtrtol 7, where two of the nine runs stopped, and repeats a stopped run at
  xtrtol 35, then at xtrtol 20 with a 0.2 ns bound, and last at reltol 1e-4. In the CI run of commit c9c4d42 a
  run cost 17 to 38 CPU minutes, so the converter stays above its 10 core-minute budget.

First OTA's common-mode margin with the cell's refresh capacitor
----------------------------------------------------------------

With the refresh stand-in of ``ota1_ac`` at the cell's 100 fF instead of 50 fF, the first OTA's common-mode
margin was 49.0 deg at tt on its extraction and 48.8 deg at ff, 1.32 V, 125 C on the schematic (46.1 deg
extracted), short of the 55 deg design target. Three changes were tried and not kept before the one that went in
(design note, Common-mode feedback of the OTAs). Every figure is ``ota1_ac`` on the schematic from hand runs of
the bench's deck, unless marked.

- A capacitor from ctrl to ground lowered the crossover but cost margin in the integration phase: 48.9 deg with
  200 fF and 45.4 deg with 500 fF at tt, against 49.7 deg without it. Cause: the refresh conductance and the sense
  caps put a lagging pole and zero near 0.6 and 3 MHz, and a lower crossover comes closer to them. Not kept.
- The CMFB mirror (MPD, MSP, MSN) at L = 0.5 um and ratio 2 gave 62.0 deg at tt and 60.3 deg at ff, 1.32 V,
  125 C, but the fold's load lost output resistance: 63.6 dB and a swing gain of 47.3 dB at ff, and with the
  tail cascode and the common mode centred, 60.8 dB and 43.0 dB, under the 45 dB of ``ota1_swing_gain``. Not kept.
- L = 0.75 um at ratio 2 with MNC at 20 um and 150 fF sense caps kept the gain (63.4 dB at ff) but gave 54.7 deg
  at ss, 1.08 V, -40 C with best-case passives. Not kept.
- Mirror ratio 1 at L = 0.75 um with 150 fF sense caps gave 56.3 to 58.2 deg at the crossings on the extraction
  (hand runs, ``build/exp/e4-*``), too close to 55 deg. The sense caps went to 200 fF.

First OTA's common mode against the supply
------------------------------------------

``ota1_ac`` put x1's common mode 13.5 mV above vocm at tt, 1.08 V, 125 C and 3.9 mV at 1.32 V (-40 mV/V, and
-34 mV/V at 27 C). ``cm_recovery`` gave 17.0 mV at ff, 1.08 V, 125 C (schematic,
``build/run-base-cmrec-ff108``).

- Tried first, not kept: wide-swing PMOS cascodes on XMPR and XMPB2 from a local diode. vcmr still moved by
  8.7 mV from 1.08 to 1.32 V at 125 C, as without them. Cause: the bias current itself rises about 11 % over that
  range, and XMPR, XMPB2 and the sinks follow it alike, while the tail rose 18 % because XMNP2's drain (vp2)
  follows the supply. The fold then needs the same CMFB current while the replica's grows, so ctrl moves
  against vcmr.
- Fix: a cascode on XMNP2 (gate vnc), which holds its drain near 0.25 V, with the replica resized to centre the
  common mode (design note, First OTA's common-mode loop). At 1.08 V and 125 C the cascode is out of saturation
  (Vds - Vdsat of -68 mV at ff and -112 mV at ss, hand runs of ``ota1_headroom``), so
  there the tail follows the supply again, within the 10 mV that the rows allow.

First-integrator noise after the CMFB change
--------------------------------------------

The first cut of the new loop (mirror ratio 1 at L = 0.75 um with a 40 uA share and a 20 uA fixed share) gave
``int1_noise_snr`` of 69.64 dB at ff, 1.32 V, 125 C and 71.18 dB at tt on the extraction
(``build/run-f2-int1noise-*``), against 69.87 and 71.40 dB for the design before it (``build/run-base-int1noise-*``).

- Cause: the per-device summary at 1 MHz put the share devices XMSP and XMSN first, with 45 % more thermal and
  87 % more flicker noise than at L = 1 um. The tail had also lost about 6 % to the cascode on XMNP2, which
  lowers the pair's gm and adds to the fold current.
- Tried, not kept: the fixed share back at 10 uA and a 17-finger tail gave 69.73 dB at ff
  (``build/run-n2-int1noise-ff``), 18 fingers 69.82 dB (``build/run-n3-int1noise-ff``).
- Fix: a 19-finger tail (190 uA at tt) and a share of 35 uA, with the replica MNR at 9 fingers. It gives 69.92,
  72.98 and 71.46 dB at ff, ss and tt (``build/run-n4-int1noise-*``), against 69.87, 72.88 and 71.40 dB.
Second integrator's kick at p2 fall
-----------------------------------

``quantizer_kick`` read 3.40 mV at ff, 1.32 V, 125 C with the quantizer's own kick already small. The plan's
cause was the channel charge of OTA2's refresh switches XS1 and XS3 as p2 falls.

- Check: with XS1 and XS3 at 0.15/0.13 um on a scratch copy the kick was 2.63 mV in cycle 0 and 3.46 mV in
  the idle cycle (2.39 mV before), so those switches were only part of it (``residue`` at ff, folders
  ``build/run-residue-base-ff`` and ``build/run-residue-tiny-ff``). The saved waveform showed x2 stepping at
  p2 fall by an amount that followed x2 (15 mV at -271 mV) and, in cycle 0 only, by a further 6 to 8 mV
  whatever x2 was, then coming back through the strobe.
- Cause, every cycle: the refresh switches' charge, which follows x2 and so is differential, and to a smaller
  part the summing-node switches of ``ravix_sc2`` (XS3P and XS3N at 1.5 um left 0.4 to 0.6 mV in most
  cycles).
- Cause, cycle 0: the array's conversion switches opened on en0, which rises with the clock edge that ends p2.
  The SAR comparator's reset at p2 fall kicks the floating top plates 0.3 to 0.5 V down, the floating bottom
  plates followed to -0.28 V, and the bottom-plate switches to x2 conducted with their gates low.
- Fix: the array holds its bottom plates on the references until p1d rises in cycle 0 (``make_cdac.py``), and
  OTA2 has output dummies on the complement of p2, 2.5 um against the 2 um switches. The kick is 0.58, 0.76 and
  0.98 mV at tt, ss and ff.

Early refresh phase
-------------------

We tried opening all four p2 switches of OTA2's refresh on a phase p2e from the clock generator, which fell
about 12 ns into p2 (an RC one-shot built as the qclk delay), so that the refresh charge decayed before the
strobe. It took the kick to 0.71 mV at tt and 0.93 mV at ff together with the array fix.

- Cause of failure: x2's common mode had not settled when p2e fell, and it drifted by a further 15 mV in the
  rest of p2. The refresh then held the wrong level, and x2's common mode averaged +22 mV at ff against +4.5 mV
  before. With XS1 and XS3 alone on p2e it was +64 mV, because their charge stayed on the refresh caps. A ctrl
  dummy on the complement of p2e gave +17 mV.
- Not kept. The RC delay spreads by 1.6 from ff to ss, so a later p2e leaves too little time at ss.

Output dummies at half width
----------------------------

Half-width output dummies (1 um against the 2 um switches) left 1.03 mV at ff, 1.32 V, 125 C, full-width ones
0.85 mV and 3 um ones 1.11 mV (with the larger zero resistor, against 0.98 mV at 2.5 um). Most of the switch
charge goes to the output, which has far more capacitance than the refresh cap's top plate at these edge rates.
Not kept.

Second OTA's common-mode margin, second round
---------------------------------------------

The common-mode loop had 51.0 to 53.7 degrees at the locked corners and 48.6 degrees at ss with bcs passives,
against the 55 degrees we aim at. The loop phase rises from about -210 degrees at 1 to 3 MHz to a peak near
-128 degrees at 20 MHz and falls again above, and the crossover sits at that peak (``ota2_ac`` at ss, 1.08 V,
-40 C, schematic).

- Tried, at ss, 1.08 V, -40 C in cycle 0: 100 fF more on ctrl, 50.7 degrees (51.6 before); sense caps of 150
  fF, 52.5; MNC degenerated to half its gm, 48.8; sense caps of 300 fF with a degenerated MNC, 53.3 to 55.7
  but with 4 to 7 mV of DC common-mode error; output sinks at 90 uA, 52.4; 100 to 200 fF from ctrl to each fold
  node, 35.4 to 42.5; 200 to 400 fF between the two zero nodes (differential only), unchanged.
- The zero resistor is what moves it: at 5, 7.5, 10, 15 and 20 um of rppd the margin is 51.0, 53.9, 57.0, 63.2
  and 69.5 degrees. The kick rises with it, to 0.85, 0.95, 0.98 (with 2.5 um dummies) and 2.32 mV at ff for
  the first four, likely because the fold node then follows the summing-node charge at p2 fall more freely.
- Fix, partial: 10 um (about 2.6 kohm). The margin is at least 55 degrees at the locked corners but not at every
  crossing (table in the design note), and the kick keeps 0.02 mV of margin at ff.

Second OTA's common mode against supply
---------------------------------------

The second OTA's output common mode moved by -34 mV/V at tt (``ota2_ac`` with the averaged refresh, 305.1 mV
at 1.08 V and 296.9 mV at 1.32 V, cycle-0 state, ``build/run-ota2ac-fing-ttvdd``).

- Cause: the tail took its current through a local re-mirror, XMNP2 from vbn into the diode XMPP2. XMNP2's drain
  follows vdd while its reference XMN1 sits at Vds = Vgs, so the tail current rose 6.5% from 1.08 to 1.32 V
  against 0.8% for the PMOS sources from vbp. The fold needed less CMFB current and ctrl fell.
- Fix: XMT is eight of the bias cell's 4/1 um PMOS reference, taken from vbp directly, and the re-mirror is
  gone (10 uA less). The tail, the sink replica's source XMPB2 and the ctrl replica's source XMPR now move
  together with supply, and their changes cancel in the fold balance: -0.3 mV/V at tt on the same bench. The
  sinks went from 26 to 25 fingers to centre the balance.

Second OTA's common mode at the end of p1
-----------------------------------------

With the tail from vbp, x2's common mode was within 4 mV of vocm at the end of p2 at every extreme, but 12 to 15
mV high at the end of p1 at ff, 1.08 V, 125 C and ff, 1.32 V, -40 C (``cm_recovery`` on the crossings, folder
``build/run-cmrec-final-x``). The first design had the same step between the phases, 11 mV at ff, 1.08 V,
125 C.

- Cause: the ctrl-side refresh switches release their channel charge at p2 fall and XDC takes back a fixed
  amount at p1 rise. The share that reaches ctrl changes with process and temperature, so the ctrl offset in p1
  does too (about +11 mV at ff and hot, +3 mV at ss, -2 mV at tt on x2).
- Fix: MNC at 11 fingers against MNR's 5 (2.2 in place of 2), which lowers both phase ends by 4 to 11 mV. x2 is
  then within 10 mV at both phase ends at every corner and extreme that was run (design note).
  run cost 17 to 38 CPU minutes, so the converter stays above its 10 core-minute budget. The ladder has since gone,
  after the comparators got their wire loads (next entry).

Converter stop in the non-overlap gap at ff
-------------------------------------------

With the comparators' wire loads in and the bench at its one setting (Gear, xtrtol 7, 0.25 ns bound, reltol
1e-3), the ff, 1.32 V, 125 C, 0 FS run with reset at 310 ns stopped with "timestep too small" at 2.80256 us
(step 3.1e-22 s, no node named) after about 7 CPU minutes (``build/run-conv-a-ff0``). The tt, +0.5 FS and ss,
-0.5 FS runs of the same deck, 16 frames each, got through.

- Cause: open. The stop falls 2.6 ns after a clock fall, with p1 and p2 both low. A hand run of the same deck
  stopped at the same time, and in its last eleven steps (1.1 ns) no node of either comparator, of qclk or of
  the array's top plates moved by more than 2 mV, so the comparators are not where it collapses.
  Which node of the clock generator's p2 rise delay collapses was not found.
- Fix: none in the circuit. The same point with reset released at 1.01 us got through at the one setting
  (``build/run-conv-b-ff0``), as did every other run since (design note, Comparator wire loads and one
  setting). Since the stop moves with the steps, a later change may meet it again.


Converter stop with one setting
-------------------------------

- Symptom: in the whole CI run of commit 685130a (clean clone, this machine) the converter at tt, 0 FS stopped with
  "timestep too small" at 0.229 us (step 3.1e-22 s) at its one setting (Gear, xtrtol 7, 0.25 ns bound, reltol
  1e-3), so dc_error_tt, dc_error, total_power, sar_code_error and model_agreement had no figure there and the run
  ended SIGNOFF FAIL. The other eight points got through. The same deck on the comparator branch, before the two
  OTAs' rework was merged, had got through.
- Cause: open. The stop falls during start-up, before reset is released, where the common modes swing to the
  rails.
- Fix: the bench again repeats a stopped run at the next of four settings, a bound count of runs; the comparators
  keep their wire loads. R4-5 stays open until every run gets through at the first setting.
- Run: ``build/signoff/ravix/spec/converter/tt_vin_fs_0.0/command.log`` of that CI run.
