Layout
======

Layout of the first integrator
------------------------------

The first integrator is drawn by one klayout.db script, ``layout/ravix_int1.py``, from the kit's PCells (SG13_dev)
and the kit's ``sg13g2_and2_2``. It writes three cells to ``build/layout/ravix_int1.gds``: the leaves
``ravix_ota1`` and ``ravix_sc1``, and ``ravix_int1``, which places the OTA above the switched-capacitor cell and
draws the eight nets that they share (gp, gn, outp, outn, p1, p2, vdd, vss) as Metal2 wires in the channel between
them. Every device size is in one table at the top of the script, under the schematic's instance names.

``make layout`` draws the GDS and writes the netlist that LVS compares it with, ``build/layout/ravix_int1.spice``:
both leaves and the level netlist of ``ravix_int1`` without its estimated wire loads. ``make build`` includes it.
``make layout-png`` renders ``doc/img/ravix_int1.png``.

.. image:: img/ravix_int1.png
   :width: 60%

Floorplan
~~~~~~~~~

Each leaf is a stack of rows. A transistor row has its gate buses below the devices and its source and drain
buses above them, all in Metal2. Every finger's Metal1 strip rises to its own net's bus. A row has two tap strips
with a supply bus on each, one at the top and one below the gate buses, so fingers of up to about 25 um keep every
part of their active area within 20 um of a tap (LU.a, LU.b). PMOS rows have their own NWell, and the input pair
has a well of its own tied to tail.

Ports leave each cell on Metal3 trunks right of the rows, which end at the cell's edge where they are labelled. In
the OTA an inner net's trunk stands over the rows, between its own connections. A first cut that took every net to
the right edge gave 150 to 180 fF on xp, xn, fp and fn and 66 degrees of loop phase margin at tt, against 75 on
the schematic deck of the time. With the inner trunks these nets carry 55 to 75 fF. Nothing is routed over the
unit capacitors.

The OTA rows, from the pins up:

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
   * - input pair (well on tail)
     - XM1, XM2
   * - fold sinks, two rows
     - XM3, XM4, XMNB2, XMNBS
   * - output sinks, two rows
     - XM7, XM8
   * - cascodes
     - XM3C, XM4C, XMNCC
   * - zero resistors and bias
     - XMNB, XMNP2, XRZP, XRZN
   * - PMOS loads and bias
     - XMT, XMPP2, XMTP, XMTN, XMPB2, XMPB
   * - output drivers
     - XM5, XM6
   * - CMFB, PMOS
     - XMSP, XMSN, XMPD, XMPR
   * - CMFB control and its replica
     - XMNC, XMNR
   * - CMFB switches
     - XML, XS1 to XS8, XDC
   * - capacitors
     - XCCP, XCCN, XCSP, XCSN, XCRP, XCRN, XCBP, XCBN

``ravix_sc1`` holds the unit capacitor array at the bottom, its ten switches in one row above it and the two
``sg13g2_and2_2`` gates at the top. The switches are drawn in fingers of 10 um, where the schematic gives one.

Matching
~~~~~~~~

- The input pair is interdigitated as ABBAABBA in units of 4 fingers of 25 um.
- The fold sinks (XM3, XM4) and output sinks (XM7, XM8) are cross-coupled over two rows (AB above BA), in units of
  7 fingers of 24.3 um and 10 fingers of 25 um, with one finger of their reference XMNB2 in each fold row. XM5 and
  XM6 are ABBA in units of 6 fingers of 25 um, the CMFB pair XMSP and XMSN ABBA in units of 2 fingers of 10 um, and
  MNC and its replica MNR ABBA in units of 2 fingers of 25 um.
- A mirror's fingers are as wide as its reference's: the vn2 sinks (XM3, XM4, XM7, XM8) about 25 um like XMNB2,
  the tail XMT 15 um like XMPP2, the CMFB pair 10 um like XMPD, and XMNC 25 um like its replica XMNR. In the kit's
  model the threshold depends on finger width, so a mirror drawn in wider fingers than its reference carries a
  different ratio (design failures, Finger width and mirror ratio). The devices that mirror the bias cell (XMPB2,
  XMPR, XMTP, XMTN, XMNP2) keep its 4 um and 2 um fingers.
- The two taps of every row allow fingers of 25 um. Only the row of CMFB switches, which carries the most nets,
  would not hold them, and it holds none.
