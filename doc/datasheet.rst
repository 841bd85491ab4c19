mulvref datasheet
=================

mulvref is an all-MOS voltage reference for SKY130 that gives about 1.20 V
from the 3.0 to 3.6 V I/O rail. It is meant to feed the reference inputs of
on-die LDOs beside switching logic, so supply rejection comes first. A
super-source-follower pre-regulator makes a quiet rail, vreg, about 0.2 V
above the core's top node. A beta-multiplier bias in weak inversion and a
core that halves the sum of one NMOS and one PMOS gate voltage run from
vreg. Every device is a g5v0d10v5 MOS, except R1 of the bias (res_high_po)
and the Miller capacitor (cap_mim_m3_1). The output is untrimmed.

Every figure below names the run that made it. "Extracted" means the five
blocks simulated from their layouts (capacitance only), wired by the top
netlist. "Macro" means the whole macro extracted as one from its top layout,
the wiring between the blocks included (signoff/mulvref_macro.toml). "Model"
means model/mulvref_model.py with its terms measured at the same corner.

Block diagram
-------------

.. code-block:: text

    vdd ──┬───────────────────┬──────────────────────┐
          │                   │                      │
       start-up ─ng,vset─► pre-regulator          power-down ◄── pd
          │ lifts vbw, vref   │ vreg                 switches
          │                   ├─────────┐
          │                   ▼         ▼
          │                 bias ─vbp─► core ──► vref (2 pF)
          │                   │         │
          └───────────────────┘         └─ top, back to the pre-regulator's set point

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd
     - supply
     - 3.0 to 3.6 V
     - I/O rail, the only supply
   * - vss
     - ground
     - 0 V
     - ground and substrate
   * - pd
     - input
     - vdd logic
     - high powers the macro down and pulls vreg and vref to vss
   * - vref
     - output
     - 1.201 V at tt
     - reference voltage, for a capacitive load of 2 pF and no DC load

Layout and pins
---------------

The macro is 156.305 by 82.020 um (12,820 um2), drawn up to met4. ``make
layout`` writes build/gds/mulvref.gds and build/lef/mulvref.lef. The LEF is
CLASS BLOCK with its origin at the lower left corner, and obstructs li1 to
met4 over the whole macro except under the pins. cells/mulvref.v is the
blackbox Verilog view and cells/mulvref.sym the xschem symbol.

.. list-table::
   :header-rows: 1

   * - Pin
     - Side
     - Layer
     - Shape (x, y from the lower left corner)
     - Direction, use
   * - vdd
     - west
     - met3
     - 1.2 by 2.0 um at x 0 to 1.2, y 68.145 to 70.145
     - inout, power
   * - vss
     - south
     - met3
     - 2.0 by 0.9 um at x 44.0 to 46.0, y 0 to 0.9
     - inout, ground
   * - pd
     - south
     - met2
     - 0.6 by 0.6 um at x 40.905 to 41.505, y 0 to 0.6
     - input, signal
   * - vref
     - south
     - met3
     - 0.6 by 0.9 um at x 82.7 to 83.3, y 0 to 0.9
     - output, signal

.. figure:: mulvref_layout.png

   The whole macro. Pre-regulator at the top left, start-up and power-down
   switches under it, core (upside down) at the bottom right under the bias,
   inside their vss ring. The bias's drift segments and switches are the
   two short columns at its west end, and the narrow area beside them is
   kept for the trim.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply vdd
     - 3.0 to 3.6 V, verified through 10 ohm and 1 nH
   * - Temperature
     - -40 to 125 C
   * - Load on vref
     - 2 pF, no DC current
   * - pd, high
     - vdd, as run; pd passes two inverters, whose threshold has not been characterised
   * - pd, low
     - vss, as run

Electrical characteristics
--------------------------

