PNP array and guard ring
========================

The PNP array holds the two bipolar branches of the POR detector. It is a
common-centroid array of sky130_fd_pr__pnp_05v5_W3p40L3p40 units, each placed
with the kit's Magic device generator. Q0 is the unit in the centre and Q1 is
made of the units around it. Every unit has its base and collector on vss,
because the collector of the vertical PNP is the substrate. A closed p-tap
guard ring surrounds the units and is tied to vss.

Layout
------

The units abut at a pitch of 6.7 um. Adjacent collector rings of the kit's
unit lie 0.26 um apart, which is under the 0.27 um tap spacing, so the array
fills those seams with p-tap and the collector rings merge into one mesh. Each
unit has a metal1 strap that ties its base ring to its collector ring, and
metal1 rails along the collector rings join every strap to the guard ring.

The Q1 emitters are joined by a metal3 loop around Q0, which leaves the array
at the bottom as port e1. The Q0 emitter leaves at the top on metal2 as port
e0. The places around Q0 that carry no active Q1 unit, and the optional outer
ring, hold dummies with emitter, base and collector on vss. Active Q1 units
are placed corners first, so every even ratio keeps the centroid of Q1 on Q0.

The bandgap needs a third emitter, Q2, of the same unit as Q0. Its units take
places of the dummy ring in the top row, the middle one first and then pairs
on either side, so the centroid of Q2 stays above Q0. Q0 and Q1 keep the
places and the neighbours that they have without Q2, because a Q2 unit
differs from a dummy only in its wiring. A second one-unit array would have
needed its own guard ring and would lie farther from Q0. Each Q2 unit has the
via stack of a Q1 unit, a metal3 bar joins them along the top row, and port e2
leaves the array at the top on metal3, beside e0.

The guard ring's inner edge lies 0.4 um outside the units. The bases sit
0.765 um inside each unit, so the ring is 1.165 um from the nearest base. The
kit's own collector ring lies only 0.635 um from its base and never counts as
the guard ring.

Parameters
----------

.. list-table:: ``PnpArray``
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - ``ratio``
     - 8
     - Active Q1 units, 1 to 8. The other places around Q0 are dummies.
   * - ``dummy_ring``
     - True
     - Adds an outer ring of 16 dummies, so the array is 5 x 5 units.
   * - ``ring_gap``
     - 0.4 um
     - Space from the units to the guard ring's inner edge. A gap that puts
       the ring under 1 um from a base is refused.
   * - ``ring_width``
     - 0.5 um
     - Width of the guard ring's tap.
   * - ``q2_units``
     - 0
     - Units of Q2, 0 to 5, in the top row of the dummy ring, which they
       need. With 0 the array has no Q2 and no port e2.

.. list-table:: ``GuardRing``
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - ``inner``
     -
     - Inner edge of the ring, as a ``Rect`` in um.
   * - ``width``
     - 0.5 um
     - Width of the tap, local interconnect and metal1. At least 0.41 um, so
       that the contacts fit.
   * - ``kind``
     - ``p``
     - ``p`` for a p-tap ring on vss, ``n`` for an n-tap ring on a well's
       supply. An n-tap ring draws its n-well, 0.18 um past the tap on both
       edges. No built cell uses an n-tap ring yet, so ``signoff`` checks
       none; a 10 x 8 um n-tap ring drawn once on 2026-12-24 gave no error in
       Magic's full DRC nor in the kit's KLayout DRC (front and back end).
   * - ``thick_oxide``
     - False
     - Draws the taps as 5 V taps (mvptap, mvntap). A ring around 5 V
       devices needs them, because an n-well that holds 5 V diffusion may
       hold no thin-oxide tap (diff/tap.21). The n-well of a 5 V n-tap ring
       reaches 0.33 um past the tap on both edges.
   * - ``net``
     - ``vss``
     - Net of the ring.

The cell name follows the parameters, for example ``pnp_array_r8_dummy`` for
ratio 8 with the dummy ring, or ``pnp_array_r8_q2_1_dummy`` with one Q2 unit.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - e0
     - metal2, top edge
     - Emitter of Q0
   * - e1
     - metal3, bottom edge
     - Emitters of the active Q1 units
   * - e2
     - metal3, top edge
     - Emitters of the Q2 units, only where ``q2_units`` is above 0
   * - vss
     - metal1, guard ring
     - Bases, collectors, dummies and guard ring

Built cell
----------

.. list-table::
   :header-rows: 1

   * - Cell
     - Units
     - Area (um2)
     - Wiring (fF)
   * - ``pnp_array_r8_dummy``
     - 1 + 8, with 16 dummies
     - 1326
     - 15.5

The POR uses ``pnp_array_r8_dummy``. The bandgap's array with Q2 is given in
Bandgap cells. The area and the wiring capacitance are the figures of the sign-off
run at the detector's sizes (see Building and checking), which passed DRC,
LVS and extraction on the cell.

Delta VBE bench
---------------

The bench ``benches/pnp_dvbe.sp`` feeds 1 uA into each emitter port of the
extracted ``pnp_array_r8_dummy`` and measures the difference of the two
emitter voltages. With eight Q1 units at the same total current each Q1 unit
carries an eighth of the current of Q0, so the difference should be
VT ln 8, which is 53.78 mV at 27 C. The bench divides by VT ln 8 at the run's
temperature. The row ``pnp_ratio`` bounds that ratio to 0.98 to 1.04. A
lost or an added Q1 unit moves the ideal ratio to ln 7 / ln 8 = 0.936 or to
ln 9 / ln 8 = 1.057, and with the model's offset below to about 0.947 or
1.069.

.. list-table:: ``pnp_ratio`` in the sign-off run at the detector's sizes
   :header-rows: 1

   * - Where
     - Ratio
   * - tt, 27 C
     - 1.0119 (delta VBE 54.42 mV)
   * - least, sf 0 C
     - 1.0109
   * - greatest, ss 85 C
     - 1.0129

