#!/usr/bin/env python3
import csv
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings.toml"
VALUES = ROOT / "build" / "signoff" / "mulvref-crossings" / "spec" / "values.csv"
TABLE = ROOT / "benches" / "crossings.csv"

# COLUMNS
# Each is a row, the condition of its runs ("" for the plain run, "*" for the
# largest over all of them) and a heading.
COLUMNS = (
    ("vref_corners", "", "vref V"),
    ("tc", "", "drift ppm/C"),
    ("psrr_1k", "", "PSRR 1 kHz dB"),
    ("psrr_100k", "", "PSRR 100 kHz dB"),
    ("psrr_dc", "", "PSRR DC dB"),
    ("psrr_1meg", "", "PSRR 1 MHz dB"),
    ("psrr_worst", "", "PSRR worst to 10 MHz dB"),
    ("model_psrr", "", "model error dB"),
    ("m2_headroom", "", "vdd - vreg V"),
    ("m11_headroom", "", "vreg - top V"),
    ("pm", "", "PM deg"),
    ("gain_margin", "", "GM dB"),
    ("open_drift", "", "open drift mV"),
    ("wake", "", "wake us"),
    ("start_time", "", "start us"),
    ("startup", "ramp=1e-06", "start 1 us ramp V"),
    ("startup", "ramp=0.001", "start 1 ms ramp V"),
    ("overshoot_ramp", "*", "overshoot ramp %"),
    ("overshoot_wake", "*", "overshoot wake %"),
    ("brownout", "", "brown-out V"),
    ("step_deviation", "", "step mV"),
    ("idd_pd", "", "pd nA"),
)


def read_values(path):
    if not path.is_file():
        raise SystemExit(f"{path} is missing; the crossings run wrote no figures")
    table = {}
    order = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise SystemExit(f"{path} lacks the columns row, where and value")
        for record in reader:
            row, where = record["row"], record["where"]
            if " sigma of " in where or " sample " in where:
                continue
            corner, _, condition = where.partition(" ")
            try:
                value = float(record["value"])
            except ValueError:
                raise SystemExit(f"{path}: {row} at {where} is not a number: {record['value']!r}") from None
            if corner not in table:
                table[corner] = {}
                order.append(corner)
            figures = table[corner]
            figures[(row, condition)] = value
            largest = figures.get((row, "*"))
            figures[(row, "*")] = value if largest is None else max(largest, value)
    if not order:
        raise SystemExit(f"{path} holds no figures")
    return order, table


def render(order, table):
    lines = [",".join(["corner (make crossings)"] + [heading for _, _, heading in COLUMNS])]
    for corner in order:
        figures = table[corner]
        lines.append(",".join([corner] + [cell(figures.get((row, condition))) for row, condition, _ in COLUMNS]))
    return "\n".join(lines) + "\n"


def cell(value):
    return "no value" if value is None else f"{value:.4g}"


def main():
    result = subprocess.run(["signoff", "run", CONFIG, "--only", "spec"], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout, end="")
    if result.returncode not in (0, 1):
        print(result.stderr, end="", file=sys.stderr)
        raise SystemExit(f"signoff could not run {CONFIG}")
    order, table = read_values(VALUES)
    missing = [f"{row} at {corner}" for corner in order for row, condition, _ in COLUMNS
               if (row, condition) not in table[corner]]
    if missing:
        print(f"no value for {len(missing)} figures, first {missing[0]}; the run log says why")
    TABLE.write_text(render(order, table))
    print(f"wrote {TABLE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