The typical column is the tt corner (3.3 V, 27 C). The five corners are tt,
ss_cold (ss, 3.0 V, -40 C, high res and cap), ff_hot (ff, 3.6 V, 125 C, low
res and cap), ss_hot_low_res (ss, 3.0 V, 125 C, low res and cap) and
ff_hot_high_res (ff, 3.0 V, 125 C, high res and cap), from ``signoff run
signoff/mulvref.toml``. The crossings are the 28 further cases of ``make
crossings`` (sf and fs at both temperature ends and both supplies, res and
cap against every process at both ends, ss cold at 3.6 V, ff hot at 3.0 V,
and fs cold at 3.6 V with high res and cap). Every figure is extracted unless the source column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 24 12 22 22 20

   * - Parameter
     - Typical
     - Worst, five corners
     - Worst, with crossings
     - Bench, source
   * - vref
     - 1.201 V
     - 1.102 to 1.287 V
     - 1.102 to 1.287 V
     - powerup
   * - vref sigma, mismatch (30 fixed-seed samples a corner, which read the spread low)
     - 5.3 mV
     - 5.7 mV (ss_hot_low_res)
     - not run
     - mismatch
   * - vref of any mismatch sample
     -
     - 1.091 to 1.300 V
     - not run
     - mismatch
   * - Drift, box method, -40 to 125 C
     - 114 ppm/C
     - 236 ppm/C (ff_hot_high_res)
     - 236 ppm/C
     - tempco; the model gives 111 and 232 ppm/C
   * - Supply current
     - 8.2 uA
     - 12.0 uA (ff_hot, small-signal operating point)
     - 12.0 uA
     - powerup at tt, psrr elsewhere
   * - Power-down current
     - 0.10 nA
     - 2.8 nA (ff_hot)
     - 5.5 nA (sf, 125 C, 3.6 V)
     - powerdown
   * - Wake-up, middle of the pd edge to 1 % of final
     - 10.2 us
     - 15.7 us (ss_cold)
     - 18.2 us, 19.4 us with a 10 us pd edge (sf, -40 C, 3.0 V, high res)
     - powerdown; 19.5 us over 30 samples there
   * - Start-up, end of a 10 us ramp to 1 % of final
     - 7.4 us
     - 13.4 us (ss_cold)
     - 15.8 us (sf, -40 C, 3.0 V, high res)
     - powerup
   * - vref's peak over its final value, 1 us and 1 ms ramps and 10 ns and 10 us pd edges
     - 0.018 %
     - 0.024 % (ff_hot_high_res at -40 C and 3.6 V, 1 ms ramp)
     - 0.40 % (fs, -40 C, 3.6 V, high res)
     - powerup, powerdown; 0.77 % over 30 samples at that crossing
   * - PSRR at DC (1 Hz)
     - -107.8 dB
     - -88.8 dB (ss_hot_low_res)
     - -88.8 dB
     - psrr
   * - PSRR at 1 kHz
     - -107.4 dB
     - -88.8 dB (ss_hot_low_res)
     - -88.8 dB
     - psrr; the model is within 0.8 dB; -88.7 dB on the macro extracted as one
   * - PSRR at 100 kHz
     - -81.8 dB
     - -79.9 dB (ff_hot_high_res)
     - -79.6 dB (fs, 125 C, high res)
     - psrr; the model is within 0.33 dB
   * - PSRR at 1 MHz
     - -66.7 dB
     - -61.1 dB (ss_hot_low_res)
     - -60.0 dB (fs, 125 C, high res)
     - psrr
   * - Worst PSRR from 1 kHz to 10 MHz
     - -57.1 dB
     - -53.6 dB (ss_hot_low_res)
     - -53.6 dB
     - psrr; -52.8 dB over 30 samples at ss_hot_low_res; -53.2 dB on the macro extracted as one
   * - Noise density at 1 kHz
     - 350 nV/rtHz
     - 442 nV/rtHz (ss_hot_low_res)
     - 442 nV/rtHz
     - model bench, .noise of the macro; the model is within 0.7 dB
   * - Noise, 0.1 to 10 Hz
     - 11.5 uV rms
     - 14.5 uV rms (ss_hot_low_res)
     - 14.5 uV rms
     - model bench, .noise of the macro integrated
   * - Noise, 10 Hz to 100 kHz
     - 70 uV rms
     - 91 uV rms (ss_hot_low_res)
     - 92 uV rms (fs, 125 C, low res)
     - model bench, .noise of the macro integrated
   * - vref output resistance at DC
     - 0.93 Mohm
     - 1.27 Mohm (ss_cold)
     - 2.03 Mohm (sf, -40 C, 3.0 V, high res)
     - model bench, a current into vref with vreg held, value at DC of its fit
   * - Pre-regulator phase margin
     - 76.7 deg
     - 75.0 deg (ff_hot)
     - 70.2 deg (ff, -40 C, 3.0 V, low res)
     - loop; 83.8 deg over 30 samples at ss, 125 C, high res
   * - Pre-regulator gain margin
     - 21.3 dB
     - 20.1 dB (ss_cold)
     - 20.0 dB (fs, -40 C, 3.0 V, high res)
     - loop
   * - vref after a 100 mV step on vdd in 10 ns
     - 0.11 mV
     - 0.16 mV (ss_hot_low_res)
     - 0.16 mV
     - step
   * - Area
     - 156.31 by 82.02 um, 12,820 um2
     -
     -
     - layout/mulvref.py

The power-down current is the vdd current 150 to 200 us after pd rises,
including the leakage of every clamp. The supply current at the other
corners is that of the small-signal benches' operating point, which the
rows ``psrr_op_current`` and ``loop_op_current`` hold at 3.6 uA or more.
The mismatch rows are run at the five corners, and the overshoot, phase
margin and wake rows also at the three crossings of signoff/mulvref_tight.toml.

Curves
------

Made by ``make plots`` (doc/plots.py) from the circuit as committed, with
every block extracted.

