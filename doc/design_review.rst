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
