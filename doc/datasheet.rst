POR datasheet
=============

The ``por`` cell is a power-on reset with brown-out detection for a 3.3 V I/O
supply on SKY130, drawn entirely from 5 V devices. It holds reset asserted
while the supply rises from 0 V and releases it once the supply passes a trip
point near 2.55 V. A latch then keeps the released state and turns the
detector's supply off, so the block draws only leakage. A fast drop of the
supply asserts reset again through a capacitive brown-out detector, and reset
stays asserted until the supply has come back above the trip. The circuit is
described in POR block, its layout in POR layout, and the detector's model in
Trip model of the POR detector.

Every figure below was simulated on the extracted layout, with the kit's
models at the five process corners. The tables of the specification's rows
come from ``signoff run signoff/por.toml`` in the two-core ``.ci/run`` of
commit 69784f2, whose spec check passed every row. The characterisation
figures and the plots come from ``python -m aberset.por.study`` on commit
8a68e3e, whose block is that of 1e8b5f2, in parts, with the rest taken by
``--reuse``, and its rows are in ``study/study.csv``. The run's
``signoff/por.toml`` named the 20-unit resistor array
(resistor_array_w1p41_l10_r10_r20), as commit 81cabd5 does.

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

Reset stays asserted (por_n low) while the supply rises from 0 V, and por_n
is released once the supply has passed the trip and the detector's start-up
timer has counted its delay above it. The trip falls with temperature by
about 1 mV/K and is highest at sf and lowest at fs. On a fast ramp the
timer holds reset for a while after the supply has settled.

.. list-table:: Ramps from 0 V to the corner's supply, extracted
   :header-rows: 1

   * - Ramp
     - Points
     - Held until 2.3 V
     - Released
     - Trip or release
   * - 10 us
     - every corner at 0, 27 and 85 C
     - 15 of 15
     - 15 of 15
     - 8.1 us to 24.5 us after the ramp ends
   * - 1 ms
     - tt, 27 C
     - yes
     - yes
     - 2.5625 V
   * - 10 ms
     - every corner at 0, 27, 55 and 85 C
     - 20 of 20
     - 20 of 20
     - 2.311 V (fs, 85 C) to 2.556 V (sf, 0 C)
   * - 100 ms
     - tt at 27 C, ss at 0 C, ff at 85 C
     - 3 of 3
     - 3 of 3
     - 2.435 V, 2.484 V and 2.367 V

.. figure:: study/ramp_waveform.png

   The 1 ms ramp at tt and 27 C.

.. figure:: study/trip_temperature.png

   The trip on the 10 ms ramp against temperature at each corner.

The 1 ms ramp releases 97 mV to 132 mV higher than the 10 ms ramp at the
same point (``signoff run`` against the study), because the comparator's
decision takes about 12 us and the timer then counts 13 us to 27 us while
the supply goes on rising at about 3.3 V/ms. On the 10 ms ramp at fs and
85 C the release comes at 2.311 V, 11 mV above the specification's lower
edge, and a supply that rests at 2.30 V there is released. This stands on
``signoff/pending`` (Design review, finding H7).

Dips
----

A fast drop of the supply asserts reset through the brown-out detector,
which compares the supply with the level that its capacitor C2 held before
the drop. Whether a dip is seen therefore depends on how far it falls, not
on how long it lasts: a dip of 1 us is seen as well as one of 1 ms. The
brown-out empties the detector's start-up timer, and the timer stays empty
while the comparator reads below the trip. Reset is therefore released only
after the timer's whole delay, counted from the moment the supply is back
above the trip.

The figures of this section, of Dips during power-up and of Mismatch come
from ``python -m aberset.por.study --parts dip rising_dip hold_mismatch
mismatch`` on commit 8a68e3e, as the introduction describes.

Each point of the map was run from the corner's supply with 1 us edges, at
the depths 0, 0.5, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0 and 2.2 V and the
lengths 1, 5, 20 and 100 us and 1 ms. The reset width runs from the end of
the recovery edge to the rise of por_n through vdd/2.

