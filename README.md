# mulvref

mulvref is an all-MOS voltage reference hard macro for SKY130. It runs from the 3.3 V I/O rail and gives about 1.23 V to the on-die LDOs of a processor, next to switching logic, so its main figure is supply rejection. A super-source-follower pre-regulator makes a quiet rail, vreg, from vdd, and the bias and the core run from vreg. Every device is a g5v0d10v5 MOS, except R1 of the bias (res_high_po) and the Miller capacitor (cap_mim_m3_1). The design follows the pre-regulated non-bandgap reference of Huang et al., "A -100 dB Power Supply Rejection Ratio Non-bandgap Voltage Reference" (sections 2.2 and 2.3), with a core of our own for this kit (doc/design_notes.rst).

The circuit is a first cut on transistors. Nothing is drawn yet, so every figure below comes from the schematic netlists in cells/, with junction areas and estimated wire loads.

```
 vdd ──┬──────────────────┬───────────────────────┐
       │                  │                       │
    startup ──vbn──►  prereg  M1..M6, Cc        pdsw ◄── pd
     ▲  │ lifts vref      │ vreg (vfb joined)    clamps ng to vdd,
     │  │                 ├────────────┐         nb, vset, vbn, vbp,
     │  │                 ▼            ▼         vreg, vref to vss
     │  │               ibias ──vbn,vbp──► core ──► vref (2 pF)
     │  │               (R1)     │          │ top, mid clamped by pd
     │  │                        │          └── vset = vref, back to prereg (M5)
     │  └────────────────────────┘ vbn, back to prereg (M3, M6)
     └── top, gates the start-up's pull-up
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | I/O rail, the only supply |
| vss | ground | 0 V | substrate and ground |
| pd | input | vdd logic | high powers the macro down |
| vref | output | 1.23 V at tt | drives 2 pF and no DC load |

## Blocks

| Block | File | Ports | Contents |
|---|---|---|---|
| mulvref_prereg | cells/mulvref_prereg.sp | vdd vss vbn vset ng nb vfb vreg | M1 and M2 mirror from vdd (1:8), M3 from vbn, follower M5 (source vfb), sink M6, shunt M4, Miller capacitor Cc of 0.4 pF |
| mulvref_ibias | cells/mulvref_ibias.sp | vreg vss vbn vbp | beta multiplier, 1:4 NMOS pair, R1 of about 225 kohm, PMOS mirror from vreg |
| mulvref_core | cells/mulvref_core.sp | vreg vss vbn vbp vref pd top | M11 from vbp, NMOS diode M13 and PMOS diode M12 in series, halving divider M15 over M14, pd clamps on top and mid |
| mulvref_startup | cells/mulvref_startup.sp | vdd vss vbn vref pd top | weak pull-up gated by pd and top, sense on vbn, followers into vbn and vref |
| mulvref_pdsw | cells/mulvref_pdsw.sp | vdd vss pd ng nb vset vbn vbp vreg vref | pd inverter and the clamps |
| mulvref | cells/mulvref.sp | vdd vss pd vref | the top, which only wires the blocks and joins vfb to vreg |

## Results

The table gives the worst figure of `signoff run signoff/mulvref.toml` over the corners tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, high res and cap) and ff_hot (ff, 3.6 V, 125 C, low res and cap). All figures are from the schematic. The mismatch row takes 30 fixed-seed samples at each corner.

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| PSRR at 1 kHz | at most -65 dB | -90.2 dB | ff_hot | psrr |
| PSRR at DC (stretch) | at most -80 dB | -102.9 dB | ff_hot | psrr |
| Temperature coefficient, box method, -40 to 125 C | at most 300 ppm/C | 138 ppm/C | ff_hot | tempco |
| Supply current | at most 30 uA at tt | 5.7 uA | tt | powerup |
| Power-down current | at most 200 nA | 0.25 nA | ff_hot | powerdown |
| Wake-up to within 1 % | at most 20 us | 13.8 us | ss_cold | powerdown |
| Output sigma under mismatch | at most 12 mV | 6.0 mV | ff_hot | mismatch |
| Pre-regulator phase margin | at least 55 deg | 79.6 deg | ss_cold | loop |
| vref at tt | 1.14 to 1.26 V | 1.233 V | tt | powerup |
| vref at every corner | 1.08 to 1.32 V | 1.264 V | ff_hot | powerup |
| vref 20 us after a 1 us and a 1 ms ramp | 1.08 to 1.32 V | 1.231 to 1.264 V | tt, ff_hot | powerup |
| Model against transistors, PSRR at 1 kHz | at most 3 dB | not built | | model |

The project's own rows hold the operating point of the small-signal and drift benches, the vref of every mismatch sample, the loop's gain margin, the headroom on either side of vreg, the brown-out recovery, the settled vref after power-down, the core's inner nodes and the clamped ports in power-down and the positive loop through the bias. They are listed with the rows above in signoff/mulvref.toml, and all of them are met at the three corners.

The full table, with least and greatest figures, is written to build/signoff/mulvref/spec/table.md by each run. The plots in doc/ are made by `make plots` (doc/plots.py) at tt from the schematic.

## Sign-off

The project needs `signoff`, the sign-off command installed on this kind of machine, which judges what the project builds against the limits of the specification. Only SIGNOFF PASS is signed off. The run ends in SIGNOFF OPEN at present, because every item not met or not built stands in signoff/pending:

- the model and its bench, and so the model row
- the layouts of mulvref_prereg and mulvref_core, without which psrr_1k is judged on the schematic
- the planted layout fault and the planted fault that moves a model figure

The crossings of the specification's ranges (ss and -40 C at 3.6 V, ff and 125 C at 3.0 V, sf and fs at both temperature ends, res and cap against the transistor corner) have not been run yet.

## Use

Set-up, with PDK_ROOT pointing at the folder that holds sky130A:

```
python3 -m pip install numpy pytest
make test
```

`make test` runs the unit tests of the measurement scripts and then `signoff run signoff/mulvref.toml`, and is what CI runs. `make` runs the five main benches at tt and prints their figures. `make gmid` writes the gm/ID tables to build/gmid/ and prints the headroom estimate, `make r1scan` runs tempco at tt with R1 scaled by 0.85, 1.01 and 1.15, `make mismatch-terms` gives the term-by-term mismatch budget at tt, and `make plots` remakes the PNG plots in doc/ (it needs matplotlib).

| Folder | Holds |
|---|---|
| cells/ | one subcircuit a file, sizes explained beside the devices |
| benches/ | one ngspice deck a bench, gmid/ for the gm/ID tables and the headroom estimate, the R1 scan and the mismatch terms |
| signoff/ | the copy of the locked limits, the configuration and the pending list |
| tests/ | unit tests, faults/ for planted faults, cases/ and fixtures/ |
| doc/ | design review, design notes, plots and their script |
