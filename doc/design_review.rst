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
     - Pending row ``aberset:review:R1``, until the trip model, the detector
       schematic and its 40-sample mismatch run exist.
   * - R2
     - The trip equation left out currents through R2, and the first probe
       was read at an offset
     - Pending row ``aberset:review:R2``, until the trip model is checked
       against a schematic run of the detector.
   * - R3
     - The brown-out detector could not fire at ss from 3.0 V
     - Pending row ``aberset:review:R3``, until the trip model gives the
       brown-out level and the dip bench runs at ss and 0 C.
   * - R4
     - M13 could not set a latch that is skewed towards reset
     - Pending row ``aberset:review:R4``, until the ramp and dip benches run
       on the schematic at sf and fs, 0 C.
   * - R5
     - A reset that ends inside the dip passed both dip figures
     - Pending row ``aberset:review:R5``, until the dip bench and its
       stand-ins exist.
   * - R6
     - The kit's PNP rings could satisfy the guard ring rule
     - The guard ring rule's unit tests (``tests/test_guard_ring_rule.py``),
       which fail the array without its ring with the units abutted and their
       collector rings merged, and with the units spaced, and the
       ``no_guard_ring`` fault of ``signoff/por.toml``, which ``signoff run``
       plants in a copy and checks with ``make check``.
   * - R7
     - Opening the latch's cross-coupling need not keep the switch on
     - Pending row ``aberset:review:R7``, until the POR schematic and the
       latch feedback faults exist.
   * - R8
     - The fault entries had no build step
     - Every ``[[fault]]`` entry of ``signoff/por.toml`` has
       ``build = "make build"``, and ``make build`` writes every netlist and
       layout and nothing else. CI runs ``make build``, ``make check``,
       ``signoff run`` whole and then ``make test``.
   * - R9
     - i_peak measured the output edge, and the detection current passes
       5 uA at ff
     - Pending row ``aberset:review:R9``, until the ramp bench and its
       stand-ins exist.
   * - R10
     - The PNP 1:4 fault barely moved the trip
     - Pending row ``aberset:review:R10``, until the trip model gives the 1:4
       trip at every corner and the PNP 1:4 fault of the POR exists
       (pending row ``aberset:fault:pnp_ratio``). The array's own delta VBE
       row ``pnp_ratio`` and its ``open_q1_emitter`` fault hold the array's
       ratio, not the trip, so they do not cover this finding.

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

   The comparator output stage must therefore release the pull-down on
   det_out only after the I2 mirror has settled as well, with a delay longer
   than the start-up of the detector. A partial recovery bench, which recovers
   from 1.0 V to 2.2 V and holds, must see por_n stay low. The comparator is
   not built yet, so nothing was simulated. The case stands as the pending
   rows ``aberset:review:S1`` and ``aberset:bench:partial_recovery``.
