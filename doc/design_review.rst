Design review
=============

The POR plan was reviewed before any part of it was built. Each finding below
is either covered by a test, a run or a planted fault of this repository, or
stands as a row of ``signoff/pending`` until the part that it concerns is
built. CI prints that list on every run.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Id
     - Finding
     - Covered by
   * - R1
     - The comparator decided on an NMOS threshold, not on I1 = I2
     - The detector compares copies of both branch currents (``aberset/por/detector.py``).
       ``tests/test_detector.py`` reads the branch crossover and the supply at which
       det_out rises at tt, ss and ff, 0 C and 85 C, and requires the decision within
       0.4 % of I1 = I2; its 40-sample run at tt and 27 C holds the model's sigma.
       The block's trip_sigma row stays pending until the POR schematic exists.
   * - R2
     - The trip equation left out currents through R2, and the first probe
       was read at an offset
     - ``aberset/por/trip.py`` takes (2 + 2k) I R2 + VSG + VEB. ``tests/test_trip.py``
       compares it at tt and 27 C with a hand calculation that catches a factor of 2
       in the R2 term, and ``tests/test_detector.py`` with the schematic within 20 mV
       at six points.
   * - R3
     - The brown-out detector could not fire at ss from 3.0 V
     - ``python -m aberset.por.trip`` gives the level where M9, with its well on n4,
       overcomes M10 (four 0.42/20 gates in series), at ss, sf and fs at 0 C from
       3.0 V (least 1.727 V) and at ff and 85 C from 3.1 V (2.159 V). The dip bench
       reasserts reset at ss and 0 C and at every other corner on the POR
       schematic (dip_reassert in ``signoff run``), and ``tests/test_por.py`` holds a
       slow fall against the model's sweep within 50 mV.
   * - R4
     - M13 could not set a latch that is skewed towards reset
     - M13 passes det_out to Mset, which pulls n1 low; the latch is built of two NOR
       gates, so the set input also cuts n1's pull-up and nothing fights it. The
       ramp and dip benches release at sf and fs at 0, 27 and 85 C on the POR
       schematic (trip_rise and dip_release in ``signoff run``).
   * - R5
     - A reset that ends inside the dip passed both dip figures
     - The clamp holds ve at vss while M0 is off, and det_out is held low until the
       detector is biased. The dip bench's stand-in with a reset that ends inside
       the dip gives reasserted = 0 (``tests/test_por_benches.py``).
   * - R6
     - The kit's PNP rings could satisfy the guard ring rule
     - The guard ring rule's unit tests (``tests/test_guard_ring_rule.py``),
       which fail the array without its ring with the units abutted and their
       collector rings merged, and with the units spaced, and the
       ``no_guard_ring`` fault of ``signoff/por.toml``, which ``signoff run``
       plants in a copy and checks with ``make check``.
   * - R7
     - Opening the latch's cross-coupling need not keep the switch on
     - The faults ``latch_feedback_typ`` and ``latch_feedback_max`` tie M0's gate
       to vss and the clamp off; ``signoff run`` sees i_steady_typ and i_steady_max
       fail on the patched copy.
   * - R8
     - The fault entries had no build step
     - Every ``[[fault]]`` entry of ``signoff/por.toml`` has
       ``build = "make build"``, and ``make build`` writes every netlist and
       layout and nothing else. CI runs ``make build``, ``make check``,
       ``signoff run`` whole and then ``make test``.
   * - R9
     - i_peak measured the output edge, and the detection current passes
       5 uA at ff
     - The ramp bench stops the window where por_n passes 0.1 vdd; a stand-in with
       a large pulse after that point gives the detection current alone
       (``tests/test_por_benches.py``). The detection current at the crossover is
       at most 2.58 uA (k = 1, R1 = 8 units). The stretch row i_peak is still
       missed on the schematic (7.7 uA at sf and 27 C), because the latch's skew
       capacitors are charged in the last 0.5 us before por_n passes 0.1 vdd; it
       stands on ``signoff/pending``.
   * - R10
     - The PNP 1:4 fault barely moved the trip
     - ``python -m aberset.por.trip`` gives the 1:4 trip at every corner and
       temperature: below 2.3 V at 7 of 15 points, least 2.144 V at fs and 85 C,
       with no change to the design (Trip model of the POR detector, Results). The
       fault ``pnp_ratio_1_4`` makes four Q1 units dummies and ``signoff run`` sees
       trip_rise fail; ``tests/test_por.py`` compares the faulted schematic with the
       model at every corner at 27 C within 30 mV. The array's own delta VBE row
       ``pnp_ratio`` and its ``open_q1_emitter`` fault hold the array's ratio, not
       the trip.

Cases of the second review
--------------------------

The second review worked from the plan and the specification alone. Its cases
are entered here where they hold for the plan.