.. list-table:: Dip map from the corner's supply, 1 us edges, extracted
   (``python -m aberset.por.study``, commit 8a68e3e)
   :header-rows: 1

   * - Point
     - Asserted at every length for dips down to
     - Not asserted
     - Reset after a dip to 1.0 V or below
     - Reset after the shallower asserted dips
   * - tt, 27 C
     - 1.8 V
     - 2.0 V and 2.2 V
     - 16.0 us to 16.2 us
     - 14.4 us (1.8 V, 20 us) to 16.1 us
   * - ss, 0 C
     - 1.4 V
     - 1.6 V to 2.2 V
     - 22.6 us to 23.0 us
     - 22.1 us (1.4 V, 1 ms) to 22.7 us
   * - ff, 85 C
     - 2.2 V
     - none
     - 12.3 us to 12.7 us
     - 10.4 us (2.2 V, 5 us) to 12.5 us
   * - sf, 0 C
     - 1.6 V
     - 1.8 V to 2.2 V
     - 15.3 us to 15.5 us
     - 14.7 us (1.6 V, 1 ms) to 15.3 us
   * - fs, 85 C
     - 2.2 V
     - none
     - 17.3 us to 18.0 us
     - 15.3 us (2.2 V, 5 us) to 17.8 us

At every point, every dip to 1.2 V or below asserted reset at
every length, every asserted dip was released after the recovery, and every
reset lasted at least 10 us after the supply was back. The shortest reset,
10.4 us, followed a dip to 2.2 V for 5 us at ff and 85 C. The reset after a
dip varies by at most 2.3 us at each point, because the timer counts its
whole delay after each one. A dip that is not asserted lies between the
brown-out level and the trip, and that is the detector's nature: it answers
a fast drop of about 1.3 V to 1.7 V from the corner's supply, depending on
the corner, and a shallower dip leaves reset released.

The point at fs and 85 C and the dip trace at tt and 27 C were run
afterwards by the same study with ``--reuse``, which took the other points
from the first run's folders, and the CSV holds all five points.

The map does not cover a dip during the timer's count. The review of the
hold found that a drop to 1.6 V to 2.2 V in 1 us, which does not fire the
brown-out detector, within the last few microseconds of the timer's delay
releases reset at the dropped level (Design review, finding H6). That case
stands on ``signoff/pending``.

.. figure:: study/dip_map.png

   The dip map at the five points (``python -m aberset.por.study``, commit
   8a68e3e). A green
   square is a dip that asserted reset and released it at least 10 us after
   the recovery.

.. figure:: study/dip_waveform.png

   The dip to 1.0 V for 20 us at tt and 27 C, with the supply and por_n
   (``python -m aberset.por.study``, the dip trace, commit 8a68e3e).

Dips during power-up
--------------------

Reset must stay asserted if the supply dips while it still rests below the
trip, before the first release. The detector's start-up timer is held empty
while the comparator reads below the trip, so the recovery from such a dip
cannot release reset. The study lets the supply rise at the corner's supply
per millisecond to 2.0 V or 2.25 V and rest there, drops it to 1.0 V for
20 us and brings it back to the same level for 0.2 ms. Reset counts as held
while por_n stays below 0.3 V for the whole run.

.. list-table:: Dip to 1.0 V for 20 us during power-up, extracted
   (``python -m aberset.por.study``, commit 8a68e3e)
   :header-rows: 1

   * - Point
     - Rest at 2.0 V
     - Rest at 2.25 V
     - Highest por_n
   * - tt, 27 C
     - held
     - held
     - 10.9 mV
   * - ss, 0 C
     - held
     - held
     - 12.1 mV
   * - ff, 85 C
     - held
     - held
     - 9.4 mV
   * - sf, 0 C
     - held
     - held
     - 13.2 mV
   * - fs, 85 C
     - held
     - held
     - 16.7 mV

Reset was held at all 10 points, so it was never released below the trip.
Before the mend, the study at commit af85f93 released reset at the resting
level at 8 of these points. The highest por_n comes early in the ramp, while
the supply is between 0.36 V and 0.86 V, and not from the dip.

A second power-up after a release is the other case that the timer's
restart covers. The supply falls to 0.8 V in 1 us, stays there for 0.2 ms
and comes back to the corner's supply over 100 us. Before the mend this
released reset at 1.36 V to 1.55 V at tt, ss and ff, 0 C (``signoff sim
signoff/por.toml repower`` at commit 2775ce5). The study ran it, and the
dip during power-up from 2.25 V, on 10 mismatch samples (seed 7) at tt and
ff, 0 C. The release level is vdd where por_n last rises through
vdd/2.

