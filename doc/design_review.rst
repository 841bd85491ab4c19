Design review
=============

mulvref is an all-MOS 1.2 V reference for SKY130. A super-source-follower
pre-regulator makes the quiet rail vreg from vdd, and a beta-multiplier bias
and a gate-voltage core run from vreg. The design follows Huang et al.,
"A -100 dB Power Supply Rejection Ratio Non-bandgap Voltage Reference",
sections 2.1 to 2.3.

The plan was reviewed before any circuit was simulated, by readers who had no
part in it. They worked concrete cases through it by hand, in ordinary
operation, at limits and mode changes, and against the budgets. Each finding
was checked against the kit's model cards or the signoff manual, and the plan
was fixed. Each finding is kept here with the run that now covers it.

Runs named below are those of ``signoff run signoff/mulvref.toml`` in CI at
five corners:

- tt, at 3.3 V and 27 C
- ss_cold, at ss, 3.0 V and -40 C with high res and cap
- ff_hot, at ff, 3.6 V and 125 C with low res and cap
- ss_hot_low_res, at ss, 3.0 V and 125 C with low res and cap
- ff_hot_high_res, at ff, 3.0 V and 125 C with high res and cap

The crossings of the ranges are run outside CI by ``make crossings``, and
doc/design_notes.rst keeps their table.

