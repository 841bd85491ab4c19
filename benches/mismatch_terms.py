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


def devices(text):
    found = []
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            name, _, _, _, _, model, width, length = match.groups()
            found.append((name, model, float(width), float(length)))
    return found


def offset_netlist(text, name, offset=OFFSET):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        match = DEVICE.match(line)
        if match and match.group(1) == name:
            gate = match.group(3)
            fields = line.split()
            fields[2] = f"{gate}_{name}"
            lines[index] = " ".join(fields)
            # The offset sits in series with the gate, the same as a shift of the threshold.
            lines.insert(index, f"v{name}_offset {gate}_{name} {gate} {offset}")
            return "\n".join(lines) + "\n"
    raise ValueError(f"{name} is not in the netlist")


def pelgrom_sigma(model, width, length):
    if width <= 0 or length <= 0:
        raise ValueError(f"bad size {width} by {length}")
    return AVT[model] / math.sqrt(width * length)


def budget(terms):
    ranked = sorted(terms, key=lambda term: abs(term[1]), reverse=True)
    return ranked, math.sqrt(sum(term[1] ** 2 for term in terms))


def parse_vref(output):
    match = re.search(r"\bvref_op_v=([-+\d.eE]+)", output)
    if not match:
        raise ValueError("no vref_op_v in the output")
    return float(match.group(1))


def copy_with_offset(cell, name):
    target = WORK / (f"{cell}_{name}" if name else "nominal")
    if target.exists():
        shutil.rmtree(target)
    for folder in ("cells", "benches", "signoff"):
        shutil.copytree(ROOT / folder, target / folder)
    if name:
        path = target / "cells" / f"{cell}.sp"
        path.write_text(offset_netlist(path.read_text(), name))
    return target


def vref(folder):
    # Every block from its netlist, since a drawn block's offset or R1 would not reach its layout.
    result = subprocess.run(["signoff", "sim", CONFIG, "psrr", "--corner", "tt", "--schematic"],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"psrr failed in {folder.name}:\n{result.stdout}{result.stderr}")
    return parse_vref(result.stdout)


def main():
    found = [(cell,) + device for cell in CELLS
             for device in devices((ROOT / "cells" / f"{cell}.sp").read_text())]
    if not found:
        raise SystemExit("no g5v0d10v5 devices found in the cells")
    nominal = vref(copy_with_offset(None, None))
    with ThreadPoolExecutor(JOBS) as pool:
        shifted = list(pool.map(lambda device: vref(copy_with_offset(device[0], device[1])), found))
    terms, details = [], {}
    for (cell, name, model, width, length), value in zip(found, shifted):
        sensitivity = (value - nominal) / OFFSET
        sigma_vth = pelgrom_sigma(model, width, length)
        terms.append((f"{cell} {name}", sensitivity * sigma_vth))
        details[f"{cell} {name}"] = (sensitivity, sigma_vth)
    ranked, total = budget(terms)
    print(f"nominal vref {nominal:.5f} V at tt")
    print("cell device | dvref/dVth | sigma Vth (mV) | term (mV)")
    for label, term in ranked:
        sensitivity, sigma_vth = details[label]
        print(f"{label} | {sensitivity:+.3f} | {sigma_vth * 1e3:.2f} | {abs(term) * 1e3:.2f}")
    print(f"root sum of squares {total * 1e3:.2f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
