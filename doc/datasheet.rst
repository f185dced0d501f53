Ravix datasheet
===============

Ravix is a reduced-sample-rate cascaded sigma-delta ADC for IHP SG13G2. A second-order switched-capacitor loop
with a 1-bit StrongARM quantizer runs at fs = 20 MHz, and a 6-bit SAR digitizes the loop's residue
x2 - gamma*v1 once every eight cycles. The digital recombination of the quantizer bits (F1) and the SAR codes (F2)
gives one word every 400 ns (2.5 MS/s) for a 312.5 kHz band at OSR 32. The design targets 66 dB SNDR at a
-6 dBFS sine from 1.08 to 1.32 V and -40 to 125 C, at about 1.5 mW.

The first integrator (``ravix_int1``: OTA1 and its switched-capacitor network) is drawn and extracted. The other
blocks are schematics with estimated wire loads. Every figure below names its source: model, schematic or
extraction.

Pins and levels
---------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Notes
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - one analog supply for the modulator, clock generator and SAR logic
   * - vinp, vinn
     - input
     - 0.25 V common mode, +-0.15 V per side at full scale
     - full scale is VR = refp - refn = 0.30 V differential
   * - refp, refn
     - reference input
     - 0.40 V, 0.10 V
     - about 59 pF of on-chip decoupling on each, fed through 100 ohm in the benches
   * - refcm
     - reference input
     - 0.25 V
     - input and DAC common mode, top-plate reset
   * - vocm
     - reference input
     - 0.30 V
     - output common mode of both integrators
   * - clk
     - input
     - 20 MHz, 50 % duty
     - the clock generator makes p1, p2, their delayed copies and qclk
   * - rst_n
     - input
     - active low
     - asynchronous assertion, release synchronised to clk
   * - v1
     - output
     - CMOS
     - quantizer bit, one per cycle, for F1
   * - code[5:0]
     - output
     - CMOS
     - SAR code of the frame's residue, valid from the marker
   * - frame
     - output
     - CMOS
     - frame marker, one clock cycle high every eight cycles

Clocking and timing
-------------------

One modulator cycle is 50 ns. p1 (sample) and p2 (integrate) are each about 22 ns high with at least 1 ns
between them at every corner, and p1d and p2d fall about 1 ns after their phases for bottom-plate sampling. The
quantizer strobes on qclk, which rises with p1 and falls about 10 ns later. A frame is eight cycles. In cycle 0
the array samples x2 - gamma*v1, in cycles 1 to 6 the SAR decides one bit each, MSB first, and in cycle 7 the
code is held and the comparator is idle.

.. list-table::
   :header-rows: 1

   * - Timing
     - Value
     - Source
   * - Non-overlap of the phases (``clock_nonoverlap``)
     - 1.4 ns or more
     - schematic, ``clkgen`` at each corner
   * - Quantizer decision at 1 mV (``quantizer_decision``)
     - 5 ns or less
     - schematic, ``quantizer``
   * - SAR comparator decision at 1 mV (``sarcomp_decision``)
     - 10 ns or less
     - schematic, ``sarcomp``
   * - Array connection after qclk (``array_connect_delay``)
     - 5 ns or more
     - schematic, ``residue``
   * - SAR logic setup and hold slack at 20 MHz
     - see the results
     - routed netlist, ``sar_flow``

Results
-------

The table holds the worst figure of every row at each of the three corners of the specification (tt at 1.2 V
and 27 C, ss at 1.08 V and -40 C, ff at 1.32 V and 125 C). DC rows take the worst of -0.5, 0 and +0.5 FS, and
mismatch rows the worst of 20 seeds. The crossings of the ranges are in the design note on crossings.

.. BEGIN RESULTS

.. END RESULTS

Offsets
-------

Offsets are untrimmed, from 20 mismatch seeds at each corner.

.. BEGIN OFFSETS

.. END OFFSETS

Power
-----

The supply power during conversion is about 1.44 mW at tt (``total_power``, converter bench, CI run of ba4aa2a,
schematic with the first integrator extracted). The first OTA takes most of it. The references draw a few
microwatts through their 100 ohm sources.

SNDR against input level
------------------------

.. BEGIN MODEL

.. END MODEL

Layout
------

The first integrator is one cell, ``ravix_int1``, drawn by ``layout/ravix_int1.py`` with the kit's PCells. The
layout note gives its floorplan, matching and checks.

.. image:: img/ravix_int1.png
   :width: 480
