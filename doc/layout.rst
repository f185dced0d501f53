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
buses above them, all in Metal2. Every finger's Metal1 strip rises to its own net's bus, and the supply bus lies
on a tap strip at the top of the row, so no N+ or P+ active is more than 20 um from a tap. PMOS rows have their own
NWell, and the input pair has a well of its own tied to tail.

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
   * - cascodes and zero resistors
     - XM3C, XM4C, XMNB, XMNP2, XMNP2C, XRZP, XRZN
   * - PMOS loads, output drivers and bias
     - XMT, XM5, XM6, XMTP, XMTN, XMPB2, XMPB, XMPP2
   * - CMFB, PMOS and NMOS
     - XMSP, XMSN, XMPD, XMPR, XMNC, XMNCC, XMNR, XML, XS1 to XS8, XDC
   * - capacitors
     - XCCP, XCCN, XCSP, XCSN, XCRP, XCRN

``ravix_sc1`` holds the unit capacitor array at the bottom, its ten switches in one row above it and the two
``sg13g2_and2_2`` gates at the top. The switches are drawn in fingers of 4 um, where the schematic gives one.

Matching
~~~~~~~~

- The input pair is interdigitated as ABBAABBA in units of 4 fingers of 10 um.
- The fold sinks (XM3, XM4) and output sinks (XM7, XM8) are cross-coupled over two rows (AB above BA), in units of
  7 fingers of 9.7 um and 10 fingers of 10 um. XM5 and XM6 are ABBA in units of 8 fingers of 7.5 um, and the CMFB
  pair XMSP and XMSN ABBA in units of 2 fingers of 3 um.
- A mirror's fingers are as wide as its reference's: the vn2 sinks (XM3, XM4, XM7, XM8) about 10 um like XMNB2,
  the tail XMT 6 um like XMPP2, the CMFB pair 3 um like XMPD, and XMNC like its replica XMNR (5 um). In the kit's
  model the threshold depends on finger width, so a mirror drawn in wider fingers than its reference carries a
  different ratio (doc/design_failures.rst, Finger width and mirror ratio).
- Fingers are at most 10 um wide where a row carries few nets and 5 to 6 um where it carries many, so that every
  part of the active area lies within 20 um of its row's tap (LU.a, LU.b).
- The 28 unit capacitors (18.2 um squares) form a 4 by 7 common-centroid array. Its last two rows are the first two
  turned by 180 degrees, so every group has its centroid at the centre of the array. A ring of 26 dummies with both
  plates on vss surrounds it. LVS drops the dummies as shorted devices, and they stay in the extracted netlist as
  capacitors from vss to vss.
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
``signoff run signoff/int1.toml -j 1`` with the first OTA's reworked common-mode loop (``build/run-n4-int1``):

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC (kit's KLayout deck, density and antenna rules not run)
     - 0 errors
   * - LVS
     - 96 devices and 18 ports match
   * - Area
     - 276 um x 548 um (1.52e5 um2)
   * - Settling error 20 ns into p2, extracted, tt / ss_1p08v_m40c / ff_1p32v_125c
     - 0.0030 / 0.015 / 0.0049 %
   * - Planted fault ``cap_wrong_plate`` (one Ci1 unit with its plates exchanged)
     - caught by LVS
   * - Time of the whole run (``-j 1``)
     - 425 s

Wiring capacitance
~~~~~~~~~~~~~~~~~~

The extraction of ``ravix_int1`` (``signoff extract``, capacitance only) gives these totals, coupling to every
other net included. The last column is what the assembly adds to the extractions of the two leaves, which is what a
bench that places the leaves apart must add.

.. list-table::
   :header-rows: 1

   * - Net
     - ravix_int1 (fF)
     - of which to vss (fF)
     - added by the assembly (fF)
   * - gp
     - 208
     - 99
     - 5
   * - gn
     - 233
     - 121
     - 7
   * - outp
     - 306
     - 166
     - 4
   * - outn
     - 332
     - 190
     - 9

The estimates in the level netlist were 30 fF on each summing node and 40 fF on each output. Most of the summing
nodes' capacitance lies in the leaf ``ravix_sc1``, in the Metal2 buses between the rows of capacitors and in their
trunks. The trunks of gp and gn stand side by side with vss between them, so that their buses are equally long.
Note that gn still carries 25 fF more than gp, and the cause has not been traced.

Loop figures on the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``ota1_ac`` was run once at each corner with ``signoff sim`` on a trial configuration that gives ``ravix_int1``,
``ravix_ota1`` and ``ravix_sc1`` their layout keys, so that the deck's two leaves are their own extractions. Its
device headroom lines were left out, since extraction renumbers the devices, and the wiring that the assembly adds
(last column above) stood in for the estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Corner
     - DC gain (dB)
     - Loop phase margin (deg)
     - CM phase margin, p2 / p1 (deg)
   * - tt
     - 71.6
     - 70.1
     - 49.5 / 47.5
   * - ss_1p08v_m40c
     - 72.9
     - 73.2
     - 50.4 / 47.4
   * - ff_1p32v_125c
     - 66.3
     - 68.6
     - 48.2 / 46.6

The same deck on the schematics (``--schematic``) gives 74.7 degrees of loop margin and 52.5 / 51.2 degrees of
common-mode margin at tt, so the layout costs about 5 degrees of loop margin and 3 to 4 degrees of common-mode
margin. With the extracted wiring capacitance of both leaves removed by hand, the extraction gives 78.2 and
52.6 / 52.2 degrees, so the loss is in the wiring.

The loop phase margins here, as every int1_pm figure, are read by voltage injection at the input pair's gates
alone, which overstates them (design note, First OTA's common-mode loop). The table is from the drawn core's
first landing, with a 50 fF refresh stand-in. The reworked common-mode loop and its extracted figures are in the
design note (First OTA's common-mode loop).

Note that the p1 common-mode margin depends strongly on the loads at the leaves' boundary. With the estimated wire
loads of the schematic deck (30 fF on gp and gn, 40 fF on outp and outn) the schematic gives 71.4 degrees in p1,
with its crossover at 10.5 MHz, while with the 4 to 9 fF above it gives 51.2 degrees at 31 MHz.

With the Miller capacitors typed at a quarter of their value in the schematic and the layout script together
(planted fault ``miller_quarter``, run as a [[fault]] of the trial configuration), the redrawn extraction gives a
loop phase margin of 12.1, 17.1 and 9.9 degrees at tt, ss and ff. With the reworked common-mode loop the same
patch, applied to a copy and redrawn, gives 10.5, 14.3 and 8.5 degrees (``signoff sim signoff/ravix.toml ota1_ac``,
``build/run-n4-miller-ota1ac``).
