POR block
=========

The ``por`` cell asserts reset while the 3.3 V I/O supply rises from 0 V and
releases it one start-up timer delay after the supply has passed the
detector's trip point. A latch then holds the released state and turns the
detector's supply off, so the block draws only leakage. A fast drop of the
supply asserts reset again through the brown-out detector. Every assertion of
reset empties the timer, so reset is released again only after the timer's
whole delay, counted once the supply is back above the trip.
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
vss once M0 is off. The comparator node det rises as the supply passes the
trip, and the comparator inverter turns it into cinv, which is high below the
trip and low above it. det_out = NOR(cinv, hold) therefore rises only when
the comparator reads above the trip and the start-up timer has run out.

The detector's subcircuit has the ports ve, det_out, vss and clear. The block
connects clear to the brown-out output bo.

Start-up timer and hold
~~~~~~~~~~~~~~~~~~~~~~~

The timer node t is charged from ve through xmt, six 0.42/20 PMOS in series
with their gates on vss, onto xct, two 24 um MIM units. The timer inverter
(xtp, xtn) reads t and gives hold, which stays high until t passes the
inverter's switching level. Three NMOS empty t:

* xmr, with its gate on nb, while the bias sense (Mn3 against the pull-up
  xpu) sees the detector unbiased, so the comparator has settled before the
  delay starts;
* xmc, with its gate on cinv, whenever the comparator reads below the trip;
* xmb, with its gate on clear (bo), on every brown-out.

The timer therefore counts its delay only while vdd is above the trip and the
detector is biased. A comparator pulse shorter than the delay, such as the
one that follows a dip during power-up, empties t again through xmc. xmb is
needed because a brown-out leaves ve too low for the comparator or the bias
sense to decide, and t would otherwise keep the charge of the last release.
A brown-out, a dip during power-up, a long shallow dip and a second power-up
are each followed by the timer's whole delay, counted from the moment vdd is
back above the trip.

Note that the release on a ramp comes one timer delay after the comparator's
decision, 13 us to 27 us on the 1 ms ramp over the corners, which puts it
65 mV to 85 mV above the decision on the extracted block (the runs of the
mend and its review, Design review, The hold restarted on every assertion of
reset). R2 is 20 units rather than 24 so that the release, and not the
decision, lies in the middle of the window (Trip model of the POR detector,
Sizing). The comparator node rests at mid-rail for the whole delay, and the
timer inverter sees t rise slowly, so both inverters draw crossover current
that counts in i_peak. Their gates are long for that reason. The delay also
sets the reset width after a dip, which must stay at least 10 us at ff and
0 C, where the timer is fastest. A chain of four gates gave as little as
7.2 us at ff in the attempts of the mend (Design review, The hold restarted
on every assertion of reset), and the chain of six gives 10.38 us at ff and
0 C (the first CI run of commit 81cabd5).

.. list-table:: Devices of the timer and the hold
   :header-rows: 1

   * - Device
     - Drain, gate, source
     - W/L (um)
     - Field of ``sizes.toml``
   * - xpu
     - nb, vss, ve
     - 0.42/20, eight in series
     - sense
   * - xmr
     - t, nb, vss
     - 2/0.5
     - reset
   * - xmt
     - t, vss, ve
     - 0.42/20, six in series
     - timer
   * - xct
     - t to vss
     - two MIM units of 24 x 24
     - timer_cap, timer_units
   * - xtp, xtn
     - hold, t, ve or vss
     - 0.42/16
     - timer_inverter
   * - xip
     - cinv, det, ve
     - 0.42/20
     - inverter_p
   * - xin
     - cinv, det, vss
     - 0.42/8
     - inverter
   * - xnp1, xnp2, xnn1, xnn2
     - the NOR that gives det_out from cinv and hold
     - 0.42/4
     - gate
   * - xmc
     - t, cinv, vss
     - 1/0.5
     - clear
   * - xmb
     - t, clear (bo), vss
     - 1/0.5
     - clear

Latch, buffer and brown-out
~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
pulls n2 and por_n low, pulls n1 up to vdd through an NMOS follower, clears
gset and empties the timer through xmb. A buffered copy (bor) opens the
latch's n2 pull-up. These paths
use NMOS gates on bo, which is near n4, because at vdd = 1.0 V a slow PMOS
(sf) hardly conducts. M10 is weak so that C2 holds n4 for the whole 20 us of
the dip. One 0.42/20 gate emptied n4 in about 10 us at sf and 85 C.

The outputs are an inverter from ns (por_n) and two inverters from ns
(por), each sized for 1 pF.

