# mulvref

mulvref is an all-MOS voltage reference hard macro for SKY130. It runs from the 3.3 V I/O rail and gives about 1.20 V to the on-die LDOs of a processor, next to switching logic, so its main figure is supply rejection. A super-source-follower pre-regulator makes a quiet rail, vreg, from vdd, a little above the core's top node, and the bias and the core run from vreg. Every device is a g5v0d10v5 MOS, except R1 of the bias (res_high_po) and the Miller capacitor (cap_mim_m3_1). The design follows the pre-regulated non-bandgap reference of Huang et al., "A -100 dB Power Supply Rejection Ratio Non-bandgap Voltage Reference" (sections 2.2 and 2.3), with a core designed for this kit and a set point taken from the core's top node (doc/design_notes.rst).

Every block is drawn by its own gdstk script in layout/, and layout/mulvref.py places the five blocks and wires them into the macro, 156.3 by 82.0 um (12,820 um2). Every row of signoff/mulvref.toml simulates the five blocks from their extracted layouts, and signoff/mulvref_macro.toml judges the whole macro extracted as one, the wiring between the blocks included.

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
| mulvref_ibias | cells/mulvref_ibias.sp, layout/mulvref_ibias.py | vreg vss vbw vbn vbp | beta multiplier with its 1:8 pair (gate vbw) in weak inversion, R1 of 150 kohm, PMOS mirror from vreg, vbn diode M16 for the long mirrors |
| mulvref_core | cells/mulvref_core.sp, layout/mulvref_core.py | vreg vss vbp vref pd top | M11 from vbp, NMOS diode M13 and short PMOS diode M12 in series, halving divider M15 over M14, clamps on top and mid (pd pin wired to pdi) |
| mulvref_startup | cells/mulvref_startup.sp, layout/mulvref_startup.py | vdd vss ng nb vbw vbn vset vreg vref pd | kick current of 0.2 to 0.7 uA, followers that lift vbw, vset and vref no further than the kick level, copies of the kick current out of ng, nb and vset, sense on vbn (pd pin wired to pdi) |
| mulvref_pdsw | cells/mulvref_pdsw.sp, layout/mulvref_pdsw.py | vdd vss pd ng nb vset vbw vbn vbp vreg vref pdi | two inverters that buffer pd to pdi, and the clamps |
| mulvref | cells/mulvref.sp, layout/mulvref.py, cells/mulvref.v, cells/mulvref.sym | vdd vss pd vref | the top, which only wires the blocks and joins vfb to vreg; its blackbox Verilog view and xschem symbol |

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
| Output sigma under mismatch | at most 12 mV | 5.7 mV | ss_hot_low_res | mismatch |
| Pre-regulator phase margin | at least 55 deg | 75.0 deg | ff_hot | loop |
| vref at tt | 1.14 to 1.26 V | 1.201 V | tt | powerup |
| vref at every corner | 1.08 to 1.32 V | 1.102 to 1.287 V | ff_hot_high_res, ss_hot_low_res | powerup |
| vref 20 us after a 1 us and a 1 ms ramp | 1.08 to 1.32 V | 1.102 to 1.287 V | ff_hot_high_res, ss_hot_low_res | powerup |
| Model against transistors, PSRR at 1 kHz | at most 3 dB | 0.37 dB | tt | model |
| vref's peak over its final value, ramps and pd release (project row) | at most 1 % | 0.024 % | ff_hot_high_res at -40 C and 3.6 V | powerup, powerdown |
| Worst PSRR from 1 kHz to 10 MHz (project row) | at most -50 dB | -53.6 dB | ss_hot_low_res | psrr |

The project's own rows hold the operating point of the small-signal, drift and model benches, the vref of every mismatch sample, the loop's gain margin and the drift of a copy with every loop opened, the headroom on either side of vreg, the released start-up, vref's peak over its final value after supply ramps and pd releases, the start-up time, the brown-out recovery, the settled vref after power-down, the core's inner nodes and the clamped ports in power-down, the positive loop through the bias, PSRR at 100 kHz and 1 MHz and the worst PSRR up to 10 MHz (with 30 samples at ss_hot_low_res), the headroom rows and PSRR at DC over 30 samples, a 100 mV supply step, and the model's agreement at 10 and 100 kHz, on noise at 1 kHz and on drift. They are listed with the rows above in signoff/mulvref.toml, and all of them are met at the five corners. Each drawn block has a configuration of its own (signoff/mulvref_prereg.toml, mulvref_ibias.toml, mulvref_core.toml, mulvref_startup.toml and mulvref_pdsw.toml), with zero DRC errors in KLayout and Magic, an LVS match and one row on that block alone with its budget named beside it. signoff/mulvref_macro.toml takes the top cell with its full layout and the LEF, and holds PSRR at 1 kHz (-88.7 dB at worst) and vref's window (1.102 to 1.286 V) on the whole macro extracted as one at the five corners, with two project rows on the worst PSRR up to 10 MHz (-53.2 dB) and the supply current at the operating point. signoff/mulvref_tight.toml holds the rows that bind at three crossings: the overshoot at fs, -40 C, 3.6 V and high res (0.40 % nominal, 0.77 % at worst over 30 samples), the phase margin at ss, 125 C, 3.0 V and high res, where mismatch took it lowest before the revision (85.1 deg, 83.8 deg over 30 samples), and the wake and start-up time at sf, -40 C, 3.0 V and high res (18.2 us after a 10 ns pd edge and 19.4 us after a 10 us one, 19.5 us over 30 samples, and 15.8 us). The least phase margin of the crossings is 70.2 deg at ff, -40 C, 3.0 V and low res (`make crossings`), and 69.2 deg over 30 samples there from a scratch run that CI does not repeat.

