#!/usr/bin/env python3
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/mulvref.toml"
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot_low_res", "ff_hot_high_res")
TABLE = ROOT / "benches" / "pdlevels.csv"

# NODES AND WHAT HOLDS THEM WITH PD HIGH
NODES = (
    ("vreg", "M48 to vss"),
    ("vref", "M49 to vss"),
    ("top", "M17 to vss"),
    ("mid", "M18 to vss"),
    ("ng", "M43 to vdd"),
    ("nb", "M44 to vss"),
    ("vset", "M45 to vss"),
    ("vbw", "M50 to vss"),
    ("vbn", "M46 to vss"),
    ("vbp", "M47 to vss"),
    ("nr", "R1 to vss"),
    ("nr1", "R1 to vss"),
    ("sx", "M36 to vss"),
    ("sk", "M36b to vss"),
    ("su1", "M30a to vdd"),
    ("su2", "M30a and M30b to vdd"),
    ("su3", "M30a to M30c to vdd"),
    ("pdb", "M42 to vss"),
    ("pdi", "M51 to vdd"),
)
FIGURE = re.compile(r"(\w+)_pd_v=([-+\d.e]+)")


def levels(corner):
    result = subprocess.run(["signoff", "sim", CONFIG, "powerdown", "--corner", corner, "--schematic"],
                            cwd=ROOT, capture_output=True, text=True)
    line = next((text for text in result.stdout.splitlines() if text.startswith(f"powerdown {corner}")), None)
    if result.returncode != 0 or line is None:
        print(result.stdout + result.stderr, end="", file=sys.stderr)
        raise SystemExit(f"the powerdown bench did not run at {corner}")
    found = {name: float(value) for name, value in FIGURE.findall(line)}
    missing = [name for name, _ in NODES if name not in found]
    if missing:
        raise SystemExit(f"the powerdown bench printed no level for {', '.join(missing)} at {corner}")
    return found


def level(value):
    # a few uV either side of vss print as 0.000
    return f"{0.0 if abs(value) < 5e-4 else value:.3f}"


def main():
    table = {corner: levels(corner) for corner in CORNERS}
    lines = [",".join(["node (make pdlevels)", "held by"] + [f"{corner} V" for corner in CORNERS])]
    for name, holder in NODES:
        lines.append(",".join([name, holder] + [level(table[corner][name]) for corner in CORNERS]))
    TABLE.write_text("\n".join(lines) + "\n")
    print(f"wrote {TABLE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