Plan review findings
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 9 25 20 14

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR1
     - The first arrangement subtracted an NMOS whose source sat at vref, and
       body effect raised its threshold by about 0.4 V. The core's top node
       then reached about 2.5 V at ss and -40 C, which left vreg a window of
       about 0.1 V at 3.0 V.
     - Blocker for that arrangement
     - No NMOS in the core has its source above vss. The present core (see
       the last section) keeps this, with the source of M13 at vss and each
       PMOS in a well at its own source.
     - powerup at ss_cold, which is ss at -40 C and 3.0 V, prints ``vreg_v``,
       ``top_v`` and ``headroom_v``.
     - Judged at every corner by ``m2_headroom`` and ``m11_headroom``, at
       least 0.15 V each, and at every crossing by ``make crossings``. The
       first cut failed there (DR12), and the second arrangement meets both.
   * - DR2
     - M5's source, M4's drain and Cc met at the vreg port inside
       ``mulvref_prereg``, where no deck can place a probe. A probe in the
       vreg wire would open only the weak loops through the loads, so
       ``pm_deg`` would find no crossing and ``pm`` would fail at every corner.
     - Major
     - M5's source is the prereg's own port vfb, joined to vreg only in the
       top cell. The loop bench wires the five blocks as the top does, with
       Tian's double injection in the vfb wire and a second probe in the vbn
       wire into the prereg.
     - loop at every corner, judged by ``pm``, ``gain_margin``, ``loop_op``
       and ``loop2``. A vdd step in transient, compared once with the AC
       result.
     - Superseded by DR14: the vfb wire left a positive loop closed. The
       probe now sits in the vreg wire to every load, and the step bench
       runs at every corner.
   * - DR3
     - ng follows vdd, so the output conductance of M3 feeds N gds3 of the
       ripple into the 1:8 mirror, as much as M2's own gds2 when the Early
       voltages match. vdd to vreg is then about 6 dB worse than budgeted,
       and a model without the term misses by as much.
     - Major
     - M3 is made long, as two NMOS units of W 1 um and L 20 um each, and is
       not cascoded. The N gds3 term is in the budget and is to be in the
       model.
     - psrr at the three corners, judged by ``psrr_1k``, and the model row
       ``model_psrr``.
     - Fixed by length. The model bench splits vdd to vreg into its terms at
       every corner: N gds3 is 19 nS against 0.66 uS for gds2 at tt (2.8 %)
       and 26 nS against 2.7 uS at ss_hot_low_res. ``model_psrr`` is met at
       the five corners and the crossings.
   * - DR4
     - Extraction renumbers a block's devices, so a deck or model that reads
       a device vector such as ``@m...[gm]`` stops with an error. ``psrr_1k``,
       ``pm`` and ``model_psrr`` would then fail at every corner once the
       prereg is drawn.
     - Major
     - Benches read ports, nodes and source currents only, and the model is
       to do the same, with the vdd source current in place of I2 and R_SS
       from an AC current injected at vreg.
     - psrr and the model through ``signoff run`` with the first prereg
       layout in place.
     - Fixed. The benches and the model bench read no device vectors, and
       every row runs with the drawn prereg and core extracted. The model's
       terms come from held and driven ports of copies of the macro, its
       closed-loop impedance from an AC current injected at vreg.
   * - DR5
     - In the zero-current state at ss_cold, capacitive dividers from vdd to
       vreg and from the dead core into the 2 pF load give about -85 dB at
       1 kHz, so ``psrr_1k`` passes. No row judged the operating point that
       the run had found.
     - Major
     - psrr and loop start from a ``.nodeset`` near the operating point and
       print it. The project rows hold ``vref_op_v`` within 1.08 to 1.32 V and
       ``idd_op_ua`` at 2.8 uA or more, half its 5.7 uA at tt.
     - ``psrr_op``, ``psrr_op_current``, ``loop_op`` and ``loop_op_current`` at every corner, and
       likewise ``tempco_op`` for the drift sweep and ``mismatch_level``, which
       holds every mismatch sample inside 1.08 to 1.32 V. The model bench
       prints the operating point that its copies are held at, judged by
       ``model_op``.
     - Fixed for psrr and loop. The planted fault disables the start-up's vbn
       injector and must fail the powerup rows. That it also fails the
       operating-point rows, as the review asked, has not been shown.
   * - DR6
     - A start-up that sensed vref still saw 1.08 V after a 1 ms dip of vdd
       to 0.5 V, because the 2 pF load kept its charge, so it never fired.
       Injection into vbn also raised the core's sinks before M11 followed,
       which pulled vref down and could leave the start-up stuck at ss, -40 C
       and 3.6 V.
     - Major
     - The start-up senses vbn, injects into vbn and lifts vref through two
       NMOS followers from vdd. Its weak pull-up is gated by pd and by the
       core's top node, so injection holds until the core itself is up. It
       is disabled while pd is high.
     - ``brownout`` at every corner, which reads vref 20 us after vdd returns
       from 0.5 V. The crossings ss at -40 C and 3.6 V, and ff at 125 C and
       3.0 V for the wake time.
     - Fixed, with the row at every corner. Both crossings were run
       (``make crossings``) and recover.
   * - DR7
     - The kit's skew cards move the NMOS threshold by -45 or +45 mV and the
       PMOS by +80 or -80 mV, so a weighted-VGS output moves by 125 mV or more
       at sf and fs. That is past the 120 mV between 1.2 V and either bound of
       ``vref_corners``, and ss and ff hide it because they move both types
       the same way.
     - Major, at the crossings
     - The skew shifts are in the estimates. sf and fs are run at the
       crossings and their untrimmed vref is recorded, and the trim ladder of
       a later phase is sized for about 0.2 V.
     - powerup at sf and fs at both temperature ends, with the res corner
       that adds.
     - Run at the crossings. The untrimmed vref at sf and fs lies within
       1.132 to 1.265 V, inside the corner window, because the core halves
       the sum of an NMOS and a PMOS gate voltage.
   * - DR8
     - kind models simulates a cell with no layout from its schematic with
       only a note. A pending row ``mulvref:spec:psrr_1k`` with nothing
       failing under it is itself a failing item, so the spec check would
       fail on every landing until the core is drawn.
     - Major, verification
     - The open layouts are listed in ``signoff/pending`` under keys with no
       colon, ``mulvref_prereg-layout`` and ``mulvref_core-layout``.
     - ``signoff run``.
     - Fixed. The keys were listed while both blocks were schematic, and
       left the list once the blocks were drawn.
   * - DR9
     - With a 4:1 pair in weak inversion I1 R1 is only 50 mV, and a pair and
       mirror of 50 um2 give a bias current sigma of 5.8 %. Through
       dvref/dln(Ib) of 0.17 to 0.21 V that alone is 10 to 12 mV at tt and 13
       to 16 mV at ff_hot, against the 12 mV limit.
     - Blocker as sized
     - The plan takes matched pair and mirror devices of 200 um2, I1 R1 of at
       least 150 mV, and a budget kept term by term.
     - ``vref_sigma`` at the three corners, 30 fixed-seed samples at each. A
       tt run with R1 scaled by 1.01 to measure the sensitivity.
     - In the second arrangement the pair is in weak inversion with I1 R1 of
       about 80 mV, and ``vref_sigma`` is 7.1 to 8.4 mV at five corners
       (R8). In the first cut the NMOS pair was built of stacked units of 80 um2 (160 um2 for M7,
       640 um2 for M8), the PMOS mirror of 100 um2 units (200 um2 a side),
       and I1 R1 is 149 mV. ``vref_sigma`` is met at the three corners. The
       R1 scan (``make r1scan``) gives -3.4 mV for R1 scaled by 1.01, which
       moves the bias current by -1.84 %, so dvref/dln(Ib) is about 0.18 V.
       The term-by-term estimate (``make mismatch-terms``) is 4.6 mV at tt,
       against the plan's 5.5 mV.
   * - DR10
     - The overdrive term that cancels the threshold slope scales with 1/R1,
       and R1 moves by about 15 % at the res corners while the transistor
       corners move only thresholds. The leftover slope gives 185 to
       260 ppm/C at ff_hot and 130 to 165 ppm/C at ss_cold.
     - Major
     - The estimates use the kit's slopes, the overdrive term is budgeted at
       plus or minus 17 %, and the tt target is 50 ppm/C.
     - tempco at the three corners, judged by ``tc``. tt runs with R1 scaled
       by 0.85 and by 1.15.
     - ``tc`` is met at five corners, 217 ppm/C at worst (ff_hot_high_res).
       The R1 scan at tt gives 16 ppm/C for R1 scaled by 0.85 and
       183 ppm/C for 1.15 (first cut: 213 and 209 ppm/C).
   * - DR11
     - Three or four direct paths at about -85 dB each add with the main path
       to about -69 dB, which leaves 3 to 4 dB of margin rather than 10, and
       DC had no split of its own. A vreg-fed PMOS in a well tied to vdd
       passes about 0.23 of the ripple by body effect, which puts vreg near
       -13 dB.
     - Minor, major if wells go to vdd
     - The direct paths are budgeted together at -80 dB at 1 kHz and -90 dB
       at DC, and the main path at -85 dB. Every PMOS fed from vreg or from
       the core's top node has its well tied to its own source or to vreg,
       never to vdd.
     - psrr at the three corners, judged by ``psrr_1k`` and ``psrr_dc``. The
       well ties are read in the cell netlists.
     - Fixed. ``psrr_1k`` is met at all three corners on the schematic, and
       the netlists tie the wells as stated.