All five process corners at 0, 27 and 85 C were run. The ratio stands about
1 % above the ideal figure at every one of them. The kit's model, not the
array, sets that offset: at tt and 27 C the committed schematic netlist gives
the same 1.0119 as the extracted layout, and so does a single unit at 1 uA
against a single unit at 0.125 uA (two ngspice runs outside ``signoff`` on
2026-12-24, with the deck that ``signoff`` wrote for that corner). A
stand-in with an exact VT ln 8 gives 1.0000 in the bench's unit tests.
Mismatch was not simulated.

Building and checking
---------------------

You build every cell with ``make build``. It renders each netlist to
``build/spice/``, writes the Magic Tcl to ``build/tcl/`` and runs Magic in
batch to ``build/mag/`` and ``build/gds/``. The netlists are also committed
under ``netlist/``, and ``signoff`` holds them equal to the fresh build.

``make check`` runs the guard ring rule on every PNP array in ``build/gds/``::

    python -m aberset.rules.guard_ring build/gds/pnp_array*.gds

The rule finds every PNP base (n-well under the PNP marker) and asks for a
closed p-tap ring, at least 1 um from every base, around each of them. A
passing cell prints the distance from its ring to the nearest base. A failure
names the cell and the place of each unguarded base. A layout with no PNP, a
missing or unreadable GDS and an unknown kit fail as well.

The built cells are the PNP array, the cells that
``aberset.por.detector.cells()`` returns at the sizes of
``aberset/por/sizes.toml``, and then the two capacitor cells of
``aberset.build.CAPACITORS``. After them and the POR block the build writes
the bandgap's cells, which ``aberset.bandgap.cells.cells()`` returns at the
sizes of ``aberset/bandgap/sizes.toml``, leaving out any cell that the POR
already builds. The figures of the built cells and of the four
bench rows of the detector's cells in this guide come from the sign-off run at
the detector's sizes, the full ``signoff run signoff/por.toml`` of 2026-12-24
that first built the detector's cells at those sizes. The figures of the
capacitor cells and of their four rows come from the full ``signoff run
signoff/por.toml`` of 2026-12-24 that first built them. The verdict of both
runs was SIGNOFF OPEN, with every failing row on signoff/pending. Since
then every outline holds the wells' overhang, so the areas and wiring
capacitances of the matched pair and the mirror are those of ``signoff run
signoff/por.toml`` at commit 6c48f4d, which ended in SIGNOFF PASS. Since
commit 1e8b5f2 the resistor array holds 10 and 20 units. Its figures are
given in Resistor array, Built cell, each with the run that it comes from.

``make signoff`` runs DRC, LVS and extraction of every cell in ``signoff``,
and plants two faults, each in a copy of the project. In ``no_guard_ring``
the array is drawn without its ring and ``make check`` must fail. In
``open_q1_emitter`` one Q1 unit loses the via that joins its emitter to the
metal3 loop, and the row ``pnp_ratio`` must fail; in ``signoff run
signoff/por.toml --only faults`` on 2026-12-24 it read 0.946 to 0.948 over the
15 corners and temperatures.

Resistor array
==============

The resistor array holds R1 and R2 of the POR detector, whose ratio sets the
trip point. Each of them is a chain of equal res_xhigh_po units in series, so
their ratio is the ratio of their unit counts. Every unit is its own instance
of the kit's device (``sky130_fd_pr__res_xhigh_po_1p41`` by default), placed
with the kit's Magic device generator. The units are parallel strips, side by
side. R1's units are spread evenly among R2's, a dummy strip stands at each
end, and a closed p-tap guard ring on vss surrounds them. The substrate
terminal of every unit is vss.

Layout
------

The generator draws each unit without its own guard ring (``guard 0``). Each
unit's urpm marker reaches 0.2 um past its poly, and two markers must be
0.84 um apart (urpm.2), so 1.41 um strips stand at a pitch of 2.65 um. The
0.35 um and 0.69 um units keep the marker's least width of 1.27 um and stand
at 2.11 um.

From left to right, the default cell holds these strips::

    dummy R2 R1 R2 R2 R2 R1 R2 R2 R2 R1 R2 dummy

R1's units go to the strips nearest an even spread, mirrored about the
centre, so the centroids of R1 and R2 both fall on the middle strip. Where R1
has an odd count and the two chains an even total, the centre lies between two
strips, and each centroid misses it by half a pitch divided by its unit count.

Each chain runs up its first strip, down the next, and so on. The series joins
lie in a band from 0.4 um to 1.1 um past the strip ends, R1's on metal1 and
R2's on li1, so the two chains cross without touching. Both ends of each chain
leave through via1 on metal2, across the guard ring. Each dummy has both ends
tied to the guard ring on metal1, so all its terminals are on vss and LVS drops
it.

Two rows
--------

With ``rows=2`` the strips are folded into two rows, one above the other,
inside one guard ring. R1's units go half to each row, the odd unit to the
bottom row, and R2 is cut so that each row is mirrored about the array's
centre. Both centroids then fall on the centre across the array. Because the
odd units of R1 and R2 sit in different rows, their vertical centroids are a
fraction of a row apart, which a vertical gradient would turn into a small ratio
error. The shorter row is filled out with dummies, so both rows hold the same
number of strips with dummies at their ends. The bandgap's 5 + 51 units, for
example, fold to these rows::

    top     dummy dummy R2 x6 R1 R2 x13 R1 R2 x6 dummy dummy
    bottom  dummy R2 x4 R1 R2 x9 R1 R2 x9 R1 R2 x4 dummy

