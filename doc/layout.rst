POR layout
==========

The ``por`` cell is laid out whole by ``PorLayout`` in
``aberset/por/layout.py``. It places the detector's primitives (the PNP
array, the resistor array, the diode pair, the copy pair and the NMOS
mirror), three MIM capacitor cells and eight rows of single kit transistors,
draws a thick-oxide p-tap ring around them and a vdd rail along the top, and
routes every net on a lattice of metal3 and metal4 over the cells. ``make
build`` draws the subcells and the block in one Magic session and writes
``build/gds/por.gds``, so the layout is rebuilt from source on every run.

.. figure:: figures/por_floorplan.png
   :width: 100%

   Floorplan of ``build/gds/por.gds``, drawn by ``python -m
   aberset.por.floorplan``: the bounding box of each instance, coloured by
   kind, with the block's metal3 and metal4 drawn faintly over them. The bar
   along the top is the vdd rail. The picture was last committed with
   commit 7bc45b3 and shows the block before commit 1e8b5f2, with the timer
   chain of eight gates and R2 of 24 units. It has not been redrawn.

Floorplan
---------

The cells are placed in five slots from the bottom up, each filled from left
to right, and every cell keeps 2.8 um from its neighbours and from the ring.
That spacing keeps two thick-oxide n-wells on different nets 2.0 um apart
(nwell.8), since each well reaches 0.33 um past its ring.

.. list-table:: Slots from the bottom up
   :header-rows: 1

   * - Slot
     - Instances, left to right
   * - 1
     - xmirror (Mn1 to Mn3)
   * - 2
     - xcopies (Mc, Md), xsense_low
   * - 3
     - xres (``resistor_array_w1p41_l10_r10_r20``, R1 of 10 and R2 of 20
       units), xpnp (Q0 and the eight Q1 units), xct (timer capacitor, two
       units), xlogic_n, xlogic_p, xbrownout_p, xc1, xchold (C2)
   * - 4
     - xdiodes (Ma, Mb), xsense_high
   * - 5
     - xtimer, xdetector_n, xbrownout_n

The PNP array sits in the middle of the detector's matched parts, with the
diode pair above it, the copy pair and the mirror below it and the resistor
array at its left, so that a, b, q1, s, y and det run short and straight up
and down between them. The timer capacitor separates the detector from the
latch, buffer and output rows, the brown-out PMOS and the three latch and
hold capacitors, which end the middle slot. The long rows of the start-up
timer, the bias sense and M10 fill the top slot and the space beside the two
pairs.

Single transistors are grouped into rows by kind and bulk net, because a row
has one well or one tap ring. A source that is also the next device's drain
is joined inside the row, so the NOR gates' inner nodes and the 0.42/20
stacks need no route. The long stacks of the bias sense pull-up (xpu) and of
the reset pull-down on gset (xmpd) are split between two rows each.

.. list-table:: Rows of single transistors, measured on the GDS of the design of commit 1e8b5f2
   :header-rows: 1

   * - Row
     - Kind, bulk
     - Devices
     - W x H (um)
   * - xsense_low, xsense_high
     - PMOS, ve
     - four of xpu's eight 0.42/20 gates each
     - 86.5 x 6.3 each
   * - xtimer
     - PMOS, ve
     - xmt (six 0.42/20 gates in series), xtp, xip, xnp2, xnp1
     - 177.0 x 11.9
   * - xdetector_n
     - NMOS, vss
     - xmr, xmc, xmb, xtn, xin, xnn1, xnn2
     - 42.9 x 14.0
   * - xbrownout_n
     - NMOS, vss
     - M10 (xm10) and two of xmpd's four gates
     - 108.4 x 7.6
   * - xlogic_p
     - PMOS, vdd
     - M0, M13, the latch's pull-ups, the buffer, the brown-out copy and the
       outputs
     - 28.9 x 28.7
   * - xlogic_n
     - NMOS, vss
     - the clamp, two of xmpd's gates, xmpb, Mset, the latch's pull-downs,
       the buffer, the brown-out reset and its buffer, and the outputs
     - 55.9 x 26.0
   * - xbrownout_p
     - PMOS, n4
     - the charge diode and M9
     - 5.8 x 9.5

Since commit 1e8b5f2 the timer row holds a chain of six gates instead of
eight, the timer inverter's PMOS (xtp) of 0.42/16 and the comparator
inverter's PMOS (xip) of 0.42/20. detector_n holds the timer inverter's NMOS
(xtn) of 0.42/16 and the two NMOS that empty the timer (xmc and xmb). The
detector's port clear is the block's net bo, so xmb is routed to bo.