Later cases
-----------

The plan was read again after these fixes, and three more cases were found.
Nothing was simulated at that reading.

.. list-table::
   :header-rows: 1
   :widths: 5 33 30 18 14

   * - Id
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R1
     - The wake row could pass while the macro settled at a wrong vref after
       power-down. ``t_wake_us`` was measured against the final value and no
       row judged that value. After power-down ng also starts at vdd, which
       gives the mirror no kick.
     - powerdown prints ``vref_wake_v``, the settled vref after release, and
       ``t_wake_us`` is taken at the last entry into the 1 % band.
     - ``wake`` and ``wake_level`` at every corner.
     - Fixed.
   * - R2
     - The model multiplies vdd to vreg by vreg to vref and leaves out the
       direct paths, so it can miss the transistors by about 9 dB, and a
       signed error would hide the miss. A vreg to vref ratio taken from the
       same supply run would make the product equal the simulation, and the
       comparison would test nothing.
     - A direct-path term measured with vreg held quiet in AC, vreg to vref
       from a run that drives vreg alone, and ``psrr_error_db`` taken as an
       absolute difference.
     - ``model_psrr`` at the five corners, and ``model_psrr_10k`` and
       ``model_psrr_100k``.
     - Fixed. H_d comes from a copy with vreg held, H_rv from a copy whose
       vreg is driven by its holding source alone, and ``psrr_error_db`` is
       the absolute difference. The error is 0.32 dB at worst at 1 kHz over
       the corners and crossings.
   * - R3
     - The core's inner nodes floated in power-down, because the pd clamps
       reached only the block's ports.
     - ``mulvref_core`` has a pd port and NMOS switches to vss on its top and
       mid nodes. powerdown prints ``top_pd_v`` and ``mid_pd_v``.
     - ``pd_top`` and ``pd_mid``, within plus or minus 50 mV of vss at every
       corner, with ``pd_vreg`` and ``pd_vref`` on the clamped ports.
     - Fixed.

Review of the first cut
-----------------------

The first cut met every row at tt, ss_cold and ff_hot. A reader who had no
part in it read the cells, benches and notes, and the crossings were run on
the schematic. Four findings followed, numbered on from the plan review. The
second arrangement (doc/design_notes.rst) is the fix of all four.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 27 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR12
     - vreg was vref + VSG5 with M5 in strong inversion, and the core's top
       node sits at twice vref. At 3.0 V vdd - vreg fell to 0.090 V at tt
       and 125 C and to 0.064 V at ss, 125 C and low res, and PSRR at 1 kHz
       fell to -54 and -12 dB.
     - Blocker at the crossings
     - The set point follows top through M5r, a PMOS diode from top, so
       vreg = top + VSG5 - VSG5r. M5 (L 1 um) and M5r (L 0.5 um) differ in
       length, which keeps the difference flat over temperature.
     - ``m2_headroom`` and ``m11_headroom`` (each at least 0.15 V) and
       ``psrr_1k`` at five corners, and the crossings. Fixed: vdd - vreg is
       at least 0.19 V and vreg - top at least 0.15 V at the five corners,
       and PSRR at 1 kHz is -80 dB or better at every crossing.
   * - DR13
     - The bias current went as 1/(mu Cox R1^2), and vref moves 0.18 V for
       each unit of ln(Ib), so crossed process and res corners put vref at
       1.120 to 1.382 V.
     - Major
     - The beta multiplier runs in weak inversion, so Ib goes as 1/R1 and
       not with mu Cox. The core was sized again for the new drift of Ib.
     - ``vref_corners``, ``tc`` and the operating-point rows at five
       corners, and the crossings. Fixed: 1.108 to 1.294 V at the five
       corners and at every crossing.
   * - DR14
     - The loop probe sat in the vfb wire, which left the positive loop
       through the core and vset closed, so the opened circuit ran away and
       the margins read there meant nothing.
     - Major, verification
     - The probe sits in the vreg wire between M2 and M4 and every load of
       vreg, M5's source among them, which every loop of the pre-regulator
       passes. A second copy with all these loops opened by 1 GH and 1 F
       holds its operating point in a 250 us transient.
     - ``pm``, ``gain_margin``, ``open_drift`` (at most 5 mV) at five
       corners, and the step bench. Fixed.
   * - DR15
     - The start-up pull-up took its gates from top, and their capacitance
       to the vdd well was the largest supply path above 100 Hz.
     - Major for the extracted margin
     - The pull-up is gated by vreg. No gate on top, mid or vref has its
       channel or well at vdd.
     - ``psrr_100k`` (at most -50 dB) at five corners. Fixed: -80 dB or
       better at 100 kHz on the schematic.