Each chain runs left to right along the bottom row, climbs to the top row
from the top end of its last strip there, and runs right to left along the top
row. The climb lies in a band from 1.5 um to 2.2 um above the bottom row's
strips, on the chain's own layer, and the rows stand 3.8 um apart. An end of
a chain that falls between the rows leaves on metal2 across its own strip, so
the bottom row's ends leave at the bottom and the top row's at the top. The
counts must leave both rows mirrored with rows of equal parity, and R1 needs
at least one unit in each row; other counts are refused. The folded cell of
5 + 51 units of 2.85 um by 15.14 um measures 127.8 x 48.6 um (6211 um2),
against 238.2 x 25.5 um (6075 um2) in one row.

The guard ring's inner edge lies 0.5 um from the outer strips and from the
routing bands. Magic's full DRC asks for 0.48 um from the resistor's poly to
any diffusion (poly.9), so a smaller gap is refused.

Parameters
----------

.. list-table:: ``ResistorArray``
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - ``width``
     - 1.41 um
     - Width of each unit, one of the kit's 0.35, 0.69, 1.41, 2.85 and 5.73 um.
       It chooses the device, for example ``sky130_fd_pr__res_xhigh_po_1p41``.
   * - ``length``
     - 20 um
     - Length ``l`` of each unit, at least 0.5 um, in steps of 0.01 um.
   * - ``r1_units``
     - 3
     - Units of R1 in series, 1 to 64.
   * - ``r2_units``
     - 8
     - Units of R2 in series, 1 to 64.
   * - ``ring_gap``
     - 0.5 um
     - Space from the strips and the routing bands to the guard ring's inner
       edge, at least 0.48 um.
   * - ``ring_width``
     - 0.5 um
     - Width of the guard ring's tap.
   * - ``rows``
     - 1
     - Rows of strips, 1 or 2.

The cell name follows the parameters, for example
``resistor_array_w1p41_l20_r3_r8`` for the defaults and
``resistor_array_w2p85_l15p14_r5_r51_rows2`` for two rows. The netlist gives each
unit only ``l``, as Magic extracts it, because the device's name carries its
width.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - r1a, r1b
     - metal2, past the guard ring
     - Ends of R1. r1a is on the bottom edge, r1b on the top edge when R1 has
       an odd count and on the bottom edge otherwise.
   * - r2a, r2b
     - metal2, past the guard ring
     - Ends of R2, placed as for R1.
   * - vss
     - metal1, guard ring
     - Substrate of every unit, dummies and guard ring

Built cell
----------

.. list-table::
   :header-rows: 1

   * - Cell
     - Units
     - Area (um2)
     - Wiring (fF)
   * - ``resistor_array_w1p41_l10_r10_r20``
     - 10 + 20 of l 10 um, with 2 dummies
     - 1672.0
     - not read

The cell is built at the sizes that ``aberset/por/sizes.toml`` gives R1 and
R2, which ``python -m aberset.por.sizing`` wrote. Its area is the bounding
box of the instance xres in the GDS of the POR block of commit 1e8b5f2, read
with the area table of ``aberset.por.floorplan``. Its wiring capacitance is
not given here, because the figures of the first CI run of commit 81cabd5
that were read for this guide hold the rows only. The former
``resistor_array_w1p41_l10_r10_r24`` (10 + 24 units) had 1878.5 um2 and
74.2 fF of wiring in ``signoff run`` at commit 6c48f4d. Other widths and counts were built
once and passed DRC, LVS and extraction in ``signoff`` under a configuration
outside the project (widths 0.35, 0.69, 2.85 and 5.73 um, the counts 1 + 1, 2
+ 2, 3 + 4, 4 + 8, 8 + 3 and 1 + 32, and a ring gap of 0.48 um). A gap of 0.45
um failed poly.9 in that run. None of these is checked on every run.

Ratio bench
-----------

The bench ``benches/res_ratio.sp`` drives 1 uA into r1a and into r2a of the
extracted cell, with r1b and r2b on ground, and prints r1 and r2 in ohms. It
prints ``ratio``, which is R2 over R1 divided by the unit count ratio 20/10, so
a correct cell gives 1. The row ``res_ratio`` bounds that figure to 0.99 to
1.01. One unit lost or added moves it to 19/20 or 21/20 in R2, and to 10/9 or
10/11 in R1. The deck holds the counts as a constant, and a unit test requires
it to equal ``r2_units`` over ``r1_units`` in ``aberset/por/sizes.toml``, so
you must change the two together.

.. list-table:: ``res_ratio`` of the 10 + 20 cell in the first CI run of commit 81cabd5
   :header-rows: 1

   * - Where
     - Ratio
   * - tt, sf and fs, 0 C to 85 C
     - 0.999961
   * - ss, 0 C to 85 C (farthest from 1)
     - 0.999956
   * - ff, 0 C to 85 C
     - 0.999967

All five process corners at 0, 27 and 85 C were run, and the ratio stayed
within 5e-5 of 1 at every one of them. That run's r1 and r2 in ohms were not
read for this guide. On the 10 + 24 cell in ``signoff run`` at commit
6c48f4d, r1 read 148.19 kOhm at tt and 27 C, 170.39 kOhm at ss and 0 C and
125.91 kOhm at ff and 85 C, and the ratio stayed within 7e-5 of 1. R1 has
the same ten units in both cells. At tt and 27 C the kit's model gives
one 10 um unit 14 684 ohm of body and 136 ohm in its two heads, 14 820 ohm in
all, and r1 read ten of them within 0.01 % at commit 6c48f4d. The unit tests
compare the two within 1 %.

Note that r1 moved by less than 0.1 % from 0 to 85 C in those runs, although
the kit's model file names a body temperature coefficient near -2.5e-3 per K.
The row bounds only the ratio, which does not depend on it, but a design that
counts on R1's own value over temperature should not take these figures as
the silicon's.