.. list-table:: Sense of the control nodes
   :header-rows: 1

   * - Node
     - In reset, below the trip
     - In reset, above the trip
     - After release
   * - cinv
     - high
     - low
     - low, ve clamped
   * - t
     - held at vss by xmc, and by xmr until the detector is biased
     - rises through xmt
     - left charged until the next brown-out empties it through xmb
   * - hold
     - high
     - high until t passes the timer inverter's level, then low
     - low, ve clamped
   * - det_out
     - low
     - rises when hold falls and sets the latch
     - low, ve clamped
   * - n1
     - high
     - high
     - low
   * - n2 (latch_out)
     - low
     - low
     - high
   * - g0 (M0's gate)
     - low, M0 on
     - low, M0 on
     - high, M0 off and ve clamped
   * - bo (the detector's clear)
     - high only during a brown-out, which also empties t
     - low
     - low until a brown-out

Benches and figures
-------------------

The benches in ``benches/`` are the plan's ramp, dip, ripple and
partial_recovery, each with 1 pF on por_n and por, and the project's repower
(a second power-up after a release) and rising_dip (a dip to 1.0 V while the
supply rests below the trip, before the first release). Rows also judge the
characterisation study's 10 ms ramp (study_ramp) and its long shallow dips
(study_dip). ``signoff run signoff/por.toml`` runs them on the extracted
block at every corner and at 0, 27 and 85 C, except where a row names one
case. The figures below are from the first CI run of commit 81cabd5
(``signoff run signoff/por.toml`` in ``.ci/run``), whose design is that of
commit 1e8b5f2. Its spec stage passed 36 of 36 items, the primitives' rows
among them, and its faults stage 7 of 8 (see Faults).

.. list-table:: The block's rows in the first CI run of commit 81cabd5, extracted
   :header-rows: 1

   * - Row
     - Limit
     - Least
     - Greatest
   * - trip_rise, trip_centred
     - 2.3 V to 2.8 V, and 2.40 V to 2.70 V
     - 2.434 V (fs, 85 C)
     - 2.660 V (sf, 0 C)
   * - trip_sigma
     - at most 50 mV
     - 18.8 mV (ss)
     - 19.2 mV (ff)
   * - i_steady_typ
     - at most 150 nA
     - 0.131 nA (tt, 27 C)
     -
   * - i_steady_max
     - at most 1 uA
     - 0.10 nA (fs, 0 C)
     - 4.24 nA (sf, 85 C)
   * - area
     - at most 40000 um2
     - 38061 um2
     -
   * - reset_width (stretch), reset_width_held
     - at least 10 us
     - 10.38 us (ff, 0 C)
     - 26.6 us (ss, 85 C)
   * - i_peak (stretch), i_peak_held
     - at most 5 uA
     - 3.92 uA (fs, 0 C)
     - 4.96 uA (sf, 85 C)
   * - slow_ramp_trip
     - 2.3 V to 2.8 V
     - 2.311 V (fs, 85 C)
     - 2.556 V (sf, 0 C)
   * - slow_ramp_tt
     - 2.3 V to 2.8 V
     - 2.477 V (tt, 0 C)
     -
   * - repower_tt
     - at least 2.3 V
     - 3.043 V (tt, 0 C, recovery over 100 us)
     -
   * - rising_dip_tt
     - at most 0.3 V
     - 11.2 mV (tt, 0 C, rest at 2.25 V)
     -
   * - dip_width_shallow
     - at least 10 us
     - 11.43 us (ff, 85 C, 2.2 V for 1 ms)
     -
   * - dip_width_shallow_tt
     - at least 10 us
     - 14.60 us (tt, 27 C, 1.8 V for 1 ms)
     -
   * - dip_reassert, dip_release, partial_recovery, slow_ramp_released,
       repower_held, repower_released, rising_dip_held,
       dip_asserted_shallow, dip_asserted_shallow_tt
     - 1
     - 1 at every point
     -
   * - physical, physical_sigma, physical_dip
     - 1
     - 1 at every point and mismatch sample
     -
   * - ripple_immunity
     - 0
     - 0 at every point
     -

The trip rows read the release of por_n, so they include the timer's delay.
The trip sigma of 18.8 mV to 19.2 mV compares with the model's 22.9 mV at
most for the detector's decision alone (the note that ``python -m
aberset.por.sizing`` wrote at the head of ``aberset/por/sizes.toml`` for
commit 1e8b5f2).

Two findings of the review of the hold are open and stand on
``signoff/pending``. At fs and 85 C the comparator's decision lies near
2.30 V since R2 went to 20 units, so the 10 ms ramp releases only 11 mV
inside slow_ramp_trip and a supply that rests at 2.30 V is released
(``aberset:review:slow_trip_fs_85``, Design review, H7). A drop of the supply
to 1.6 V to 2.2 V in 1 us, too shallow to fire the brown-out detector, in
the last 1 us to 4 us of the timer releases reset at the dropped level
(``aberset:review:drop_before_release``, Design review, H6).

Before the layout was drawn, the benches ran on the schematic. In ``.ci/run``
on a clean clone of commit b168c31 every binding row and partial_recovery
were met there, and both stretch rows were missed (a reset width of 6.2 us
at ff and 0 C, and an i_peak of 7.7 uA at sf and 27 C). The timer's
capacitor has had two 24 um units since, and the capacitor on n2 was taken
out to quiet the set edge (Design review, Attempts at a quieter set edge).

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

Each fault is a patch under ``tests/faults/`` that ``signoff run`` applies to
a copy of the project, and the row that it names must then fail. In the
first CI run of commit 81cabd5 the faults stage passed 7 of 8: every fault
below but latch_rests_half_set, and the primitives' no_guard_ring and
open_q1_emitter (PNP array and guard ring, Building and checking). That run's
figures of the faulted blocks are not given here.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - pnp_ratio_1_4
     - four of the eight Q1 units become dummies, in the generator and the
       committed netlist
     - trip_rise. On the schematic in ``.ci/run`` on a clean clone of
       commit b168c31, before R2 went to 24 and then 20 units, it tripped
       at 2.150 V (fs, 85 C) and below 2.3 V at 7 of 15 points. At 27 C the
       faulted schematic trips within 10 mV of the model's 1:4 trip
       (``tests/test_por.py``), and the model's least 1:4 trip at the sizes
       of commit 1e8b5f2 is 2.033 V (the same note of the sizing).
   * - latch_feedback_typ, latch_feedback_max
     - M0's gate tied to vss and the clamp off
     - i_steady_typ and i_steady_max, with 4.0 uA at tt and 27 C and
       2.5 uA to 6.6 uA on the schematic in ``.ci/run`` on a clean clone of
       commit b168c31
   * - hold_restart_removed
     - xmb, the NMOS that empties t on a brown-out, left out of the
       schematic and the layout
     - repower_tt. The second power-up at tt and 0 C, a fall to 0.8 V and a
       recovery over 100 us, releases at 1.362 V against the row's 2.3 V
       (the runs of the mend on its extracted block, Design review, The hold
       restarted on every assertion of reset)
   * - hold_below_trip_removed
     - xmc, the NMOS that holds t empty below the trip, left out of the
       schematic and the layout
     - rising_dip_tt. After the dip from a rest at 2.25 V at tt and 0 C,
       reset is released at the resting level, with por_n at 2.250 V against
       the row's 0.3 V (the same runs). At tt and 27 C the brown-out's
       restart alone still holds that rest, so the row is taken at 0 C.
   * - latch_rests_half_set
     - M13's gate back on n2
     - Nothing. The patch no longer plants a fault on the mended block of
       commit 1e8b5f2, and slow_ramp_tt reads 2.4766 V with and without it
       (tt, 0 C, the fault's runs in the first CI run of commit 1e8b5f2).
       det_out now rises only when hold falls, after the comparator has
       settled, so the slow rise of det_out that left the latch half set
       no longer occurs. On the design of commit d9b9d2b the fault tripped
       at 2.854 V. The fault stays in the list as a miss and stands on
       ``signoff/pending`` as ``por:faults:latch_rests_half_set``.

Hand checks
-----------

``tests/test_por.py`` holds the schematic against figures from elsewhere.
The figures here are from ``pytest -s tests/test_por.py`` on 2026-12-24, on
an earlier sizing, before R2 went to 24 and then 20 units and before the
timer was held below the trip. They were not rerun on the design of commit
1e8b5f2. They are the ramp's trip at tt and 27 C against the model (2.5735 V
against 2.5619 V), the steady current against an operating point of the set
block (0.130 nA against 0.092 nA of leakage, because the ramp's window still
holds the last charging of floating nodes), and a fall of vdd from 3.0 V to
0.8 V in 100 us at ss and sf, 0 C, against the model's sweep of M9 and M10
at the n4 that the fall leaves (1.089 V against 1.100 V at ss, 0.938 V
against 0.954 V at sf). The bench figures themselves are checked on
stand-ins of known behaviour in ``tests/test_por_benches.py``.

Corner crossings
----------------

On the schematic of an earlier design, the ramp was run once outside CI at
vdd = 3.0 V at ss, ff, sf and fs, at 0 C and 85 C, each with the resistors
and capacitors high and low (16 runs). The trip lay between 2.427 V (fs,
85 C, high) and 2.698 V (sf, 0 C, low), and the steady current was at most
3.9 nA. The peak current reached 6.65 uA (sf, 85 C, low). No binding figure
failed there. ``python -m aberset.por.crossings`` repeats the study on the
extracted block at both ends of the supply, and POR layout, Corner
crossings, gives its run on the design of commit 1e8b5f2.
