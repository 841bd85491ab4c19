Trim plan
=========

The untrimmed vref spans 1.102 to 1.287 V over the five corners and drifts by
up to 236 ppm/C (extracted, ``signoff run signoff/mulvref.toml``). Both come
mostly from the bias current, which moves vref by about 0.19 V for each unit
of ln(Ib). We trim in two fields: a drift field that sets R1 of the bias, and a
value field that scales the core's output by a fixed fraction through a
buffer. A ten-bit register in the chip's 1.8 V domain holds the code. Both
fields read as signed offsets from their middle, so inputs at 0 V give the
untrimmed circuit.

The figures below are estimates from the R1 scan and from single-device runs
(``signoff sim`` and plain ngspice on the combined models), not from the
circuit as built. The plan was read by a reviewer before any of it was built,
and the findings T1 to T15 in doc/design_review.rst were fixed in it.

Blocks and wiring
-----------------

.. code-block:: text

   vccd, t[9:0] ─► mulvref_shift ──(true, complement, vdd levels)──► mulvref_decode
                    latches on vdd,                                   from vreg through vlog
                    reset while vccd is absent                        │
                                                 therm[15:1] ◄────────┤ one-hot sel[63:0]
                                                     │                ▼
   prereg ─vreg─► ibias (R1 segments) ─vbp─► core ─vh─► mulvref_buffer ─► vref (2 pF)
                                                       amplifier, ladder, 64 tap switches

The core's output node, the halving node of M15 over M14, is renamed vh and
drives only the buffer's gate. The start-up and the power-down switches keep
their wiring to it, so M34 lifts vh and M49 clamps it as they lift and clamp
today's vref. The buffer's output is the macro's vref pin.

.. list-table:: New and changed ports
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - vccd
     - supply
     - 1.62 to 1.98 V, or 0 V while the logic domain is off
     - supply of the shifters' input inverters only; draws no current once settled
   * - t[3:0]
     - input
     - vccd logic
     - drift field, two's complement offset d from -8 to 7; 0 is untrimmed
   * - t[9:4]
     - input
     - vccd logic
     - value field, two's complement offset v from -32 to 31; 0 is untrimmed

Drift field
-----------

R1 (149.8 kohm at tt) becomes a fixed part of 0.70 R1 (104.9 kohm, spread over
both legs as today) in series with 15 equal segments of 0.0375 R1 (5.62 kohm,
res_high_po W 0.69 um, about 11.9 um) at the vss end. Each segment's upper node
has an NMOS switch to vss (W 4 um, L 0.5 um, about 0.7 kohm at vgs of 2.2 V,
under 13 % of a segment). Closing switch j shorts segments 1 to j, so a
thermometer code of n closed switches gives R1 = 0.70 + (15 - n) 0.0375.
n = 7 - d, so d = 0 gives R1 = 1.00 (seven switches closed), d = -8 gives 0.70
and d = 7 gives 1.26. vref falls as R1 rises (about -0.19 V for each unit of
ln R1), one step of d moves vref by about 7 mV at tt.

The segment nodes sit within 0.15 V of vss, so each switch has 2 V or more of
gate drive from the decoders' rail and its on-resistance drifts with
temperature only as a small fraction of R1. Every switch in a thermometer code
change moves R1 the same way (DR26).

Value field and buffer
----------------------

mulvref_buffer is a two-stage amplifier from vreg with a fixed feedback tap on
a resistor ladder, and 64 output taps of the same ladder selected one-hot onto
the vref pin.

- First stage: PMOS input pair (gates vh and the feedback tap fb), its well at
  the pair's common source, tail from vbp; NMOS mirror load to vss.
  The pair's common source sits at vh + VSG, so the tail has vreg - vh - VSG,
  about vh + 0.2 V - VSG. With a pair at 0.25 uA a side VSG is 1.18 V at sf
  and -40 C, which leaves 0.12 V at vh of 1.10 V and less at the headroom
  row's floor (T4). The pair is therefore wide and short enough that VSG stays
  near its threshold, and the tail is at least 1.3 uA so that the slew rate
  into the Miller capacitor is 0.5 V/us or more at -40 C (T5).
- Second stage: NMOS common source to vss, PMOS load from vreg biased from vbp.
  vbp follows vreg, so the load current and the tail current do not follow the
  supply, and the output's path to vreg above the loop bandwidth is the load's
  drain capacitance against the output capacitance. Miller capacitor from vo
  to the first stage's output.
- Ladder from vo to vss, about 800 kohm of res_high_po (about 1.7 uA at
  vo = 1.35 V): a bottom resistor R_b, 63 equal segments R_s between taps 0
  and 63, and a top resistor R_t. The feedback tap is tap 32. Step
  s = vh R_s / R_32 with R_s / R_32 = 0.305 %, so s is 3.55 to 4.0 mV for vh
  from 1.165 to 1.31 V (the five corners after the drift trim are at 1.186 to
  1.285 V by the R1 scan). vo is about 1.12 vh, only as far above tap 63 as
  R_t keeps it.