.. figure:: psrr.png

   vref over the vdd pin at tt and ss_hot_low_res, transistors (solid) and
   model (dashed). The peak near 2 MHz lies where the pre-regulator's loop
   gain has fallen to a few, and the supply reaches vreg through M2's
   capacitance.

.. figure:: noise.png

   Noise density at vref at tt, the macro's .noise and the model. Above
   about 200 kHz the model reads low (see the design notes), so the figures
   above use the macro's .noise.

.. figure:: tempco.png

   vref against temperature at the process, supply and passives of the five
   corners.

.. figure:: powerup.png

   Power-up from a 10 us ramp at tt, then a 1 ms brown-out to 0.5 V.

.. figure:: powerdown.png

   Power-down from 100 to 300 us at tt, and the wake-up after it.

.. figure:: mulvref_prereg_layout.png

   Pre-regulator layout, M1 in the middle of the eight M2 units at the top.

.. figure:: mulvref_ibias_layout.png

   Bias layout, the vbp mirror along the bottom, the 1:8 pair in three rows
   and R1 at the top.

.. figure:: mulvref_core_layout.png

   Core layout.

.. figure:: mulvref_startup_layout.png

   Start-up layout.

.. figure:: mulvref_pdsw_layout.png

   Power-down switches.

Application notes
-----------------

pd input
   pd is a vdd-level input with no internal pull-down, and it must never float.
   A 1.8 V controller needs a level shifter. pd passes two inverters inside
   the macro, so a slow edge releases it near its midpoint. With pd high,
   vreg, vref and the bias nodes are held at vss (benches/pdlevels.csv gives
   every node). After pd falls, vref is within 1 % of its final value in
   18.2 us at worst (sf, -40 C, 3.0 V, high res, 10 ns edge), 19.4 us with
   a 10 us edge counted from its midpoint, and 19.5 us over 30 mismatch
   samples there, and never rises above its final value by more than 0.77 %
   (fs, -40 C, 3.6 V, high res, 30 samples).

Load on vref
   vref is a high-impedance node (0.7 to 2.0 Mohm at DC over the corners and
   crossings), so it must drive MOS gates only. A DC load of 1 nA moves vref
   by up to 2.0 mV. Every figure above is for 2 pF. A larger capacitance
   slows the wake-up and the start-up, since the divider charges the load at
   its own current, and it has not been simulated.

Supply
   The rows were run with vdd fed through 10 ohm and 1 nH. Rejection is best
   below 10 kHz. Near the pre-regulator's crossover (about 6 MHz at tt) it
   falls to -53.6 dB at worst near 2 MHz at ss and 125 C (-52.8 dB in the
   worst of 30 mismatch samples), so ripple there should be filtered at the
   supply pin. The headroom vdd - vreg is 0.21 V at ss, 125 C and 3.0 V,
   which is the corner that sets every PSRR figure below 1 MHz.

Placement and routing over the macro
   The macro uses li1 to met4, and the LEF obstructs all four over its whole
   area, so only met5 may cross it. The direct coupling from vdd to vref,
   about 0.1 fF inside the macro, already sets PSRR above about 10 kHz, so a
   chip-level wire over the right half of the macro (the core and the bias,
   inside their vss ring) must not add coupling of that order. Route
   switching signals and vdd straps over the left half only, or shield the
   right half with a vss plane on met5. vref leaves at the south edge
   between two vss wires. Continue that shield (vss on either side, and no
   other signal above or below it) on the way to the LDOs. vss is the only
   ground, and it is also the substrate tap of every block.

Rows not met
------------

Every row of the specification, the stretch row PSRR at DC among them, and
every project row is met at the five corners and the crossings. Not yet done:

- The macro is 12,820 um2 against an area aim of 10,000 um2.
- The wake at sf, -40 C, 3.0 V and high res keeps only 0.55 us to its
  20 us with a 10 us pd edge.
- Mismatch is run at the five corners and at the three crossings of
  signoff/mulvref_tight.toml, not at the other crossings.
- A supply dip from 3.6 V to 1.5 V for 5 us takes vref 0.90 % over its final
  value at sf, -40 C and high res, and 5 of 30 mismatch samples over 1 %
  (worst 1.03 %), extracted, in a scratch deck. The dip lies below the
  supply range, and no row judges it yet (signoff/pending).
- The noise model reads low above about 200 kHz, by about 8 dB at 1 MHz.
- The phase margin is from the transistors only. The model's loop gain is
  not accurate enough near its crossover to give it.
- The trim has no pins yet. R1's drift field is built and drawn, and held at
  its middle code inside the macro, so every figure above is untrimmed. At
  the code that a search finds, the drift falls to 7.0 to 11.4 ppm/C at the
  five corners (``drift_trim``, extracted), but vref is then 1.198 to
  1.276 V, and the value field that would bring it to 1.200 V is not built.