The crossings of the ranges (`make crossings`, 28 cases beyond the five corners, with every block extracted) are tabulated in benches/crossings.csv, which doc/design_notes.rst includes.

The model (model/mulvref_model.py) gives PSRR against frequency as the sum of a path through vreg (M2's drain conductance, the N gds3 mirror path and the path through the bias, over vreg's closed-loop admittance, times vreg to vref) and the direct path from vdd to vref, with noise from each block's .noise and drift from the core's gate voltages. Its bench, `model`, measures every term at the same corner from copies of the macro with one wire held or driven. doc/datasheet.rst gives the electrical characteristics, curves and application notes.

The full table, with least and greatest figures, is written to build/signoff/mulvref/spec/table.md by each run. The plots in doc/ are made by `make plots` (doc/plots.py) from the circuit as committed, with every block extracted; the layout pictures are made by `klayout -zz -r layout/snapshot.py`.

## Sign-off

The project needs `signoff`, the sign-off command installed on this kind of machine, which judges what the project builds against the limits of the specification. Only SIGNOFF PASS is signed off. `signoff run` ends in SIGNOFF PASS on all eight configurations in signoff/. signoff/pending holds one project item, the overshoot after a short supply dip below the supply range (R15 in doc/design_review.rst), which no row judges yet. The planted faults are M31's drain left off sx in the start-up's schematic and layout (fails `startup_op` of the start-up's configuration), Cc drawn at 14 by 14 um in the schematic and the layout (fails `pm`, and moves the model's loop crossover from about 6 to about 1 MHz at tt), the core's divider wells merged in the layout (fails LVS of the core) and the macro's vref pin drawn on its vss shield wire (fails LVS of the macro).

`signoff run --release` was run on commit 5f93cb0 on all eight configurations in signoff/, and each ended in SIGNOFF PASS, with signoff/pending holding only the project item above. The circuits and layouts are unchanged since; three project rows added later (the macro's worst PSRR and supply current, and the bias bench's vref) have passed only in the ordinary runs.

## Use

Set-up, with PDK_ROOT pointing at the folder that holds sky130A:

```
python3 -m pip install numpy pytest gdstk matplotlib
make test
```

`make test` runs the unit tests of the measurement scripts and the model, draws the five blocks and the macro (`make layout`), and then `signoff run` on every configuration in signoff/, and is what CI runs. `make layout` writes the GDS of every block and of the macro to build/gds/ (the macro is build/gds/mulvref.gds) and the macro's LEF to build/lef/mulvref.lef; the blackbox Verilog view is cells/mulvref.v and the xschem symbol cells/mulvref.sym. `make` runs the six main benches at tt and prints their figures. `make crossings` runs every row at the crossings of the ranges, `make pdlevels` tabulates every node's level in power-down at the five corners, and `make model-sweep` runs them too and collects the model's figures and its PSRR and noise curves at every corner and crossing into build/model_sweep/. `make gmid` writes the gm/ID tables to build/gmid/ and prints the headroom estimate, `make r1scan` runs tempco at tt with R1 scaled by 0.85, 1.01 and 1.15, `make mismatch-terms` gives the term-by-term mismatch budget at tt, and `make plots` remakes the PNG plots in doc/ (it needs matplotlib).

| Folder | Holds |
|---|---|
| cells/ | one subcircuit a file, sizes explained beside the devices |
| benches/ | one ngspice deck a bench, gmid/ for the gm/ID tables and the headroom estimate, the crossings, the R1 scan and the mismatch terms |
| layout/ | the gdstk scripts of the five blocks and the top, their shared device module, the LEF writer and the picture script |
| signoff/ | the copy of the locked limits, the configurations with the drawn blocks' own limits, and the pending list |
| model/ | the model, its command bench and decks, and the sweep |
| tests/ | unit tests, faults/ for planted faults, cases/ and fixtures/ |
| doc/ | datasheet, design review, design notes, plots and their script |