- The second stage's PMOS load copies the bias current, which falls by about
  23 % from 27 to -40 C and by 1/1.26 at the highest drift code, while the
  ladder current rises a little as the poly cools. The load is sized so that
  the NMOS stage keeps at least 0.5 uA at -40 C and the highest drift code
  (T1), about 4.5 uA at tt.
- Output: tap k = 32 + v reaches the vref pin through one transmission gate
  (NMOS and PMOS of W 1 um, L 0.5 um, the PMOS in one n-well tied to vo). A
  PMOS alone reaches megohms at sf and -40 C at the low taps, and the pair is
  at most 84 kohm at every tap and corner (T2). At the middle code the selected tap is the
  feedback tap, so vref = vh exactly, less the amplifier's offset and its
  finite-gain error. The 2 pF load is charged through the tap's Thevenin
  resistance (under 250 kohm with the switch), which with the load is a pole
  near 600 kHz at tt and gives about 24 dB of the 45 dB isolation from vreg
  that the worst rejection needs at 10 MHz. The output capacitance gives the
  rest. The gate capacitance of the 63 open PMOS switches couples vlog into
  the pin at about -40 dB, so vlog is filtered from vreg by at least 20 dB at
  10 MHz (T6). At the middle code the 2 pF load sits on the feedback node,
  which the compensation must allow for (T12).
- Range and step: v from -32 to 31 gives -32 s to +31 s, at least -110 to
  +110 mV for s of 3.55 mV or more. Steps are equal by construction, so the
  field is monotonic at every corner unless a segment's mismatch exceeds a
  step, which segments of about 2 kohm do not approach. Contact heads have no
  temperature coefficient and are a larger share of a short segment than of
  R_b, so the tap ratios drift by about 10 ppm/C at the end codes (T10). The
  search therefore chooses the drift code again at the chosen value code.
- Power-down: an NMOS from pdi clamps vref, vo and fb; tail and load gates
  follow vbp, which pdsw clamps to vss with vreg.

Budgets at vref (tt unless named):

.. list-table::
   :header-rows: 1

   * - Item
     - Budget
     - How
   * - offset sigma
     - 2 mV
     - pair W 20 um, L 4 um, two units a side, mirror L 8 um
   * - finite-gain error
     - under 0.1 % (70 dB loop gain at DC)
     - two stages
   * - noise at 1 kHz
     - macro at most 400 nV/rtHz (352 today)
     - pair area and mirror area (at least 128 um2 a device) for flicker, since a small mirror alone adds 125 nV/rtHz (T13)
   * - phase margin
     - at least 60 deg, 2 pF load, five corners, both end codes at tt, 30 samples at the worst crossing
     - Miller capacitor and the output capacitance, crossover near 300 kHz
   * - supply current
     - macro at most 15 uA at tt (8.2 uA today)
     - second stage about 4.5 uA with the ladder, first stage 1.3 uA
   * - wake
     - at most 15 us at every corner and crossing
     - vh no longer carries the 2 pF, so it settles with top (about 8 us); the buffer slews at 0.5 V/us or more at -40 C

Level shifters
--------------

One shifter a bit, in mulvref_shift:

- an input inverter on vccd makes the complement, so the pin takes a single
  1.8 V level;
- a latch on vdd, two cross-coupled inverters at L 1 um or more, with NMOS
  pull-downs gated by the input and its complement, gives true and complement
  outputs at 0 and vdd levels. It draws no current once settled, across 1.62
  to 1.98 V. The input NMOS is at least three times as strong as the latch's
  PMOS, for the write at fs, -40 C, 3.6 V and vccd of 1.62 V (T15);
- a reset NMOS in parallel with the complement's pull-down, gated by a shared
  node that is high only while vccd is absent. That node is pulled down by an
  NMOS whose gate is vccd, and pulled up by a PMOS copy of a few tens of nA
  from ng, the gate of the pre-regulator's mirror. With vccd present the reset
  is low, so it never fights a held code (T3). With vccd absent both inputs
  are low, and the reset holds every latch at the zero code actively, so no
  latch node is left to leakage (T9). The pull-up comes alive with ng during
  every start, within a few us, before vreg is up. Its copy is the only
  standing current of the shifters, and it flows only while vccd is present.
- In power-down ng is at vdd, so the pull-up is off, and an NMOS from pdi
  holds the reset node low. A code held at 1.98 V then meets no reset and
  passes only the latches' leakage, which is counted in idd_pd (T8).

The latches are on vdd so that a code change draws their charge from vdd, not
from vreg (DR22).

Decoders
--------