Review of the second arrangement
--------------------------------

The second arrangement changes the core's sizes, the bias, the set point, the
start-up and the loop bench. A reader who had no part in it got only the
specification and the written plan, worked cases through it by hand and
reported the findings below. The plan was written before the transistor
runs, and some choices changed while they ran (the start-up, the length of
M5 and M5r, the divider, Cc, and where the loop is opened). The reader saw
the plan only, so those changes have had no independent reading.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 27 26

   * - Id
     - Failing case
     - Severity
     - Fix or answer
     - Covered by, status
   * - R4
     - M8's source sits on R1 with its body at vss. With that body effect
       left out, I1 R1 would be 50 to 62 mV and Ib 0.33 to 0.41 uA, not
       0.54 uA, and vref would fall 50 to 94 mV.
     - Blocker as read
     - The gm/ID estimate solves the pair with M8's VSB from the tables'
       VSB axis, which the plan did not say. The transistors give 0.55 uA
       at tt, as the estimate does.
     - ``vref_tt`` and ``vref_corners``. No change needed.
   * - R5
     - At 3.6 V the pull-up gated by vreg keeps some overdrive, so only the
       sense M35 holds sx low, and a stronger pull-up would leave the
       injectors half on in a released but wrong state.
     - Major
     - The pull-up is three W 0.42 um, L 20 um devices in series and M35 a
       W 0.42 um, L 8 um device on vbn. powerup prints sx once settled.
     - ``startup_released``, sx at most 0.2 V, at five corners and the
       crossings. Met: at most 5 mV, at ff_hot.
   * - R6
     - M2 is not in weak inversion, and 0.15 V across it is near its knee,
       so ``m2_headroom`` can pass while M2 has lost most of its output
       resistance.
     - Minor
     - The claim of weak inversion is dropped. A row on the drain voltage
       less vdsat needs a device vector, which the extracted block
       renumbers (DR4), so the rows stay as they are and ``psrr_1k`` judges
       the effect directly.
     - ``psrr_1k``: -81 dB at ss_hot_low_res, the case with the least
       headroom.
   * - R7
     - The estimate left ``m11_headroom`` 5 mV short at ss_cold.
     - Minor
     - The transistors give 0.153 V there. The row stays at 0.15 V.
     - ``m11_headroom``. Met with 3 mV to spare, the tightest project row.
   * - R8
     - The mismatch budget left out a square root of two on M9 and M10,
       the share of M11 that M5r takes, and M5s and the M16 feed, and
       comes to 6.9 mV rather than 6.4 mV.
     - Minor
     - The budget is taken again term by term on the transistors
       (``make mismatch-terms``).
     - ``vref_sigma`` at five corners, 7.1 to 8.4 mV against 12 mV.
   * - R9
     - With M4's gate held, vreg sees only output conductances, so a
       transient of that circuit measures how exactly the gate is held,
       and the bias loop is measured with the follower closed.
     - Minor
     - The loop is opened in the vreg wire, where all loops pass, and the
       opened copy runs with tolerances that place its operating point
       within a few uV.
     - ``open_drift`` at five corners and the crossings.
   * - R10
     - The level of pd was stated nowhere. From 1.8 V logic M31 stays on
       and draws about 1.3 uA in power-down.
     - Minor
     - pd is a vdd-level input, as the port table says. A 1.8 V controller
       needs a level shifter.
     - powerdown drives pd to vdd through 1 kohm.
   * - R11
     - A 100 mV step down from 3.0 V leaves the supply range.
     - Minor
     - The step goes from 3.0 V up and from 3.6 V down, away from the
       nearer end of the range, and back.
     - ``step_deviation`` and ``step_settle`` at five corners.

Review of the second arrangement as built
-----------------------------------------

