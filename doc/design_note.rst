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
- The array has a qclk input. Its bottom plates meet x2 from qclk fall to p1d fall of cycle 0, so the quantizer has
  decided (1.65 ns at ss, -40 C) long before the array loads the second integrator. qclk is 9.9, 13.0 and 8.1 ns
  wide at tt, ss and ff, set by an RC in the clock generator.
- The clock generator is open loop (each phase rises an RC delay after its clock edge). The first cut, with
  cross-coupled gates, had no operating point at ss and -40 C.
- The SAR logic's frame marker is high in cycle 7, when the code of the residue sampled in that frame's cycle 0 is
  valid. The logic's first cycle 0 starts at the third clock rise after reset is released.

Bias current over corners
-------------------------

The constant-gm bias gives the reference devices 10.1 uA at tt, 6.1 uA at ss, 1.08 V, -40 C and 17.5 uA at ff,
1.32 V, 125 C (``bias_startup`` at the rows' points and hand runs of the same bench).
