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
   * - ``net``
     - ``vss``
     - Net of the ring.

The cell name follows the parameters, for example ``pnp_array_r8_dummy`` for
ratio 8 with the dummy ring.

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
   * - vss
     - metal1, guard ring
     - Bases, collectors, dummies and guard ring

Built cells
-----------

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
   * - ``pnp_array_r8``
     - 1 + 8
     - 529
     - 13.7

The POR uses ``pnp_array_r8_dummy``. The areas and wiring capacitances are the
figures of ``signoff run signoff/por.toml`` on 2026-12-24, which passed DRC,
LVS and extraction on both cells.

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

.. list-table:: ``pnp_ratio`` in ``signoff run signoff/por.toml`` on 2026-12-24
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
Mismatch was not simulated. The cell without the
dummy ring, ``pnp_array_r8``, is measured by no bench.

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

``make signoff`` runs DRC, LVS and extraction of both cells in ``signoff``,
and plants two faults, each in a copy of the project. In ``no_guard_ring``
the array is drawn without its ring and ``make check`` must fail. In
``open_q1_emitter`` one Q1 unit loses the via that joins its emitter to the
metal3 loop, and the row ``pnp_ratio`` must fail; in ``signoff run
signoff/por.toml --only faults`` on 2026-12-24 it read 0.946 to 0.948 over the
15 corners and temperatures.
