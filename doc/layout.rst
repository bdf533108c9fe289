POR layout
==========

The ``por`` cell is drawn whole by ``PorLayout`` in
``aberset/por/layout.py``. It places the detector's primitives (the PNP
array, the resistor array, the diode pair, the copy pair and the NMOS
mirror), the four MIM capacitor cells and eight rows of single kit
transistors, draws a p-tap ring around them and a vdd rail along the top,
and routes every net on a lattice of metal3 and metal4. ``make build`` writes
the block with its subcells to ``build/gds/por.gds``, where the top cell
``por`` holds one instance of each placed cell under the instance names
below.

.. figure:: figures/por_floorplan.png
   :width: 100%

   Floorplan of ``build/gds/por.gds``: the bounding box of each instance,
   coloured by kind, with the block's metal3 and metal4 drawn faintly over
   them. The long bar at the top is the vdd rail.

Floorplan
---------

The cells are placed in five horizontal slots, from the bottom up, and each
slot is filled from left to right. A slot is as tall as its tallest cell.
Every cell keeps 2.4 um from its neighbours and from the block's ring.

.. list-table:: Slots from the bottom up
   :header-rows: 1

   * - Slot
     - Instances, left to right
   * - 1
     - xmirror (Mn1 to Mn3)
   * - 2
     - xcopies (Mc, Md), xsense_low
   * - 3
     - xres (R1, R2), xpnp (Q0 and the eight Q1 units), xct (the timer
       capacitor), xlogic_n, xlogic_p, xbrownout_p, xc1 under xc2, xchold (C2)
   * - 4
     - xdiodes (Ma, Mb), xsense_high
   * - 5
     - xtimer, xdetector_n, xbrownout_n

The PNP array sits in the middle of the detector's matched parts: the diode
pair lies above it, and the copy pair and the NMOS mirror below. Its e0
(net a) leaves at the top of the array on metal2, toward Ma and the gate of
Mc, and its e1 (net q1) leaves at the bottom on metal3, toward R1 in the
resistor array at its left. The pairs and the mirror are single long rows of
fingers with their dummies, so each takes most of the block's width. They
stand one above the other, so the detector's nodes a, b, s, y and det run
up and down on metal4 between them, with almost no metal3.

The timer capacitor, the logic rows, the brown-out PMOS row and the latch
and hold capacitors take the rest of the middle slot, to the right of the
PNP array. The two latch capacitors are stacked in one column, and xchold
ends the slot. The rows of the detector's start-up timer, comparator
inverter and NOR and the brown-out NMOS take the top slot, and the two
halves of the sense PMOS fill the space to the right of the two pairs.

The single transistors are grouped into rows by their kind and their bulk
net, because one row has one well or one substrate tap ring on one net.

.. list-table:: Rows of single transistors
   :header-rows: 1

   * - Row
     - Well or tap on
     - Devices
   * - por_sense_high, por_sense_low
     - ve
     - xpu, the bias sense PMOS of eight 0.42/20 gates in series, cut into
       two rows of four (drain side in por_sense_high)
   * - por_timer
     - ve
     - xmt, xtp, xip, xnp2, xnp1
   * - por_detector_n
     - vss
     - xmr, xtn, xin, xnn1, xnn2
   * - por_logic_p
     - vdd
     - M0, M13, the latch, buffer, brown-out buffer and output PMOS
   * - por_logic_n
     - vss
     - the clamp, the set node's pull-downs, the latch, buffer, brown-out
       reset and output NMOS
   * - por_brownout_p
     - n4
     - xch, xm9
   * - por_brownout_n
     - vss
     - xm10, four 0.42/20 gates in series