S1, a fast partial recovery releases reset below the trip point
   After a dip to 1.0 V, the supply returns to 2.2 V in 1 us and stays there.
   Mc lifts the comparator node within about 0.1 us, while the copy of I2
   needs about 0.2 us to charge the gates of the NMOS mirror. The plan
   releases the pull-down on det_out as soon as a node mirrored from Ma shows
   bias, so det_out can pulse high and set the latch at 2.2 V, below the trip.
   The dip bench recovers to 3.3 V and would count that false set as a
   correct release.

   The detector therefore holds det_out low through a NOR gate until a
   start-up timer has run. The timer starts only once Mn3, a third output of
   the NMOS mirror, carries the copy of I2 and pulls the bias sense node nb
   low against a weak pull-up. Whenever the detector loses its bias (ve falls
   or is clamped), nb rises and discharges the timer, so the hold is engaged
   again when ve returns. ``tests/test_detector.py`` steps ve from 1.0 V to
   2.2 V in 1 us at every corner and at 0, 27 and 85 C. In ``make test`` on
   2026-12-24 the comparator node stayed high for at most 7.06 us after the
   step started (ss, 0 C), and the hold was released after at least 17.59 us
   (ff, 0 C), more than twice that. At tt and 27 C, sf and 0 C, ss and 0 C
   and fs and 85 C det_out stayed below 1 mV. On the POR schematic the
   partial_recovery row holds por_n low at every corner and at 0, 27 and
   85 C in ``signoff run``.

Review of the changed parts
---------------------------

T1, the trip spread at the probe's sizes is twice the limit
   The model computes the spread by part from the kit's mismatch slopes. It
   found that the copies and the NMOS mirror, not Ma and Mb, carry most of
   it: the copies turn the diodes' gate voltages back into currents, so an
   offset in Ma or Mb reaches the decision only through the PNP's slope,
   while an offset in a copy or in the mirror reaches it with the loop gain.
   The plan's gain G also leaves out the slopes of VSG and VEB, about 40 %
   at these sizes. With the copies at 320 um2 and the mirror in strong
   inversion (two 2/20 gates in series), the model gives 25.9 mV at worst.
   ``tests/test_detector.py`` holds a 40-sample run at tt and 27 C within
   25 % of it; it gave 27.1 mV against the model's 25.8 mV. On the POR
   schematic, trip_sigma gave 29.2 mV to 29.9 mV at tt, ss and ff in
   ``signoff run``.

T2, the sense of det_out
   det_out is the comparator node through an inverter and a NOR gate on ve,
   so it rises above the trip. ``tests/test_detector.py`` reads the supply at
   which det_out rises, and trip_rise is met at every corner on the POR
   schematic. The sense of every control node is below.