The project's extraction takes capacitance only, so the bench leaves out the
resistance of the joins. In one run outside the project on the former 3 + 8
cell of 20 um units, at tt and 27 C with wire resistance extracted as well
(``parasitics = "rc"``), R2's li1 joins added about 0.65 kOhm and R1's metal1
joins about 0.07 kOhm, and the ratio read 1.0019. That run was not repeated
on the 10 + 24 or the 10 + 20 cell, where each unit is half as long, so that each join is a
larger share of a unit. Mismatch was not simulated.

You can run the bench at one corner while you work::

    signoff sim signoff/por.toml res --corner ss

Matched pair
============

The matched pair holds two 5 V devices, A and B, with a common source. It is
drawn for sky130_fd_pr__pfet_g5v0d10v5 (kind ``p``) or
sky130_fd_pr__nfet_g5v0d10v5 (kind ``n``). The POR detector uses a p-kind
pair twice, for the diodes Ma and Mb and for their copies Mc and Md. Their
threshold mismatch sets the spread of the trip point, so each device has a
large gate and the two devices share one centroid. The detector's sizing asks
for channels longer than the 20 um that the kit's models reach, so each finger
can be made of several gates in series.

Layout
------

The fingers stand in one row. Each finger is its own instance of the kit's
Magic generator, drawn with ``nf 1``, without the generator's guard ring and
with the gate contact on top only. The diffusions of neighbouring fingers lie
0.5 um apart. Every finger has its drain on the left and its source on the
right, so A and B see the same orientation. The devices follow the order
A B B A for each two fingers of each device (A B B A A B B A for four), which
puts the centroids of A and B on the same point. Dummy fingers close the row
at both ends. A dummy has drain, gate, source and bulk on bulk, so LVS drops
it.

Sources and drains drop on metal1 to metal2 tracks under the row (da, db and
s, nearest first). Each gate rises on metal1 from the middle of its finger to
a metal2 track above the row (ga, then gb). Every track leaves the cell on the
left, 1 um past the guard ring, where it carries its port label. The dummies
are tied to the guard ring on metal1.

The guard ring is a closed ring of 5 V taps on bulk, 0.5 um from the
diffusion of the end fingers and from the outermost tracks. A p-kind pair
sits in one n-well, which fills the ring and reaches 0.33 um past its n-tap.
An n-kind pair has a p-tap ring in the substrate.

With ``series`` above 1, each finger is that many gates side by side in the
row, each its own ``nf 1`` instance with the finger's w and l, 0.5 um apart
like any two fingers. The first gate holds the finger's drain and the last
its source. A metal1 bar, level with the contact strips, joins the source
strip of each gate to the drain strip of the next, and that inner node
reaches no track. All gates of a finger rise to the finger's gate track. The
order above is kept by whole fingers, so A and B still share one centroid
when it is counted gate by gate. A dummy is a single gate whatever the series
count, because it only has to give the end gates a neighbour.

Parameters
----------

.. list-table:: ``MatchedPair``
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - ``kind``
     - ``p``
     - ``p`` for sky130_fd_pr__pfet_g5v0d10v5, ``n`` for
       sky130_fd_pr__nfet_g5v0d10v5.
   * - ``w``
     - 4 um
     - Width of one finger, at least 0.42 um.
   * - ``l``
     - 20 um
     - Length of one finger, 0.5 to 20 um. The kit's models end at 20 um.
   * - ``fingers``
     - 2
     - Fingers of each device, an even count.
   * - ``dummies``
     - 1
     - Dummy fingers at each end of the row.
   * - ``series``
     - 1
     - Gates in series in each finger, at least 1. Two gates of l 20 um give
       a finger of 40 um channel.
   * - ``ring_gap``
     - 0.5 um
     - Space from the end diffusions and the outer tracks to the guard
       ring's inner edge, at least 0.4 um.
   * - ``ring_width``
     - 0.5 um
     - Width of the guard ring's tap.

The cell name follows the parameters, for example
``matched_pair_p_w4_l20_f2``. Two gates in series add ``_s2``, a dummy count
other than one adds ``_d2``, and ring values other than 0.5 um add
``_gap0p6`` or ``_ring0p6``, in that order.

The netlist has one instance per gate. The gates of a finger are named after
the finger with their place from the drain, and the inner node after the
finger as well, for example::

    xa_0_0 da ga a_0_n1 bulk sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20
    xa_0_1 a_0_n1 ga s bulk sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - da, db
     - metal2, left edge
     - Drains of A and B
   * - ga, gb
     - metal2, left edge
     - Gates of A and B
   * - s
     - metal2, left edge
     - Common source
   * - bulk
     - metal1, guard ring
     - The n-well for kind ``p``, the substrate for kind ``n``, and the
       dummies

Built cell
----------

.. list-table::
   :header-rows: 1

   * - Cell
     - Fingers
     - Size (um)
     - Area (um2)
     - Wiring (fF)
   * - ``matched_pair_p_w4_l20_f2_s2``
     - 2 + 2, each two gates of w 4 um and l 20 um in series, with 2 dummies
     - 213.6 x 11.9
     - 2534
     - 481.0

The detector uses this cell for both the diodes and the copies, at the sizes
of ``aberset/por/sizes.toml``. Each device has 320 um2 of gate. Of the wiring
capacitance, 311 fF lies between the n-well and the substrate. The area and
the wiring capacitance are the figures of the sign-off run at the detector's
sizes, which passed DRC, LVS and extraction on the cell.

Offset bench
------------

