POR block
=========

The ``por`` cell asserts reset while the 3.3 V I/O supply rises and releases
it once the supply passes the detector's trip point. A latch then holds the
released state and turns the detector's supply off, so the block draws only
leakage. A fast drop of the supply asserts reset again through the brown-out
detector, and reset stays asserted until the supply is back above the trip.
The schematic is ``netlist/por.spice``, rendered from
``aberset/templates/por.spice.j2`` with the sizes of
``aberset/por/sizes.toml``. The layout is described in POR layout, which
also gives the figures of the extracted block.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 3.3 V I/O supply, 3.0 V to 3.6 V when settled
   * - vss
     - ground
     - Ground and substrate
   * - por_n
     - output
     - Reset, active low, in the vdd domain
   * - por
     - output
     - Reset, active high, in the vdd domain

Schematic
---------

The detector (Trip model of the POR detector) runs from ve, which the PMOS
switch M0 connects to vdd while the latch is in reset. An NMOS clamps ve to
vss once M0 is off. det_out rises above the trip, once the detector's
start-up timer has run.

M13, a PMOS with its gate on nd, the buffered copy of n2, passes det_out to
the set node gset, which drives Mset. With its gate on n2 itself, M13 began
to close as soon as the latch moved, and on a 10 ms ramp the latch rested
half set (Design review, finding U2). The latch is two NOR gates:
n1 = NOR(n2, gset) and n2 = NOR(n1, bor). A rising gset pulls n1 low and cuts n1's pull-up at the
same time, so the set needs no ratio against the latch. A MIM capacitor of
0.43 pF from n1 to vdd keeps n1 at vdd while the supply rises, so n2's
pull-up stays off and its strong pull-down holds n2 low, and the latch
powers up in reset. latch_out is n2. A second capacitor from n2 to vss
was taken out to halve the charge of the set edge, which the stretch row
i_peak counts (Design review, Attempts at a quieter set edge).

n2 drives a buffer whose first inverter switches late (nq) and two small
inverters that sharpen it (nd, ns). ns drives the gate of M0 through one
more inverter (g0), the output stages and the weak pull-down that holds gset
low in reset. That pull-down is four 0.42/10 gates in series, so that it
takes little of det_out's slow rise through M13 before the set. M0 therefore turns off only after n2 is well up, and M13 turns
off with it.

The brown-out detector follows Part C of Fig. 2 of the paper. A PMOS diode
with its well on n4 charges C2 (0.87 pF) from vdd. M9, with its source and
well on n4 and its gate on vdd, fights M10, four 0.42/20 gates in series with
their gate on vdd. When vdd falls faster than n4 and M9 wins, the output bo
pulls n2 and por_n low, pulls n1 up to vdd through an NMOS follower, and
clears gset; a buffered copy (bor) opens the latch's n2 pull-up. These paths
use NMOS gates on bo, which is near n4, because at vdd = 1.0 V a slow PMOS
(sf) hardly conducts. M10 is weak so that C2 holds n4 for the whole 20 us of
the dip; one 0.42/20 gate emptied n4 in about 10 us at sf and 85 C.

The outputs are an inverter from ns (por_n) and two inverters from ns
(por), each sized for 1 pF.