T3, the agreement of the model and the schematic
   The model solves the PNP's emitter-fed Gummel-Poon currents with ISE, NE,
   NF, VAR and IKF from the kit, which put delta VBE 1.2 % over VT ln 8
   (``tests/test_trip.py`` compares it with ngspice's operating point). The
   mirror's VGS is kept near the comparator node's decision level, so the
   decision lay within 0.08 % of the crossover at the six points in
   ``make test`` on 2026-12-24, and the model within 5 mV of the schematic;
   ``tests/test_detector.py`` requires 0.4 % and 20 mV.

T4, the brown-out level
   ``python -m aberset.por.trip`` finds the level by a DC sweep of M9 on the
   held n4 against M10 (0.42/20), with n4 charged by a transient from 3.0 V
   (3.1 V at ff and 85 C). ``tests/test_por.py`` lets vdd fall from 3.0 V to
   0.8 V in 100 us on the POR schematic at ss and sf, 0 C. C2 drains through
   M9 as the supply nears the level, so n4 is read where the brown-out output
   fires and the model's sweep is taken at that n4; they agreed within 16 mV.
   The slower the fall, the lower the level (1.09 V at ss with n4 down to
   1.93 V), so the detector answers fast drops such as the dip, as in the
   paper.

.. list-table:: Sense of the control nodes
   :header-rows: 1

   * - Node
     - In reset (vdd below the trip)
     - After release
   * - det_out
     - low, also while the start-up timer holds it
     - high while ve is above the trip and the timer has run
   * - n1
     - high
     - low, pulled by Mset when det_out rises
   * - n2 (latch_out)
     - low
     - high
   * - M0's gate
     - low, so M0 conducts and ve follows vdd
     - high, so M0 is off and the clamp holds ve at vss

The POR schematic follows this table.

Findings on the built POR
-------------------------

These findings come from the extracted block, from the characterisation
study and from two reviews of the changes below, each by a reviewer with
no part in the change, who tried to break it in simulation.

U1, the high-side margin at sf and 0 C
   After extraction the trip spanned 2.489 V (fs, 85 C) to 2.703 V (sf,
   0 C) at commit ec5fb5a, about 30 mV above the schematic because of the
   wiring on the comparator node. 40 mismatch samples at sf and 0 C gave
   2.643 V to 2.750 V with a sigma of 25.4 mV, so the mean plus 3 sigma lay
   about 20 mV below 2.8 V, while at fs and 85 C the mean minus 3 sigma lay
   about 115 mV above 2.3 V. The sizing now aims at the extracted figures,
   with R1 of 10 and R2 of 24 units, and ``signoff run`` at commit 6c48f4d
   gave 2.445 V (fs, 85 C) to 2.670 V (sf, 0 C). The project row
   trip_centred holds the trip between 2.40 V and 2.70 V at every corner and
   at 0, 27 and 85 C, and the study reads the margins at sf and 0 C and at
   fs and 85 C from 40 samples each. On the design of commit d9b9d2b they
   are 45 mV to 2.8 V at sf and 0 C and 69 mV to 2.3 V at fs and 85 C
   (POR datasheet, Mismatch), so the high side is still 5 mV short of the
   50 mV aim and stands on ``signoff/pending``.

U2, the latch rested half set on a 10 ms ramp
   The study at commit c66bdc7 found that on a 10 ms ramp the extracted
   block never released at tt and 0 C, sf and 0 C and ss and 55 C, and
   released late elsewhere (3.184 V at ff and 0 C, 3.127 V at tt and 27 C,
   3.097 V at sf and 27 C, 2.811 V at ss and 85 C). A 100 ms ramp at tt and
   27 C released at 3.127 V. In the stuck runs gset sat near 0.9 V, n1 near
   1.1 V and n2 between 0.74 V and 1.37 V. M13 had its gate on n2 itself, so
   it began to close as soon as n2 moved, and on a slow ramp the set drive
   fell away before the latch had regenerated. M13's gate is now on nd, the
   buffered copy of n2, which switches only once n2 is well up. The rows
   slow_ramp_trip and slow_ramp_released hold the 10 ms ramp at every corner
   and at 0, 27 and 85 C, and the fault latch_rests_half_set, which puts the
   gate back on n2, fails the row slow_ramp_tt, the trip at tt and 0 C. On
   the design of commit d9b9d2b the fault no longer leaves the latch resting,
   because the reset pull-down is weaker since attempt 1 below, but it sets
   late, at 2.854 V against 2.550 V (``signoff run`` of the fault in a copy).
   The row judged whether por_n was released and so missed that, and it now
   judges the trip, between 2.3 V and 2.8 V.

U3, i_peak saw the set edge only by chance
   The ramp bench averaged the supply current over 1 us windows on a 50 ns
   grid, and took the last window that ended before por_n passed 0.1 vdd.
   The latch's set edge, which carries about 3 pC, falls in the last 50 ns
   before that point, so whether it was counted depended on where the grid
   fell. A probe of attempt 2 below, extracted, at ff and 85 C
   found 31 uA on average in the last 0.1 us before the cut-off, while the
   bench read 3.4 uA for the same run. The bench now also measures the window that
   ends at the cut-off itself, on the simulator's own points, and
   ``tests/test_por_benches.py`` feeds it a stand-in with a 130 ns pulse
   that ends 20 ns before the cut-off (2.45 pC by hand, read as 2.41 pC; the
   old bench read 1.9 pC to 2.1 pC). On the design of commit 6c48f4d the
   corrected bench gives 5.44 uA to 6.38 uA, over 5 uA at every point, where
   the old one gave 2.80 uA to 5.62 uA.

U4, a dip during power-up releases reset below the trip
   The review of M13's gate (V5 below) found that a dip to 1.0 V for 20 us,
   while a 10 ms ramp rests below the trip, releases reset about 1 us after
   the supply comes back. On the schematic of commit 6c48f4d it released at
   2.258 V when the dip started at 2.25 V, at tt and fs, 0 C and 85 C,
   below the specification's 2.3 V. ``benches/rising_dip.sp`` rests the
   supply at 2.25 V, dips it and brings it back to 2.25 V. Traces of an
   extracted run at tt and 0 C, on a trial design with the NMOS described
   below, show the cause. During the dip the NMOS mirror's gate y falls only
   from 1.03 V to 0.78 V, so Mn3 keeps nb low and the bias sense never sees the
   dip, and the timer node t falls only to 1.55 V through the timer's PMOS
   chain, which leaves hold low. After the recovery the copy of I1 lifts the
   comparator node within 1 us, while the copy of I2 needs about 6 us to
   bring y back. In a run with Mset's gate tied low, det_out was high from
   about 1.5 us to 7.3 us after the recovery, and in the block that pulse
   sets the latch. The
   brown-out output hardly moves from a 2.25 V rest (n4 at 1.79 V, bo at
   most 0.2 V). An NMOS that empties t from bo held the case at tt and
   85 C and at fs and 0 C and 85 C, but not at tt and 0 C, so it was not
   kept. A fix needs a hold that answers the dip itself, or a filter on the
   comparator longer than its 6 us excursion, which adds about 20 mV to the
   1 ms ramp's trip. The study runs the case at its dip points
   (POR datasheet, Dips during power-up), and the finding stands on
   ``signoff/pending`` as ``aberset:study:rising_dip``.

U5, a return from a slow fall above 0 V
   A slow fall that stops above 0 V and comes back can assert no reset: the
   brown-out detector misses it (POR datasheet, Slow falls and sags).

Attempts at a quieter set edge
------------------------------

The stretch row i_peak asks for at most 5 uA, averaged over 1 us, before
por_n passes 0.1 vdd on the 1 ms ramp. Near the trip at 85 C the detector
draws 2.1 uA to 2.6 uA, the comparator's transition adds 0.3 pC to 0.5 pC,
and the
latch's set edge about 3.1 pC in its last 0.1 us: 2.15 pC of it charges the
two skew capacitors of 0.43 pF each from vdd, and the rest charges the
buffer, M0's gate and por_n up to 0.1 vdd. Each attempt below was measured
on the extracted block with ``signoff sim signoff/por.toml ramp --samples 0
--at temp=0,27,85`` and the corrected bench.

.. list-table:: i_peak after extraction, 5 corners at 0, 27 and 85 C
   :header-rows: 1

   * - Design
     - Least
     - Greatest
     - Points over 5 uA
   * - Commit 6c48f4d
     - 5.44 uA
     - 6.38 uA (sf, 85 C)
     - 15
   * - 1: reset pull-down on gset of four 0.42/10 gates in series
     - 4.82 uA
     - 6.06 uA (ff, 85 C)
     - 12
   * - 2: as 1, with det_out's NOR gates at 0.42/4
     - 4.66 uA
     - 5.63 uA (ff, 85 C)
     - 11
   * - 3: as 2, without the skew capacitor on n2
     - 3.66 uA
     - 4.74 uA (ff, 85 C)
     - 0

A weaker pull-down on gset takes less of det_out's slow rise through M13
before the set, and longer NOR gates draw less crossover current while the
comparator node moves. Neither touches the set edge's charge, which only the
third attempt halves. n1's capacitor to vdd keeps n1 at vdd while the supply
rises, so n2's pull-up stays off and n2's pull-down holds it low, and the
10 us ramp held reset at every corner and at 0, 27 and 85 C without the
second capacitor (``signoff sim`` of study_ramp at rise=10u). Attempt 3 met
every other row but the area: the pull-down's four gates lengthened the
logic row, and the block grew to 41054 um2 against 40000 um2. With the
pull-down split between the logic row and the brown-out row, the block is
kept at 38670 um2 and attempt 3 is the design from commit d9b9d2b on. On
that design ``signoff run`` met every row, with i_peak at 3.56 uA to 4.69 uA
(ff, 85 C).

Review of M13's gate on nd
--------------------------

A reviewer with no part in the change tried to break M13's gate on nd by
simulation, on the schematic of commit 6c48f4d and on its extracted block at
tt and sf, 0 C. Every ramp released once, and the latch switched exactly
once.

.. list-table:: Cases of the review
   :header-rows: 1

   * - Case
     - Points
     - Figure
   * - 10 ms ramp, schematic
     - every corner at 0 C and 85 C
     - released at 2.410 V (fs, 85 C) to 2.633 V (sf, 0 C)
   * - 100 ms ramp, schematic
     - every corner at 0 C
     - released at 2.468 V (fs) to 2.633 V (sf)
   * - 1 V/s creep from 2.45 V to 2.75 V
     - tt and sf, 0 C
     - released at 2.552 V and 2.633 V, det_out above vdd/2 for 4.9 ms and
       5.1 ms before the release
   * - ramp that stops at 2.7 V and holds 5 ms
     - sf, 0 C
     - released at 2.633 V on the way up, stayed released
   * - 10 ms ramp, extracted
     - tt and sf, 0 C
     - released at 2.551 V and 2.632 V
   * - 20 us dip to 1.0 V from 2.508 V during the 10 ms ramp
     - tt, 0 C
     - released at 2.515 V, 0.5 us after the recovery (V5)

V1, documents
   The plan and this record did not yet carry the change. It is entered
   here as finding U2. The plan's paragraph on the latch still puts M13's
   gate on n2 and the skew capacitors on both nodes, and this project
   departs from it in both.

V2, the latch is half way when M13 closes
   When nd crosses vdd/2, n1 is at 0.68 V to 0.93 V and n2 at 1.51 V to
   1.67 V, and the latch finishes the set on its own. It did at every point
   tried. A faster nd or a slower latch would move this point towards the
   latch's threshold, and the fault latch_rests_half_set, which restores only
   the old gate, would not catch that. No row holds this margin.

V3, gset below ground after the release
   ns's fall couples gset down to -0.5 V to -0.6 V on the schematic (-0.13 V
   and -0.27 V extracted), and gset then floats, since M13, the reset
   pull-down and the brown-out pull-down are all off, and creeps up on
   leakage (0.92 V 1.1 ms after the release at ff and 0 C). The latch is set
   by then and n1 is low, so Mset draws no current. It is not a second set.

