Bandgap reference
=================

The ``bandgap`` cell is a stand-alone voltage reference for the 3.3 V I/O
domain, placed beside the POR and built from the same primitives and kit
devices. It gives about 1.232 V on vref for 1 pF and no DC load, draws 4 uA
to 7.3 uA and starts from rest on its own (Figures on the schematic, below). The schematic is
``netlist/bandgap.spice``, rendered from
``aberset/templates/bandgap.spice.j2`` with the sizes of
``aberset/bandgap/sizes.toml``. The figures below are from its schematic, and
Bandgap layout gives the layout and the figures of the extracted block.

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
   * - vref
     - output
     - Reference voltage, about 1.232 V, for 1 pF and no DC load

Core
----

Three PMOS sources on one gate, pg, feed the core. M1 feeds Q0, one unit of
the kit's W3p40L3p40 PNP (node a). M2 feeds R1 over Q1, eight units in
parallel (node b is the top of R1). M3 feeds R2 over Q2, one more unit, and
vref is the top of R2. The amplifier holds a and b equal, so each branch
carries VT ln 8 over R1 and

    vref = VEB(Q2) + (R2 / R1) dVBE

Q0, Q1 and Q2 are drawn in one PNP array with its guard ring, Q2 in the
middle of the dummy ring's top row (``pnp_array_r8_q2_1_dummy``). R1 and R2
are 5 and 51 strips of xhigh_po, 1.41 um by 7.34 um, interleaved in one
resistor array (``resistor_array_w1p41_l7p34_r5_r51``). The ratio 10.2 is
the zero of the slope of vref from 0 C to 85 C at tt in the model. M1, M2, M3
and the tail are one folded source array in three rows in common-centroid
order (``mirror_p_w4_l20_i0_o2_2_2_1_s2_r3``).

Amplifier
---------

The amplifier is a folded stage. Its PMOS input pair
(``matched_pair_p_w20_l20_f4``) sits in its own well on the tail node, and its
tail is a copy of M1 on pg. NMOS sinks (fa, fb) carry half a branch each, and
NMOS cascodes above them feed a PMOS load on vdd at the current density of M1.
The load's diode is on side b and its output on side a, which is pg, so pg
balances where M1 to M3 need it, at vdd less their VSG. Two bias branches on
pg set the sinks' gate (nsink) and the cascodes' gate (ncasc), so the whole
block is self-biased.

The input on b raises pg, so the loop through b is negative, and it
dominates the positive loop through a because R1 lifts b above the emitter
resistance of Q1. The design review (The bandgap's loop sense) gives each
sense with its small-signal figure.

A 3.66 pF MIM capacitor (``capacitor_array_w24_l24_c3_r1``, its row cap_value at tt
and 27 C in ``signoff run`` of commit dbd3069) from pg to vdd and
the gates on pg set the dominant pole. Tied to vdd, it keeps pg at vdd less
VSG when the supply moves, which gives the supply rejection at 1 kHz.

The cascodes' diode (0.84/20, three gates in series) holds the folding nodes
at 0.5 V to 0.8 V from 0 C to 85 C. This leaves the sinks in saturation and at
least 0.68 V across the cascodes at ss, 3.0 V and 85 C. The narrower diode of
the first sizing put the folding nodes at 1.14 V there, with 0.26 V across
the cascodes, and the loop changed sense at low frequency. These levels are
from operating points of the schematic at every corner, run outside CI with
the narrow diode at commit b369a69 and with the wide one at commit eddb391.

Start-up
--------

With no current anywhere, nothing pulls pg down from vdd, and the
capacitor to vdd holds it there. A long PMOS (0.42/20, eight gates in series,
gate on vss) charges node s, and an NMOS on s (1/1) pulls pg down until vref
rises. Then an NMOS with its gate on vref (1/1) empties s, which turns the
pull-down fully off. The pull-up's 0.12 uA to 0.29 uA (the model at commit
dbd3069) is the path's only cost once the core runs.