The second arrangement met every row at the five corners and 27 crossings. A
later reading of it, with simulation, found four faults where no row looked.
They were mended before the rest of the macro is drawn. The start-up of R5 above
is replaced by the one reviewed in the next section. Figures are from
``signoff run`` on signoff/mulvref.toml and signoff/mulvref_tight.toml for the
commit that holds this table, with every block extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 27 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR16
     - The pull-up was gated by vreg, so it stayed strong while vreg was low,
       and three followers from sx with their drains at vdd overdrove vbn,
       vbw and vref. At fs, -40 C and 3.6 V a 1 us supply ramp took vref to
       1.328 V against a final 1.189 V (+139 mV with the pre-regulator and
       the core extracted), +157 mV with high res and +69 mV at ff. A pd
       release did the same. An LDO that follows vref passes this to the
       processor's rail.
     - Major
     - A new start-up whose kicks stop at a level below each node's final
       value, or at a copy of a kick current of 0.22 to 0.68 uA, and which
       lets go once vbn is up (doc/design_notes.rst).
     - ``overshoot_ramp`` and ``overshoot_wake`` at the five corners and at
       -40 C and 3.6 V, with 1 us and 1 ms ramps and 10 ns and 10 us pd
       edges: 0.024 % at worst. In mulvref_tight at fs, -40 C, 3.6 V, high
       res: 0.40 % nominal, 0.70 % (ramp) and 0.77 % (pd) at worst over 30
       samples (D2). Met.
   * - DR17
     - At ss, 125 C, 3.0 V and high res the nominal phase margin was
       61.9 deg and fell to 55.6 deg over 30 samples, as the crossover moved
       into the phase dip of the slow vbn paths.
     - Major
     - M1 in two units, so ng follows vdd further up, M3 in six vbn units,
       and a 0.3 pF MIM capacitor on vbn, which moves the vbn pole away from
       the crossover. Cc at 6 by 6 um, so the loop keeps 70 deg at ff,
       -40 C, 3.0 V and low res with every block extracted.
     - ``pm_design`` and ``pm_samples`` in mulvref_tight: 85.1 deg nominal
       and 83.8 deg at worst over 30 samples. ``pm_design`` at the five
       corners: 75.0 deg at worst (ff_hot); over the crossings 70.2 deg
       (ff, -40 C, 3.0 V, low res), and 69.2 deg over 30 samples there
       (scratch configuration through ``signoff sim``, not in CI). Met.
   * - DR18
     - At ss_hot_low_res PSRR was -55.6 dB at 1 MHz but -45.3 dB at
       1.78 MHz, and -41.6 dB in the worst of 30 samples. Above the
       crossover vreg follows vdd through M2's capacitance.
     - Major
     - The changes of DR17 and DR19. The larger M5 raises the loop gain near
       the crossover, and vdd - vreg grows where it was least.
     - ``psrr_worst`` (1 kHz to 10 MHz, at most -50 dB): -53.6 dB at worst
       (ss_hot_low_res). ``psrr_worst_samples`` (at most -45 dB): -52.8 dB
       at worst. Met.
   * - DR19
     - Over 30 samples at ss_cold, 12 fell under the 0.15 V of vreg - top
       (least 0.117 V), and at ss_hot_low_res vdd - vreg fell to 0.137 V.
       M5 and M5r, at 1.2 and 1.5 um2, set the spread.
     - Major
     - M5 at W 6 um, L 1 um, and M5r as two W 7 um, L 0.5 um halves drawn on
       either side of it. The density ratio fell from 14 to 9, so vreg - top
       grows less with temperature.
     - ``m2_headroom_samples`` and ``m11_headroom_samples`` at the five
       corners: 0.183 and 0.156 V at worst. ``psrr_dc_samples`` (stretch):
       -84.6 dB at worst. Met.

Review of the start-up revision
-------------------------------

A reader who had no part in the revision got only the specification and a
written plan with every netlist, and worked cases through it in ngspice of
their own (135 crossings, 40 mismatch samples at two of them, supply dips and
pd glitches). Names below are the committed ones. The plan called the vref
follower M40, the vset follower M41 and the copies on nb and vset M38 and M42.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 27 26

   * - Id
     - Failing case
     - Severity
     - Fix or answer
     - Covered by, status
   * - R12
     - Every clamp was an NMOS driven from pd, so with a 10 us pd edge the
       macro let go only near pd = 0.6 V. At sf, -40 C, 3.0 V and high res
       vref entered its band 25.0 us after the edge began, 20.0 us after its
       midpoint.
     - Major
     - pd passes two inverters (M41, M42, M51, M52), and pdi drives every
       clamp and the pd pins of the core and the start-up. powerdown counts
       the wake from the midpoint of the pd edge.
     - ``wake`` in mulvref_tight with 10 ns and 10 us edges. Met.
   * - R13
     - With a 10 ns pd edge the wake at that crossing was 17.1 us, and
       18.3 us in the worst of 40 samples, since vref starts from the kick
       level and the divider closes the rest.
     - Minor
     - None beyond R14, which lowers the kick level a little.
     - ``wake_samples`` in mulvref_tight: 19.5 us at worst over 30 samples
       with every block extracted (D1). Met.
   * - R14
     - At fs, -40 C, 3.6 V and high res, 3 of 40 samples overshot 1 %
       (worst +1.50 %). The vref follower, then four times M32's width,
       lifted vref to 1.7 % below its final value, and top sat about 3 %
       high for 2 us while vbn lagged vbp.
     - Major
     - M34 as wide as M32, so vref is lifted only to about sk.
     - ``overshoot_ramp_samples`` and ``overshoot_wake_samples`` in
       mulvref_tight: 0.70 and 0.77 % at worst (D2). Met.
   * - R15
     - A supply dip from 3.6 to 1.5 V for 5 us with 100 ns edges at sf,
       -40 C and high res gave +1.16 % on the plan's pre-regulator. In the
       dip the loop saturates, nb sits at vss and vbp follows vreg down.
       When vdd returns, vreg rises before M4 catches it and vbp lags, so
       M11 lifts top.
     - Major
     - Not mended. On the committed circuit the case gives +1.11 % (+1.02 %
       with Cc at 5 um), and at most 0.80 % at the other corners of a sweep
       of 12 (ten at -40 C and 3.6 V, ff at 125 C and 3.6 V, ss at -40 C and
       3.0 V) with dips to 1.25 to 2.0 V for 5 us and 100 ns edges (scratch
       deck through ``signoff sim``, schematic). With every block drawn and
       extracted the case gives +0.90 % nominal, the other 95 cases of the
       sweep at most +0.59 %, and 5 of 30 mismatch samples exceed 1 %
       (worst +1.03 %). A 75 fF capacitor from
       vreg to vss took it to 0.87 % but cost 4 deg of phase margin at ss,
       125 C and high res, and 0.2 dB of ``psrr_worst``. The dip lies
       below the supply range.
     - No row. Listed in signoff/pending as ``dip_recovery``.
   * - R16
     - ``psrr_worst`` at ss_hot_low_res was -49.5 dB against the row's
       -50 dB with M5 at W 4 um.
     - Major
     - M5 at W 6 um (DR19).
     - ``psrr_worst``: -53.6 dB with every block extracted and Cc at 6 um
       (-51.4 dB at 5 um with the bias, start-up and power-down switches
       schematic). Met.

