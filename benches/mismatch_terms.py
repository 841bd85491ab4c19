#!/usr/bin/env python3
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "mismatch_terms"
CONFIG = "signoff/mulvref.toml"
CELLS = ("mulvref_ibias", "mulvref_core", "mulvref_prereg")
DEVICE = re.compile(r"^(x\w+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_g5v0d10v5) w=(\S+) l=(\S+)")

# PELGROM COEFFICIENTS OF THE KIT'S MISMATCH MODELS (V um)
AVT = {"sky130_fd_pr__nfet_g5v0d10v5": 8.2e-3, "sky130_fd_pr__pfet_g5v0d10v5": 12e-3}
# vref_op_v is printed to five digits, so a 10 mV offset resolves the sensitivity to 0.01.
OFFSET = 10e-3
JOBS = 4


def devices():
    found = []
    for cell in CELLS:
        for line in (ROOT / "cells" / f"{cell}.sp").read_text().splitlines():
            match = DEVICE.match(line)
            if match:
                name, _, _, _, _, model, width, length = match.groups()
                found.append((cell, name, model, float(width), float(length)))
    if not found:
        raise SystemExit("no g5v0d10v5 devices found in the cells")
    return found


def copy_with_offset(cell, name):
    target = WORK / (f"{cell}_{name}" if name else "nominal")
    if target.exists():
        shutil.rmtree(target)
    for folder in ("cells", "benches", "signoff"):
        shutil.copytree(ROOT / folder, target / folder)
    if name:
        path = target / "cells" / f"{cell}.sp"
        lines = path.read_text().splitlines()
        for index, line in enumerate(lines):
            match = DEVICE.match(line)
            if match and match.group(1) == name:
                gate = match.group(3)
                fields = line.split()
                fields[2] = f"{gate}_{name}"
                lines[index] = " ".join(fields)
                # The offset sits in series with the gate, the same as a shift of the threshold.
                lines.insert(index, f"v{name}_offset {gate}_{name} {gate} {OFFSET}")
                break
        else:
            raise SystemExit(f"{name} not found in {cell}")
        path.write_text("\n".join(lines) + "\n")
    return target


def vref(folder):
    result = subprocess.run(["signoff", "sim", CONFIG, "psrr", "--corner", "tt"],
                            cwd=folder, capture_output=True, text=True)
    match = re.search(r"vref_op_v=([-+\d.eE]+)", result.stdout)
    if result.returncode != 0 or not match:
        raise SystemExit(f"no vref_op_v in {folder.name}:\n{result.stdout}{result.stderr}")
    return float(match.group(1))


def main():
    found = devices()
    nominal = vref(copy_with_offset(None, None))
    with ThreadPoolExecutor(JOBS) as pool:
        shifted = list(pool.map(lambda device: vref(copy_with_offset(device[0], device[1])), found))
    rows = []
    for (cell, name, model, width, length), value in zip(found, shifted):
        sensitivity = (value - nominal) / OFFSET
        sigma_vth = AVT[model] / math.sqrt(width * length)
        rows.append((abs(sensitivity) * sigma_vth, cell, name, sensitivity, sigma_vth))
    rows.sort(reverse=True)
    total = math.sqrt(sum(row[0] ** 2 for row in rows))
    print(f"nominal vref {nominal:.5f} V at tt")
    print("cell | device | dvref/dVth | sigma Vth (mV) | term (mV)")
    for term, cell, name, sensitivity, sigma_vth in rows:
        print(f"{cell} | {name} | {sensitivity:+.3f} | {sigma_vth * 1e3:.2f} | {term * 1e3:.2f}")
    print(f"root sum of squares {total * 1e3:.2f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