The bench ``benches/pair_offset.sp`` ties the gate of each device to its
drain, draws 0.6 uA from each drain and holds the common source and the
n-well at 2 V. It prints the source-gate voltage of A (``vsg``) and VSG of A
minus VSG of B (``dvsg``). The two devices are drawn alike and mismatch is
not simulated, so ``dvsg`` stays at the simulator's residue. The row
``pair_dvsg`` bounds it to -10 to 10 mV. A finger of two gates lost from A
moves ``dvsg`` to between 178 and 214 mV over the five corners at 0, 27 and
85 C (the schematic netlist with both gates of one finger removed, run with
the kit's models in ngspice outside ``signoff`` on 2026-12-24), and a finger
lost from B gives the same figures negative.

.. list-table:: ``pair_dvsg`` in the sign-off run at the detector's sizes
   :header-rows: 1

   * - Where
     - dvsg (V)
   * - tt, 27 C
     - 9.8e-13 (vsg 1.4422 V)
   * - least, ff 85 C
     - -3.8e-12
   * - greatest, ff 0 C
     - 2.8e-12

The figure ``vsg`` at tt is from the log of the same run, and over all
corners it reads 1.305 to 1.550 V. In the unit tests the bench runs on the
schematic netlist with the kit's models at tt and 27 C. Each finger there
carries 0.3 uA, and ``dvsg`` must stay under twice the simulator's current
tolerance (reltol of 0.6 uA plus abstol) over the conductance of A's
diode-connected fingers, which is 0.45 mV. The conductance of a finger of two
gates follows from the gm, gmbs and gds of both, and a second test holds it
within 2 % of the VSG step that 0.1 % more current into A gives.

Current mirror
==============

The mirror copies the current of a diode-connected input device into one or
more outputs. It is drawn for the same two 5 V devices as the matched pair.
The POR detector uses an n-kind mirror with two 1:1 outputs to turn the copy
of I2 round. Its output out0 feeds the comparator node and out1 the bias
sense.

Layout
------

The mirror is drawn on the same row of fingers as the matched pair, with the
same dummies, guard ring and well. Input and output fingers alternate as
evenly as the counts allow. Each place in the row goes to the device that
lags furthest behind its even share of the places so far, and a tie goes to
the input. Two input and two output fingers give in, out, in, out. Note that
the centroids of input and output then lie one finger pitch apart (21.08 um
at l = 20 um), so a gradient along the row is not cancelled. The detector's
mirror, with two fingers for the input and for each output, is ordered in,
out0, out1, in, out0, out1, so out0 lies one finger pitch and out1 two from
the input's centroid (a pitch of 42.16 um with two gates of l = 20 um in
series).

Every gate rises to one metal2 track above the row, which is the port in.
Each input finger has its drain joined to its own gate contact on metal1
beside the finger, so the input is diode-connected finger by finger. Output
drains and sources drop to metal2 tracks under the row (out, or out0, out1
and so on, then s).

Gates in series (``series``) are drawn and named as for the matched pair,
and the order is kept by whole fingers. Only the first gate of an input
finger, which holds its drain, is joined to its gate contact.

With ``inputs`` at 0 the cell is a set of current sources on one gate, which
is the port g, and it has no diode. The outputs are then placed mirrored
about the centre of the row: half of each output's fingers are interleaved
as above and followed by the same places in reverse, so every output has its
centroid on the centre. An output with an odd count puts its middle finger in
the centre. Where more than one output has an odd count no mirrored order
exists, and the row is interleaved as a whole. The bandgap's M1, M2, M3 and
tail are such a cell.

Folded rows
-----------

A mirror that would be too long in one row can be folded into ``rows`` rows
inside one guard ring. The rows are stacked at one pitch, a whole number of
track pitches, and each is centred on the same vertical line, so a shorter
row leaves room at both ends. Row r and row rows - 1 - r are each other's
reflection through the centre of the array, so every device has its centroid
there in both directions. With an odd number of rows the middle row is
mirrored about its own centre and takes the odd fingers, so at most one
device may have an odd count, and with an even number of rows every count
must be even. Other counts are refused. The fingers are shared out so that
the rows stay as even in length as the counts allow. The bandgap's sources
(2, 2, 2 and 1 fingers) fold into three rows: M1 and M2 in the bottom row,
M3, the tail and M3 in the middle, and M2 and M1 at the top.

Each row has its own dummies at both ends and its own tracks. Because a tie
straight up or down would cross the other rows, the dummies are joined drain
to gate as a diode, and a metal1 bar across the middle of their diffusion
runs sideways to the ring. Every track runs left out of the ring to a
vertical metal1 strap of its net, 1 um past the ring and then one track
pitch a net in port order, and each strap meets its net's tracks in every
row through via1. The port labels sit on the lowest track of each net, at
the strap.

Parameters
----------

.. list-table:: ``Mirror``
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - ``kind``
     - ``n``
     - ``p`` for sky130_fd_pr__pfet_g5v0d10v5, ``n`` for
       sky130_fd_pr__nfet_g5v0d10v5.
   * - ``w``
     - 2 um
     - Width of one finger, at least 0.42 um.
   * - ``l``
     - 20 um
     - Length of one finger, 0.5 to 20 um.
   * - ``inputs``
     - 2
     - Fingers of the diode-connected input. With 0 there is no diode and
       the gate is a port of its own.
   * - ``outputs``
     - ``[2]``
     - Fingers of each output. ``[2]`` with two inputs is a 1:1 mirror,
       ``[2, 1]`` has two outputs at 1:1 and 1:2.
   * - ``dummies``
     - 1
     - Dummy fingers at each end of the row.
   * - ``series``
     - 1
     - Gates in series in each finger, at least 1, as for the matched pair.
   * - ``ring_gap``
     - 0.5 um
     - As for the matched pair.
   * - ``ring_width``
     - 0.5 um
     - As for the matched pair.
   * - ``rows``
     - 1
     - Rows of the folded array, at least 1. One row draws the cell exactly
       as before the parameter existed.