V4, the set drive
   gset reaches only 0.81 V (sf, 0 C) to 1.08 V (fs, 0 C) before M13
   closes, because the reset pull-down fights M13 while det_out rests near
   1.5 V, so the set takes about 15 us on a 10 ms ramp. The trip did not
   move with the ramp rate (within 1 mV from 10 ms to 1 V/s). The pull-down
   is four gates in series since attempt 1 above, which weakens that fight.

V5, a dip during the ramp
   This is finding U4. The reviewer read gset and det_out as staying low,
   but the trace of its own run shows det_out rising to 1.9 V and gset to
   1.85 V 0.23 us after the supply was back, just before n1 fell. The
   mismatch samples at 10 ms, the dip, partial_recovery and ripple benches
   after the change and the power cycle were not run by this review.

Review of the quieter set edge
------------------------------

A second reviewer with no part in attempts 1 to 3 tried to break them on
the extracted block of attempt 3, and ran the same decks on commit e538fc2,
the design before the attempts. Its cases are below. It did not break the
attempts on the cases it was asked to try, and found a second power-up that
fails both designs (W2).

.. list-table:: Cases of the review, extracted
   :header-rows: 1

   * - Case
     - Points
     - Figure
   * - 1 us and 10 us ramps
     - every corner at 0 C and 85 C
     - held until 2.3 V and released; n2 peaks at 0.370 V on the 1 us
       ramp (fs, 0 C), against 23 mV to 31 mV on commit e538fc2
   * - 10 mismatch samples (seed 11) on the 1 us ramp
     - ss, 0 C
     - held, n2 0.332 V to 0.353 V
   * - plateau at 0.6 V, 0.8 V and 1.0 V for 100 us during the ramp
     - every corner at 0 C and 85 C
     - held, n2 at most 0.285 V
   * - fall to 0.3 V, 0.5 V or 0.8 V for 0.2 ms, recovery in 10 us
     - every corner at 0 C and 85 C
     - held, gset at most 0.62 V
   * - fall to 0.8 V for 0.2 ms, recovery in 30 us or 100 us
     - tt, 0 C
     - released at 1.54 V and 1.38 V (W2); commit e538fc2 released at
       1.70 V, 1.52 V and 1.35 V with recoveries of 10 us, 30 us and 100 us
   * - rest at 2.2 V for 100 ms
     - tt, ff, sf and fs at 85 C
     - held, gset at most 0.113 V, trip afterwards 2.42 V to 2.58 V
   * - partial_recovery
     - every corner at 0 C and 85 C
     - held
   * - dip
     - ss and sf, 0 C
     - asserted and released, reset 28.5 us and 19.1 us
   * - i_peak on a 0.5 ms and a 2 ms ramp
     - ff and sf, 85 C
     - 4.76 uA and 4.38 uA at ff, 4.63 uA and 4.15 uA at sf

