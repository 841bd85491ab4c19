Design notes
============

mulvref makes vref from the sum of one NMOS and one PMOS gate voltage, halved.
The core runs from vreg, a rail that a super source follower holds against
vdd, and both the core and the follower take their currents from a
self-biased beta multiplier. These notes keep the sizing figures, the design
failures met on the way, each with its cause and fix, and the checks that are
still open. Every figure names the run that made it. Unless a note says
otherwise, figures are from the schematic netlists in cells/.

Device figures
--------------

The gm/ID tables are made by ``make gmid`` (benches/gmid/tables.py, device
W 10 um, ``|VDS|`` 1 V, wells at the source). The threshold below is the
constant-current one, ``|VGS|`` at 0.1 uA times W/L.

.. list-table::
   :header-rows: 1

   * - Device, L
     - Vth at -40 / 27 / 125 C, tt
     - Slope
     - ss and ff against tt, 27 C
   * - nfet_g5v0d10v5, 8 um
     - 0.863 / 0.763 / 0.616 V
     - -1.50 mV/K
     - +20 / -20 mV
   * - pfet_g5v0d10v5, 8 um
     - 1.173 / 1.062 / 0.900 V
     - -1.66 mV/K
     - +41 / -41 mV

The NMOS threshold rises by about 0.39 V with its source 1.2 V above the
substrate (fit to the VSB axis of the tables). The PMOS threshold is about
0.3 V above the NMOS one, which decides the core (see the first failure below).

Headroom
--------

The plan's headroom estimates came from the cards' threshold figures. We
replace them with ``benches/gmid/headroom.py``, which takes the gate voltages
of M13, M12 and M5 from the gm/ID tables at their tt current densities and
scales every current as T to the power 1.2, the drift of the bias current in
the transistor runs. It leaves out the res corner. ``vreg - top`` is what M11
has, and ``vdd - vreg`` is what M2 has.

.. list-table:: Estimate from the gm/ID tables (``make gmid``)
   :header-rows: 1

   * - Case
     - vref
     - top
     - vreg
     - vreg - top
     - vdd - vreg
   * - tt, 27 C, 3.3 V
     - 1.23 V
     - 2.46 V
     - 2.86 V
     - 0.40 V
     - 0.44 V
   * - ss, -40 C, 3.0 V
     - 1.27 V
     - 2.55 V
     - 2.90 V
     - 0.36 V
     - 0.10 V
   * - ff, 125 C, 3.0 V
     - 1.19 V
     - 2.38 V
     - 2.85 V
     - 0.47 V
     - 0.15 V

.. list-table:: Transistors, powerup bench through ``signoff sim`` at each corner
   :header-rows: 1

   * - Corner
     - vref
     - top
     - vreg
     - vreg - top
     - vdd - vreg
   * - tt
     - 1.233 V
     - 2.465 V
     - 2.804 V
     - 0.339 V
     - 0.496 V
   * - ss_cold
     - 1.250 V
     - 2.501 V
     - 2.757 V
     - 0.256 V
     - 0.243 V
   * - ff_hot
     - 1.264 V
     - 2.531 V
     - 3.027 V
     - 0.496 V
     - 0.573 V

The estimate puts only 0.10 V across M2 at ss, -40 C and 3.0 V with nominal
res, against 0.24 V in the transistor run at ss_cold with high res, where the
lower bias current lowers VSG5. M2 runs in weak inversion there (ID/W of about
0.04 uA/um), so it stays saturated down to about 0.1 V. The case of ss, -40 C
and 3.0 V with nominal or low res is a crossing and has not been run on the
transistors.

We keep vset = vref and not the plan's fallback vset = vbn. With vset = vref
the margin of M11 is ``vreg - top = VSG5 - VSG14``, a difference of two PMOS
gate voltages, so it tracks over temperature and over the PMOS skew. With
vset = vbn it would be ``vbn + VSG5 - 2 vref``, which mixes an NMOS gate
voltage with two PMOS ones and moves at sf and fs. The fallback was not
simulated.

Currents at tt
--------------