The block's ring is a thick-oxide p-tap ring on vss, 1.2 um wide, with the
centre lines of its sides on the routing lattice. Every lattice node along
those centre lines is a vss pin, so vss can land on the ring anywhere. The
vdd rail is three lattice rows of metal3 (2.0 um) along the top, inside the
ring, and every node of it is a vdd pin. The outputs por and por_n are pins
on metal3 at the right end of the block, two lattice rows under the rail.
The ports vdd, vss, por_n and por are labelled in the top cell (vdd on the
rail, vss on metal1 of the ring's bottom side).

Routing
-------

``aberset/route.py`` routes on one lattice of 0.8 um for both layers, from
the block's origin. A wire is 0.4 um wide, so neighbouring wires keep
0.4 um, over the 0.3 um that metal3 and metal4 need. Metal3 runs across and
metal4 up. A step the other way costs four times as much, a via3 costs as
much as 2.5 steps, and a step over a free pin place of another net costs
more again, so that the place stays open for its own net. The lattice lies
over the cells, because the rows, the pairs, the mirror and the resistor
array are wired below metal3.

Each net is routed as a tree, by a shortest-path search from the pins
already joined to the nearest pin not yet joined. Nets with the smallest
span go first, so that short local nets take the direct way. A pin is a set
of lattice places where the net may land, with the vias that join the place
to the pin's own metal:

* a metal2 track of a row lands through via2 at any lattice column along
  the track, and the rows are placed so that their tracks lie on lattice
  rows;
* the tap ring of a row and the p-tap ring of the PNP or resistor array
  land through via1 and via2 on their bottom side;
* the port stubs of the PNP and resistor arrays are carried past the cell's
  outline to the nearest lattice node;
* a capacitor's bottom plate lands in the metal3 stub under the plate, and
  its top plate through a metal5 bus and a via4 on a metal4 landing above
  the plate.

Metal3 and metal4 over a capacitor's plates, and the PNP array's own metal3
bus of e1, are kept from other nets. A net that finds no way stops the build
with the names of the pins it could not reach.

Area
----

The area of a part is the bounding box of its instance in the GDS. In this
build the parts' boxes do not overlap, so their sum is the area that the
cells take, and the rest of the block's bounding box is left to routing, to
the 2.4 um spacing, to the ring and to the rail. The tables below are from
``python -m aberset.por.floorplan`` on ``build/gds/por.gds`` as ``make
build`` wrote it at commit 50a02f9. The script's last line was::

    floorplan: block 311.170 x 104.770 um, 32601.28 um2, parts 18507.67 um2

.. list-table:: Instances, by kind and from the bottom left
   :header-rows: 1

   * - Instance
     - Cell
     - Kind
     - W (um)
     - H (um)
     - Area (um2)
   * - xmirror
     - ``mirror_n_w2_l20_i2_o2_2_s2``
     - detector matched parts
     - 297.805
     - 8.370
     - 2492.63
   * - xcopies
     - ``matched_pair_p_w4_l20_f2_s2``
     - detector matched parts
     - 213.630
     - 11.860
     - 2533.65
   * - xdiodes
     - ``matched_pair_p_w4_l20_f2_s2``
     - detector matched parts
     - 213.630
     - 11.860
     - 2533.65
   * - xres
     - ``resistor_array_w1p41_l10_r8_r19``
     - resistors and PNP
     - 77.860
     - 20.360
     - 1585.23
   * - xpnp
     - ``pnp_array_r8_dummy``
     - resistors and PNP
     - 35.550
     - 37.300
     - 1326.02
   * - xct
     - ``capacitor_array_w24_l24_c1_r1``
     - capacitors
     - 25.860
     - 26.400
     - 682.70
   * - xc1
     - ``capacitor_array_w10_l10_c2_r1``
     - capacitors
     - 23.705
     - 12.400
     - 293.94
   * - xchold
     - ``capacitor_array_w10_l10_c2_r2``
     - capacitors
     - 23.705
     - 23.240
     - 550.90
   * - xc2
     - ``capacitor_array_w10_l10_c2_r1``
     - capacitors
     - 23.705
     - 12.400
     - 293.94
   * - xsense_low
     - ``por_sense_low``
     - transistor rows
     - 87.150
     - 6.260
     - 545.56
   * - xlogic_p
     - ``por_logic_p``
     - transistor rows
     - 29.530
     - 28.660
     - 846.33
   * - xbrownout_p
     - ``por_brownout_p``
     - transistor rows
     - 6.490
     - 9.460
     - 61.40
   * - xlogic_n
     - ``por_logic_n``
     - transistor rows
     - 45.625
     - 25.170
     - 1148.38
   * - xsense_high
     - ``por_sense_high``
     - transistor rows
     - 87.150
     - 6.260
     - 545.56
   * - xtimer
     - ``por_timer``
     - transistor rows
     - 189.790
     - 11.860
     - 2250.91
   * - xdetector_n
     - ``por_detector_n``
     - transistor rows
     - 22.585
     - 13.170
     - 297.44
   * - xbrownout_n
     - ``por_brownout_n``
     - transistor rows
     - 87.005
     - 5.970
     - 519.42

.. list-table:: Area by kind
   :header-rows: 1

   * - Kind
     - Instances
     - Area (um2)
     - Share of the block
   * - detector matched parts
     - 3
     - 7559.93
     - 23.2 %
   * - resistors and PNP
     - 2
     - 2911.24
     - 8.9 %
   * - capacitors
     - 4
     - 1821.49
     - 5.6 %
   * - transistor rows
     - 8
     - 6215.00
     - 19.1 %
   * - all parts
     - 17
     - 18507.67
     - 56.8 %
   * - routing and spacing
     -
     - 14093.61
     - 43.2 %
   * - block
     -
     - 32601.28
     - 100.0 %


The block's bounding box is 0.185 um larger on every side than the ring's
outer edge, which ``PorLayout`` takes as the block's outline, because the
ring's thick-oxide marker (hvi) is drawn past the tap.

Boxes and outlines
------------------

``PorLayout`` places each cell by its outline, and the outline covers the
cell's diffusion, poly, metal and port stubs, not its wells and implants. In
``build/gds/por.gds`` the bounding box of every instance without nwell, hvi,
nsdm and psdm equals the outline of the same instance in ``PorLayout``
within 0.01 um. With them, every box except the capacitors' sticks out.

.. list-table:: Bounding box past the outline (um)
   :header-rows: 1

   * - Cells
     - Left
     - Bottom
     - Right
     - Top
     - Layers
   * - PMOS rows and pairs (por_sense_low, por_sense_high, por_timer,
       por_logic_p, por_brownout_p, xdiodes, xcopies)
     - 0
     - 0.33
     - 0.33
     - 0.33
     - nwell, hvi
   * - NMOS rows and mirror (por_detector_n, por_brownout_n, por_logic_n,
       xmirror)
     - 0
     - 0.185
     - 0.185
     - 0.185
     - hvi
   * - PNP and resistor arrays (xpnp, xres)
     - 0.125
     - 0
     - 0.125
     - 0
     - psdm
   * - Capacitors (xct, xc1, xc2, xchold)
     - 0
     - 0
     - 0
     - 0
     -
   * - The block (por)
     - 0.185
     - 0.185
     - 0.185
     - 0.185
     - hvi of the ring

The left side of a row or pair does not stick out, because its outline
already reaches 1 um to the left of its ring for the metal2 track stubs. The
areas above are taken from the GDS boxes, so they include these margins.
``tests/test_floorplan.py`` holds the block to these facts, and keeps the
test that every box equals its outline as an expected failure.

Rebuilding the picture
----------------------

You rebuild the picture and the table after ``make build`` with::

    .venv/bin/python -m aberset.por.floorplan

which reads ``build/gds/por.gds`` and writes
``doc/figures/por_floorplan.png``. ``--gds`` and ``--png`` choose other
files. The script needs matplotlib, which ``make test`` installs with the
test extra (or ``.venv/bin/pip install -e '.[plot]'``). It takes every child
instance of the top cell ``por`` with its name from the GDS, and decides its
kind from the cell name.

.. list-table:: Kinds of part
   :header-rows: 1

   * - Kind
     - Cell names
   * - detector matched parts
     - ``matched_pair_*``, ``mirror_*``
   * - resistors and PNP
     - ``resistor_array_*``, ``pnp_array_*``
   * - capacitors
     - ``capacitor_array_*``
   * - transistor rows
     - ``por_*``

A cell name outside this table, a missing or unreadable GDS, a GDS without
the cell ``por``, a ``por`` without child instances and a picture over
100 kB each stop the script with an error and a non-zero exit. It prints
the table as it goes, and its last line gives the block's size and area and
the parts' area.

Extracted figures
-----------------

These figures are taken from ``signoff run signoff/por.toml`` on the drawn
block, with the commit of that run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Check or row
     - Value
   * - DRC errors in ``por``
     - drc
     - to be filled from the signoff run
   * - LVS of ``por`` against ``netlist/por.spice``
     - lvs
     - to be filled from the signoff run
   * - Block area (por.area_um2)
     - area
     - to be filled from the signoff run
   * - Wiring capacitance (por.wiring_fF)
     - pex
     - to be filled from the signoff run
   * - Rising trip on the extracted block
     - trip_rise
     - to be filled from the signoff run
   * - Trip sigma on the extracted block
     - trip_sigma
     - to be filled from the signoff run
   * - Steady current on the extracted block
     - i_steady_typ, i_steady_max
     - to be filled from the signoff run
