Trip model of the POR detector
==============================

The detector compares the currents of two branches that hang from node s,
which R2 feeds from the switched supply ve. Branch 1 is the PMOS diode Ma on
one PNP unit (Q0). Branch 2 is the PMOS diode Mb on R1, which leads to eight
PNP units (Q1). Mc and Md copy both branch currents with ratio k, and an NMOS
mirror turns the copy of I2 round onto the comparator node. The model in
``aberset/por/trip.py`` computes where the two branch currents cross and the
supply at which that happens, from the equations of "An Ultra Low
Steady-State Current Power-on-Reset Circuit in 65nm CMOS Technology"
(Section II, Eq. (1) to (5)), extended for this detector.

You run it with::

    python -m aberset.por.trip --plot doc/figures/trip_temperature.png

in the environment that ``make test`` sets up. It takes about 10 s on 8 cores.
Unless the text names another run, every figure on this page comes from that
command at commit 6c48f4d, with R1 of 10 and R2 of 24 units. The sizes of
commit 1e8b5f2 have R2 of 20 units, and the model's tables were not rerun on
them. Sizing gives the sizing's own figures for those sizes.

Equations
---------

At the crossover both branches carry I, so Ma and Mb have the same
source-gate voltage and the loop through the two PNP branches gives Eq. (4)
with the kit's PNP in place of the ideal junction:

.. math::

   I R_1 = V_{EB,1}(I) - V_{EB,8}(I)

where :math:`V_{EB,1}` is one unit at I and :math:`V_{EB,8}` is eight units
that share I. Every current that leaves s passes through R2: both branches and
both copies. The trip point is therefore Eq. (5) with the copies' current and
the PMOS diode added:

.. math::

   V_{trip} = (2 + 2k)\,I R_2 + V_{SG}(I) + V_{EB,1}(I)

The emitter-base voltages are solved from the emitter-fed Gummel-Poon currents
of the kit's unit, not from the ideal :math:`V_T \ln(I/I_S)`:

.. math::

   I_E = \frac{I_{S}(T)\,(e^{V/N_F V_T} - 1)}{q_b} + \frac{I_{S}(T)\,(e^{V/N_F V_T} - 1)}{B_F(T)}
         + I_{SE}(T)\,(e^{V/N_E V_T} - 1)

with :math:`I_S(T)` scaled by EG and XTI about TREF as in the paper's
:math:`I_S = C_0 T^\alpha \exp(-V_g/V_T)`, :math:`B_F(T)` by XTB,
:math:`I_{SE}(T)` by :math:`\exp(\ldots/N_E)/B_F` factor, and
:math:`q_b` from VAR and IKF (the base and collector are both at ground). The
code reads IS, BF, ISE, NE, NF, XTI, EG, TREF, XTB, VAR, IKF and NKF of each
process corner from the kit's ``models_bjt.spice`` and the corner's parameter
files, and evaluates their expressions itself. ISE and VAR put delta VBE
1.2 % above :math:`V_T \ln 8`; the model gives 54.42 mV at 1 uA and 27 C,
where the ngspice operating point of the same units gives the same within
0.5 mV (``tests/test_trip.py``).

VSG of the diode, at the detector's bias with its well on its source, the
NMOS mirror's VGS and the resistance of one xhigh_po unit at the common mode
of R1 and of R2 come from one ngspice run of the kit's devices at each corner
and temperature. The resistors follow the corner's resistor setting (high at
ss, low at ff).

Loop gain and spread
--------------------

An offset :math:`\delta` in the loop moves the branch current by
:math:`\delta / (I R_1)` in ln I, and the trip by

.. math::

   G_{eff}\,\delta = \frac{(2 + 2k) I R_2 + dV_{SG}/d\ln I + dV_{EB}/d\ln I}{I R_1}\,\delta

The loop gain :math:`G = (V_{trip} - V_{SG} - V_{EB}) / (V_T \ln 8)` of the
plan leaves out the two slopes, which add about 37 % at these sizes (9.71
against 13.26 at tt and 27 C). A one-off run outside CI, on an earlier sizing
(diodes 2 x 4/20, NMOS mirror 2 x 2/20, R1 3 and R2 8 units of 20 um), put
2 mV offsets in single gates of the schematic. It moved the crossover by
12.4 to 15.2 V/V, where the model gave 14.0, so the model uses
:math:`G_{eff}`.