The reader also ran, and found sound: the nominal overshoot at 135 crossings
(at most 0.12 %), the kick level below the final vref everywhere, no stuck or
oscillating state, M35's current at least 1.6 times the kick current,
brown-outs with slow edges, pd glitches of 5 ns to 5 us, power-down current
(at most 3.1 nA) with no floating node, and phase margin at 135 crossings
(73.1 deg at worst). They did not check drift, noise, the headroom rows, the
extracted layout, supply ramps slower than 1 ms, or pd below vdd level.

Cases found while drawing the macro
-----------------------------------

Drawing the bias, the start-up and the power-down switches, and assembling
the macro, turned up the cases below. Figures are from ``signoff run`` on
signoff/mulvref.toml and signoff/mulvref_tight.toml with all five blocks
extracted, and from signoff/mulvref_macro.toml on the whole extracted macro.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 27 26

   * - Id
     - Failing case
     - Severity
     - Fix or answer
     - Covered by, status
   * - D1
     - The wake at sf, -40 C, 3.0 V and high res grew from 18.5 to 19.4 us
       with a 10 us pd edge, and to 19.5 us in the worst of 30 samples,
       against 20 us. The bias mirror drawn as W 10 um fingers added about
       0.4 us and R1's contact heads about 0.3 us.
     - Minor
     - None yet. The margin is 0.55 us.
     - ``wake`` and ``wake_samples`` in mulvref_tight. Met, tight.
   * - D2
     - vref's peak over its final value at fs, -40 C, 3.6 V and high res
       rose from 0.036 to 0.42 % nominal, and from 0.67 to 0.78 % in the
       worst of 30 samples, once the start-up was extracted (0.40 and
       0.77 % with Cc at 6 um). Removing groups
       of its extracted capacitances moved the nominal figure between 0.04
       and 0.47 %, so it is the race of the kick against the loop, not one
       coupling.
     - Minor
     - None. The row keeps 0.23 % over the samples.
     - ``overshoot_ramp_samples`` and ``overshoot_wake_samples`` in
       mulvref_tight. Met.
   * - D3
     - R1 folded into four segments a leg is about 2.1 % high from its
       contact heads, so the bias current is 2.0 to 2.4 % low and vref 6 to
       11 mV low. The least vref is 1.1025 V (ff_hot_high_res), the least
       mismatch sample 1.0912 V against 1.08 V, and the drift 115 ppm/C at
       tt and 236 ppm/C at worst, against 94 and 213 ppm/C.
     - Minor
     - None in this phase. The drift trim of R1 covers it.
     - ``vref_corners``, ``mismatch_level`` and ``tc``. Met.
   * - D4
     - The start-up's planted fault patched only the netlist, so with the
       start-up simulated from its layout the fault no longer reached the
       circuit, and the faults check failed. Under a fault the inner nets
       of an extracted block also have no names, which the powerup bench
       probes.
     - Major
     - The fault now leaves M31's drain off sx in the schematic and the
       layout alike, and is judged by ``startup_op`` of the start-up's own
       configuration, whose bench reads only vref.
     - faults check of signoff/mulvref_startup.toml. Caught.
   * - D5
     - The first top script left the nb clamp of the power-down switches
       off the nb track, which stopped short of its riser.
     - Major
     - The track reaches the riser.
     - LVS of signoff/mulvref_macro.toml, which found nb split in two. Met.
   * - D6
     - R1's middle node nr1, which powerdown probes, vanished from the
       extraction once LVS merged the series segments.
     - Minor
     - The net carries a text label in the bias layout.
     - ``pd_*`` rows of signoff/mulvref.toml run. Met.
   * - D7
     - The macro is 156.3 by 82.0 um, 12,820 um2, against an aim of
       10,000 um2. The bias alone is 3,710 um2, of which the device
       outlines take about 3,300 um2, and the macro keeps about 900 um2
       beside the core for the value ladder of the trim.
     - Minor
     - None in this phase.
     - The area figure of signoff/mulvref_macro.toml. Aim not met.

Review of the trim plan
-----------------------