The cell name follows the parameters, for example ``mirror_n_w2_l20_i2_o2``
for two input and two output fingers, or ``mirror_n_w2_l20_i2_o2_1`` for the
outputs ``[2, 1]``. Two gates in series add ``_s2`` before the other
options, as for the matched pair. A cell with no diode is named with ``i0``,
for example ``mirror_p_w1_l20_i0_o8_8_8_4_s3``. Folded rows add ``_r`` and
their number last, for example ``mirror_p_w4_l20_i0_o2_2_2_1_s2_r3``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - in
     - metal2, left edge
     - Gates of every finger and drains of the input fingers
   * - g
     - metal2, left edge
     - Gates of every finger, in place of in where ``inputs`` is 0
   * - out, or out0, out1 ...
     - metal2, left edge
     - Drains of each output
   * - s
     - metal2, left edge
     - Common source
   * - bulk
     - metal1, guard ring
     - The substrate for kind ``n``, the n-well for kind ``p``, and the
       dummies

Built cell
----------

.. list-table::
   :header-rows: 1

   * - Cell
     - Fingers
     - Size (um)
     - Area (um2)
     - Wiring (fF)
   * - ``mirror_n_w2_l20_i2_o2_2_s2``
     - 2 in, 2 out0, 2 out1, each two gates of w 2 um and l 20 um in series,
       with 2 dummies
     - 297.8 x 8.4
     - 2493
     - 179.2

The detector uses this cell at the sizes of ``aberset/por/sizes.toml``. The
area and the wiring capacitance are the figures of the sign-off run at the
detector's sizes, which passed DRC, LVS and extraction on the cell.

Ratio bench
-----------