From an operating point of the top at tt, printed with device currents (a
one-off ngspice run with the kit's ``.lib``, not a committed bench):

- bias branch 0.67 uA, I1 R1 = 149 mV
- I2 = 5.0 uA, of which the shunt M4 takes 2.1 uA (42 %)
- core 0.97 uA in M11, 0.90 uA in M13 and M12, 70 nA in the divider
- follower M5 0.64 uA
- N gds3 = 16 nS against gds2 = 222 nS, a ratio of 0.07

The same run at ff, 125 C and 3.6 V with nominal res gives M4 45 % of I2, the
divider 9 % of I11 and a released start-up pull-up of 31 nA. At ss, -40 C and
3.0 V M4 takes 37 % of I2. The res corners were not run this way.

Design failures
---------------

Paper's core with a PMOS lower diode
   The first core was the paper's, the NMOS VGS of M13 weighted by two PMOS
   diodes and less the VSG of M12. An exploratory DC sweep of the whole
   reference at tt gave vref 1.63 V at 27 C, drifting by about +5 mV/K on average. Cause: the
   PMOS threshold is above the NMOS one, so the lower PMOS diode sits at the
   NMOS gate voltage in weak inversion, and the divider current, and with it
   the weight, grows exponentially with temperature. Fix: none within that
   arrangement (see the next failure).

Weighted sums that cancel the thresholds
   With an NMOS lower diode (a mirror of M13) and a PMOS upper diode, vref is
   one NMOS VGS plus a PMOS overdrive difference. Sweeps of the sizes at tt
   reached zero drift only near 1.0 V, and at 1.20 V the drift was 900 ppm/C
   or more. With both diodes PMOS, zero drift came near 1.4 V. Cause: with a
   bias current that rises about as T to the power 1.2, a gate voltage at its
   zero-TC density extrapolates to about 1.1 V for the NMOS and 1.4 V for the
   PMOS, and sums with whole weights cannot reach 1.2 V. Fix: the core puts
   one NMOS diode (M13) and one PMOS diode (M12) in series, each near its
   zero-TC density, and halves the sum with two equal PMOS diodes in their
   own wells (M15 over M14). The zero drift of that sum lies near 1.25 V, and
   we set M12 slightly wide to bring vref to 1.233 V at 31 ppm/C (tt).

M11 in triode
   With M5 at W 1 um and L 8 um, vreg was only 0.1 V above top at tt, M11 ran
   in triode and vref fell to 1.175 V. Cause: the halving core puts top at
   twice vref, about 2.46 V, higher than the plan's 2.2 V. Fix: M5 narrowed to
   0.42 um, later 0.84 um with twice the current, so vreg clears top by about
   0.3 V. Since both VSG5 and vref (VSG14) are PMOS gate voltages, the margin
   holds over temperature (0.26 V at ss_cold, 0.50 V at ff_hot).

Start-up pull-up current
   The first pull-up, four L 20 um devices gated by pd alone, drew 0.39 uA
   once released. Fix: the pull-up is gated by a node that rises once the
   circuit runs, first vreg and then top, so that it sits below the threshold in normal
   operation.

Start-up that quit early
   After a 1 us ramp vref was 0.87 V at 20 us (powerup at tt). Cause: the
   sense device M35 (W 4 um, L 1 um) beat the pull-up at vbn of about 0.8 V,
   where the bias currents are still tiny, so the injection stopped before the
   pre-regulator had headroom. Fix: M35 made weak (W 0.42 um, L 4 um and then
   8 um), so it wins only once vbn is up and the core has cut the pull-up back.

Slow wake-up at ss_cold
   ``t_wake_us`` was 24.8 us at ss_cold. Causes: vreg slewed at the current of
   M6 into Cc, and the pull-up, then gated by vreg, turned off while the core
   was still down, since vreg comes up before top. Fixes: Cc from 0.8 to
   0.4 pF and M6 from one to two vbn units (phase margin stays near 80 deg),
   then the pull-up gated by the core's top node, which gave 14.8 us. The
   start-up therefore has a top port, which the plan did not list.

Matching against wake time
   To meet the mismatch budget, each bias unit was made a stack of two devices
   at the same W/L and four times the area. With both the NMOS pair and the
   PMOS mirror stacked, ``vref_sigma`` at tt fell from 7.4 to 4.8 mV, but the wake
   time rose to 26.6 us at ss_cold, because the gate area on vbp settles
   slowly in the self-biased loop. Fix: only the NMOS pair is stacked. The
   PMOS mirror keeps single units, and R1 was trimmed from legs of 200 um to
   158 um to balance the drift of ss_cold against ff_hot (tempco at the three
   corners for R1 legs of 145 to 240 um).

A longer pull-up that slowed the start-up
   A second L 20 um device in the pull-up brought its released current at ff,
   125 C and 3.6 V from 61 to 31 nA, but the wake time at ss_cold rose to
   18.1 us, since M35 then won earlier. A pull-up in two paths, one from vdd
   gated by vreg and one from vreg gated by top, was worse (73 us at ss_cold)
   and was dropped. Fix: M35 lengthened to 8 um with the two-device pull-up,
   which gives 13.8 us.

Other checks run once
---------------------

R1 scan (``make r1scan``, tempco at tt with the R1 legs scaled):

.. list-table::
   :header-rows: 1

   * - R1 scale
     - vref at 27 C
     - Drift
   * - 0.85
     - 1.2931 V
     - 213 ppm/C
   * - 1.00
     - 1.2327 V
     - 31 ppm/C
   * - 1.01
     - 1.2293 V
     - 42 ppm/C
   * - 1.15
     - 1.1893 V
     - 209 ppm/C

vref therefore moves by -0.34 V for each unit of ln(R1). The bias current
moves by -1.84 % for R1 scaled by 1.01 (one-off operating point at tt), so
dvref/dln(Ib) is about 0.18 V, close to the 0.17 V of the plan. The res spread
of the kit moves vref by +60 and -43 mV, and the trim ladder of a later phase
has to cover that.

Mismatch budget (``make mismatch-terms``): each device in turn gets a 10 mV
offset in series with its gate, the psrr bench at tt gives the change of
vref_op_v, and the sensitivity times the Pelgrom sigma of that device, from
the kit's mismatch coefficients (8.2 mV um for the NMOS and 12 mV um for the
PMOS), gives its term. The terms below are grouped as in the plan.