The copies turn the gate voltages of Ma and Mb back into currents, so the
comparator decides where the copies' gates agree, and a comparison error
:math:`\epsilon` (:math:`I_1 = I_2 (1 + \epsilon)`) moves the trip by

.. math::

   c\,\epsilon = \left[G_{eff}\,(s_{SG} + s_{EB}) + (1 + k) I R_2 + s_{SG} + s_{EB}\right]\epsilon

where :math:`s` are the slopes above. The threshold offset of each part then
reaches the trip with these weights: the diode pair
:math:`|G_{eff} - c/s_{SG}|`, the copies :math:`c/s_{SG}`, the NMOS mirror
:math:`c/s_{GS,n}`, the resistors through R2/R1, and the PNP's IS and BF
through :math:`G_{eff}`. The mismatch slopes are the kit's: 12 mV um for each
pfet_g5v0d10v5 and 8.2 mV um for each nfet_g5v0d10v5 over
:math:`\sqrt{W L}`, 4.64 % um for the xhigh_po body, 6.3 % for each head, and
0.13 x 1.66 % in IS and 0.45 x 5.54 % in BF for each PNP unit. In the same
one-off run the weights of the copies and of the pair came within 10 % of the
offsets' effect on the decision. The copies and the NMOS mirror, not Ma and
Mb, carry most of the spread, so they get the large gates.

Sizing
------

``python -m aberset.por.sizing`` chooses the sizes from the model and writes
``aberset/por/sizes.toml``. It tries three diode sizes and three NMOS mirror
sizes at tt and 27 C, each with R2 set for 2.55 V, and keeps the least gate
whose model sigma is at most 25.5 mV, which leaves 15 % of the 30 mV aim for
the model's own error. A larger VSG lowers the loop gain, and the series
gates raise VSG from 1.30 V to 1.45 V at tt and 27 C. The PMOS's
zero-temperature-coefficient point lies much higher: in a one-off ngspice
sweep of one 2/20 diode at tt, its currents at 0 C and 85 C crossed near
VSG = 1.85 V. With VEB near 0.66 V that leaves no room for the R2 term under
a 2.55 V trip, so the sizing goes only part of the way there. The kit's models stop at L = 20 um, so longer channels
are two gates in series. The mirror's fingers are 2 um wide, so that its VGS
sits near the comparator node's decision level of about 1.1 V and Mn1 and Mn2
see one drain voltage. With 1 um fingers the decision moved up to 0.75 % off
the crossover at fs and 85 C.

R1 and R2 are then chosen for the extracted block, where the release of
reset on the 1 ms ramp lies above the model's trip for two reasons:

* The wiring on the comparator node lifts the decision by 47 mV at the low
  end and 52 mV at the high end of the span. At R1 of 10 and R2 of 24 units
  the model gave 2.398 V to 2.618 V and the extracted block 2.445 V to
  2.670 V (``signoff run`` at commit 6c48f4d). The lift grows as the current
  falls.
* The start-up timer counts its delay only once the comparator reads above
  the trip (POR block, Start-up timer and hold), so the release comes one
  timer delay after the decision. That adds 85 mV at fs and 85 C and 65 mV
  at sf and 0 C. At R1 of 10 and R2 of 24 units the extracted block with the
  held timer released at 2.530 V and 2.735 V (the runs of the mend, Design
  review, The hold restarted on every assertion of reset).

For every R1 of 6 to 10 units and R2 of 4 to 39 units, the sizing adds both
lifts to the model's least and greatest trip over every corner at 0, 27 and
85 C, 132 mV at the low end and 117 mV at the high end, and takes the mean
less 3 sigma at the low end and the mean plus 3 sigma at the high end. Of
the pairs that keep both tails at least 55 mV inside 2.3 V and 2.8 V, it
keeps the one with the least detection current, because that current sets
the stretch row i_peak. It reports as a missed aim a release that would
leave the project row trip_centred (2.40 V to 2.70 V). The diode and mirror
sizes are compared with the wiring's lift alone, because the delay moves the
release and not the decision. M10 is
taken as the weakest of four 0.42/20 gates in series, two, one and one
0.42/10 that keeps the brown-out level at least 1.2 V at 0 C and 0.4 V under
the ripple's 2.9 V trough at ff and 85 C. The sizes of commit 1e8b5f2 were
written by the sizing with these aims, and the time of that run is not given
here. At commit 6c48f4d, with the wiring's lift alone, a run took 102 s.

