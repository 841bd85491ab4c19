#!/usr/bin/env python3
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "r1scan"
CONFIG = "signoff/mulvref.toml"
PART = re.compile(r"^(xr1\w* .* sky130_fd_pr__res_high_po w=\S+ l=)(\S+)", re.M)
# The two fixed legs and the fifteen drift segments.
PARTS = 17

# R1 SCALES
# 1.01 gives the sensitivity of vref to the bias current, 0.85 and 1.15 the drift at the res spread.
SCALES = (0.85, 1.0, 1.01, 1.15)


def scale_r1(text, scale):
    scaled, count = PART.subn(lambda match: f"{match.group(1)}{float(match.group(2)) * scale:.4g}", text)
    if count != PARTS:
        raise ValueError(f"expected {PARTS} R1 parts, found {count}")
    return scaled


def parse_figure(output, name):
    match = re.search(rf"\b{name}=([-+\d.eE]+)", output)
    if not match:
        raise ValueError(f"no {name} in the output")
    return float(match.group(1))


def copy_with_r1(scale):
    target = WORK / f"r1_{scale:g}"
    if target.exists():
        shutil.rmtree(target)
    for folder in ("cells", "benches", "signoff"):
        shutil.copytree(ROOT / folder, target / folder)
    cell = target / "cells" / "mulvref_ibias.sp"
    cell.write_text(scale_r1(cell.read_text(), scale))
    return target


def figure(folder, bench, name):
    # Every block from its netlist, so the scan compares with the schematic runs.
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt", "--schematic"],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"{bench} failed in {folder.name}:\n{result.stdout}{result.stderr}")
    return parse_figure(result.stdout, name)


def main():
    rows = []
    for scale in SCALES:
        folder = copy_with_r1(scale)
        rows.append((scale, figure(folder, "tempco", "vref_27_v"), figure(folder, "tempco", "tc_ppm")))
    nominal = next(row for row in rows if row[0] == 1.0)
    print("R1 scale | vref at 27 C (V) | tc (ppm/C) | change of vref (mV)")
    for scale, vref, drift in rows:
        print(f"{scale:g} | {vref:.4f} | {drift:.1f} | {(vref - nominal[1]) * 1e3:+.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
