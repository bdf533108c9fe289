POR datasheet
=============

The ``por`` cell is a power-on reset with brown-out detection for a 3.3 V
I/O supply on SKY130, drawn entirely from 5 V devices. It holds reset
asserted while the supply rises and releases it once the supply passes a trip
point near 2.55 V. A latch then keeps the released state and turns the
detector's supply off, so the block draws only leakage. A fast drop of the
supply asserts reset again through a capacitive brown-out detector, and reset
stays asserted until the supply has come back above the trip. The circuit is
described in POR block, its layout in POR layout, and the detector's model in
Trip model of the POR detector.

Every figure below was simulated on the extracted layout, with the kit's
models at the five process corners. The tables of the specification's rows
come from ``signoff run signoff/por.toml`` in ``.ci/run`` at commit 017bfc9,
which ended in SIGNOFF PASS. The characterisation figures and the plots
come from ``python -m aberset.por.study`` at commit af85f93, whose design is
that of d9b9d2b.

Ports
-----

.. list-table::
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
     - Reset, active low, in the vdd domain, sized for 1 pF
   * - por
     - output
     - Reset, active high, in the vdd domain, sized for 1 pF

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Settled supply
     - Resistors and capacitors
   * - tt
     - typical
     - 3.3 V
     - typical
   * - ss
     - slow NMOS, slow PMOS
     - 3.0 V
     - high
   * - ff
     - fast NMOS, fast PMOS
     - 3.6 V
     - low
   * - sf
     - slow NMOS, fast PMOS
     - 3.3 V
     - typical
   * - fs
     - fast NMOS, slow PMOS
     - 3.3 V
     - typical

Each row holds at every corner and at 0 C, 27 C and 85 C unless its table
names fewer points. The outputs carry 1 pF each in every bench. The supply
ramps from 0 V, so the block powers up from rest.

Specification rows
------------------

Each table gives the row's limit and the least, typical (tt, 27 C) and
greatest figure over the points that the row names. A stretch row is a goal
of the specification that does not bind the sign-off, and a project row is
one that this project adds to guard a figure of its own.

.. include:: datasheet_rows.rst

Power-up
--------

Reset stays asserted (por_n low) while the supply rises, and por_n is
released once the supply has passed the trip. The trip falls with
temperature by about 0.7 mV/K and is highest at sf and lowest at fs. The
release itself follows the trip at once on a slow ramp. On a fast ramp the
detector's start-up timer holds reset for a while after the supply has
settled.

.. list-table:: Ramps from 0 V to the corner's supply, extracted
   :header-rows: 1

   * - Ramp
     - Points
     - Held until 2.3 V
     - Released
     - Trip or release
   * - 10 us
     - every corner at 0, 27 and 85 C
     - 15 of 15 (por_n at most 39 mV)
     - 15 of 15
     - 10.7 us (ff, 0 C) to 31.8 us (ss, 85 C) after the ramp ends
   * - 1 ms
     - tt, 27 C
     - yes
     - yes
     - 2.572 V
   * - 10 ms
     - every corner at 0, 27, 55 and 85 C
     - 20 of 20
     - 20 of 20
     - 2.409 V (fs, 85 C) to 2.630 V (sf, 0 C)
   * - 100 ms
     - tt at 27 C, ss at 0 C, ff at 85 C
     - 3 of 3
     - 3 of 3
     - 2.525 V, 2.566 V and 2.477 V

.. figure:: study/ramp_waveform.png

   The 1 ms ramp at tt and 27 C.

.. figure:: study/trip_temperature.png

   The trip on the 10 ms ramp against temperature at each corner.

The 1 ms ramp trips 35 mV to 41 mV higher than the 10 ms ramp at the same
point (``signoff run`` against the study), because the decision and the
latch's set take about 12 us, while the supply goes on rising at about
3.3 V/ms.

Dips
----

A fast drop of the supply asserts reset through the brown-out detector,
which compares the supply with the level that its capacitor C2 held before
the drop. Whether a dip is seen therefore depends on how far it falls, not
on how long it lasts: a dip of 1 us is seen as well as one of 1 ms. Once the
supply is back above the trip, reset is released after the detector's
start-up timer has run.

.. list-table:: Dip map from the corner's supply, 1 us edges, extracted
   :header-rows: 1

   * - Point
     - Asserted for dips down to
     - Not asserted
     - Reset after a dip to 1.0 V or below
   * - tt, 27 C
     - 1.8 V
     - 2.0 V and 2.2 V
     - 20.2 us to 20.4 us
   * - ss, 0 C
     - 1.4 V
     - 1.6 V to 2.2 V
     - 28.4 us to 28.8 us
   * - ff, 85 C
     - 2.2 V
     - none
     - 15.6 us to 16.1 us
   * - sf, 0 C
     - 1.6 V
     - 1.8 V to 2.2 V
     - 19.0 us to 19.3 us
   * - fs, 85 C
     - not finished in the study's run
     - not finished
     - not finished

