Design notes
============

mulvref makes vref from the sum of one NMOS and one PMOS gate voltage, halved.
The core runs from vreg, a rail that a super source follower holds a little
above the core's top node, and both the core and the follower take their
currents from a self-biased beta multiplier in weak inversion. These notes keep the sizing figures, the design
failures met on the way, each with its cause and fix, and the checks that are
still open. Every figure names the run that made it. Unless a note says
otherwise, figures are from the schematic netlists in cells/.

Device figures
--------------

The gm/ID tables are made by ``make gmid`` (benches/gmid/tables.py, device
W 10 um, ``|VDS|`` 1 V, wells at the source, L 0.5 to 20 um, tt, ss, ff, sf
and fs at -40, 27 and 125 C). The threshold below is the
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

Second arrangement
------------------

The first cut set vreg = vref + VSG5 and took its bias from a beta multiplier
in strong inversion. Both failed where process, res and temperature shifts
add at 3.0 V (DR12 and DR13 in doc/design_review.rst). The second arrangement
keeps the blocks and changes four things.

- The set point follows the core's top node. M5r, a PMOS diode with source
  and well at top, carries one vbn unit from M5s, so vset = top - VSG5r and
  vreg = top + VSG5 - VSG5r. M5 is at L 1 um and M5r at L 0.5 um, whose
  threshold is about 0.1 V lower, so the difference is set mostly by the
  lengths and only partly by the density ratio (about 2.2), and it moves less
  with temperature than kT/q would.
- The beta multiplier's 1:8 pair (W 16 um, L 4 um units) runs in weak
  inversion, so I1 R1 is about n kT/q ln 8 less M8's body effect, Ib goes as
  1/R1 and no longer with mu Cox. R1 is 150 kohm in two legs. The long mirrors
  take vbn from a separate L 20 um diode, M16, fed from vbp.
- The core was sized again for the new drift of Ib, about T to the 0.8. M12 is
  short (L 0.5 um) for its lower threshold, M13 is W 1.3 um and L 20 um, and the
  divider M14 and M15 is at L 14 um.
- The start-up injects into vbn and into the pair's gate vbw (a new port of
  mulvref_ibias), lifts vref, and has its pull-up gated by vreg, not top.

Headroom and spread from the gm/ID tables
-----------------------------------------

``benches/gmid/headroom.py`` (run by ``make gmid``) solves the pair for Ib with
R1 at its corner and temperature and M8's VSB taken from the tables, scales
every other current with Ib, and takes the gate voltages of M13, M12, M5 and
M5r from the tables. The table below puts it beside the transistors (powerup
and psrr through ``signoff run``).

.. list-table::
   :header-rows: 1

   * - Corner
     - vref, tables
     - vref, transistors
     - vreg - top, tables
     - vreg - top, transistors
     - vdd - vreg, tables
     - vdd - vreg, transistors
   * - tt
     - 1.202 V
     - 1.204 V
     - 0.233 V
     - 0.188 V
     - 0.664 V
     - 0.704 V
   * - ss_cold
     - 1.233 V
     - 1.240 V
     - 0.196 V
     - 0.153 V
     - 0.338 V
     - 0.366 V
   * - ff_hot
     - 1.201 V
     - 1.185 V
     - 0.285 V
     - 0.232 V
     - 0.912 V
     - 0.997 V
   * - ss_hot_low_res
     - 1.281 V
     - 1.294 V
     - 0.268 V
     - 0.218 V
     - 0.171 V
     - 0.194 V
   * - ff_hot_high_res
     - 1.119 V
     - 1.108 V
     - 0.276 V
     - 0.223 V
     - 0.485 V
     - 0.560 V

Over the 45 cases of five process corners, three res values and three
temperatures at 3.0 V, the tables give vref 1.119 to 1.281 V, vreg - top
0.196 to 0.285 V and vdd - vreg at least 0.171 V (ss, 125 C, low res). They
also give dvref/dln(Ib) = 0.20 V and dln(Ib)/dln(R1) = -0.98, against -1.84 in
the first cut, so the res corners now move vref by about +32 and -26 mV.
The tables run at ``|VDS|`` 1 V and take M5's current as one bias unit, which
is why they put vreg - top about 45 mV above the transistors.

