#!/usr/bin/env python3
import csv
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tables import BUILD, WIDTH, vgs_at_current  # noqa: E402

NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"

# SIZES, W AND L IN UM, CURRENTS IN BIAS UNITS
PAIR_LENGTH = 4.0
PAIR_DIODE_WIDTH = 32.0     # M7
PAIR_SOURCE_WIDTH = 256.0   # M8, eight times M7
R1 = 149.8e3                # two legs of res_high_po at tt and 27 C
CORE_UNITS = 2.3            # M13 and M12, after M5r and the divider
M13 = (NMOS, 20.0, 1.3)
M12 = (PMOS, 0.5, 4.4)
M5 = (PMOS, 1.0, 1.2, 1.0)
M5R = (PMOS, 0.5, 3.0, 0.5)

# RES CORNERS AND DRIFT OF RES_HIGH_PO
RES_FACTOR = {"low": 0.852, "nominal": 1.0, "high": 1.138}
RES_RISE = 0.092 / 165.0
TEMPS = (-40.0, 27.0, 125.0)

CASES = (
    ("tt", "tt", 27.0, 3.3, "nominal"),
    ("ss_cold", "ss", -40.0, 3.0, "high"),
    ("ff_hot", "ff", 125.0, 3.6, "low"),
    ("ss_hot_low_res", "ss", 125.0, 3.0, "low"),
    ("ff_hot_high_res", "ff", 125.0, 3.0, "high"),
)


def load(device, process):
    path = BUILD / f"{device}_{process}.csv"
    if not path.is_file():
        raise SystemExit(f"{path} is missing; run benches/gmid/tables.py first")
    with path.open(newline="") as handle:
        return list(csv.DictReader(handle))


class Tables:
    def __init__(self, process):
        self.process = process
        self.sweeps = {}
        for device in (NMOS, PMOS):
            for row in load(device, process):
                key = (device, float(row["temp"]), float(row["L"]), float(row["vsb"]))
                vgs, current = self.sweeps.setdefault(key, ([], []))
                vgs.append(float(row["vgs"]))
                current.append(float(row["id"]))

    def gate_voltage(self, device, temp, length, density, vsb=0.0):
        def at(source_bulk):
            key = (device, temp, length, source_bulk)
            if key not in self.sweeps:
                raise SystemExit(f"no sweep of {device} at {temp} C, L {length} um, VSB {source_bulk} V")
            vgs, current = self.sweeps[key]
            value = vgs_at_current(np.array(vgs), np.array(current), density * WIDTH)
            if not np.isfinite(value):
                raise SystemExit(f"density {density:g} A/um is off the sweep at {temp} C and L {length} um")
            return value

        if vsb == 0.0:
            return at(0.0)
        return at(0.0) + (at(0.5) - at(0.0)) * vsb / 0.5


# BIAS CURRENT
def resistance(temp, res):
    return R1 * RES_FACTOR[res] * (1.0 + RES_RISE * (temp - 27.0))


def bias_current(tables, temp, res):
    # M7 and M8 share their gate, so VGS7 - VGS8 = I R1, with M8's source raised by I R1.
    r1 = resistance(temp, res)

    def surplus(current):
        vgs7 = tables.gate_voltage(NMOS, temp, PAIR_LENGTH, current / PAIR_DIODE_WIDTH)
        vgs8 = tables.gate_voltage(NMOS, temp, PAIR_LENGTH, current / PAIR_SOURCE_WIDTH, vsb=current * r1)
        return vgs7 - vgs8 - current * r1

    low, high = 1e-9, 1e-5
    if surplus(low) <= 0 or surplus(high) >= 0:
        raise SystemExit(f"no bias current between {low:g} and {high:g} A at {temp} C")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if surplus(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# NODES
def nodes(tables, temp, vdd, res, scale=1.0):
    unit = bias_current(tables, temp, res) * scale
    core = CORE_UNITS * unit
    device13, length13, width13 = M13
    device12, length12, width12 = M12
    top = (tables.gate_voltage(device13, temp, length13, core / width13)
           + tables.gate_voltage(device12, temp, length12, core / width12))
    device5, length5, width5, units5 = M5
    device5r, length5r, width5r, units5r = M5R
    delta = (tables.gate_voltage(device5, temp, length5, units5 * unit / width5)
             - tables.gate_voltage(device5r, temp, length5r, units5r * unit / width5r))
    vreg = top + delta
    return {"ib": unit, "vref": top / 2, "top": top, "delta": delta, "vreg": vreg, "under_vdd": vdd - vreg}


def drift(tables, res):
    # Box method on a quadratic through the three table temperatures.
    vrefs = [nodes(tables, temp, 3.3, res)["vref"] for temp in TEMPS]
    fit = np.polyfit(TEMPS, vrefs, 2)
    curve = np.polyval(fit, np.linspace(TEMPS[0], TEMPS[-1], 166))
    return (curve.max() - curve.min()) / (vrefs[1] * (TEMPS[-1] - TEMPS[0])) * 1e6


def sensitivities(tables):
    base = nodes(tables, 27.0, 3.3, "nominal")
    raised = nodes(tables, 27.0, 3.3, "nominal", scale=1.01)
    per_ln_current = (raised["vref"] - base["vref"]) / math.log(1.01)
    low = bias_current(tables, 27.0, "low")
    high = bias_current(tables, 27.0, "high")
    per_ln_r1 = math.log(high / low) / math.log(RES_FACTOR["high"] / RES_FACTOR["low"])
    return per_ln_current, per_ln_r1


def crossings():
    for process in ("tt", "ss", "ff", "sf", "fs"):
        for temp in TEMPS:
            for res in RES_FACTOR:
                yield process, temp, res


def main():
    tables = {process: Tables(process) for process in ("tt", "ss", "ff", "sf", "fs")}

    print("Second arrangement from the gm/ID tables (V, uA)")
    print("corner | Ib | vref | top | delta | vdd - vreg | drift ppm/C")
    for name, process, temp, vdd, res in CASES:
        figures = nodes(tables[process], temp, vdd, res)
        print(f"{name} | {figures['ib'] * 1e6:.3f} | {figures['vref']:.3f} | {figures['top']:.3f} | "
              f"{figures['delta']:.3f} | {figures['under_vdd']:.3f} | {drift(tables[process], res):.0f}")

    spread = [(process, temp, res, nodes(tables[process], temp, 3.0, res))
              for process, temp, res in crossings()]
    print()
    print("Over five process corners, three res values and three temperatures, at 3.0 V:")
    for key, label in (("vref", "vref"), ("top", "top"), ("delta", "delta"), ("under_vdd", "vdd - vreg")):
        least = min(spread, key=lambda case: case[3][key])
        most = max(spread, key=lambda case: case[3][key])
        print(f"{label}: {least[3][key]:.3f} ({least[0]}, {least[1]:.0f} C, {least[2]} res) to "
              f"{most[3][key]:.3f} ({most[0]}, {most[1]:.0f} C, {most[2]} res)")
    worst_drift = max(drift(tables[process], res) for process in tables for res in RES_FACTOR)
    print(f"drift at most {worst_drift:.0f} ppm/C")

    per_ln_current, per_ln_r1 = sensitivities(tables["tt"])
    print(f"dvref/dln(Ib) {per_ln_current:.3f} V, dln(Ib)/dln(R1) {per_ln_r1:.2f} at tt and 27 C")
    return 0


if __name__ == "__main__":
    sys.exit(main())