- The 56 unit capacitors (20.41 um squares, 0.625 pF) form an 8 by 7 common-centroid array. Its last four rows are
  the first four turned by 180 degrees, so every group has its centroid at the centre of the array. A ring of 34
  dummies with both plates on vss surrounds it. LVS drops the dummies as shorted devices, and they stay in the
  extracted netlist as capacitors from vss to vss.
- Under each row of capacitors the buses are ordered so that each summing node lies beside its own side's nets,
  where coupling only adds to its own capacitors.

.. list-table:: Inner array, bottom row first (I+ = Ci1 on gn/outp, I- = Ci1 on gp/outn, S+ and S- = Cs1)
   :header-rows: 0

   * - I+
     - I-
     - S+
     - I+
     - S-
     - I-
     - I+
   * - I-
     - I+
     - S-
     - I-
     - S+
     - I+
     - I-
   * - I+
     - I-
     - S+
     - I+
     - S-
     - I-
     - I+
   * - I-
     - I+
     - S-
     - I-
     - S+
     - I+
     - I-
   * - I-
     - I+
     - S+
     - I-
     - S-
     - I+
     - I-
   * - I+
     - I-
     - S-
     - I+
     - S+
     - I-
     - I+
   * - I-
     - I+
     - S+
     - I-
     - S-
     - I+
     - I-
   * - I+
     - I-
     - S-
     - I+
     - S+
     - I-
     - I+

Results
~~~~~~~

``signoff/int1.toml`` (kind analog, its own three corners) holds ``ravix_int1`` to the kit's DRC deck, LVS and one
row on the extracted integrator alone, the settling step of ``benches/int1_drawn_step.sp``. Its figures, from
``signoff run signoff/int1.toml`` on the resized integrator:

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC (kit's KLayout deck, density and antenna rules not run)
     - 0 errors
   * - LVS
     - 125 devices and 18 ports match
   * - Area
     - 294 um x 978 um (2.87e5 um2), the OTA 270 um x 489 um and the switched-capacitor cell 264 um x 470 um
   * - Extracted transistors of ``ravix_ota1``
     - 201 (208 before the resize)
   * - Settling error 20 ns into p2, extracted, tt / ss_1p08v_m40c / ff_1p32v_125c
     - 0.0019 / 0.0056 / 0.0089 %
   * - Planted fault ``cap_wrong_plate`` (one Ci1 unit with its plates exchanged)
     - caught by LVS
   * - Time of the whole run
     - 332 s, 524 s of CPU (``-j 2``, with other runs sharing the machine)

Wiring capacitance
~~~~~~~~~~~~~~~~~~

The extraction of ``ravix_int1`` (capacitance only) gives these totals, coupling to every other net included, from
the extraction that ``signoff run signoff/int1.toml`` writes. The last column is what the assembly adds to the extractions of the two
leaves, which is what a bench that places the leaves apart must add.

.. list-table::
   :header-rows: 1

   * - Net
     - ravix_int1 (fF)
     - of which to vss (fF)
     - added by the assembly (fF)
   * - gp
     - 403
     - 190
     - 5
   * - gn
     - 438
     - 225
     - 7
   * - outp
     - 646
     - 355
     - 4
   * - outn
     - 655
     - 381
     - 9

The assembly adds what it added before the resize, so the wiring loads of ``ota1_ac`` (5, 7, 4.4 and 9.4 fF) stay.
Most of the summing nodes' capacitance lies in the leaf ``ravix_sc1``, in the Metal2 buses between the rows of
capacitors and in their trunks. The trunks of gp and gn stand side by side with vss between them, so that their
buses are equally long. Note that gn still carries 35 fF more than gp, and the cause has not been traced.

Loop figures on the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``ota1_ac`` places the extractions of the two leaves with its loop break between them and adds the wiring of the
assembly above (``signoff sim signoff/ravix.toml ota1_ac --corner C``):

.. list-table::
   :header-rows: 1

   * - Corner
     - DC gain (dB)
     - Loop phase margin (deg)
     - CM phase margin, p2 / p1 (deg)
   * - tt
     - 71.8
     - 74.1
     - 51.5 / 51.0
   * - ss_1p08v_m40c
     - 65.2
     - 75.6
     - 51.5 / 50.8
   * - ff_1p32v_125c
     - 68.3
     - 73.0
     - 51.2 / 50.4

With the Miller capacitors typed at a quarter of their value in the schematic and the layout script together
(planted fault ``miller_quarter``), the redrawn extraction gives a loop phase margin of 12.7 degrees
at ff, 1.32 V, 125 C (``ota1_ac`` by hand on a patched copy, one corner; the common-mode margin falls to 3.0 degrees).