Each point of the map was run at the depths 0, 0.5, 0.8, 1.0, 1.2, 1.4, 1.6,
1.8, 2.0 and 2.2 V and the lengths 1, 5, 20 and 100 us and 1 ms, and every
dip that asserted reset was released after the recovery. The point at fs and
85 C and the study's dip trace at tt and 27 C did not finish in this
session's run of the study, which names them in its CSV. They stand on
``signoff/pending``. The dip row of the specification (dip_reassert,
dip_release, reset_width) holds the dip to 1.0 V at fs and 85 C in
``signoff run``. Every dip to 1.2 V or below was asserted at the four points that finished. A dip that is not asserted lies
between the brown-out level and the trip, and that is the detector's nature:
it answers a fast drop of more than 1.3 V to 1.7 V, depending on the
corner, and a shallower dip leaves reset released.

After some shallow dips that are asserted, reset lasts less than 10 us
after the recovery, down to 28 ns: at ff and 85 C a dip to 2.2 V of 20 us
or longer and a dip to 1.4 V to 2.0 V of 100 us or 1 ms, and at tt and 27 C
a dip to 1.6 V or 1.8 V of 100 us or 1 ms. Such a dip leaves the detector biased, so its
start-up timer is not emptied and only the latch is reset (Design review,
finding U4).



.. figure:: study/dip_map.png

   The dip map at the four points that finished. A green square is a dip
   that asserted reset.

Dips during power-up
--------------------

A dip while the supply still rests below the trip, before the first
release, is the block's known weakness. The study lets the supply rest at
2.0 V or 2.25 V, drops it to 1.0 V for 20 us and brings it back to the same
level. At 8 of 10 points reset was released at the resting level, below the trip
and below the specification's 2.3 V. It held only at ss and 0 C and at sf and
0 C with a rest at 2.0 V. The cause is the one of the shallow dips above:
the dip does not empty the start-up timer, and on the recovery the
comparator's two current copies settle about 6 us apart, which lifts det_out
long enough to set the latch (Design review, finding U4). Reset is therefore
only guaranteed if the supply rises without a dip to 1.0 V while it is
between 2.0 V and the trip. The case stands on ``signoff/pending``.

A related case found by review, a fall to 0.8 V held for 0.2 ms after a
release and a recovery over 30 us or 100 us, released reset at 1.36 V to
1.55 V at tt, ss and ff, 0 C on the extracted block (``signoff sim
signoff/por.toml repower`` at commit 2775ce5, Design review, finding W2). It
held at sf and fs and at 85 C. This case is on ``signoff/pending`` as well.

Mismatch
--------

The trip's spread from device mismatch is about 26 mV (1 sigma) at every
corner. The study ran 40 mismatch samples (seed 7) of the 1 ms ramp at the
two corners that lie nearest the limits.

.. list-table:: Trip over 40 mismatch samples, extracted
   :header-rows: 1

   * - Point
     - Samples
     - Mean
     - Sigma
     - Mean less and plus 3 sigma
     - Margin to 2.3 V
     - Margin to 2.8 V
   * - sf, 0 C
     - 2.611 V to 2.726 V
     - 2.674 V
     - 27.1 mV
     - 2.592 V to 2.755 V
     - 292 mV
     - 45 mV
   * - fs, 85 C
     - 2.387 V to 2.501 V
     - 2.449 V
     - 26.6 mV
     - 2.369 V to 2.529 V
     - 69 mV
     - 271 mV

The high side at sf and 0 C keeps 45 mV, short of the 50 mV that the
design aims at, and stands on ``signoff/pending``. The low side at fs and
85 C keeps 69 mV. A trip about 12 mV lower would leave 57 mV on both sides.

.. figure:: study/mismatch.png

   Trip histograms of the 40 samples, with the mean and 3 sigma marked.

Slow falls and sags
-------------------

The brown-out detector answers only fast drops, because its capacitor C2
follows a supply that falls slowly. The study let the supply fall from the
corner's supply to 0 V at 1 V/ms and at 0.1 V/ms, and sag to 2.0 V or 1.5 V
over 10 ms, rest there for 1 ms and come back, at every corner and at 0, 27
and 85 C. Reset counts as asserted where por_n falls through vdd/2 while the
supply is still at least 0.8 V; below that the outputs lose their drive.

A fall of 1 V/ms asserted reset at 1 of 15 points, at a supply of 0.805 V (fs, 0 C). Elsewhere por_n followed the supply down and passed vdd/2 only at 0.568 V to 0.785 V, where the outputs lose their drive.

A fall of 0.1 V/ms asserted reset at 0 of 15 points. Elsewhere por_n followed the supply down and passed vdd/2 only at 0.514 V to 0.687 V, where the outputs lose their drive, or not at all before the supply reached 0.5 V.

A sag to 2.0 V over 10 ms, held 1 ms and back, asserted reset at 0 of 15 points, and reset was released after the return at 15 of 15.

A sag to 1.5 V over 10 ms, held 1 ms and back, asserted reset at 0 of 15 points, and reset was released after the return at 15 of 15.

This is a limitation of the block, not a fault of one corner. A slow sag to
2.0 V or to 1.5 V over 10 ms asserted no reset at any corner, and a slow
fall keeps por_n released until the supply is too low to drive it. A system
that must be reset on such a sag needs a second, level-sensing supervisor.

Area
----

The block measures 350.4 um x 110.4 um, 38670 um2 (``signoff run``, the
row area above), against the specification's 40000 um2. POR layout gives
the floorplan and the area by part.