.. list-table:: Sizes from ``python -m aberset.por.sizing``
   :header-rows: 1

   * - Part
     - Size
   * - R1, R2
     - 10 and 20 units of xhigh_po, 1.41 x 10 um each
   * - Ma, Mb and Mc, Md (k = 1)
     - 2 fingers each of 4/20 twice in series, 320 um2 of gate
   * - Mn1, Mn2, Mn3
     - 2 fingers each of 2/20 twice in series, 160 um2 of gate
   * - M9, M10
     - 2/0.5, and four 0.42/20 gates in series

At R2 of 20 units the model's trip spans 2.295 V to 2.539 V, 2.427 V to
2.656 V with both lifts added, and its 3 sigma tails keep 60 mV and 75 mV.
The sigma is 22.9 mV at most, the least 1:4 trip 2.033 V and the detection
current 2.06 uA at most. These figures are the note that the sizing wrote at
the head of ``aberset/por/sizes.toml`` for commit 1e8b5f2, which names no
corners. The extracted block releases at 2.434 V (fs, 85 C) to 2.660 V
(sf, 0 C) in the first CI run of commit 81cabd5. The comparator's decision
lies lower than the release by the delay's lift, near 2.30 V at fs and
85 C, so a slow ramp there releases close to 2.3 V (Design review, H7). The
PMOS threshold corners alone move VSG by about +-80 mV (1.262 V at fs
against 1.427 V at sf, 27 C), and VSG enters the trip one to one, so no
choice of R1 and R2 narrows the span.

Results
-------

.. list-table:: Trip at each corner (V)
   :header-rows: 1

   * - Corner
     - Resistors
     - 0 C
     - 27 C
     - 85 C
     - 1:4, least
   * - tt
     - typical
     - 2.538
     - 2.520
     - 2.481
     - 2.184
   * - ss
     - high
     - 2.560
     - 2.541
     - 2.497
     - 2.204
   * - ff
     - low
     - 2.521
     - 2.505
     - 2.471
     - 2.168
   * - sf
     - typical
     - 2.618
     - 2.600
     - 2.562
     - 2.264
   * - fs
     - typical
     - 2.457
     - 2.439
     - 2.398
     - 2.102

The figures are from ``python -m aberset.por.trip`` at commit 6c48f4d, with
R2 of 24 units, and were not rerun at R2 of 20 units. The
trip lies between 2.398 V and 2.618 V, inside the specification's 2.3 V to
2.8 V. With four of the eight Q1 units removed, the trip falls below 2.3 V
at 11 of the 15 points (every point but ss at 0 C, sf at 0 C and 27 C, and
tt at 0 C, least 2.102 V at fs and 85 C), so trip_rise can catch the PNP
ratio fault with no change to the design.

.. figure:: figures/trip_temperature.png

   Trip against temperature at tt, from 0 C to 85 C in 5 C steps, with R2 of
   24 units (commit 6c48f4d). The slope is -0.67 mV/K, 2.538 V at 0 C to
   2.481 V at 85 C. The curve has not been redrawn at R2 of 20 units.

The detection current at the crossover is (2 + 2k) I, from 1.17 uA (ss, 0 C)
to 2.06 uA (ff, 85 C, resistors low). R1 alone sets I, so R2 does not enter
it, and the sizing's note for R2 of 20 units gives the same 2.06 uA at most.

The loop gain and the sigma by part below are from the same run at R2 of 24
units. A smaller R2 lowers the loop gain, and at R2 of 20 units the sizing's
note gives a sigma of 22.9 mV at most over tt, ss and ff.

.. list-table:: Loop gain and trip sigma by part, at each corner's own temperature (mV)
   :header-rows: 1

   * - Corner
     - G
     - G eff
     - Diode pair
     - Copies
     - NMOS mirror
     - Resistors
     - PNP
     - Total
   * - tt, 27 C
     - 9.71
     - 13.26
     - 4.4
     - 17.0
     - 18.6
     - 3.1
     - 1.0
     - 25.8
   * - ss, 0 C
     - 9.72
     - 13.06
     - 4.6
     - 17.0
     - 18.9
     - 2.8
     - 0.8
     - 26.0
   * - ff, 85 C
     - 9.71
     - 13.55
     - 4.2
     - 17.0
     - 18.0
     - 3.8
     - 1.1
     - 25.4