W1, the latch powers up nearer its edge
   Without the capacitor on n2, n2 rises to 0.37 V on a 1 us ramp, where it
   stayed near 30 mV with it. Every ramp and plateau held, but the margin to
   n2's threshold is smaller. No row holds it, and the study's 10 us ramps
   read only whether reset was held.

W2, a second power-up from 0.8 V releases reset near 1.5 V
   After the release, the supply falls to 0.8 V in 1 us, rests there for
   0.2 ms and comes back over 30 us or 100 us. At tt and 0 C por_n rises at
   1.54 V and 1.38 V, with det_out at 1.34 V and gset at 1.06 V, far below
   the trip. Commit e538fc2 fails the same case at recoveries of 10 us, 30 us
   and 100 us, so the attempts narrow the failure but do not cause it. On commit
   2775ce5, which has the design of d9b9d2b, the extracted block releases at
   1.36 V to 1.55 V at tt, ss and ff, 0 C, with recoveries of 30 us and
   100 us, and holds at sf and fs and at 85 C. Its schematic holds the case
   at tt and ss, 0 C, so the failure comes with the extracted wiring. The
   cause was not traced. Like U4, it is a state of the detector's hold that
   the specification's benches do not reach. ``benches/repower.sp`` holds the case, and it stands on
   ``signoff/pending`` as ``aberset:review:repower`` with the figures of the
   final design.

W3 to W6
   The weaker pull-down held gset at most 0.113 V over 100 ms at 2.2 V and
   85 C, and the slower NOR gates kept partial_recovery and the dip. The
   documents that still named the capacitor on n2 are corrected. The i_peak
   margin is about 5 % at ff and 85 C, and it shrinks on a faster ramp
   (4.76 uA on a 0.5 ms ramp).

The reviewer did not run mismatch at fs and 0 C, ramps of 100 ns or 300 ns,
the second power-up at other corners or from other levels, or i_peak at
every corner on the other ramps.

The hold restarted on every assertion of reset
----------------------------------------------

Three cases released reset too early on the extracted block at commit
24e985a: the second power-up (W2 above), the dip during power-up (U4 above)
and the short resets after long shallow dips (U5). Each was traced on the
extracted netlist of that design, and each has one cause. The start-up
timer counts from the moment the bias sense sees the detector biased, and
nothing empties it again once it has run out, while the detector stays
biased or is switched off.

W2, traced
   After the first release, ve is clamped and the timer node t keeps 0.70 V
   to 0.71 V, where its PMOS chain stops conducting, until the end of the run
   (tt, 0 C, a fall to 0.8 V, a recovery over 100 us). During the rest ve
   follows vdd down to 0.8 V, the timer inverter reads t as high, hold is low,
   and det_out follows the floating comparator node up to 0.53 V to 0.66 V. bo
   keeps the latch in reset until vdd is back near 1.5 V (bo 0.04 V at
   1.55 V), and det_out then reaches gset through M13 and sets the latch.

U4, traced
   While the supply rests at 2.25 V the detector is biased and the timer has
   run out. The dip to 1.0 V leaves the NMOS mirror biased (y falls only from
   1.03 V to 0.78 V), so the bias sense does not see it, and t falls only to
   1.55 V. After the recovery the copy of I1 lifts the comparator node within
   1 us, while the copy of I2 needs about 6 us to bring y back, and det_out
   pulses high from about 1.5 us to 7.3 us after the recovery. hold is low, so
   the pulse sets the latch at the resting level.

U5, traced
   A dip to 2.2 V for 1 ms at ff and 85 C, extracted, design of 24e985a.
   bo resets the latch and ve comes up to 2.2 V from its clamp, so the bias
   sense empties t and the timer starts. The comparator reads below the trip
   for the whole dip, and the timer runs out inside it (t at 0.73 V 29 us
   into the dip and 2.07 V after 100 us, hold low from then on). When the
   supply comes back to 3.6 V, the comparator node rises within 1 us and
   det_out sets the latch, so reset lasts 28 ns after the supply is back.

The mend empties t in two ways. An NMOS (xmc) with its gate on cinv holds t
empty whenever the comparator reads below the trip, so the timer counts its
delay only with vdd above the trip and the detector biased, and a pulse of
the comparator shorter than the delay (the 6 us of U4) empties it again. An
NMOS (xmb) with its gate on bo, through the detector's port clear, empties t
on every brown-out, while ve is still too low for the comparator or the bias
sense to decide. The level is therefore the comparator's own decision, and
the release on the 1 ms ramp comes one timer delay after it. A separate
level sense below the trip would avoid that delay, but it needs its own
reference running from ve and lying above 2.26 V at ff and 85 C (the
shallowest dip that asserts reset there) and below the trip at every corner,
within the 1330 um2 that the area limit leaves.