A row's metal2 tracks reach only just past the
terminals of their own net. Tracks that ran the whole row first coupled the
comparator node det to the comparator's output cinv by 16 fF, which slowed
the decision by Miller feedback and moved the trip by 53 mV at tt and 27 C
(``signoff sim signoff/por.toml ramp --corner tt`` on the extraction of a
working tree between commits 10cd746 and fd3edf0, with the full tracks).

The ports are labelled in the top cell: vdd on the rail (metal3), vss on the
ring's bottom side (metal1), por_n and por on their metal3 landings under the
right end of the rail.

Routing
-------

``aberset/route.py`` routes on one lattice of 0.8 um for both layers. A wire
is 0.4 um wide, so neighbouring wires keep 0.4 um, over the 0.3 um that
metal3 and metal4 need. Metal3 runs across and metal4 up. A wire the other
way costs four times as much, and a step over a free landing of another net
costs more again, so that the landing stays open. Each net is a tree, grown
by a shortest-path search from the pins already joined to the nearest one not
yet joined, and nets with the smallest span go first. The rows, the pairs,
the mirror and the resistor array are wired below metal3, so the lattice lies
over them.

A pin is a set of lattice places with the vias that join a place to the
pin's own metal:

* a row's metal2 track lands through via2 anywhere along it, and the rows are
  placed so that their tracks lie on lattice rows;
* the tap ring of a row or array lands through via1 and via2 on its bottom
  side;
* a port stub of the PNP or resistor array is carried past the cell to the
  nearest lattice node;
* a capacitor's bottom plate lands at the end of a metal3 tail carried down
  from its stub, and its top plate through a metal5 bus, via4 and a metal4
  landing above the plate.

Metal3 keeps 1.25 um from a MIM bottom plate (capm.2b_a, capm.11) and stays
off the capacitors' metal4 and the PNP array's own metal3 bus. No via3 is
placed on a via2 landing, which would leave less than 0.24 um2 of metal3.

Area
----

The block's ring measures 342.0 um x 110.8 um, 37894 um2, at the sizes of
commit 1e8b5f2. The wells and implants that reach past the ring make its
bounding box 342.37 um x 111.17 um, 38061 um2. That is the area that signoff
reports (por.area_um2, 38061 um2 in the first CI run of commit 81cabd5)
against the specification's 40000 um2 and the plan's estimate of about
20000 um2. On the build of commit d9b9d2b the bounding box was 38670 um2.
The shorter timer chain and the resistor array of 10 and 20 units make the
block smaller, although detector_n gained two devices. The parts take 52 %
of it. The L = 20 um gates set the width: the mirror is 298 um long, the
pairs 214 um, and the top slot, with the timer row of 177 um, detector_n and
brownout_n, reaches 338 um. The short rows and the capacitors share the
middle slot, and the reset pull-down on gset, four 0.42/10 gates in series,
is split between the logic row there and the brown-out row in the top slot,
so that neither slot sets a wider block. The table takes each part's
bounding box in the GDS, wells and implants included. Its figures are from
the area table of ``aberset.por.floorplan``, read on ``build/gds/por.gds`` of
the design of commit 1e8b5f2 without redrawing the picture.

.. list-table:: Area by part
   :header-rows: 1

   * - Part
     - Instances
     - Area (um2)
     - Share of the block
   * - matched pairs and mirror
     - xdiodes, xcopies, xmirror
     - 7559.9
     - 19.9 %
   * - resistor array and PNP array
     - xres, xpnp
     - 2998.0
     - 7.9 %
   * - MIM capacitors
     - xct, xc1, xchold
     - 2209.9
     - 5.8 %
   * - rows of single transistors
     - xtimer, xsense_low, xsense_high, xbrownout_n, xlogic_n, xlogic_p,
       xdetector_n, xbrownout_p
     - 6935.1
     - 18.2 %
   * - all parts
     -
     - 19702.9
     - 51.8 %
   * - routing, spacing, ring and rail
     -
     - 18358.4
     - 48.2 %

You rebuild the picture and the table after ``make build`` with ``python -m
aberset.por.floorplan``, which needs matplotlib (installed with the test
extra).

LEF abstract
------------

``make build`` writes the block's abstract to ``build/lef/por.lef`` in a
second, short Magic run that reads ``build/gds/por.gds`` and runs ``lef
write -pinonly``. Each pin is the labelled shape of its port, and the rest
of the block's metal, from li1 to metal5, is written as obstructions, along
with the wells. The size is the bounding box of the GDS given under Area.
It is set on the cell before the LEF is written, because Magic reads back no
implant or well margin and its own box would be 0.055 um short on each side.