.. list-table:: Brown-out level, where M9 on the held n4 overcomes M10 (output at 0.8 V)
   :header-rows: 1

   * - Corner
     - n4 charged from
     - n4
     - Level
   * - ss, 0 C
     - 3.0 V
     - 2.723 V
     - 1.783 V
   * - sf, 0 C
     - 3.0 V
     - 2.723 V
     - 1.727 V
   * - fs, 0 C
     - 3.0 V
     - 2.724 V
     - 1.936 V
   * - ff, 85 C
     - 3.1 V
     - 2.845 V
     - 2.159 V

n4 reaches about 2.72 V at the three cold corners because the diode's source
junction into its own well charges it, not its channel. The level is at least
1.2 V at 0 C and at ff and 85 C it stays 0.74 V below the ripple's 2.9 V
trough. The 0.8 V output level is where the NMOS that resets the latch starts
to conduct. These levels hold for a fast drop, while n4 stays up. On a slow
fall n4 follows vdd down, and the study's slow falls on the extracted POR
(POR datasheet, Slow falls and sags) give the level at which reset is then
asserted.

Model and schematic
-------------------

``tests/test_detector.py`` runs ``benches/detector_sweep.sp``, which sweeps
ve slowly on the detector's schematic netlist (``netlist/detector.spice``
with its cells) and reads the supply at which the branch currents cross and
the supply at which det_out rises, and ``benches/detector_step.sp`` for the
start-up. The figures below are from that test on commit 4dc0fb8, whose
detector netlist is the one of commit d9b9d2b, with R2 of 24 units and a
timer of eight gates that nothing emptied below the trip. The test was not
rerun on the detector of commit 1e8b5f2. Both benches tie the detector's
port clear to ground.

.. list-table:: Trip (V) from the model and from the schematic
   :header-rows: 1

   * - Corner
     - Model
     - Crossover
     - det_out rises
     - I1/I2 at the decision
   * - tt, 0 C
     - 2.5382
     - 2.5372
     - 2.5375
     - 1.00011
   * - tt, 85 C
     - 2.4809
     - 2.4794
     - 2.4785
     - 0.99975
   * - ss, 0 C
     - 2.5605
     - 2.5594
     - 2.5605
     - 1.00044
   * - ss, 85 C
     - 2.4971
     - 2.4956
     - 2.4955
     - 0.99997
   * - ff, 0 C
     - 2.5207
     - 2.5198
     - 2.5195
     - 0.99989
   * - ff, 85 C
     - 2.4712
     - 2.4698
     - 2.4684
     - 0.99966

The model and the schematic agree within 3 mV, against the test's 20 mV, and
the comparator decides within 0.05 % of the crossover, against 0.4 %. On 40
mismatch samples at tt and 27 C (seeds 1 to 40), the supply at which det_out
rises has a sigma of 24.7 mV, where the model gives 25.8 mV; the test allows
25 %.

The same test steps ve from 1.0 V to 2.2 V in 1 us at every corner and at 0,
27 and 85 C. The comparator node stays high for at most 7.91 us after the
step starts (ss, 0 C), while det_out is held low for at least 31.91 us (ff,
0 C), so the hold lasts about four times the start-up. det_out stays below
7.1 mV at tt and 27 C, sf and 0 C, ss and 0 C and fs and 85 C (7.01 mV at
fs and 85 C). The step starts the detector from rest, so the timer is empty.
On that detector a dip that left the detector biased did not empty the
timer (Design review, finding U4). Since commit 1e8b5f2 xmc empties it
whenever the comparator reads below the trip, and xmb on every brown-out
(POR block, Start-up timer and hold).

Corner crossings
----------------

On an earlier sizing (R1 of 8 units), a one-off script outside the repository
ran the same sweep on the schematic, and the model, at the crossings that the
specification's corners leave out: ss, ff, sf and fs at 0 C and 85 C, each
with the resistors high and low. The trip lay between 2.413 V (fs, 85 C,
resistors high) and 2.686 V (sf, 0 C, resistors low), the model within 2 mV
of the crossover at all 16 points, and the decision within 0.09 % of the
crossover. That sweep was not repeated at the present sizes. The whole POR
is run at these crossings by ``python -m aberset.por.crossings`` (POR
layout, Corner crossings).