The delay costs trip and i_peak, and the timer is shortened and the trip
lowered to pay for it. With the old timer (eight gates, 25 us to 37 us) the
release rose by 75 mV to 125 mV, the trip reached 2.754 V at sf and 0 C and
i_peak 5.47 uA at sf and 85 C. The comparator's node now rests at mid-rail
for the whole delay, and its inverter and the timer inverter, which sees t
ramp slowly, draw crossover current, so both are made long (the
comparator inverter's PMOS 0.42/20, the timer inverter 0.42/16). The delay
also sets the reset width after the dip to 1.0 V, which must stay at least
10 us at ff and 0 C, where the timer is fastest, so it can't be shorter than
about 10 us there. The sizing adds the delay's lift (85 mV at fs and 85 C,
65 mV at sf and 0 C) to its aims and chooses R2 of 20 units.

Each attempt was run on the extracted netlist of the design of 24e985a,
edited as text to add or resize the devices, and the kept design on its own
layout, with the ramp and dip benches at every corner and at 0, 27 and 85 C.

.. list-table:: Attempts at the hold, extracted
   :header-rows: 1

   * - Design
     - Trip
     - i_peak
     - Reset after the 1.0 V dip
     - Cases
   * - 24e985a
     - 2.446 V to 2.671 V
     - 3.56 uA to 4.69 uA
     - 15.6 us to 28.8 us
     - repower fails at tt, ss and ff at 0 C and 27 C
   * - 1: xmc only
     - not run
     - not run
     - not run
     - repower still releases at 1.54 V and 1.38 V (tt, 0 C)
   * - 2: xmc and xmb, timer of eight gates
     - 2.560 V to 2.754 V
     - 4.36 uA to 5.47 uA, 5 points over 5 uA
     - not run
     - repower held at 29 of 30 points; one run at tt and 0 C fell
       into the non-physical solution at the first release (ve 4.72 V)
   * - 3: as 2, timer of four gates
     - 2.504 V to 2.713 V
     - 2.76 uA to 5.25 uA, 2 points over 5 uA
     - 7.2 us to 18.0 us, under 10 us at ff
     - rising_dip held at all 30 points
   * - 4: as 2, timer of six gates, timer inverter 0.42/16, comparator
       inverter's PMOS 0.42/20, R2 of 20 units (kept)
     - 2.434 V (fs, 85 C) to 2.660 V (sf, 0 C)
     - 3.92 uA to 4.96 uA (sf, 85 C)
     - 10.4 us (ff, 0 C) to 26.6 us (ss, 85 C)
     - repower, rising_dip, partial_recovery and the shallow dips held at
       every point

The kept design adds two NMOS of 1/0.5 and lengthens three gates, and the
shorter timer chain and R2 make the block smaller, 37894 um2 against 38670
um2. Its steady current is unchanged (0.10 nA to 4.24 nA). On its layout the
second power-up released at 2.97 V to 3.16 V on a recovery of 100 us and
after the supply had settled on a recovery of 30 us, every dip during power-up
held (por_n at most 19 mV), and the shallow dips gave 11.4 us (2.2 V, ff,
85 C) and 14.6 us (1.8 V, tt, 27 C) of reset. The two faults take the two
NMOS out one at a time. Without xmb the second power-up at tt and 0 C
releases at 1.362 V, and without xmc the rest at 2.25 V releases at the
resting level at tt and 0 C (por_n 2.250 V). At tt and 27 C the brown-out's
restart alone still holds the 2.25 V rest, so the row of that fault,
rising_dip_tt, is taken at 0 C.

Review of the hold
------------------

A reviewer with no part in the mend tried to break it on the extracted
block of commit 1e8b5f2, with ``signoff sim`` and decks of its own that
change the benches' stimulus. Every case of the table ran at tt and 27 C,
ss and 0 C and ff and 85 C unless it names other points, and "since 2.3 V"
counts the reset from the moment vdd is back above 2.3 V.

.. list-table:: Cases of the review of the hold, extracted
   :header-rows: 1

   * - Case
     - Figure
     - Verdict
   * - the ramp and dip benches, every corner at 0, 27 and 85 C
     - reset after the 1.0 V dip 10.38 us (ff, 0 C) to 26.6 us
     - held
   * - a second dip while the timer counts (1.0 V for 1 us or 20 us,
       2.0 V for 5 us or 20 us)
     - released 11.4 us to 21.5 us since 2.3 V
     - held
   * - five dips to 1.0 V for 5 us at 2, 5 and 20 kHz
     - each released 12.9 us to 23.1 us since 2.3 V
     - held
   * - falls to 0 V, 1.2 V and 1.5 V for 0.2 ms with a 30 us recovery, and
       to 0.8 V with recoveries of 300 us and 1 ms
     - released 15.2 us to 131 us since 2.3 V, at 2.44 V or above
     - held, but ss and 0 C does not assert reset for a fall to 1.5 V, as
       the dip map at af85f93 also shows
   * - dips of 1 us and 5 us to 0 V and 1.0 V
     - released 13.0 us to 23.0 us since 2.3 V
     - held
   * - dips to 1.4 V to 2.2 V for 20 us and 100 us (ff, 85 C), and to 1.6 V
       and 1.8 V for 100 us and 1 ms (tt, 27 C)
     - reset 11.43 us to 11.68 us and 14.59 us after the recovery
     - held
   * - dips during power-up from rests of 2.3 V and 2.4 V, every corner at
       0 C and 85 C
     - released at the rest at 6 points, as the same rest without a dip
       does
     - the rest lies above the comparator's own decision there; not a break
   * - the supply drops in 1 us to 1.6 V, 2.0 V or 2.2 V 1 us to 4 us before
       the release, on the 1 ms ramp and on the second power-up
     - released at the dropped level (1.60 V at tt and 27 C, ss and 0 C and
       fs and 85 C; 2.00 V and 2.20 V at every point tried)
     - broken (H6)
   * - the same drop 7 us before the release, or to 1.2 V
     - released 12.2 us to 22.1 us since 2.3 V
     - held

