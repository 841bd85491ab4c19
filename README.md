# mulvref

mulvref is an all-MOS voltage reference hard macro for SKY130. It runs from the 3.3 V I/O rail and gives about 1.20 V to the on-die LDOs of a processor, next to switching logic, so its main figure is supply rejection. A super-source-follower pre-regulator makes a quiet rail, vreg, from vdd, a little above the core's top node, and the bias and the core run from vreg. Every device is a g5v0d10v5 MOS, except R1 of the bias (res_high_po) and the Miller capacitor (cap_mim_m3_1). The design follows the pre-regulated non-bandgap reference of Huang et al., "A -100 dB Power Supply Rejection Ratio Non-bandgap Voltage Reference" (sections 2.2 and 2.3), with a core designed for this kit and a set point taken from the core's top node (doc/design_notes.rst).

Every block is drawn by its own gdstk script in layout/, and layout/mulvref.py places the five blocks and wires them into the macro, 156.3 by 82.0 um (12,820 um2).

The trim (doc/trim_plan.rst) is being built. Its drift field is in the bias and drawn: R1 ends in 15 switched segments, and a search finds the code that flattens vref at each corner. The top holds that field at its middle code, so the macro is untrimmed as before. The trim register, mulvref_trim, is in rtl/ with its Icarus testbench. The level shifters and the decoders are built as schematic blocks (cells/mulvref_shift.sp and cells/mulvref_decode.sp, typed by the scripts beside them) and checked by their own decks, benches/shift.sp and benches/decode.sp, outside CI. Neither is in the macro yet. The value field's output buffer is a first cut (cells/mulvref_buffer.sp, typed by cells/mulvref_buffer.py) whose sizes are not closed and which no bench runs yet, because it needs more current through M2 than the pre-regulator gives. signoff/pending lists each of them and every trim row not yet judged. Every row of signoff/mulvref.toml simulates the five blocks from their extracted layouts, and signoff/mulvref_macro.toml judges the whole macro extracted as one, the wiring between the blocks included.