Without the start-up path the block rests from either ramp: at tt and 27 C
vref stayed at 13 mV and 11 mV 1.3 ms after the start and crept to about
0.1 V in 20 ms on leakage (design review, The bandgap's loop sense).

Sizes and model
---------------

``python -m aberset.bandgap.sizing`` chooses the sizes from the model and
writes sizes.toml. ``python -m aberset.bandgap.model`` characterises each
finger with ngspice at every corner from 0 C to 85 C, solves the core with a
held to b, and reports vref, the box drift, the spread by part from the kit's
mismatch terms with the gain 1 + R2/R1 applied, and the current. At commit
dbd3069, whose sizes the later commits keep, it ends with

    bandgap: vref least 1.2290 V, greatest 1.2333 V, drift 12.4 ppm/C, sigma 7.3 mV, current 7.3 uA

.. list-table:: Sizes (W/L in um, gates in series per finger)
   :header-rows: 1

   * - Part
     - Size
   * - M1, M2, M3
     - 2 fingers of 4/20, 2 in series, each
   * - tail, bias branches
     - 1 finger each, as M1
   * - input pair
     - 4 fingers of 20/20 each
   * - sinks, sink diode
     - 8/20, 6 in series
   * - cascodes
     - 4/20
   * - cascode diode
     - 0.84/20, 3 in series
   * - load
     - 4/20, 4 in series, each side
   * - start-up pull-up, sense, pull-down
     - 0.42/20 x 8, 1/1, 1/1
   * - R1, R2
     - 5 and 51 strips of 1.41 x 7.34 xhigh_po
   * - compensation
     - 3 MIM units of 24 x 24

The model's spread at tt and 27 C is 7.04 mV, of which the pair gives
4.51 mV, the resistors 3.84 mV, the sinks 2.13 mV, the load 1.92 mV, M2
1.91 mV, M3 1.29 mV, the PNP 0.77 mV and M1 0.62 mV. The pair's offset reaches
vref with a gain of 10.6. The sizing aims at 8 mV, which leaves about 2 mV to
the 10 mV row. An aim of 7 mV with 2.85 um strips gave 6.1 mV to 6.3 mV in the
model and 6.6 mV to 6.9 mV in the 40-sample runs of the schematic
(``signoff run`` at commit eddb391), but the block then came to 42704 um2
(commit f3b68d0). With 1.41 um strips the 40-sample runs give
7.16 mV to 7.26 mV at tt, ss and ff (``signoff sim --schematic`` at commit
dbd3069), within 3% of the model's 7.02 mV to 7.30 mV there.

M1 has two fingers, so each bias branch, one finger on pg, carries half a
branch rather than the quarter of the plan. The sinks' diode is as wide as a
sink, so the sinks still carry half a branch and the load a quarter. The
total at ff, 85 C and res low is 7.24 uA (``signoff run`` at commit dbd3069),
28% inside the 10 uA row.

The matched cells take 17373 um2 as drawn, and the
sizing's estimate of the whole block with routing is 38016 um2 (the sizing at
commit dbd3069). The layout came to 38881 um2 (``signoff run`` at the same
commit).

Figures on the schematic
------------------------

The table gives the worst figure of each row over every corner and 0, 27
and 85 C, from ``signoff sim signoff/bandgap.toml BENCH --schematic`` at commit
dbd3069. The model agrees with the schematic within 0.2 mV in vref and
1.2 ppm/C in drift at tt 27 C, ss 0 C and ff 85 C, and its sigma at tt
(7.04 mV) with 40 samples of the schematic (6.22 mV) within the test's 25%
(``tests/test_bandgap_block.py``, run at commit fe67c74 outside CI).

.. list-table:: Rows on the schematic
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Range
   * - vref
     - 1.20 V to 1.26 V
     - 1.2334 V (fs, 27 C)
     - 1.2292 V to 1.2334 V
   * - vref_sigma, 40 samples
     - at most 10 mV
     - 7.26 mV (ff)
     - 7.16 mV to 7.26 mV
   * - tempco
     - at most 40 ppm/C
     - 12.5 ppm/C (sf)
     - 9.7 to 12.5 ppm/C
   * - line_reg
     - at most 5 mV
     - 39 uV (sf, 85 C)
     - 26 uV to 39 uV
   * - psrr at 1 kHz
     - at least 40 dB
     - 67.8 dB (ss, 0 C)
     - 67.8 dB to 70.6 dB
   * - i_supply
     - at most 10 uA
     - 7.24 uA (ff, 85 C)
     - 4.09 uA to 7.24 uA
   * - startup, 10 us and 1 ms ramps
     - settled
     - settled at all 30 points
     -
   * - phase_margin
     - at least 45 degrees
     - 72.2 degrees (ff, 85 C)
     - 72.2 to 75.2 degrees