H6, a drop in the last microseconds of the timer
   Just before the release the timer node t is about 1.0 V. When ve falls
   with vdd, the switching level of the timer inverter, which runs from ve,
   falls below t and hold drops at once. The comparator answers a falling
   supply only after a few microseconds, so cinv is still low and xmc can't
   empty t, and a drop of less than about 1.3 V to 1.7 V does not fire bo.
   det_out then sets the latch at the dropped supply, and M0 switches the
   detector off. A drop that comes 7 us or more before the end of the timer,
   or one deep enough to fire bo, is held. The block before the mend released
   at the trip itself, and a drop just after that release is the same case
   with the same outcome, because the capacitive brown-out detector sees only
   drops deeper than its level. The mend moves this window from the
   release to the last 2 us to 4 us of the timer and does not close it. A
   timer whose switching level does not move with ve, for example with its
   capacitor returned to ve rather than to vss, would close it. It stands on
   ``signoff/pending`` as ``aberset:review:drop_before_release``.

H7, the comparator's own decision at fs and 85 C
   The release on the 1 ms ramp lies 65 mV to 85 mV above the comparator's
   decision, so the sizing set the decision lower by the same amount (R2 of
   20 units against 24). At fs and 85 C a supply that rests at 2.30 V is
   released without any dip, and the 10 ms ramp releases at 2.311 V, 11 mV
   inside the row slow_ramp_trip, where the design before the mend released
   at 2.409 V. A slower ramp releases nearer the decision still. With the
   mismatch's 3 sigma of about 80 mV, the 10 ms ramp at fs and 85 C would leave
   2.3 V, and no choice of R2 keeps both the 1 ms ramp at sf and 0 C and the 10
   ms ramp at fs and 85 C 3 sigma inside the window. The delay's own spread
   is the cause: the timer counts 9 us at 3.6 V after a dip (ff, 0 C) and
   about 27 us at 2.4 V on the ramp (fs, 85 C), because the current of its
   PMOS chain falls with ve. A level sense below the trip, or a timer whose
   delay does not depend on ve, would keep the decision where it was. It
   stands on ``signoff/pending`` as ``aberset:review:slow_trip_fs_85``.

The reviewer did not run the mismatch samples of repower and rising_dip
(the study runs them), the 10 us and 10 ms ramps, the ripple at the trip
level, or the sf corner in its own decks.

The fault latch_rests_half_set, which puts M13's gate back on n2, plants
nothing on the mended block. det_out now rises only when hold falls, after
the comparator has settled, so the slow rise of det_out that left the latch
half set on the 10 ms ramp (U2) no longer occurs. With the patch the 10 ms
ramp released at 2.4766 V at tt and 0 C, as without it, and every point of
the 10 ms and 1 ms ramps and the 100 ms ramp at tt and sf, 0 C matched the
clean block within 0.1 mV (runs of the fault's extracted netlist from
``signoff run`` in the first CI run of commit 81cabd5). The fault stays in the
list, and its miss stands on ``signoff/pending``.

The bandgap's loop sense
------------------------

The amplifier's output drives pg, the common gate of M1 to M3, the tail and
the two bias branches, so a higher pg lowers every branch current. The
folded stage has its load's diode on side b and its output on side a, so the
input on b raises pg. Through b the loop is negative and through a it is
positive. The loop through b dominates, because R1 lifts b above the emitter
resistance of Q1 while a sees only that of Q0. The table gives each sense and
its small-signal figure at 0.1 Hz, tt and 27 C, from the loop broken at the
amplifier's inputs and at pg as in the psrr bench (``test_loop_sense`` in
``tests/test_bandgap_block.py``, run on the schematic of commit eddb391).

.. list-table:: Sense of the bandgap's loop
   :header-rows: 1

   * - Path
     - Sense
     - Figure
   * - b, the gate of the pair device that drives fb, to pg
     - b up, pg up
     - +177700 V/V
   * - a, the gate of the pair device that drives fa, to pg
     - a up, pg down
     - -177700 V/V
   * - pg to a (M1 into Q0)
     - pg up, a down
     - -0.087 V/V
   * - pg to b (M2 into R1 and Q1)
     - pg up, b down
     - -0.268 V/V
   * - loop through b and a
     - negative
     - 90 dB at 0.1 Hz (177700 x 0.181)

Before the start-up fault was written, the block without its start-up path
was run from rest at tt and 27 C (the patch of bandgap_startup_removed on the
schematic of commit eddb391, 20 ms from a 10 us and a 1 ms ramp). It rested
on both ramps, with vref at 13 mV and 11 mV 1.3 ms after the start, 108 mV and
105 mV after 20 ms, pg at 3.28 V and 34 pA from the supply. vref creeps up on
leakage, so the core may start unaided after far longer than the bench runs.
In ``signoff run`` the fault's startup_tt read 0 on both ramps.

Departures from the bandgap plan
--------------------------------

The built bandgap departs from the plan in four places, each with its run.