The least margins on the transistors are vreg - top at ss_cold (0.153 V
against the row's 0.15 V, while M11's vdsat there is 0.08 V) and vdd - vreg
at ss_hot_low_res (0.194 V, M2's vdsat 0.134 V).

Currents at tt
--------------

From a one-off operating point of the top at each corner, printed with device
currents (a scratch deck run through ``signoff sim``, not a committed bench):

- Ib 0.55 uA in M7, M8 and M16 each
- M11 1.54 uA, of which M13 and M12 take 1.18 uA and M5r 0.27 uA
- M5 and M6 0.54 uA, M1 0.82 uA
- I2 6.36 uA, of which the shunt M4 takes 2.65 uA (42 %)
- vdd 7.18 uA in all, against 5.7 uA in the first cut

M4 keeps 38 to 43 % of I2 at the five corners (38 % at ss_hot_low_res). The
extra 1.5 uA over the first cut is the third bias branch (M16) and the
larger core current that M5r needs.

Margins traded
--------------

The second arrangement gives up some of the first cut's figures at tt to hold
every row at the five corners and the crossings:

- supply current 7.2 uA against 5.7 uA, for the third bias branch (M16) and
  the current that M5r takes from top
- drift 95 ppm/C against 31 ppm/C, because the short M12 that brings vref
  down to 1.20 V sits further from its zero-drift density
- output sigma 7.1 to 9.0 mV against 4.9 to 6.0 mV, mostly from the short
  M12 and the bias mirror M10
- the wake time improved, 9.1 us at worst against 13.8 us

Crossings
---------

``make crossings`` runs ``signoff run benches/crossings.toml --only spec``,
which holds every row of signoff/mulvref.toml at the five corners and 27
crossings (ss at -40 C and 3.6 V, ff at 125 C and 3.0 V, sf and fs at both
temperature ends and both supplies, and res and cap low and high against tt,
ss, ff, sf and fs at both temperature ends and 3.0 V), and tabulates its
figures (benches/crossings.py). The mismatch rows stay at the five corners.
The table below is its output for the circuit as committed, with the
pre-regulator and the core extracted from their layouts and the other blocks
schematic. Every row is met at every crossing except ``model_psrr``, whose
bench is not built. The stretch row ``psrr_dc`` is missed at ss_hot_low_res
(-79.6 dB against -80 dB).

.. list-table::
   :header-rows: 1

   * - corner
     - vref V
     - drift ppm/C
     - PSRR 1 kHz dB
     - PSRR 100 kHz dB
     - vdd - vreg V
     - vreg - top V
     - PM deg
     - GM dB
     - open drift mV
     - wake us
     - start 1 us ramp V
     - start 1 ms ramp V
     - brown-out V
     - step mV
     - pd nA
   * - tt
     - 1.207
     - 92.44
     - -104.9
     - -88.36
     - 0.6971
     - 0.188
     - 93.35
     - 22.61
     - 0.024
     - 5.795
     - 1.207
     - 1.207
     - 1.207
     - 0.106
     - 0.06166
   * - ss_cold
     - 1.244
     - 137.8
     - -105.2
     - -89.73
     - 0.3592
     - 0.1532
     - 84.27
     - 22.15
     - 0.002
     - 9.079
     - 1.244
     - 1.244
     - 1.244
     - 0.103
     - 0.05482
   * - ff_hot
     - 1.189
     - 25.84
     - -99.95
     - -87.7
     - 0.9887
     - 0.2318
     - 87.5
     - 23.21
     - 0
     - 5.473
     - 1.189
     - 1.189
     - 1.189
     - 0.117
     - 0.3063
   * - ss_hot_low_res
     - 1.297
     - 45.11
     - -79.59
     - -79.5
     - 0.1865
     - 0.2184
     - 74.55
     - 24.51
     - 0
     - 7.98
     - 1.297
     - 1.297
     - 1.297
     - 0.165
     - 0.1558
   * - ff_hot_high_res
     - 1.112
     - 212.7
     - -100.1
     - -87.32
     - 0.5524
     - 0.2231
     - 99.56
     - 22.72
     - 0.021
     - 7.463
     - 1.112
     - 1.112
     - 1.112
     - 0.127
     - 0.2766
   * - ss_cold_3v6
     - 1.263
     - 58.33
     - -106.7
     - -89.75
     - 0.9187
     - 0.1556
     - 94.47
     - 22.88
     - 0.034
     - 6.432
     - 1.263
     - 1.263
     - 1.263
     - 0.093
     - 0.06637
   * - ff_hot_3v0
     - 1.145
     - 129
     - -98.33
     - -88.7
     - 0.482
     - 0.2267
     - 93.59
     - 22.8
     - 0.001
     - 7.302
     - 1.145
     - 1.145
     - 1.145
     - 0.127
     - 0.2766
   * - sf_cold_3v0
     - 1.243
     - 88.16
     - -105.1
     - -92.18
     - 0.3565
     - 0.1575
     - 89.74
     - 22.46
     - 0.026
     - 14.96
     - 1.24
     - 1.243
     - 1.242
     - 0.09
     - 0.05471
   * - sf_cold_3v6
     - 1.243
     - 88.12
     - -108.4
     - -91.63
     - 0.9565
     - 0.1575
     - 89.67
     - 23.16
     - 0.002
     - 9.794
     - 1.243
     - 1.243
     - 1.243
     - 0.083
     - 0.06626
   * - sf_hot_3v0
     - 1.225
     - 88.16
     - -92.11
     - -94.02
     - 0.3366
     - 0.2115
     - 96.43
     - 24.09
     - 0.009
     - 9.937
     - 1.225
     - 1.225
     - 1.225
     - 0.136
     - 0.3553
   * - sf_hot_3v6
     - 1.225
     - 88.12
     - -97.53
     - -89.19
     - 0.9365
     - 0.2116
     - 95.55
     - 24.45
     - 0.024
     - 8.116
     - 1.225
     - 1.225
     - 1.225
     - 0.124
     - 0.375
   * - fs_cold_3v0
     - 1.189
     - 98.84
     - -108.3
     - -88.01
     - 0.4504
     - 0.1724
     - 92.72
     - 21.46
     - 0.005
     - 5.538
     - 1.189
     - 1.189
     - 1.189
     - 0.103
     - 0.05512
   * - fs_cold_3v6
     - 1.189
     - 98.82
     - -110.9
     - -87.24
     - 1.05
     - 0.1724
     - 92.03
     - 22.02
     - 0.055
     - 7.407
     - 1.189
     - 1.189
     - 1.189
     - 0.096
     - 0.06666
   * - fs_hot_3v0
     - 1.169
     - 98.84
     - -98.12
     - -88.69
     - 0.4337
     - 0.2273
     - 76.19
     - 22.46
     - 0.022
     - 5.982
     - 1.169
     - 1.169
     - 1.169
     - 0.133
     - 0.2218
   * - fs_hot_3v6
     - 1.169
     - 98.82
     - -101.9
     - -86.06
     - 1.034
     - 0.2274
     - 80.67
     - 22.77
     - 0.029
     - 3.228
     - 1.169
     - 1.169
     - 1.169
     - 0.126
     - 0.2604
   * - tt_cold_low_res
     - 1.241
     - 16.57
     - -105.4
     - -90.08
     - 0.3504
     - 0.1679
     - 85.34
     - 21.98
     - 0.023
     - 8.022
     - 1.241
     - 1.241
     - 1.241
     - 0.094
     - 0.0549
   * - tt_cold_high_res
     - 1.198
     - 174.4
     - -107.9
     - -89.27
     - 0.4417
     - 0.1628
     - 98.76
     - 21.87
     - 0.026
     - 8.279
     - 1.198
     - 1.198
     - 1.198
     - 0.095
     - 0.05491
   * - tt_hot_low_res
     - 1.243
     - 16.57
     - -91.13
     - -97.98
     - 0.2884
     - 0.2248
     - 92.3
     - 23.39
     - 0.009
     - 7.531
     - 1.243
     - 1.243
     - 1.243
     - 0.137
     - 0.1934
   * - tt_hot_high_res
     - 1.164
     - 174.4
     - -97.96
     - -88.23
     - 0.4565
     - 0.2157
     - 82.67
     - 23.09
     - 0.017
     - 8.086
     - 1.164
     - 1.164
     - 1.164
     - 0.134
     - 0.1934
   * - ss_cold_low_res
     - 1.288
     - 45.11
     - -101.7
     - -91.39
     - 0.2654
     - 0.1588
     - 88.54
     - 22.33
     - 0.049
     - 8.568
     - 1.288
     - 1.288
     - 1.288
     - 0.103
     - 0.05481
   * - ss_hot_high_res
     - 1.216
     - 137.8
     - -95
     - -89.48
     - 0.3595
     - 0.2086
     - 65.77
     - 23.49
     - 0.002
     - 8.667
     - 1.216
     - 1.216
     - 1.216
     - 0.142
     - 0.1558
   * - ff_cold_low_res
     - 1.194
     - 25.86
     - -108
     - -89.44
     - 0.4349
     - 0.1773
     - 82.72
     - 21.63
     - 0.012
     - 7.486
     - 1.194
     - 1.194
     - 1.194
     - 0.087
     - 0.055
   * - ff_cold_high_res
     - 1.152
     - 212.7
     - -110.1
     - -89.04
     - 0.5238
     - 0.1728
     - 94.15
     - 21.56
     - 0.029
     - 6.702
     - 1.152
     - 1.152
     - 1.152
     - 0.089
     - 0.05499
   * - ff_hot_low_res
     - 1.189
     - 25.86
     - -95.4
     - -91.37
     - 0.3889
     - 0.2317
     - 88.1
     - 22.9
     - 0.009
     - 7.047
     - 1.189
     - 1.189
     - 1.189
     - 0.127
     - 0.2766
   * - sf_cold_low_res
     - 1.268
     - 14.67
     - -103.3
     - -92.3
     - 0.3042
     - 0.1605
     - 84.33
     - 22.58
     - 0.002
     - 12.91
     - 1.267
     - 1.268
     - 1.267
     - 0.092
     - 0.05471
   * - sf_cold_high_res
     - 1.224
     - 167.2
     - -106.2
     - -92.35
     - 0.3964
     - 0.1554
     - 94.64
     - 22.36
     - 0.007
     - 16.76
     - 1.219
     - 1.224
     - 1.222
     - 0.088
     - 0.05471
   * - sf_hot_low_res
     - 1.27
     - 14.67
     - -85.42
     - -94.58
     - 0.241
     - 0.2168
     - 92.62
     - 24.5
     - 0.006
     - 9.418
     - 1.27
     - 1.27
     - 1.27
     - 0.143
     - 0.3553
   * - sf_hot_high_res
     - 1.191
     - 167.2
     - -94.97
     - -90.27
     - 0.4089
     - 0.2077
     - 92.55
     - 23.91
     - 0.008
     - 10.58
     - 1.191
     - 1.191
     - 1.191
     - 0.135
     - 0.3553
   * - fs_cold_low_res
     - 1.213
     - 16.51
     - -107
     - -88.74
     - 0.3988
     - 0.1753
     - 85.94
     - 21.48
     - 0.01
     - 3.349
     - 1.213
     - 1.213
     - 1.213
     - 0.101
     - 0.05512
   * - fs_cold_high_res
     - 1.17
     - 184.1
     - -109.3
     - -87.47
     - 0.4895
     - 0.1703
     - 101.1
     - 21.45
     - 0.002
     - 6.652
     - 1.17
     - 1.17
     - 1.17
     - 0.104
     - 0.05512
   * - fs_hot_low_res
     - 1.215
     - 16.51
     - -94.73
     - -92.4
     - 0.3376
     - 0.2326
     - 91.87
     - 22.55
     - 0.024
     - 5.976
     - 1.215
     - 1.215
     - 1.215
     - 0.137
     - 0.2218
   * - fs_hot_high_res
     - 1.135
     - 184.1
     - -100
     - -87
     - 0.5062
     - 0.2235
     - 67.64
     - 22.42
     - 0.013
     - 5.678
     - 1.135
     - 1.135
     - 1.135
     - 0.138
     - 0.2218

vref stays within 1.112 to 1.297 V at every corner and crossing, PSRR at
1 kHz is -79.6 dB or better, the phase margin is 65.8 deg or more, and the
slowest wake is 16.8 us at sf, -40 C, 3.0 V and high res. Extraction lowers
the phase margin by up to 23 deg against the schematic with estimated wire
loads (ss_hot_low_res, 98 to 75 deg) and moves vref by about 3 mV.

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

M11 at the edge of saturation
   The first second-arrangement run, with M5 W 2.7 um and M5r W 21.6 um at
   L 2 um, gave vreg - top of 0.12 V at tt, PSRR at 1 kHz of -70 dB and vdd
   to vreg of only -56 dB. Cause: with M11 near triode, top follows vreg, and
   since vset follows top the set-point loop gain nears one, which multiplies
   vreg's sensitivity to vdd. Fix: a larger M5 to M5r ratio, which gave
   -109 dB at tt, then unequal lengths (M5 L 1 um, M5r L 0.5 um), which keep
   vreg - top above 0.15 V at ss_cold without starving M2 at ss_hot_low_res
   (0.19 V).

Loop opened at M4's gate
   With Tian's probe in M4's gate wire, the transient of the opened copy ran
   from 0.97 to 3.25 V. Cause: the loop through the bias (vreg, vbn, M3, M2)
   does not pass M4's gate, and with the follower open vreg is a high
   impedance node, so that positive loop has gain above one. Fix: the probe
   sits in the vreg wire between M2 and M4 and every load of vreg, which all
   loops pass, and the opened copy takes its load current through 1 GH.

Miller capacitor on a doublet
   With Cc at 0.4 pF the loop crossed over at 0.9 MHz with 43 deg of phase
   margin at every corner. Cause: the slow bias paths from vreg into vbn and
   M6 put a pole and zero pair near 0.5 and 3 MHz, and a large Cc puts the
   crossover on it. Fix: Cc of about 60 fF (5 by 5 um), which crosses over
   at 2 to 9 MHz with 73 deg or more at every corner and crossing.

Start-up released in an intermediate state
   With the pull-up gated by vreg and only vbn injected, the wake at ss_cold
   took 28.5 us, and in one variant the circuit sat with vreg at 1.9 V and
   the bias at half current while the pull-up was already off. Cause: at ss
   and -40 C the pull-up turns off once vreg passes vdd - \|Vtp\|, about 1.8 V,
   before the bias has come up, and a weak-inversion beta multiplier grows
   from a low current only slowly. With the pair's gate injected alone, vreg
   stayed at 0.9 V, because M2 then had no input. Fix: inject both vbn and
   vbw, and make M35 weak (L 20 um), which gave a wake of 4 to 9 us.

Slow divider at sf and -40 C
   The crossing sf, -40 C, 3.0 V, high res woke in 21.9 us. Cause: after the
   start-up releases, vref climbs the last 0.15 V on the divider current
   alone. Fix: M14 and M15 at L 14 um instead of 20 um, with M12 narrowed to
   W 4.4 um to restore vref, which gives 16.6 us there. The drift at
   ff_hot_high_res rose from 203 to 217 ppm/C.

Opened copy that seemed to drift
   The opened copy drifted by up to 200 mV at three crossings. Cause: the
   transient's own operating point put nb a few mV from the AC one within the
   default tolerances, and vreg follows nb by the open-loop gain, then settles
   over a few hundred microseconds. Fix: tolerances of reltol 1e-6 and vntol
   1 nV in the loop bench, which hold the drift under 0.03 mV everywhere.

Other checks
------------

Mismatch budget (``make mismatch-terms``, psrr at tt): each device in turn
gets a 10 mV offset in series with its gate, and its term is the sensitivity
of vref times its Pelgrom sigma (8.2 mV um for the NMOS, 12 mV um for the
PMOS). The largest terms are M10 (3.9 mV), M12 (3.6 mV), M14 and M15
(1.8 and 1.4 mV), M9 (1.3 mV) and the three M11 units (1.0 mV each), for a
root sum of squares of 6.5 mV. The Monte Carlo row ``vref_sigma`` gives 7.1 to
8.4 mV over the five corners (30 samples each, worst at ss_hot_low_res), and
every sample lies within 1.094 to 1.310 V (``mismatch_level``), on the
schematic with estimated wire loads. With the two blocks extracted, the sigma
is 9.0 mV at ss_hot_low_res and the highest sample 1.313 V there. This is above
the first cut's 6.0 mV, because M12 is now short, and inside the limit of
12 mV. The PMOS diode M10 of the bias mirror is the term to enlarge first.

Supply step (``step``, five corners): vdd steps by 100 mV in 10 ns away from
the nearer end of its range and back. vref moves by at most 0.17 mV and is
back within 0.1 mV in under 0.1 us.

R1 scan (``make r1scan``, tempco at tt on the schematic with the R1 legs
scaled):

.. list-table::
   :header-rows: 1

   * - R1 scale
     - vref at 27 C
     - Drift
   * - 0.85
     - 1.2367 V
     - 16 ppm/C
   * - 1.00
     - 1.2039 V
     - 95 ppm/C
   * - 1.01
     - 1.2020 V
     - 102 ppm/C
   * - 1.15
     - 1.1775 V
     - 183 ppm/C

vref now moves by -0.19 V for each unit of ln(R1), against -0.34 V in the
first cut, and the res spread of the kit moves it by +33 and -26 mV, against
+60 and -43 mV.

Still open
----------

- The model and its bench are not built.
- The layouts of mulvref_prereg and mulvref_core and their extracted runs
  (see signoff/pending).
- The second arrangement as built differs from the plan that was reviewed in
  the start-up, the lengths of M5 and M5r, the divider, Cc and the loop probe.
  Those changes have had no independent reading.