The stretch rows hold too: tempco_fine (at most 15 ppm/C) and line_reg_fine
(at most 1 mV).

Benches
-------

Every bench is a plain ngspice deck in ``benches/`` that feeds the block from
{vdd} and loads vref with 1 pF.

.. list-table:: Benches
   :header-rows: 1

   * - Bench
     - Stimulus
     - Figures
   * - bandgap_dc
     - supply at {vdd}, operating point
     - vref, i_supply
   * - bandgap_temp
     - temperature swept from 0 C to 85 C in 5 C steps
     - tempco, (greatest - least) / (mean x 85 C) in ppm/C
   * - bandgap_line
     - supply at 3.0 V and 3.6 V
     - line_reg
   * - bandgap_psrr
     - a 1 V AC signal on the supply, and the loop broken at pg in two more
       copies
     - psrr_1k, dc_gain, unity_gain, phase_margin
   * - bandgap_startup
     - supply ramped from 0 V over {ramp}, run from rest
     - final, vref_end, worst, settled

The psrr deck breaks the loop without touching the block. In the second
copy, E sources hold a and b at the first copy's operating point and b
carries the test signal, so its pg gives the amplifier's gain. In the third,
pg is held at the first copy's and driven, and b - a gives the core's
return. A loop that is positive at 0.1 Hz reads a phase margin of 0. Each copy
draws its own mismatch, so in a mismatch sample the second copy's offset
drives its pg off balance, and the loop figures hold without mismatch only.
Both figures read 0 when ngspice found no operating point, which shows as a
and b more than 5 mV apart in the first copy.

The start-up bench runs a second copy on the full supply beside the ramped
one. It starts near its operating point and gives the value that vref must
settle to, because a core that rests also holds a steady vref. A final value
under 1.0 V counts as not settled. The run lasts 2 ms past the ramp, so a
block that starts and then falls back shows, and a breakpoint puts a time
point exactly where the judged window opens.

Newton's first steps from 0 V can drive a node of the xhigh_po chains far
enough to overflow the power in the kit's body expression. ngspice reports
that as an error and recovers, but the error voids the run, which happened in
about 2% of the mismatch samples (``signoff sim`` of the dc bench on the first
sizing, before commit b369a69). The operating-point benches therefore start
from a nodeset near the operating point with reltol at 1e-6. On the eight
samples that had failed, this gave vref within 1 uV of the values that the
recovered runs printed, and a 600 us run from rest of one of them agreed too.
Under uic ngspice starts a run from the nodeset's values, so in the start-up
bench only the second copy has a nodeset.

Faults
------

.. list-table:: Faults
   :header-rows: 1

   * - Fault
     - Patch
     - Row and figure
   * - bandgap_startup_removed
     - the start-up path left out of the schematic
     - startup_tt reads 0 on both ramps at tt and 27 C
   * - bandgap_pnp_ratio_1_4
     - four of the eight Q1 units made dummies
     - vref_tt reads 1.038 V at tt and 27 C

Both figures are from ``signoff run`` of commit 609a781.

Corner crossings
----------------

``python -m aberset.bandgap.crossings`` runs the dc and start-up benches on
the schematic, or with ``--extracted`` on build/extracted/bandgap.spice, at 32
crossings of process (ss, ff, sf, fs), temperature (0 C and 85 C), passives
(high and low) and supply (3.0 V and 3.6 V), outside CI.
On the schematic of commit dbd3069 every point held: vref from 1.2289 V (sf,
0 C, passives low, 3.0 V) to 1.2328 V (fs, 0 C, passives high, 3.6 V), at most
7.24 uA (ff, 85 C, passives low, 3.6 V), and a settled start on both ramps at
all 32 points.
The extracted block of commit 3227896, whose layout is that of dbd3069, gave
the same extremes with that commit's start-up bench, and a settled start on
both ramps at all 32 points.