.. list-table:: Pins of ``por``
   :header-rows: 1

   * - Pin
     - Direction
     - Use
     - Shape
   * - vdd
     - INOUT
     - POWER
     - metal3, 2 um at the left end of the rail
   * - vss
     - INOUT
     - GROUND
     - metal1, 2 um of the ring's bottom side
   * - por_n, por
     - OUTPUT
     - SIGNAL
     - metal3 landings under the right end of the rail

The committed copy is ``lef/por.lef``. ``signoff run`` compares it with the
built one (rebuilt) and with the layout (lef: the size, each pin on its own
net's metal, and every piece of metal under a PIN or OBS), and
``tests/test_lef.py`` checks its pins against the schematic's ports. After
you change the layout, you copy ``build/lef/por.lef`` to ``lef/``. The
bandgap's abstract is written in the same way to ``build/lef/bandgap.lef``.

Extracted figures
-----------------

Every binding row is met on the extracted block at every corner and
temperature that it names. This section compares the schematic with the
extraction on the design of commit f1a1293, before the trip was centred and
before M13's gate moved to nd. The figures of the present design are in POR
block, Benches and figures, and in the POR datasheet. The extracted figures below are from ``signoff run
signoff/por.toml`` at commit f1a1293 (SIGNOFF PASS, with lock, rebuilt, drc,
lvs, pex, spec and faults passing). The schematic figures are from
``signoff sim signoff/por.toml BENCH --schematic`` for each of the four
benches on the same design and decks. Both hold 40 mismatch samples at tt, ss
and ff.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Extracted
     - Worst extracted at
   * - trip_rise
     - 2.3 V to 2.8 V
     - 2.457 V to 2.671 V
     - 2.489 V to 2.703 V
     - fs, 85 C and sf, 0 C
   * - trip_sigma
     - at most 50 mV
     - 29.4 mV to 30.0 mV
     - 24.9 mV to 25.8 mV
     - ff
   * - i_steady_typ
     - at most 150 nA
     - 0.130 nA
     - 0.131 nA
     - tt, 27 C
   * - i_steady_max
     - at most 1 uA
     - 4.23 nA
     - 4.24 nA
     - sf, 85 C
   * - dip_reassert, dip_release
     - 1
     - 1 everywhere
     - 1 everywhere
     -
   * - ripple_immunity
     - 0
     - 0 everywhere
     - 0 everywhere
     -
   * - partial_recovery
     - 1
     - 1 everywhere
     - 1 everywhere
     -
   * - area
     - at most 40000 um2
     -
     - 34120 um2
     -
   * - reset_width (stretch, and the project row reset_width_held)
     - at least 10 us
     - 11.48 us
     - 12.63 us
     - ff, 0 C
   * - i_peak (stretch)
     - at most 5 uA
     - 7.47 uA at sf, 0 C, 3 of 15 over
     - 5.95 uA, 3 of 15 over
     - sf, 85 C

The primitives' rows (pnp_ratio, res_ratio, mirror_ratio, pair_dvsg and the
capacitors' cap_value and cap_units) are met in the same run. The three
circuit faults are caught on the extracted block: pnp_ratio_1_4 trips at
2.187 V at fs and 85 C and under 2.3 V at 5 of 15 points, latch_feedback_typ
draws 4.0 uA at tt and 27 C, and latch_feedback_max 2.5 uA to 6.6 uA. The
extraction adds 2479 fF of wiring capacitance (``por.wiring_fF``).

The start-up timer's capacitor is two 24 um MIM units. With one unit the
reset after the dip lasted only 6.2 us on the schematic (``signoff sim``
at commit 429d59e) and 7.0 us after extraction (``.ci/run`` at commit
cc20181) at ff and 0 C, because the timer's PMOS charges faster at the
higher supply. Once the stretch row was met, the project row
reset_width_held was added so that it stays met. Since commit 1e8b5f2 the
timer's chain has six gates instead of eight, and the reset after the dip
lasts 10.38 us at ff and 0 C (the first CI run of commit 81cabd5).

Four rows moved by more than 20 mV or 10 %:

* trip_rise rose by 27 mV (ff, 85 C) to 36 mV (fs, 0 C) at every point. The
  comparator node det carries about 80 fF of wiring in the extraction of
  commit cc20181, most of it along the
  full-length metal2 tracks of the copy pair and the mirror, where det runs
  beside y and nb. Near the crossover the difference of the two copies'
  currents grows slowly with the ramp, so it needs longer to move that node,
  and the latch sets later. Without the wiring capacitance on det, that
  extracted ramp trips within 2 mV of the schematic at tt and 27 C (2.5755 V
  against 2.5735 V, one ngspice run of the signoff deck outside CI). The extracted range stays 97 mV inside the limits.
* trip_sigma fell by 14 %. The two netlists list their devices in a
  different order, so the same seeds draw different samples, and a sigma
  from 40 samples carries about 11 % of statistical spread. The layout was
  not searched for another cause.
* reset_width grew by 10 % at ff and 0 C. The wiring adds capacitance on the
  timer node t and on det, which both lengthen the delay after the recovery.
  The extracted runs were not taken apart further.
* i_peak moved by more than 10 % at most points, in both directions, because
  its 1 us window ends on the set edge, whose timing extraction moves. At sf
  and 85 C the detector draws 2.5 uA to 2.7 uA, and the window's last 0.4 us
  holds the rise of det_out and the start of the latch's set (3.7 uA 0.39 us
  and 5.8 uA 0.24 us before por_n passes 0.1 vdd), which lifts the mean to
  5.95 uA. It stays a missed stretch row.

