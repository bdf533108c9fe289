Bandgap layout
==============

The ``bandgap`` cell is laid out whole by ``aberset/bandgap/layout.py`` from
the five matched cells and rows of single kit devices, inside a p-tap ring on
vss, and routed on metal3 and metal4 by the project's lattice router. `make
build` writes its Magic Tcl, its GDS and its LEF abstract. The block measures
235.97 um by 164.77 um, 38881 um2 against the 40000 um2 of the specification.

.. figure:: figures/bandgap_floorplan.png

   Floorplan of the bandgap, drawn from build/gds/bandgap.gds by
   ``python -m aberset.bandgap.floorplan``, with the metal3 and metal4 routes.

Floorplan
---------

Every matched cell is centred on one vertical axis. From the bottom up, the
bands hold the sinks (sink a, the sinks' diode and sink b, each a two-row
stack), the source array (M1 to M3 and the tail in three rows) with a cascode
at each side, the input pair, then the PNP array with the amplifier's PMOS
and the cascodes' diode at its left and the compensation capacitor and the
start-up at its right, and the resistor array of R1 and R2 on top. Sink a and
sink b, and the two cascodes, mirror each other about the axis. An NMOS stack
has two rows at most, because an n-diffusion must stay within 15 um of a
p-tap (LU.2).

The amplifier's inputs a and b run as two wires of equal length on metal3
and metal4, along one row above the PNP array and down adjacent columns to
the pair's gates and to M1 and M2. pg and vdd keep at least one free track
from them on the same layer. Ports vdd and vref are labelled on metal3 at the
top left and vss on the ring's metal1.

.. list-table:: Area by part (``python -m aberset.bandgap.floorplan`` at commit dbd3069)
   :header-rows: 1

   * - Part
     - Instances
     - Area (um2)
     - Share
   * - PNP array and resistor array
     - xpnp, xres
     - 4064
     - 10.5 %
   * - source array and input pair
     - xsources, xpair
     - 11261
     - 29.0 %
   * - compensation capacitor
     - xcomp
     - 2047
     - 5.3 %
   * - amplifier rows
     - sinks, cascodes, load, bias branches, diodes
     - 8848
     - 22.8 %
   * - start-up rows
     - xstartup_p, xstartup_n
     - 1041
     - 2.7 %
   * - routing, spacing and ring
     -
     - 11619
     - 29.9 %

The first layout, with R1 and R2 in 2.85 um strips (238.2 um by 25.5 um),
came to 42704 um2 (``signoff run`` at commit f3b68d0), because the resistor
array set the width. The array folded in two rows was built and checked on
its own (127.8 um by 48.6 um), but an estimate from its outline, not a placed
layout, put the resistor band 23 um taller and the block no narrower, since
the cascodes beside the sources set the width then, so it was not placed. The
sizing's sigma aim went from 7 mV to 8 mV, so R1 and R2 are 1.41 um strips
(154.7 um by 17.7 um) and the block fits. The fold stays as the resistor
array's ``rows`` option.

Sign-off
--------

``signoff run signoff/bandgap.toml`` at commit dbd3069 passed drc (the kit's
full deck in KLayout and Magic), lvs with pins and device sizes, pex, the lef
check and the committed netlists and LEF, and the guard ring rule passes on
the block's PNP array (25 bases, the ring 1.165 um from the nearest). Every
row of the specification and the project rows held on the extracted netlist,
and both faults were caught on it: bandgap_startup_removed by startup_tt (0 on
both ramps) and bandgap_pnp_ratio_1_4 by vref_tt (1.038 V). The start-up
fault takes the path out of the layout as well as the schematic.

.. list-table:: Extracted and schematic figures, worst over every corner and 0, 27 and 85 C (commit dbd3069)
   :header-rows: 1

   * - Row
     - Limit
     - Extracted
     - Schematic
   * - vref
     - 1.20 V to 1.26 V
     - 1.2292 V to 1.2334 V
     - 1.2292 V to 1.2334 V
   * - vref_sigma, 40 samples at tt, ss and ff
     - at most 10 mV
     - 6.39 mV to 6.66 mV
     - 7.16 mV to 7.26 mV
   * - tempco
     - at most 40 ppm/C
     - 9.70 to 12.50 ppm/C
     - 9.71 to 12.50 ppm/C
   * - line_reg
     - at most 5 mV
     - 25.7 uV to 39.2 uV
     - 25.7 uV to 39.2 uV
   * - psrr at 1 kHz
     - at least 40 dB
     - 57.8 dB to 60.6 dB
     - 67.8 dB to 70.6 dB
   * - i_supply
     - at most 10 uA
     - 4.09 uA to 7.24 uA
     - 4.09 uA to 7.24 uA
   * - startup, 10 us and 1 ms ramps
     - settled
     - 30 of 30
     - 30 of 30
   * - phase_margin
     - at least 45 degrees
     - 72.0 to 74.9 degrees
     - 72.2 to 75.2 degrees
   * - area
     - at most 40000 um2
     - 38881 um2
     -

The extracted figures are from ``signoff run``, the schematic's from
``signoff sim signoff/bandgap.toml BENCH --schematic``, both on commit
dbd3069.

Extraction moved one row by more than 10%. The supply rejection at 1 kHz fell
by about 10 dB, to 57.8 dB at ss and 0 C. The extracted netlist adds 91 fF of
wiring capacitance from pg to nodes other than vdd, 31 fF of it to vss.
Together with the 3.66 pF capacitor and the gates to vdd, it divides the
supply's signal on pg, so pg no longer follows vdd exactly. The ss and 0 C
run folder of that ``signoff run`` was rerun outside CI with capacitors taken
out of its extracted netlist: without the pg to vss capacitance it read
62.7 dB, and without all of pg's capacitance to other nodes 80.9 dB. The row
keeps 17.8 dB of margin. A wider capacitor from pg to vdd, or pg routed over
vdd, may win the rejection back; neither was tried.

The 40-sample sigma read 0.6 mV to 0.8 mV lower on the extracted netlist,
which is under 2 mV and 10%. The extracted netlist holds the same 161
devices, none merged. A 40-sample sigma scatters by about 11%, and the unit
test's own 40 samples of the schematic at tt and 27 C (seeds 1 to 40) gave
6.22 mV, so the three estimates lie within the scatter of one another. No
run with more samples was made to settle it.

LEF
---

``make build`` writes ``build/lef/bandgap.lef`` with Magic's ``lef write
-pinonly`` from the built GDS, as for the POR (POR layout, LEF abstract), and
``lef/bandgap.lef`` is committed and held equal to it. Its SIZE is 235.97 um by
164.77 um, vdd and vref are pins on metal3 and vss on metal1, and every other
metal is an obstruction. signoff's lef check passes on it.

Run time
--------

One start-up run of the extracted block, with its reference copy and 2 ms
past the ramp, took 6.0 s (ss, 0 C, 1 ms ramp) to 7.0 s (tt, 27 C, 1 ms ramp)
on one core of this machine, timed from the run folders of the CI run of
commit 3227896. ``.ci/run`` with both blocks, on a clean clone of commit
d316e3b with an empty HOME, pinned to two cores with ``taskset -c 0,1`` and
nothing else running, took 2454 s: ``signoff run`` 1719 s for the POR and
194 s for the bandgap, and ``make test`` with 1018 tests. On six cores beside
a two-core run, commit 3227896 took 1325 s, of which the bandgap's
``signoff run`` was 101 s.