.. list-table::
   :header-rows: 1

   * - Term
     - Plan budget
     - Estimate at tt
   * - bias current, M9 and M10 mirror and M7 and M8 pair
     - 3.5 mV
     - 3.8 mV (3.6 mV of it the PMOS mirror)
   * - M13 and the divider M14 and M15
     - 3.5 mV
     - 2.2 mV
   * - M12
     - 1.5 mV
     - 1.1 mV
   * - M11, which sets the core current
     - 2 mV
     - 0.9 mV
   * - total, root sum of squares
     - 5.5 mV
     - 4.6 mV

The Monte Carlo row ``vref_sigma`` gives 4.9 mV at tt and 6.0 mV at ff_hot
(30 samples each), in line with the estimate. The PMOS mirror of the bias
is the term to enlarge first, but its gate area on vbp also sets the wake
time (see the failures above).

Supply step (a one-off transient at tt, not a committed bench): vdd stepped
by 50 mV in 10 ns. vreg jumped 10 mV through the capacitance of M2, came back
within 0.2 us with one undershoot of 0.6 mV, and vref moved by 0.16 mV. That is
the well-damped response that the 80 deg of the loop bench predicts.

Still open
----------

- The crossings of the specification's ranges have not been run.
- sf and fs have not been run, so the untrimmed vref there is not recorded.
  Since vref is half the sum of an NMOS and a PMOS gate voltage, and the skews
  move the two types in opposite directions, we expect a smaller move than the
  plan's weighted core gave, but no run shows it yet.
- The model and its bench are not built.
- The layouts of mulvref_prereg and mulvref_core are not drawn.
- The core arrangement above differs from the plan and has not had a review of
  its own.
