#!/usr/bin/env python3
import csv
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings.toml"
RUNS = ROOT / "build" / "signoff" / "mulvref-crossings" / "spec" / "model"
OUTPUT = ROOT / "build" / "model_sweep"
TABLE = ROOT / "model" / "sweep.csv"

# FIGURES OF THE TABLE, AS THE MODEL BENCH PRINTS THEM
COLUMNS = (
    ("vref_op_v", "vref V", "{:.4f}"),
    ("psrr_1k_db", "PSRR 1 kHz dB", "{:.1f}"),
    ("model_psrr_1k_db", "model 1 kHz dB", "{:.1f}"),
    ("psrr_error_db", "error 1 kHz dB", "{:.2f}"),
    ("psrr_error_10k_db", "error 10 kHz dB", "{:.2f}"),
    ("psrr_error_100k_db", "error 100 kHz dB", "{:.2f}"),
    ("model_psrr_dc_db", "model DC dB", "{:.1f}"),
    ("noise_1k_nv", "noise 1 kHz nV/rtHz", "{:.0f}"),
    ("noise_error_db", "noise error dB", "{:.2f}"),
    ("noise_lf_uv", ".noise 0.1-10 Hz uV rms", "{:.1f}"),
    ("noise_wb_uv", ".noise 10 Hz-100 kHz uV rms", "{:.1f}"),
    ("model_noise_lf_uv", "0.1-10 Hz uV rms", "{:.1f}"),
    ("model_noise_wb_uv", "10 Hz-100 kHz uV rms", "{:.1f}"),
    ("model_tc_ppm", "model drift ppm/C", "{:.0f}"),
    ("model_ugf_hz", "loop UGF MHz", "{:.2f}"),
)


def corners(path):
    # the included files first, as signoff adds them up
    data = tomllib.loads(path.read_text())
    included = data.get("include", [])
    names = [name for file in ([included] if isinstance(included, str) else included)
             for name in corners(ROOT / file)]
    return names + [corner["name"] for corner in data.get("corner", [])]


def read_figures(log):
    figures = {}
    for line in log.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise SystemExit(f"model bench printed a figure that is not a number: {line!r}") from None
    return figures


def main():
    # one spec run holds every row at every corner and crossing, the model bench among them
    result = subprocess.run(["signoff", "run", CONFIG, "--only", "spec"], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout.splitlines()[-1] if result.stdout else result.stderr, file=sys.stderr)
    if result.returncode not in (0, 1):
        raise SystemExit(f"signoff run {CONFIG} could not run")
    OUTPUT.mkdir(parents=True, exist_ok=True)
    names = corners(ROOT / CONFIG)
    if not names:
        raise SystemExit(f"{CONFIG} names no corner")
    table = {}
    for corner in names:
        run = RUNS / corner
        log = run / "command.log"
        if not log.is_file():
            raise SystemExit(f"the model bench left no log at {corner}")
        table[corner] = read_figures(log.read_text())
        missing = [name for name, _, _ in COLUMNS if name not in table[corner] and name != "model_ugf_hz"]
        if missing:
            raise SystemExit(f"the model bench at {corner} printed no {', '.join(missing)}")
        for curve in ("model_psrr.csv", "model_noise.csv"):
            shutil.copy(run / curve, OUTPUT / f"{corner}_{curve}")

    header = ["corner (make model-sweep)"] + [heading for _, heading, _ in COLUMNS]
    rows = [[corner] + [cell(table[corner], name, form) for name, _, form in COLUMNS] for corner in table]
    TABLE.write_text("\n".join(",".join(cells) for cells in [header] + rows) + "\n")
    with (OUTPUT / "figures.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner"] + [name for name, _, _ in COLUMNS])
        for corner, figures in table.items():
            writer.writerow([corner] + [figures.get(name, "") for name, _, _ in COLUMNS])
    print(f"{len(table)} corners; table in {TABLE.relative_to(ROOT)}, curves in {OUTPUT}")
    return 0


def cell(figures, name, form):
    if name not in figures:
        return "no value"
    value = figures[name] / 1e6 if name == "model_ugf_hz" else figures[name]
    return form.format(value)


if __name__ == "__main__":
    sys.exit(main())