The trim plan (the later phase of shared/architecture.md, section "Trim, the
later phase") was read by a reader who had no part in it, who worked the trim
by hand. Nothing was simulated at that reading, so the failing cases below are
estimates, except where a row says otherwise. The plan was fixed before any
trim circuit was built.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 27 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR20
     - A value step taken from unequal halving widths shifts vref in
       proportion to absolute temperature, about 2.8 ppm/C for each mV. The
       drift trim at tt leaves about 37 mV for the value trim, so the drift
       would end near -103 ppm/C (about -183 ppm/C at ss_hot_low_res), and a
       second drift pass cannot undo it.
     - Blocker for that arrangement
     - The value step is a fixed fraction of the buffered halving node, taken
       from a resistor ladder whose ratio does not depend on temperature.
     - ``trim_tc`` and ``trim_tc_value_ends`` of the trim search.
   * - DR21
     - With the 1.8 V domain still off, the shifters see all inputs low and a
       register that changes only on a clock edge has no defined value, so a
       field read as a plain binary code would start at one of its ends
       (about 1.455 V at ss_hot_low_res, 0.99 V at ff_hot_high_res).
     - Major
     - Both fields are two's complement offsets, so 0 V inputs are the
       untrimmed code, and the register resets asynchronously.
     - ``logic_off`` rows of the logic-off power-up, and the register's reset
       test with and without a clock.
   * - DR22
     - A first write that raises about seven switch gates at ss_cold draws
       0.35 to 0.7 pC from vreg against about 0.5 pF on it, with 0.153 V of
       vreg - top, and vref would move by 30 to 100 mV.
     - Major
     - The shifters' latches run from vdd, and the decoders run from a rail
       fed from vreg through a current limiter and held by its own capacitor.
     - ``code_change`` rows on the least vreg - top and on vref's excursion.
   * - DR23
     - Five value bits cannot span +-90 mV in steps of 6 mV, since every
       step would have to be exact to 3 % at every corner.
     - Major
     - Six value bits, steps of about 3.7 mV, +-110 mV.
     - ``trim_range_up``, ``trim_range_down`` and ``trim_step`` at every
       corner.
   * - DR24
     - A timing report written by the project would judge what the sign-off
       command's own checks judge.
     - Not adopted
     - The register's flow prints the stock flow's own slack at its slow and
       fast corners, as a command bench with no corners.
     - The register's flow, with the next step of the trim.
   * - DR25
     - A value ladder hung on the core's top node either slows the wake or
       moves the untrimmed rows. At about 27 Mohm the 2 pF load wakes in
       84 to 85 us (ss_cold, and sf at -40 C, 3.0 V, high res). At 4 Mohm
       the wake is 14.8 us but the ladder takes half of the stack's current
       and vref falls to 1.111 V at tt and 1.040 V at ff_hot_high_res; fed by
       one more M11 unit, vref is back but the untrimmed drift reaches
       317 ppm/C at ff_hot and 373 ppm/C at ss_hot_low_res. A ladder of
       several Mohm would also take about 6,000 um2.
     - Blocker for that arrangement
     - The halving node drives only the gate of a buffer, whose ladder of
       about 600 kohm sets the value, and which charges the 2 pF load.
     - Every untrimmed row with the buffer in place, ``wake`` in
       signoff/mulvref_tight.toml at 15 us with 30 samples, and the buffer's
       loop rows.
   * - DR26
     - A binary drift field built of 45, 22.5, 11.25 and 5.6 kohm segments,
       written from code 7 to 8 at tt, moves vref the wrong way first: it
       dips to 1.1935 V if the top bit opens 1 us early and rises to
       1.2388 V, 30 mV past its end point, if the lower bits close 1 us
       early (58 mV with 3 us). Current-limited drivers make exactly this
       skew.
     - Major
     - The drift field is a thermometer code of 15 equal segments, and the
       value field is one-hot, each tap switch turning on slowly and off
       fast, so the old tap opens first.
     - ``code_change`` rows on vref's excursion beyond its end points.
   * - DR27
     - Some rows cannot hold at the extreme codes. The value field moves vref
       by 110 mV either way by design, the lowest drift code alone gives
       1.280 V at tt, and at ss_hot_low_res vdd - vreg falls from 0.194 V at
       the middle drift code to 0.093 V at R1 of 0.85 and 0.045 V at 0.70
       (PSRR at 1 kHz -60.4 and -11.6 dB). A latch that draws no current keeps
       whatever state it powered up in while both inputs are low.
     - Major
     - vref's window rows hold at trimmed codes only. Headroom, PSRR, phase
       margins and start-up are held at the end codes at tt. The trim search
       never leaves a corner's usable drift range, and the datasheet gives
       it. Every shifter is reset to the zero code by the start-up.
     - ``extreme_*`` rows at tt, the search's headroom at its chosen code, and
       the logic-off power-up with the latches started in both states.

Review of the trim plan as written
----------------------------------

Before any trim circuit was built, the written plan (doc/trim_plan.rst) was
read by a reviewer who had no part in it and was given only the
specification and the plan. The reviewer worked cases by hand and checked
several with scratch ngspice decks on the kit's models (the figures marked
sim below). The plan was fixed as the last column says before building.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 29 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - T1
     - The second stage's load copies Ib, which falls to 0.77 of its 27 C
       value at -40 C (sim) and by 1/1.26 at the highest drift code, while
       a 600 kohm ladder takes 2.4 to 2.5 uA. At -40 C and d = 7 the load is
       0.39 uA short, vo is capped near 1.17 V and vref comes out about 17 %
       low.
     - Blocker
     - Ladder of about 800 kohm, vo about 1.12 vh, load sized to leave the
       NMOS stage 0.5 uA at -40 C and d = 7.
     - The buffer's rows at the end codes, cold.
   * - T2
     - A PMOS tap switch with its well at vo reaches 1 to 29 Mohm at the low
       taps at sf and -40 C (sim), so a write from v = 31 to -32 takes
       28.7 us there.
     - Major
     - Transmission gates, at most 84 kohm at every tap and corner (sim).
     - ``code_change`` rows at sf, -40 C.
   * - T3
     - A reset driven by the start-up's sx fights a code held by a running
       logic domain at every start, drawing up to 268 uA a bit (sim), and a
       won reset returns the trimmed code as a write inside the wake.
     - Major
     - The reset is active only while vccd is absent, so it never meets a
       held code.
     - The logic-off power-up rows, and the wake with a trimmed code.
   * - T4
     - The input pair's VSG is 1.18 V at sf and -40 C (sim), leaving the
       tail 0.12 V at vh of 1.10 V.
     - Major
     - A wider pair near its threshold, with the tail's headroom checked at
       sf, -40 C.
     - The buffer's operating point rows at the crossings.
   * - T5
     - A Miller capacitor of about 2 pF for a 300 kHz crossover gives
       0.19 V/us at -40 C, so the buffer's slew alone takes 8 to 10 us of the
       15 us wake.
     - Major
     - Tail of at least 1.3 uA, slew of 0.5 V/us or more at -40 C.
     - ``wake`` rows.
   * - T6
     - The 63 open switches couple vlog into the pin at -40 dB at 10 MHz
       (sim), and a weakly inverted limiter lets vlog follow vreg there.
     - Major
     - vlog filtered from vreg by a resistor and a MIM capacitor.
     - ``psrr_worst``.
   * - T7
     - The ladder is poly and cannot be folded over the decoders on met3,
       and the tally left out about 1,500 um2 of MIM capacitors, so the macro
       would reach about 17,100 um2.
     - Major
     - MIM capacitors drawn over the ladder, amplifier and decoders; the
       tally redone.
     - The macro's area figure, when the trim is drawn.
   * - T8
     - With a code held at 1.98 V in power-down, a reset gate at 0.2 V leaks
       15 to 32 nA a bit at 125 C and 3.6 V (sim), up to 323 nA for ten bits.
     - Major
     - The reset node is clamped to vss in power-down, and the latches use
       L of 1 um or more.
     - ``idd_pd`` with a code held, at ff_hot.
   * - T9
     - With vccd and the reset at 0 V, a latch's low node rises to 0.62 V at
       fs and 125 C (sim), held only by leakage.
     - Minor
     - Cross-coupled inverters, and the reset held high while vccd is
       absent.
     - The logic-off power-up with the latches started in both states.
   * - T10
     - Contact heads have no temperature coefficient and are 27 % of a short
       segment, so the end taps' ratios drift by +13 and -11 ppm/C (sim).
     - Minor
     - The search chooses the drift code again at the chosen value code.
     - ``trim_tc`` at the five corners.
   * - T11
     - An R1 segment of 11.9 um is 6.13 kohm with its heads, not 5.62 kohm
       (sim), and the switch's on-resistance is up to 20 % of a segment.
     - Minor
     - Segments sized with their heads, so the middle code gives today's R1.
     - The bias bench's current and the untrimmed rows.
   * - T12
     - At the middle code the 2 pF load sits on the feedback node, which
       costs 9 to 18 deg of loop phase at 300 kHz (sim).
     - Minor
     - Counted in the compensation.
     - ``buffer_pm``.
   * - T13
     - A W 4 um, L 8 um NMOS mirror adds 125 nV/rtHz a side at 1 kHz (sim),
       which alone takes the buffer's share of the noise budget.
     - Minor
     - At least 128 um2 a mirror device.
     - The noise figure of the model bench at tt.
   * - T14
     - At tt and d = -8 the macro draws about 17 uA, over the 15 uA budget.
     - Minor
     - None. The budget holds at the untrimmed code, and the
       specification's 30 uA at every code.
     - ``idd`` untrimmed.
   * - T15
     - The hardest write of a latch is at fs, -40 C, 3.6 V with vccd at
       1.62 V, where a PMOS gives 194 uA a unit against 64 uA for the NMOS
       (sim), and the headroom and end-code rows were only at tt.
     - Minor
     - Input NMOS at least three times the latch PMOS. End-code rows at
       ss_cold and sf, -40 C for the buffer's current.
     - The code-change rows at sf, -40 C.

The reviewer also found sound: the drift field's arithmetic and its
monotonic thermometer, the ladder's ratios and range, the output pole near
600 kHz, the offset with a large enough mirror, the loop gain near 80 dB, the
droop of vlog on a write of every drift bit (about 0.6 V, recovered in
0.6 us, no open tap closing), break-before-make, the shifters' zero standing
current, the zero code with a late logic domain, the decode mapping and the
search's bisection. The CPU time of the runs, DC rejection and start-up beyond
the reset were not checked.
