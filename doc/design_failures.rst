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
