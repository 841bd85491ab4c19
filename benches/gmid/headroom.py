#!/usr/bin/env python3
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tables import BUILD, WIDTH, vgs_at_current  # noqa: E402

NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"

# DEVICES AT THEIR TT CURRENT DENSITY (A/um)
# Every current follows the bias current, which rises about as T to the power 1.2
# in the transistor runs of mulvref_ibias, and the res corner is left out.
M13 = (NMOS, 8.0, 0.90e-6 / 1.8)
M12 = (PMOS, 8.0, 0.90e-6 / 3.0)
M5 = (PMOS, 8.0, 0.64e-6 / 0.84)

BIAS_EXPONENT = 1.2

CASES = (
    ("tt, 27 C, 3.3 V", "tt", 27.0, 3.3),
    ("ss, -40 C, 3.0 V", "ss", -40.0, 3.0),
    ("ff, 125 C, 3.0 V", "ff", 125.0, 3.0),
    ("ff, 125 C, 3.6 V", "ff", 125.0, 3.6),
)


def load(device, process):
    path = BUILD / f"{device}_{process}.csv"
    if not path.is_file():
        raise SystemExit(f"{path} is missing; run benches/gmid/tables.py first")
    with path.open(newline="") as handle:
        return list(csv.DictReader(handle))


def gate_voltage(rows, temp, length, density):
    picked = [row for row in rows
              if float(row["temp"]) == temp and float(row["L"]) == length and float(row["vsb"]) == 0.0]
    if not picked:
        raise SystemExit(f"no sweep at {temp} C and L {length} um")
    vgs = np.array([float(row["vgs"]) for row in picked])
    current = np.array([float(row["id"]) for row in picked])
    value = vgs_at_current(vgs, current, density * WIDTH)
    if not np.isfinite(value):
        raise SystemExit(f"density {density:g} A/um is off the sweep at {temp} C and L {length} um")
    return value


def estimate(process, temp, vdd):
    tables = {device: load(device, process) for device in (NMOS, PMOS)}
    scale = ((temp + 273.15) / 300.15) ** BIAS_EXPONENT
    vgs13, vsg12, vsg5 = (gate_voltage(tables[device], temp, length, density * scale)
                          for device, length, density in (M13, M12, M5))
    top = vgs13 + vsg12
    vref = top / 2
    vreg = vref + vsg5
    return {"vref": vref, "top": top, "vreg": vreg, "over_top": vreg - top, "under_vdd": vdd - vreg}


def main():
    header = ("case", "vref", "top", "vreg", "vreg - top", "vdd - vreg")
    print(f"Headroom from the gm/ID tables, currents scaled as T to the power {BIAS_EXPONENT} from tt (V)")
    print(" | ".join(header))
    for label, process, temp, vdd in CASES:
        figures = estimate(process, temp, vdd)
        print(" | ".join([label] + [f"{figures[key]:.2f}" for key in ("vref", "top", "vreg", "over_top", "under_vdd")]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