```
 vdd ──┬──────────────────┬───────────────────────┐
       │                  │                       │
    startup ─ng,nb,vset─► prereg  M1..M6, M5r, Cc  pdsw ◄── pd
     ▲  │ lifts vbw, vref    │ vreg (vfb joined)    buffers pd to pdi,
     │  │                    ├────────────┐         clamps ng to vdd,
     │  │                    ▼            ▼         nb, vset, vbw, vbn,
     │  │                  ibias ──vbp──► core ──► vref (2 pF)
     │  │              (R1, pair vbw)      │ top, mid clamped by pdi
     │  │                    │             └── top, back to prereg (M5r sets vset)
     │  └────────────────────┘ vbw kicked by the start-up
     └── vbn, which lets the start-up go once it is up
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | I/O rail, the only supply |
| vss | ground | 0 V | substrate and ground |
| pd | input | vdd logic | high powers the macro down; a 1.8 V controller needs a level shifter |
| vref | output | 1.20 V at tt | drives 2 pF and no DC load |

## Blocks

| Block | File | Ports | Contents |
|---|---|---|---|
| mulvref_prereg | cells/mulvref_prereg.sp, layout/mulvref_prereg.py | vdd vss vbn top vset ng nb vfb vreg | M1 and M2 mirror from vdd (2:8), M3 from vbn, follower M5 (source vfb), sink M6, shunt M4, set-point diode M5r from top in two halves around M5 with its sink M5s, Miller capacitor Cc of about 70 fF, 0.3 pF on vbn |
| mulvref_ibias | cells/mulvref_ibias.sp, layout/mulvref_ibias.py | vreg vss vbw vbn vbp therm1 ... therm15 | beta multiplier with its 1:8 pair (gate vbw) in weak inversion, R1 of 153 kohm at the middle drift code (0.70 of it fixed, 15 segments of 0.0375 at its vss end, each shorted by an NMOS switch on a therm port), PMOS mirror from vreg, vbn diode M16 for the long mirrors |
| mulvref_core | cells/mulvref_core.sp, layout/mulvref_core.py | vreg vss vbp vref pd top | M11 from vbp, NMOS diode M13 and short PMOS diode M12 in series, halving divider M15 over M14, clamps on top and mid (pd pin wired to pdi) |
| mulvref_startup | cells/mulvref_startup.sp, layout/mulvref_startup.py | vdd vss ng nb vbw vbn vset vreg vref pd | kick current of 0.2 to 0.7 uA, followers that lift vbw, vset and vref no further than the kick level, copies of the kick current out of ng, nb and vset, sense on vbn (pd pin wired to pdi) |
| mulvref_pdsw | cells/mulvref_pdsw.sp, layout/mulvref_pdsw.py | vdd vss pd ng nb vset vbw vbn vbp vreg vref pdi | two inverters that buffer pd to pdi, and the clamps |
| mulvref | cells/mulvref.sp, layout/mulvref.py, cells/mulvref.v, cells/mulvref.sym | vdd vss pd vref | the top, which only wires the blocks, joins vfb to vreg and ties therm1 to therm7 to vreg and therm8 to therm15 to vss (the middle drift code); its blackbox Verilog view and xschem symbol |
| mulvref_shift | cells/mulvref_shift.sp, cells/mulvref_shift.py | vdd vss vccd pd ng t0 ... t9 q0 ... q9 qb0 ... qb9 | ten level shifters, an input inverter on vccd and a latch on vdd each, reset to zero while vccd is absent; not yet in the macro |
| mulvref_decode | cells/mulvref_decode.sp, cells/mulvref_decode.py | vreg vss pd q0 ... q9 qb0 ... qb9 therm1 ... therm15 sel0 ... sel63 selb0 ... selb63 | thermometer decode of the drift field and one-hot decode of the value field from vlog, a filtered rail from vreg; not yet in the macro |
| mulvref_trim | rtl/mulvref_trim.sv, rtl/tb_mulvref_trim.sv | clk rst_n we wdata[9:0] trim[9:0] | trim register in the 1.8 V domain, ten bits behind a write strobe, reset asynchronously to zero (the untrimmed code); not yet connected to the macro |

## Results

The table gives the worst figure of `signoff run signoff/mulvref.toml` over its five corners: tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, high res and cap), ff_hot (ff, 3.6 V, 125 C, low res and cap), ss_hot_low_res (ss, 3.0 V, 125 C, low res and cap) and ff_hot_high_res (ff, 3.0 V, 125 C, high res and cap). All five blocks are simulated from their extracted layouts (capacitance only), wired by the top netlist. The mismatch rows take 30 fixed-seed samples at each corner. The tightest project rows are vreg - top over the mismatch samples at ss_cold, 0.156 V against 0.15 V, and the mismatch sample window, whose lowest sample is 1.091 V at ff_hot_high_res against 1.08 V.

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| PSRR at 1 kHz | at most -65 dB | -88.8 dB | ss_hot_low_res | psrr |
| PSRR at DC (stretch) | at most -80 dB | -88.8 dB | ss_hot_low_res | psrr |
| Temperature coefficient, box method, -40 to 125 C | at most 300 ppm/C | 236 ppm/C | ff_hot_high_res | tempco |
| Supply current | at most 30 uA at tt | 8.2 uA | tt | powerup |
| Power-down current | at most 200 nA | 2.8 nA | ff_hot | powerdown |
| Wake-up to within 1 % | at most 20 us | 15.8 us | ss_cold | powerdown |
| Output sigma under mismatch | at most 12 mV | 5.7 mV (30 samples a corner, which read the spread low) | ss_hot_low_res | mismatch |
| Pre-regulator phase margin | at least 55 deg | 75.0 deg | ff_hot | loop |
| vref at tt | 1.14 to 1.26 V | 1.201 V | tt | powerup |
| vref at every corner | 1.08 to 1.32 V | 1.102 to 1.287 V | ff_hot_high_res, ss_hot_low_res | powerup |
| vref 20 us after a 1 us and a 1 ms ramp | 1.08 to 1.32 V | 1.102 to 1.287 V | ff_hot_high_res, ss_hot_low_res | powerup |
| Model against transistors, PSRR at 1 kHz | at most 3 dB | 0.37 dB | tt | model |
| vref's peak over its final value, ramps and pd release (project row) | at most 1 % | 0.024 % | ff_hot_high_res at -40 C and 3.6 V | powerup, powerdown |
| Worst PSRR from 1 kHz to 10 MHz (project row) | at most -50 dB | -53.6 dB | ss_hot_low_res | psrr |

The project's own rows hold the operating point of the small-signal, drift and model benches, the vref of every mismatch sample, the loop's gain margin and the drift of a copy with every loop opened, the headroom on either side of vreg, the released start-up, vref's peak over its final value after supply ramps and pd releases, the start-up time, the brown-out recovery, the settled vref after power-down, the core's inner nodes and the clamped ports in power-down, the positive loop through the bias, PSRR at 100 kHz and 1 MHz and the worst PSRR up to 10 MHz (with 30 samples at ss_hot_low_res), the headroom rows and PSRR at DC over 30 samples, a 100 mV supply step, and the model's agreement at 10 and 100 kHz, on noise at 1 kHz and on drift. They are listed with the rows above in signoff/mulvref.toml, and all of them are met at the five corners. Each drawn block has a configuration of its own (signoff/mulvref_prereg.toml, mulvref_ibias.toml, mulvref_core.toml, mulvref_startup.toml and mulvref_pdsw.toml), with zero DRC errors in KLayout and Magic, an LVS match and one row on that block alone with its budget named beside it. signoff/mulvref_macro.toml takes the top cell with its full layout and the LEF, and holds PSRR at 1 kHz (-88.7 dB at worst) and vref's window (1.102 to 1.286 V) on the whole macro extracted as one at the five corners, with two project rows on the worst PSRR up to 10 MHz (-53.2 dB) and the supply current at the operating point. signoff/mulvref_tight.toml holds the rows that bind at three crossings: the overshoot at fs, -40 C, 3.6 V and high res (0.40 % nominal, 0.77 % at worst over 30 samples), the phase margin at ss, 125 C, 3.0 V and high res, where mismatch took it lowest before the revision (85.1 deg, 83.8 deg over 30 samples), and the wake and start-up time at sf, -40 C, 3.0 V and high res (18.2 us after a 10 ns pd edge and 19.4 us after a 10 us one, 19.5 us over 30 samples, and 15.8 us). The least phase margin of the crossings is 70.2 deg at ff, -40 C, 3.0 V and low res (`make crossings`), and 69.2 deg over 30 samples there from a scratch run that CI does not repeat.

The drift trim is judged by `drift_trim`, a command bench that wires the blocks as the top does with R1's switches at a code, and bisects the code on the sign of vref(125 C) - vref(-40 C). Figures from `signoff run signoff/mulvref.toml`, every block extracted:

| Corner | Drift code | Drift untrimmed | Drift trimmed | vref at 27 C after the drift trim |
|---|---|---|---|---|
| tt | -4 | 113.5 ppm/C | 10.3 ppm/C | 1.234 V |
| ss_cold | -6 | 156.7 ppm/C | 7.7 ppm/C | 1.276 V |
| ff_hot | -2 | 46.5 ppm/C | 11.4 ppm/C | 1.199 V |
| ss_hot_low_res | 1 | 24.3 ppm/C | 7.0 ppm/C | 1.274 V |
| ff_hot_high_res | -8 | 234.0 ppm/C | 7.1 ppm/C | 1.198 V |

Over 30 mismatch samples at tt, each searched on its own, the trimmed drift is 6.5 to 16.7 ppm/C (row limit 40 ppm/C). At ff_hot_high_res the search ends at the lowest code, so that corner has no drift range left below its optimum. The value field that brings vref to 1.200 V is not built yet.

The crossings of the ranges (`make crossings`, 28 cases beyond the five corners, with every block extracted) are tabulated in benches/crossings.csv, which doc/design_notes.rst includes.

The model (model/mulvref_model.py) gives PSRR against frequency as the sum of a path through vreg (M2's drain conductance, the N gds3 mirror path and the path through the bias, over vreg's closed-loop admittance, times vreg to vref) and the direct path from vdd to vref, with noise from each block's .noise and drift from the core's gate voltages. Its bench, `model`, measures every term at the same corner from copies of the macro with one wire held or driven. doc/datasheet.rst gives the electrical characteristics, curves and application notes.

The full table, with least and greatest figures, is written to build/signoff/mulvref/spec/table.md by each run. The plots in doc/ are made by `make plots` (doc/plots.py) from the circuit as committed, with every block extracted; the layout pictures are made by `klayout -zz -r layout/snapshot.py`.

## Sign-off

The project needs `signoff`, the sign-off command installed on this kind of machine, which judges what the project builds against the limits of the specification. Only SIGNOFF PASS is signed off. `signoff run` ends in SIGNOFF PASS on all eight configurations in signoff/. signoff/pending holds the overshoot after a short supply dip below the supply range (R15 in doc/design_review.rst), which no row judges yet, and every part and row of the trim that is not built yet. The register's testbench (`register`) and the register alone under ngspice's d_cosim (`cosim_register`) are command benches of signoff/mulvref.toml with rows on their failures, unknown reset outputs and codes read back. The planted faults are M31's drain left off sx in the start-up's schematic and layout (fails `startup_op` of the start-up's configuration), Cc drawn at 14 by 14 um in the schematic and the layout (fails `pm`, and moves the model's loop crossover from about 6 to about 1 MHz at tt), the core's divider wells merged in the layout (fails LVS of the core) and the macro's vref pin drawn on its vss shield wire (fails LVS of the macro).

`signoff run --release` was last run on commit 5f93cb0, before the drift field, on all eight configurations in signoff/, and each ended in SIGNOFF PASS. It has not been run since, because the pending list is not empty and a release allows nothing open.

## Use

Set-up, with PDK_ROOT pointing at the folder that holds sky130A:

```
python3 -m pip install numpy pytest gdstk matplotlib
make test
```

The register's benches need Icarus Verilog 13 (iverilog and vvp) first on PATH, and ngspice with its d_cosim Icarus plug-in; this kind of machine ships both. `rtl/run_tb.sh` runs the register's testbench alone.

`make test` runs the unit tests of the measurement scripts and the model, draws the five blocks and the macro (`make layout`), and then `signoff run` on every configuration in signoff/, and is what CI runs. `make layout` writes the GDS of every block and of the macro to build/gds/ (the macro is build/gds/mulvref.gds) and the macro's LEF to build/lef/mulvref.lef; the blackbox Verilog view is cells/mulvref.v and the xschem symbol cells/mulvref.sym. `make` runs the six main benches at tt and prints their figures. `make crossings` runs every row at the crossings of the ranges, `make pdlevels` tabulates every node's level in power-down at the five corners, and `make model-sweep` runs them too and collects the model's figures and its PSRR and noise curves at every corner and crossing into build/model_sweep/. `make gmid` writes the gm/ID tables to build/gmid/ and prints the headroom estimate, `make r1scan` runs tempco at tt with R1 scaled by 0.85, 1.01 and 1.15, `make mismatch-terms` gives the term-by-term mismatch budget at tt, and `make plots` remakes the PNG plots in doc/ (it needs matplotlib).

| Folder | Holds |
|---|---|
| cells/ | one subcircuit a file, sizes explained beside the devices |
| benches/ | one ngspice deck a bench, gmid/ for the gm/ID tables and the headroom estimate, the crossings, the R1 scan and the mismatch terms |
| layout/ | the gdstk scripts of the five blocks and the top, their shared device module, the LEF writer and the picture script |
| signoff/ | the copy of the locked limits, the configurations with the drawn blocks' own limits, and the pending list |
| model/ | the model, its command bench and decks, and the sweep |
| rtl/ | the trim register, its testbench and the script that runs it |
| tests/ | unit tests, faults/ for planted faults, cases/ and fixtures/ |
| doc/ | datasheet, design review, design notes, plots and their script |