* The sizing aims at a model sigma of 8 mV, not 7 mV. At 7 mV the resistor
  array of 2.85 um strips set the block's width and the layout came to
  42704 um2. With 1.41 um strips the block is 38881 um2, and the 40-sample
  runs give 7.16 mV to 7.26 mV on the schematic and 6.39 mV to 6.66 mV on the
  extracted block (commit dbd3069), so about 2.7 mV of the 10 mV row is left,
  more than the 11% by which a 40-sample sigma scatters.
* M1 has two fingers, so each bias branch carries half a branch rather than a
  quarter, and the block draws 7.24 uA at ff, 85 C and res low (plan: about
  6 uA), 28% inside the row.
* The cascodes' diode is 0.84/20 with three gates in series, twice the width
  the first sizing carried over, because its branch carries twice the
  current. With the narrow diode the folding nodes sat at 1.14 V at ss, 3.0 V
  and 85 C, with 0.26 V across the cascodes, and the loop read positive at
  0.1 Hz there (phase_margin 0 in ``signoff run`` of the schematic at commit
  b369a69).
* The supply rejection at 1 kHz is 57.8 dB to 60.6 dB on the extracted
  block against 67.8 dB to 70.6 dB on the schematic, where the plan expected
  about 65 dB. The wiring capacitance from pg to vss and to nodes other than
  vdd (91 fF) divides the supply's signal on pg (Bandgap layout, Sign-off).

Review of the built bandgap
---------------------------

A reviewer with no part in the bandgap tried to break its extracted block at
commit bdc0a93, with ``signoff sim`` and decks of its own built from the run
folders' headers and netlists. "9 points" are ss, ff, sf and fs at 0 C and
85 C and tt at 27 C, and "settles" counts from the supply's 90% until vref
stays within 1%.

.. list-table:: Cases of the review of the bandgap, extracted
   :header-rows: 1

   * - Case
     - Figure
     - Verdict
   * - start-up on a 1 us ramp, 9 points
     - settles in 29 us to 38 us (worst ss, 85 C)
     - held
   * - start-up on a 100 ms ramp, ss 0 C and ff 85 C
     - vref 1.232 V and 1.231 V at the end, s at 3 mV to 4 mV
     - held
   * - ramps that pause for 1 ms at 1.5 V or 2.0 V, 9 points
     - the core runs at 1.5 V already, settles within 24 us
     - held
   * - dips to 0.5 V for 10 us, 100 us and 1 ms, 9 points
     - the start-up fires again (26 uA to 78 uA into pg), settles in 28 us
       to 38 us
     - held
   * - start-up path in steady state, every corner at 3.0 V, 3.3 V and
       3.6 V and at 0, 27 and 85 C
     - s at most 7.3 mV, at most 28 pA through the pull-down
     - held
   * - supply steps of 0.3 V with 10 ns and 1 us edges, 8 points
     - s at most 9.8 mV, at most 20 nA through the pull-down
     - held
   * - 0.3 V supply step in 1 us with 1 pF on vref, up and down, 8 points
       and 8 mismatch samples at ss 0 C and ff 85 C
     - 6.6 mV to 7.1 mV peak, within 0.1 mV after 19 us to 28 us, one
       overshoot and no ringing
     - held
   * - phase margin at every point
     - 72.0 to 74.9 degrees, unity gain 18 kHz to 24 kHz
     - held
   * - start-up under mismatch, 8 samples, both ramps, ss 0 C and ff 85 C
     - 32 of 32 settled, vref 1.224 V to 1.244 V
     - held, one bench error (B6)
   * - supply rejection above 1 kHz, every point
     - 38.2 dB to 40.7 dB at 10 kHz, 32.5 dB to 33.4 dB at 100 kHz, about
       31.6 dB at 240 kHz to 320 kHz
     - no row
   * - phase margin under mismatch, 10 samples at ss and ff, 0 C and 85 C
     - 4 or 5 of 10 runs void at each point, one reading 0 degrees
     - bench broken (B7)

B6, the start-up bench's operating point under mismatch
   Sample 2 at ss and 0 C voided both ramps with the xhigh_po overflow in the
   bench's operating point at the full supply, while the block itself
   started (vref_end 1.2360 V). No start-up row runs samples. The bench now
   takes its final value from a second copy on the full supply that starts
   under uic from a nodeset near its operating point, and runs no operating
   point of its own.

B7, the loop broken under mismatch
   The three copies of the psrr bench draw their own mismatch, so the second
   copy's offset drives its pg off balance with its inputs held at the first
   copy's. The DC loop gain read -28 dB to +37 dB (83 dB to 91 dB without
   mismatch), and ff 85 C sample 7 read a positive loop. The step responses
   of the same samples show the loop is sound. phase_margin has no samples,
   so no row is affected. The deck and the bandgap guide now say that its loop
   figures hold without mismatch only, and the gate on the first copy's
   balance is 5 mV, where 1 mV would have zeroed a good sample with a 0.92 mV
   offset.

B8, the start-up window
   The bench judged vref only to 300 us past the ramp, so a block that
   started and fell back later would pass. The run now lasts 2 ms past the
   ramp, with a breakpoint where the judged window opens.

The reviewer did not run the schematic versions of these cases, mismatch on
the ramp variants, loads other than 1 pF, supply steps leaving 3.0 V to
3.6 V, or the faults. Above the loop's unity gain the rejection falls to
about 32 dB, set by the capacitive division at pg, which no row covers.