mulvref_decode runs from vlog, a local rail fed from vreg through a resistor
of a few hundred kohm and held up by a MIM capacitor of about 1 pF. Settled,
the logic draws nothing, so vlog sits at vreg. A code change draws its charge
from the capacitor, and vreg sees at most the droop over the resistor, about
1 uA, well under M4's share of I2 (DR22). The same RC filters vreg's ripple
out of vlog above a few hundred kHz (T6), and in power-down the resistor takes
vlog to vreg's clamped level.

- The drift field is decoded to a thermometer code of 15 outputs. Output j is
  high, closing switch j, for n >= j. The field's true and complement lines
  come straight from the shifters, so one logic level suffices.
- The value field is decoded one-hot into 64 NAND6 gates of the true and
  complement lines, each driving one tap's PMOS gate and, through an
  inverter, its NMOS gate. The NMOS stack pulls the PMOS gate low slowly
  (turn-on) and the parallel PMOS pull it up fast (turn-off), and the inverter
  follows, so the old tap opens before the new one closes, and a skew of a
  few ns between bits during a write never turns on a third tap.
- Power-down: vlog follows vreg to vss through its resistor, and each decoder
  output is clamped to vss by an NMOS from pdi. The shifters are on vdd and
  stay defined.

The register
------------

mulvref_trim (rtl/mulvref_trim.sv) holds the ten bits behind a write strobe,
resets asynchronously to zero (the untrimmed code), and changes its outputs
only on a clock edge or reset. It lives in the 1.8 V domain and drives t[9:0]
directly. Its Icarus testbench checks it against a behavioural model and has a
reset test, with and without a running clock, that fails on any unknown output.
A d_cosim bench at tt runs the register under Icarus beside the macro on
transistors, writes a code that raises vref and then one that lowers it, and
checks that vref follows.

Trim search
-----------

One command bench (``trim``) lists its blocks in ``cell`` and simulates them
through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. It finds d by bisection
on the sign of vref(125 C) - vref(-40 C), within the corner's usable range,
then v as the code nearest 1.200 V at 27 C, then d again at that v and v again
at the new d, and judges the drift at the final pair of codes. It prints the trimmed error, the trimmed drift, the codes, the
range and the largest and smallest value step. About 4 temperature sweeps and
7 operating points a corner.

Rows
----

- The specification's rows and every existing project row run untrimmed,
  with t[9:0] and vccd at 0 V.
- Trimmed error within 0.5 % and trimmed drift at most 40 ppm/C at the five
  corners; drift at 30 samples at tt; drift at both end value codes at tt.
- Range at least 110 mV each way and largest step at most 4 mV at every corner.
- Code change: the worst transition of each field written while the macro runs
  (d from 7 to -8 and back, v from 31 to -32 and back), at ss_cold and at sf,
  -40 C, 3.0 V, high res: excursion beyond the end points at most one step,
  time to the new value at most 20 us, least vreg - top at least 0.15 V.
- Logic off: powerup with t[9:0] at 0 V and vccd rising 100 us after vdd, at
  every corner, and at ss_hot_low_res with each latch started in both states;
  vref within 1.08 to 1.32 V.
- Extreme codes at tt: headroom, PSRR at 1 kHz, both phase margins and start-up
  at both end codes of each field, and the buffer's second-stage current at
  the highest drift code at ss_cold and at sf, -40 C (T1, T15).
- Wake with a trimmed code held through power-down (T3).
- The buffer's loop: phase margin at the five corners and over 30 samples at
  the worst crossing.
- Wake at most 15 us in signoff/mulvref_tight.toml, nominal and over 30
  samples at sf, -40 C, 3.0 V, high res.

Area
----

R1's segments and switches add about 150 um2 to the bias. The ladder
(800 kohm of res_high_po) is the largest new part, about 1,500 um2, the
amplifier about 500 um2, 64 tap gates and the decoders about 1,100 um2, and
ten shifters about 300 um2. The Miller capacitor (up to 2 pF, about
1,000 um2) and the vlog capacitor (about 500 um2) are MIM between met3 and
met4, so they are drawn over the ladder, the amplifier and the decoders and
add no area of their own (T7). This puts the macro near 16,300 um2 before
the free area beside the pre-regulator and the start-up is used, against the
15,000 um2 bound, so the drawing must reuse that area.

Found while building
--------------------

- The buffer's current must come through M2, which feeds a fixed 6.4 uA at
  tt of which the bias, the core and the follower already take 4.5 uA. A
  first cut of the buffer drawing about 6 uA from vreg starved the shunt and
  vreg fell onto top. The plan budgets the buffer against the macro's supply
  current only. Either I2 grows (more M2 units from ng, with their
  capacitance from vdd to vreg) or the output stage sources only the
  ladder's current under the loop's control. This changes the architecture
  and needs its own review before it is built.
- The decoder as planned holds 1,137 MOS and slows every macro run about
  seven times, so a predecoded one-hot with a slow final gate is to replace
  the NAND6 a tap before the decoder joins the macro.