The bench ``benches/mirror_ratio.sp`` forces the detector's branch current of
0.6 uA into in, holds out0 at 1.1 V (the comparator node's decision level),
out1 at 1.1 V as well and the source and substrate at 0 V. It prints each
output current over the input current, ``ratio`` for out0 and
``ratio_sense`` for out1. The row ``mirror_ratio`` bounds ``ratio`` to 0.98
to 1.02, and ``ratio_sense`` has no row. An out0 finger lost halves the ratio
(0.4998 to 0.49999 over the corners and temperatures) and an input finger
lost doubles it (1.998 to 1.999), in the schematic netlist run with the kit's
models in ngspice outside ``signoff`` on 2026-12-24.

At tt and 27 C the input sits at 1.173 V, so the outputs stand 73 mV lower.
The conductance of a finger of two gates is the gds of its drain-side gate,
cut by the source-side gate under it. Over the drain current it is 0.0032 per
V at the input's fingers and 0.0036 per V at the outputs', which lowers the
ratio by exp(-0.073 x 0.0034) to 0.99975. A unit test holds both figures of
the bench on the schematic netlist to that calculation within 3e-5.

.. list-table:: ``mirror_ratio`` in the sign-off run at the detector's sizes
   :header-rows: 1

   * - Where
     - Ratio
   * - tt, 27 C
     - 0.99975
   * - least, fs 0 C
     - 0.99958
   * - greatest, sf 85 C
     - 0.99998

In that run ``ratio_sense`` stayed within 1e-10 of ``ratio`` at every corner
and temperature. Over the corners the input sits 4 to 130 mV above the
outputs (in the schematic runs outside ``signoff``). Mismatch was not
simulated, so neither row shows the spread of a real pair or mirror.

MIM capacitor array
===================

The capacitor array holds the POR's MIM capacitors: the latch capacitor from n1 to vdd and C2 on the
brown-out node n4. Each is a grid of equal sky130_fd_pr__cap_mim_m3_1 units
in parallel. Every unit is its own instance of the kit's device, placed with
the kit's Magic device generator. The bottom plates (metal3) of all units lie
on one metal3 plate, which is the port bottom, and the top plates are strapped
on metal5 to the port top. An optional ring of dummy units can surround the
active grid.

The bottom plate has the larger capacitance to the substrate (6.4 fF against
3.6 fF for the top in the two-unit cell), so you should put it on the quieter
node, vdd or vss in the POR.

Layout
------

Each unit is drawn by the generator with its own w and l. The generator puts
a bottom-plate contact, via3 from the unit's metal3 up to a metal4 strip, at
the right of the plate, and the array uses it only as it stands. The rows of
units stand 0.84 um apart, plate to plate, which is the least capm spacing
(capm.2a). It holds because every unit sits on the same metal3 plate; two
separate bottom plates would have to keep 1.2 um of metal3 between them
(capm.2b). Across columns the bottom-plate contact lies between the plates,
and the plates stand 1.845 um apart, which keeps the 0.4 um that met4.5b asks
between the contact's metal4 and the next top plate.

The top plates are joined on metal5, because a top plate in the middle of a
dummy ring can't reach the edge of the array on metal4. Magic's rules refuse
a via4 on the MIM contact (mimcc), and they report it as a contact under
0.32 um wide. The generator is therefore asked (``ccov``) for a top contact
1.3 um narrower than its widest, anchored at the right, which leaves a band of
capm at the left of each plate. A metal4 pad over that band carries a column
of via4, and a 1.6 um metal5 strap over each column of units joins them to a
bus 1 um above the metal3 plate. The capacitance of a unit follows from its
capm alone, so the narrower contact leaves it as it was.

A dummy has its top plate tied on metal4 to its own bottom-plate contact, so
both of its terminals are on bottom and LVS drops it. Dummies get no via4.

The array has no guard ring and no substrate tie. The MIM lies between
metal3 and metal4, with nothing drawn in the substrate, and the device has no
substrate terminal. The kit's DRC deck and Magic's full rules ask for no tap
near it, and LVS needs none. The extraction puts the plates' capacitance to
the substrate on a node of its own, which ``signoff`` ties to ground.

The schematic gives each unit its top plate first, as Magic extracts the
device. With the two terminals exchanged, LVS in ``signoff`` fails.

Parameters
----------

.. list-table:: ``CapacitorArray``
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - ``w``
     - 10 um
     - Width of each unit's plate, 2.02 to 30 um in steps of 0.01 um. Under
       2.02 um no top contact is left beside the via4 band.
   * - ``l``
     - 10 um
     - Length of each unit's plate, 2 to 30 um in steps of 0.01 um.
   * - ``columns``
     - 2
     - Columns of active units, 1 to 16.
   * - ``rows``
     - 1
     - Rows of active units, 1 to 16.
   * - ``dummy_ring``
     - False
     - Adds a ring of dummy units around the active grid.
   * - ``spacing``
     - 0.84 um
     - Least gap between the plates of neighbouring units, at least 0.84 um.
       Rows take it as it is. Columns never stand closer than 1.845 um.

The cell name follows the parameters, for example
``capacitor_array_w10_l10_c2_r1`` for the defaults. A spacing other than
0.84 um adds its value (``_s1p2`` for 1.2 um), and the dummy ring adds
``_dummy``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - top
     - metal5, top edge
     - Top plates of the active units
   * - bottom
     - metal3, bottom edge
     - Bottom plates of every unit, and the dummies

Built cells
-----------

.. list-table::
   :header-rows: 1

   * - Cell
     - Units
     - Size (um)
     - Area (um2)
     - Wiring (fF)
   * - ``capacitor_array_w10_l10_c2_r1``
     - 2 of 10 x 10 um, in one row
     - 23.7 x 12.4
     - 294
     - 30.9
   * - ``capacitor_array_w10_l10_c2_r2``
     - 4 of 10 x 10 um, 2 x 2
     - 23.7 x 23.2
     - 551
     - 58.5

The POR uses ``capacitor_array_w10_l10_c2_r1`` for the latch capacitor and
``capacitor_array_w10_l10_c2_r2`` for C2. Both cells have no dummy ring. A
dummy ring evens out the surroundings of the units, which matters where units
must match each other, as in a ratio. The latch capacitor and C2 are matched to nothing, and their value moves by -13 % to +14 % over the kit's cap
corners. A ring around C2 would take 12 more units, and the cell would grow
from 551 to 2129 um2.

The area and the wiring capacitance are the figures of the sign-off run of
2026-12-24 (see Building and checking), which passed DRC, LVS and extraction
on both cells. Other shapes were built once and passed DRC, LVS and
extraction in ``signoff`` under a configuration outside the project: 10 x 10
um units in 1 x 1, 2 x 1 and 2 x 2 with the dummy ring and 1 x 1 without,
2.02 x 2 um units in 3 x 2 and in 2 x 2 with the ring, 30 x 30 um units in
1 x 2, 7.33 x 12.51 um units in 3 x 1 at a spacing of 2.5 um, and 5 x 20 um
units in 4 x 3 with the ring. None of these is checked on every run.

Capacitance bench
-----------------

Each built cell has its own deck, ``benches/cap_value_c2_r1.sp`` and
``benches/cap_value_c2_r2.sp``, because a deck names the cell it holds. The
deck drives the top plate with 1 V of AC at 1 MHz and holds the bottom plate
at 0 V through a source, whose current gives the capacitance from top to
bottom. The current from either plate to the substrate does not pass through
that source, so it does not count. The deck prints ``c`` in farads. It
measures one kit unit of 10 x 10 um the same way, which ``signoff`` notes as
a kit device in no layout, and prints ``c_unit`` and ``units``, the cell's
capacitance over that unit's.

.. list-table:: Rows
   :header-rows: 1

   * - Row
     - Figure
     - Limits
   * - ``cap_value_c2_r1``
     - ``cap_c2_r1.c``
     - 0.31 to 0.525 pF
   * - ``cap_units_c2_r1``
     - ``cap_c2_r1.units``
     - 1.6 to 2.6
   * - ``cap_value_c2_r2``
     - ``cap_c2_r2.c``
     - 0.70 to 1.05 pF
   * - ``cap_units_c2_r2``
     - ``cap_c2_r2.units``
     - 3.7 to 4.7

The kit's cap corner is high at ss and low at ff, which moves a 10 x 10 um
unit from 206.0 fF at tt to 234.1 fF and 180.0 fF. For the two-unit cell, a
unit cut off from the strap (0.194 to 0.248 pF) or one more unit (at least
0.56 pF by the model) falls outside ``cap_value_c2_r1`` at every corner. For
the four-unit cell the corners span more than a unit, so ``cap_value_c2_r2``
bounds the value with margin and catches a unit lost or added only at tt and
one extreme. ``units`` takes the corner out, and each ``cap_units`` row
catches a unit lost or added at every corner (1.06 to 1.08 and 3.15 to 3.20
with a unit cut off). The figures of a unit cut off come from a layout
without one unit's via4, simulated with ``signoff sim`` under a configuration
outside the project. No fault in ``signoff`` plants it.

.. list-table:: Capacitance rows in the sign-off run of 2026-12-24
   :header-rows: 1

   * - Cell
     - tt (pF)
     - least, ff (pF)
     - greatest, ss (pF)
     - units, ss to ff
   * - ``capacitor_array_w10_l10_c2_r1``
     - 0.4330
     - 0.3808
     - 0.4890
     - 2.089 to 2.116
   * - ``capacitor_array_w10_l10_c2_r2``
     - 0.8668
     - 0.7624
     - 0.9788
     - 4.182 to 4.237

All five process corners at 0, 27 and 85 C were run, and each cell read the
same at the three temperatures, because the kit's MIM model has no
temperature or voltage term. At tt and 27 C two units of the model give
412.1 fF, and the extraction adds 20.9 fF between the plates, which is the
metal4 of the top plates over the metal3 plate. Magic counts it although the
capm plate at the top plate's net lies between the two, so the extracted
value is likely 4 to 5 % above the silicon's. The unit tests hold the bench
on the extracted cell to the kit's area term and width growth plus that
wiring within 1e-4, and the wiring to 3 to 7 % of the units. C2 reads
0.867 pF at tt, under the 1 pF or so that the POR asks of C2. Mismatch was
not simulated.

You can run a bench at one corner while you work::

    signoff sim signoff/por.toml cap_c2_r2 --corner ss

Bandgap cells
=============

The bandgap reference takes its matched parts from the primitives above.
``aberset.bandgap.cells`` builds each of them from the sizes of
``aberset/bandgap/sizes.toml``, so the cell names follow the sizes. The table
gives the cells at the present sizes. Their ports are in the order in which
the bandgap's schematic places them.

.. list-table::
   :header-rows: 1

   * - Part
     - Cell
     - Ports
     - Size (um)
     - Area (um2)
     - Wiring (fF)
   * - Q0, Q1 and Q2
     - ``pnp_array_r8_q2_1_dummy``
     - e0 e1 e2 vss
     - 35.6 x 37.3
     - 1326
     - 16.9
   * - R1 and R2
     - ``resistor_array_w1p41_l7p34_r5_r51``
     - r1a r1b r2a r2b vss
     - 154.7 x 17.7
     - 2738
     - 113.5
   * - M1, M2, M3 and the tail
     - ``mirror_p_w4_l20_i0_o2_2_2_1_s2_r3``
     - g out0 out1 out2 out3 s bulk
     - 175.5 x 30.3
     - 5310
     - 882.3
   * - Input pair
     - ``matched_pair_p_w20_l20_f4``
     - da ga db gb s bulk
     - 213.6 x 27.9
     - 5952
     - 944.5
   * - Compensation
     - ``capacitor_array_w24_l24_c3_r1``
     - top bottom
     - 77.6 x 26.4
     - 2047
     - 207.1

The areas and wiring capacitances are those of ``signoff run
signoff/bandgap.toml`` at commit dbd3069, which passed DRC, LVS and
extraction on every cell. The sources are folded in three rows. Together the
cells cover 17373 um2.

Benches
-------

The decks ``benches/bandgap_pnp.sp``, ``bandgap_res.sp``,
``bandgap_sources.sp``, ``bandgap_pair.sp`` and ``bandgap_cap.sp`` are
written from the sizes by ``python -m aberset.bandgap.benches``, which renders
``aberset/templates/bandgap_*.sp.j2``. You must run it again after a change
of the sizes, and then rename the cells in ``signoff/bandgap.toml``. The
option ``--check`` only compares the decks on disk with fresh ones, and a
unit test runs it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Stimulus
     - Figures
   * - pnp
     - 1 uA into each of e0, e1 and e2
     - ``dvbe_ratio``, delta VBE of Q0 against Q1 over VT ln 8, and
       ``dveb_q2``, VEB of Q2 minus that of Q0
   * - res
     - 1 uA into r1a and into r2a, r1b and r2b on ground
     - ``ratio``, R2 over R1 divided by 51/5
   * - sources
     - s and bulk on the corner's supply, drains held at 0.65 V (M1, M2),
       1.23 V (M3) and 1.9 V (tail), gate swept and then set where M1 carries
       1 uA
     - ``m2_ratio`` and ``m3_ratio`` over M1, ``tail_ratio`` over half of M1
   * - pair
     - source and bulk at 1.9 V, each device diode-connected at 0.25 uA
     - ``dvsg``, VSG of A minus VSG of B
   * - cap
     - 1 V at 1 MHz on the top plate, against one kit unit of 24 x 24 um
     - ``c`` in F, and ``units``, c over the kit unit

.. list-table:: The cells' rows on the extracted cells, five corners at 0, 27 and 85 C
   :header-rows: 1

   * - Row
     - Limits
     - tt, 27 C
     - Over the corners
   * - ``pnp_ratio``
     - 0.98 to 1.04
     - 1.0119
     - 1.0109 to 1.0129
   * - ``pnp_q2``
     - -5 mV to 5 mV
     - 0.0 mV
     - within 1e-12 V of zero
   * - ``res_ratio``
     - 0.99 to 1.01
     - 0.99987
     - 0.99985 to 0.99989
   * - ``m2_ratio``
     - 0.98 to 1.02
     - 1.0000
     - 1.0000
   * - ``m3_ratio``
     - 0.98 to 1.02
     - 0.99718
     - 0.99696 to 0.99752
   * - ``tail_ratio``
     - 0.98 to 1.02
     - 0.99385
     - 0.99339 to 0.99457
   * - ``pair_dvsg``
     - -2 mV to 2 mV
     - 0.0 mV
     - within 1e-10 V of zero
   * - ``cap_value``
     - 3.0 pF to 4.2 pF
     - 3.661 pF
     - 3.252 pF (ff) to 4.094 pF (ss)
   * - ``cap_units``
     - 2.6 to 3.6
     - 3.139
     - 3.123 to 3.157

The figures come from ``signoff run signoff/bandgap.toml --only spec`` at
these sizes. The reason for each limit is written above its row in
``signoff/bandgap.toml``. Every limit is left by a unit or a finger lost or
added. The PNP array, the sources and the capacitor were run built with a
unit or a finger less or more, and the pair on its schematic with one finger
left out. The resistor's figures follow from its unit counts. The pair is the
tightest case. At 0.25 uA each device is in weak inversion,
so a finger lost moves ``dvsg`` by only 5.5 mV to 6.8 mV. Mismatch was not
simulated.

You can run a bench at one corner while you work::

    signoff sim signoff/bandgap.toml sources --corner ss