Corner crossings
----------------

``python -m aberset.por.crossings`` runs the ramp and the dip once, outside
CI, on the extracted netlist at the crossings that the specification's
corners leave out: ss, ff, sf and fs, at 0 C and 85 C, with the resistors and
capacitors both high and both low, at vdd = 3.0 V and 3.6 V (32 points, 64
runs). The figures below are from its run on the extracted block of commit
1e8b5f2. No binding figure was missed, and every dip asserted and released
reset.

.. list-table:: Corner crossings on the extracted block of commit 1e8b5f2
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
   * - trip_rise
     - 2.411 V (fs, 85 C, passives high, 3.0 V)
     - 2.683 V (sf, 0 C, passives low, 3.6 V)
   * - i_steady
     - 0.087 nA (fs, 0 C, low, 3.0 V)
     - 4.62 nA (sf, 85 C, high, 3.6 V)
   * - reset_width
     - 10.4 us (ff, 0 C, low, 3.6 V)
     - 26.6 us (ss, 85 C, high, 3.0 V)
   * - i_peak (stretch)
     - 3.85 uA (fs, 0 C, high, 3.0 V)
     - 5.16 uA (sf, 85 C, low, 3.6 V)
   * - dip reasserted, released
     - 1 at all 32 points
     -

The stretch figure i_peak passes its 5 uA at two points, both at sf and 85 C
with the passives low: 5.04 uA at 3.0 V and 5.16 uA at 3.6 V. The
specification's own corners stay under it (4.96 uA at sf and 85 C in the
first CI run of commit 81cabd5), and the miss stands on ``signoff/pending``
as ``aberset:crossings:i_peak``. These runs use the project's own ngspice
set-up. The crossings that are also the specification's corners (ss with the
passives high at 3.0 V, ff with the passives low at 3.6 V) match the CI run,
with a trip at 0 C of 2.6187 V at ss and 2.5544 V at ff in both.

Run time
--------

A ramp run on the extracted netlist of commit f1a1293 took 5.7 s (ss, 85 C)
to 8.5 s (tt, 27 C) on one thread, against the budget of 20 s, timed one
after another on this 8-core machine. ``.ci/run`` on a clean clone of commit
cc20181 took 652 s on eight cores (signoff run 446 s), and on a clean clone
of commit 01aa5f6, pinned to two cores with ``taskset -c 0,1``, 1808 s
(signoff run 1460 s, unit tests 310 s). Since then the 10 ms ramp rows
slow_ramp_trip, slow_ramp_released and slow_ramp_tt add 16 extracted runs of
10 ms and the fault latch_rests_half_set one more. The runs of this session
shared the machine with the characterisation study, so their times are no
measure of CI: ``signoff run`` took 2781 s at commit 017bfc9 on four cores
shared with the study, and 4069 s at commit 5254b25 under a load of about
27. On a clean clone of commit 7378fed with the whole machine, ``.ci/run``
took 1778 s (signoff run 1358 s). The two-core time was not measured again.
The rows added with commit 81cabd5 add 60 extracted runs of repower and
rising_dip, two of the study's 1 ms dip and the two hold faults. The dip
during power-up now reaches its level in 0.1 ms, and partial_recovery, ripple
and rising_dip take steps of up to 0.5 us and keep only the vectors that they
read, which cut those benches to about a quarter, a half and a sixth of their
time with the same figures. On a clean clone of commit 69784f2 with an empty
HOME, pinned to two cores with ``taskset -c 0,1`` while the study ran on
other cores, ``.ci/run`` took 1904 s: ``signoff run`` 1427 s (spec 1228 s,
faults 198 s) and ``make test`` 441 s. Of the spec check's two-core time,
the ramp with its 120 mismatch samples takes 35 %, the 10 ms ramp 18 %,
the dip 17 % and the ripple 12 % (run folders of that run).