.. list-table:: Sense of the control nodes
   :header-rows: 1

   * - Node
     - In reset
     - After release
   * - det_out
     - low
     - high while ve is above the trip
   * - n1
     - high
     - low
   * - n2 (latch_out)
     - low
     - high
   * - g0 (M0's gate)
     - low, M0 on
     - high, M0 off and ve clamped
   * - bo
     - high only during a brown-out
     - low

Benches and figures
-------------------

The benches in ``benches/`` are the plan's: ramp, dip, ripple and
partial_recovery, each with 1 pF on por_n and por. ``signoff run
signoff/por.toml`` runs them on the extracted block at every corner and at 0,
27 and 85 C. Before the layout was drawn it ran them on the schematic, where
every binding row and partial_recovery were met. The figures below are from
that schematic run in ``.ci/run`` on a clean clone of commit b168c31 on
2026-12-24 (the spec table of ``build/signoff/por``); POR layout sets the
extracted figures beside them.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst on the schematic
     - Where
   * - trip_rise
     - 2.3 V to 2.8 V
     - 2.457 V to 2.671 V
     - fs, 85 C and sf, 0 C
   * - trip_sigma
     - at most 50 mV
     - 29.9 mV
     - ff, 40 samples
   * - i_steady_typ
     - at most 150 nA
     - 0.13 nA
     - tt, 27 C
   * - i_steady_max
     - at most 1 uA
     - 4.2 nA
     - sf, 85 C
   * - dip_reassert, dip_release
     - 1
     - 1 everywhere
     -
   * - ripple_immunity
     - 0
     - 0 everywhere
     -
   * - partial_recovery
     - 1
     - 1 everywhere
     -
   * - reset_width (stretch)
     - at least 10 us
     - 6.2 us, missed at 9 of 15 points
     - ff, 0 C
   * - i_peak (stretch)
     - at most 5 uA
     - 7.7 uA
     - sf, 27 C

The trip sigma on the schematic (29.2 mV to 29.9 mV at tt, ss and ff)
compares with the model's 25.6 mV to 25.9 mV for the detector alone; the
ramp reads por_n, through the latch, where the model reads the branch
crossover.

The two stretch rows are missed. The reset width is the start-up timer's
delay after the recovery, and the timer's charging PMOS carries more current
at the higher supply of ff. The peak current counts the charge of the latch's
skew capacitors, which flows just before por_n passes 0.1 vdd.
Since that run the timer's capacitor has two 24 um units instead of one, and
the reset width is met on the schematic and after extraction (POR layout).
The peak current is met after extraction since the capacitor on n2 was
taken out (Design review, Attempts at a quieter set edge).

Transients start from rest (``uic``), since every source is at 0 V at
t = 0: an operating point there can overflow the power in the kit's xhigh_po
body expression on its first Newton steps, which ngspice reports as an error
although it recovers, and which voided two of the 120 mismatch runs on the
extracted block in ``signoff run signoff/por.toml`` at commit fd3edf0. They use ``.option vntol=1e-4 reltol=1e-4 method=gear``. Below about
0.5 V every node of the block sits on leakage, and at 85 C the default 1 uV
tolerance took ngspice minutes. Looser steps let the latch fall back after it
had set in some runs, and one mismatch sample stopped on a too small time
step under trapezoidal integration. A ramp run takes about 6 s to 12 s on
one thread.

Faults
------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - pnp_ratio_1_4
     - four of the eight Q1 units become dummies, in the generator and the
       committed netlist
     - trip_rise, at 2.150 V (fs, 85 C) and below 2.3 V at 7 of 15 points in
       ``.ci/run``; at 27 C the faulted schematic trips at 2.234 V (fs) to
       2.397 V (sf), within 10 mV of the model's 1:4 trip (``tests/test_por.py``)
   * - latch_feedback_typ, latch_feedback_max
     - M0's gate tied to vss and the clamp off
     - i_steady_typ (4.0 uA at tt, 27 C) and i_steady_max (2.5 uA to 6.6 uA)
       in ``.ci/run``
   * - latch_rests_half_set
     - M13's gate back on n2
     - slow_ramp_tt, with a trip of 2.854 V on the 10 ms ramp at tt and 0 C
       (the fault's run in ``signoff run`` on the design of commit d9b9d2b)

Hand checks
-----------

``tests/test_por.py`` holds the schematic against figures from elsewhere.
The figures here are from ``pytest -s tests/test_por.py`` on 2026-12-24: the
ramp's trip at tt and 27 C against the model (2.5735 V against 2.5619 V),
the steady current against an operating point of the set block (0.130 nA
against 0.092 nA of leakage; the ramp's window still holds the last charging
of floating nodes), and a fall of vdd from 3.0 V to 0.8 V in 100 us at ss and
sf, 0 C, against the model's sweep of M9 and M10 at the n4 that the fall
leaves (1.089 V against 1.100 V at ss, 0.938 V against 0.954 V at sf). The
bench figures themselves are checked on stand-ins of known behaviour in
``tests/test_por_benches.py``.

Corner crossings
----------------

On the schematic, the ramp was run once outside CI at vdd = 3.0 V at ss, ff,
sf and fs, at 0 C and 85 C, each with the resistors and capacitors high and
low (16 runs). The trip lay between 2.427 V (fs, 85 C, high) and 2.698 V (sf,
0 C, low), and the steady current was at most 3.9 nA. The peak current
reached 6.65 uA (sf, 85 C, low), over the stretch row as at the
specification's corners. No binding figure failed there. The study was
repeated on the extracted block with ``python -m aberset.por.crossings``, at
both ends of the supply; POR layout gives its result.