.. list-table:: Hold over 10 mismatch samples, extracted
   (``python -m aberset.por.study``, commit 8a68e3e)
   :header-rows: 1

   * - Case
     - Point
     - Held
     - Released
     - Release level
   * - Second power-up from 0.8 V
     - tt, 0 C
     - 10 of 10
     - 10 of 10
     - 2.977 V to 3.109 V
   * - Second power-up from 0.8 V
     - ff, 0 C
     - 10 of 10
     - 10 of 10
     - 2.906 V to 3.043 V
   * - Dip during power-up from 2.25 V
     - tt, 0 C
     - 10 of 10 (por_n at most 11.9 mV)
     - not released, as the supply stays at 2.25 V
     - none
   * - Dip during power-up from 2.25 V
     - ff, 0 C
     - 10 of 10 (por_n at most 11.2 mV)
     - not released, as the supply stays at 2.25 V
     - none

Every sample held reset until the supply was back above 2.3 V, and no
sample released below 2.3 V. On the second power-up reset was released 87 us
to 92 us after the start of the recovery at tt and 75 us to 80 us after it
at ff, once the timer had counted its whole delay again.

Mismatch
--------

The trip's spread from device mismatch is 24 mV to 25 mV (1 sigma) at the
two corners that lie nearest the limits. The study ran 40 mismatch samples
(seed 7) of the 1 ms ramp at each of them.

.. list-table:: Trip over 40 mismatch samples, extracted
   (``python -m aberset.por.study``, commit 8a68e3e)
   :header-rows: 1

   * - Point
     - Samples
     - Mean
     - Sigma
     - Mean less and plus 3 sigma
     - Margin to 2.3 V
     - Margin to 2.8 V
   * - sf, 0 C
     - 2.609 V to 2.718 V
     - 2.662 V
     - 25.4 mV
     - 2.586 V to 2.738 V
     - 286 mV
     - 62 mV
   * - fs, 85 C
     - 2.385 V to 2.491 V
     - 2.436 V
     - 24.0 mV
     - 2.364 V to 2.508 V
     - 64 mV
     - 292 mV

Both sides keep more than the 50 mV that the design aims at, 62 mV to
2.8 V at sf and 0 C and 64 mV to 2.3 V at fs and 85 C, so the two margins
are nearly equal. The mean lies 12 mV to 13 mV lower at both points than in
the study at commit af85f93, before the mend, which left 45 mV on the high
side at sf and 0 C. These margins hold for the 1 ms ramp. A slower ramp
trips lower, and at fs and 85 C the review of the hold found the 10 ms ramp
releasing at 2.311 V (Design review, finding H7, on ``signoff/pending``).

.. figure:: study/mismatch.png

   Trip histograms of the 40 samples, with the mean and 3 sigma marked
   (``python -m aberset.por.study``, commit 8a68e3e).

Slow falls and sags
-------------------

The brown-out detector answers only fast drops, because its capacitor C2
follows a supply that falls slowly. The study let the supply fall from the
corner's supply to 0 V at 1 V/ms and at 0.1 V/ms, and sag to 2.0 V or 1.5 V
over 10 ms, rest there for 1 ms and come back, at every corner and at 0, 27
and 85 C. Reset counts as asserted where por_n falls through vdd/2 while the
supply is still at least 0.8 V; below that the outputs lose their drive.

A fall of 1 V/ms asserted reset at 0 of 15 points. por_n followed the
supply down and passed vdd/2 only at 0.562 V to 0.795 V (fs, 0 C), where
the outputs lose their drive. The study at commit af85f93, before the
hold was mended, counted fs at 0 C as asserted, at 0.805 V, just above the
0.8 V at which the study counts a fall as asserted.

A fall of 0.1 V/ms asserted reset at 0 of 15 points. por_n passed vdd/2
only at 0.512 V to 0.678 V, or not at all before the supply reached 0.5 V
(tt and ff, 85 C).

A sag to 2.0 V or to 1.5 V over 10 ms, held 1 ms and back, asserted reset at
0 of 15 points each, and reset stayed released after the return at 15 of 15.

These figures come from the study on commit 8a68e3e, as the introduction
describes.

This is a limitation of the block, not a fault of one corner. A slow sag to
2.0 V or to 1.5 V over 10 ms asserted no reset at any corner, and a slow
fall keeps por_n released until the supply is too low to drive it. A system
that must be reset on such a sag needs a second, level-sensing supervisor.
A slow fall that stops above 0 V is no power-up from rest. The latch can
keep its released state below the 0.8 V at which the outputs lose their
drive, so a supply that comes back from such a fall can find reset
released, and the block then asserts no reset at all. A reset on power-up
is given only when the supply starts from 0 V, or after a drop that the
brown-out detector sees.

Area
----

The block's outline measures 342.0 um x 110.8 um, and ``signoff run`` reads
its area as 38061 um2 (the row area above), against the specification's
40000 um2. POR layout gives
the floorplan and the area by part.
