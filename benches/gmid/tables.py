#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
DECK = Path(__file__).with_name("gmid.sp")
BUILD = ROOT / "build" / "gmid"

# SWEEP AXES
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40.0, 27.0, 125.0)
LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0, 20.0)
DEVICES = {
    "sky130_fd_pr__nfet_g5v0d10v5": {"polarity": 1, "vsbs": (0.0, 0.5, 1.0, 1.5)},
    "sky130_fd_pr__pfet_g5v0d10v5": {"polarity": -1, "vsbs": (0.0,)},
}
WIDTH = 10.0
VGS_STOP = 2.5
VGS_STEP = 0.005
JOBS = 5

# MEASUREMENT POINTS
GM_ID_TARGETS = (5.0, 10.0, 15.0, 20.0)
SLOPE_TARGETS = (10.0, 15.0)
THRESHOLD_CURRENT = 0.1e-6
REFERENCE_TEMP = 27.0

COLUMNS = ("temp", "l", "vsb", "vgs", "id", "gm", "gds")
LOG_TROUBLE = re.compile(r"error|warning|fail|abort|transient|singular|timestep", re.IGNORECASE)


class RunError(Exception):
    pass


# ENVIRONMENT
def kit_files():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RunError("PDK_ROOT is not set; it must point at the folder holding sky130A")
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    library = combined / "sky130.lib.spice"
    spinit = combined / "spinit"
    for path in (library, spinit):
        if not path.is_file():
            raise RunError(f"kit file {path} is missing")
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not on PATH")
    return library, spinit


# DECK
def substitute(text, pattern, replacement, single=True):
    new_text, found = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if found == 0 or (single and found != 1):
        raise RunError(f"{DECK.name} no longer has a line matching {pattern!r}")
    return new_text


def ngspice_list(values):
    return "( " + " ".join(f"{value:g}" for value in values) + " )"


def make_deck(template, device, process, library):
    vsbs = DEVICES[device]["vsbs"]
    polarity = DEVICES[device]["polarity"]
    text = substitute(template, r"^\.lib\s+\S+\s+tt\s*$", f".lib {library} {process}")
    text = substitute(text, r"sky130_fd_pr__nfet_g5v0d10v5", device, single=False)
    text = substitute(text, r"^\.param polarity=1\s*$", f".param polarity={polarity}")
    text = substitute(text, r"^set lengths = .*$", f"set lengths = {ngspice_list(LENGTHS)}")
    text = substitute(text, r"^set temps = .*$", f"set temps = {ngspice_list(TEMPS)}")
    text = substitute(text, r"^set vsbs = .*$", f"set vsbs = {ngspice_list(vsbs)}")
    return text


# READING
def read_sweeps(path):
    text = Path(path).read_text()
    sweeps = {}
    header = None
    block = []

    def close_block():
        if not block:
            return
        data = np.array(block)
        key = tuple(float(value) for value in data[0, :3])
        if not np.all(data[:, :3] == data[0, :3]):
            raise ValueError(f"{path}: sweep {key} mixes temperature, length or VSB")
        if key in sweeps:
            raise ValueError(f"{path}: sweep {key} appears twice")
        sweeps[key] = {name: data[:, index] for index, name in enumerate(COLUMNS)}
        block.clear()

    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "v-sweep":
            close_block()
            header = fields[1:]
            if header != list(COLUMNS):
                raise ValueError(f"{path}:{number}: unexpected columns {header}")
            continue
        if header is None or len(fields) != len(COLUMNS) + 1:
            raise ValueError(f"{path}:{number}: garbled line")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise ValueError(f"{path}:{number}: garbled number") from None
        if not all(np.isfinite(values)):
            raise ValueError(f"{path}:{number}: value is not finite")
        block.append(values)
    close_block()

    if not sweeps:
        raise ValueError(f"{path}: no sweep data")
    return sweeps


def check_sweeps(sweeps, device, log_text, path):
    expected = {
        (temp, length, vsb)
        for temp in TEMPS
        for length in LENGTHS
        for vsb in DEVICES[device]["vsbs"]
    }
    if set(sweeps) != expected:
        missing = sorted(expected - set(sweeps))
        raise RunError(f"{path}: sweeps missing or unexpected, first missing {missing[:1]}")

    grid = np.linspace(0.0, VGS_STOP, int(round(VGS_STOP / VGS_STEP)) + 1)
    for key, sweep in sweeps.items():
        if len(sweep["vgs"]) != len(grid) or not np.allclose(sweep["vgs"], grid, atol=1e-9):
            raise RunError(f"{path}: sweep {key} did not cover VGS 0 to {VGS_STOP} V")

    # The loop labels each sweep with the temperature it asked for; the log
    # shows the one ngspice used, which reset would otherwise silently undo.
    used = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log_text)]
    labelled = [key[0] for key in sweeps]
    if len(used) != len(labelled) or not np.allclose(used, labelled):
        raise RunError(f"{path}: analysis temperatures in the log differ from the sweep labels")


# RUNNING
def run_ngspice(device, process, library, spinit):
    folder = BUILD / "runs" / f"{device}_{process}"
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "sweep.dat"
    output.unlink(missing_ok=True)
    (folder / "gmid.sp").write_text(make_deck(DECK.read_text(), device, process, library))

    # The kit requires its spinit as .spiceinit in the working folder, which
    # selects the HSPICE compatibility mode its models are written for.
    shutil.copyfile(spinit, folder / ".spiceinit")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(
            ["ngspice", "-b", "gmid.sp"],
            cwd=folder,
            stdout=log,
            stderr=subprocess.STDOUT,
            env=environment,
        )
    log_text = (folder / "ngspice.log").read_text()
    if result.returncode != 0:
        raise RunError(f"ngspice exited with {result.returncode}, see {folder / 'ngspice.log'}")
    trouble = [line for line in log_text.splitlines() if LOG_TROUBLE.search(line)]
    if trouble:
        raise RunError(f"{folder / 'ngspice.log'}: {trouble[0].strip()}")
    if not output.is_file() or output.stat().st_size == 0:
        raise RunError(f"ngspice wrote no sweep data in {folder}")

    try:
        sweeps = read_sweeps(output)
    except ValueError as error:
        raise RunError(str(error)) from None
    check_sweeps(sweeps, device, log_text, output)

    # The device reports ID of either type as a positive drain current.
    for key, sweep in sweeps.items():
        if sweep["id"].max() <= 0 or sweep["gm"].max() <= 0:
            raise RunError(f"{output}: sweep {key} has no positive drain current")
    return sweeps


# MEASUREMENT
def ordered(vgs, *columns):
    vgs = np.asarray(vgs, dtype=float)
    columns = [np.asarray(column, dtype=float) for column in columns]
    step = np.diff(vgs)
    if len(vgs) < 2 or any(len(column) != len(vgs) for column in columns):
        raise ValueError("sweep is too short or its columns differ in length")
    if np.all(step < 0):
        return [vgs[::-1]] + [column[::-1] for column in columns]
    if not np.all(step > 0):
        raise ValueError("sweep is not monotonic in VGS")
    return [vgs] + columns


def rising_tail(current):
    # Start after the last point where ID fails to rise, so leakage floors and
    # negative currents at low VGS stay out of the interpolation.
    rising = (current > 0) & np.r_[True, np.diff(current) > 0]
    stalls = np.nonzero(~rising)[0]
    return stalls[-1] + 1 if len(stalls) else 0


def vgs_at_current(vgs, current, target):
    vgs, current = ordered(vgs, current)
    start = rising_tail(current)
    vgs, current = vgs[start:], current[start:]
    if len(vgs) < 2:
        return np.nan
    return float(np.interp(np.log(target), np.log(current), vgs, left=np.nan, right=np.nan))


def gm_id_curve(vgs, current, gm, gds):
    vgs, current, gm, gds = ordered(vgs, current, gm, gds)
    start = rising_tail(current)
    vgs, current, gm, gds = vgs[start:], current[start:], gm[start:], gds[start:]
    gm_id = gm / current

    # Keep the branch that falls without a break to the end of the sweep. The
    # kit models bulge in deep weak inversion, so the global peak of gm/ID can
    # sit far below threshold and is not the point a design would use.
    falling = np.r_[True, np.diff(gm_id) < 0]
    breaks = np.nonzero(~falling)[0]
    part = slice(breaks[-1] if len(breaks) else 0, None)
    return vgs[part], current[part], gm[part], gds[part], gm_id[part]


def gm_id_top(vgs, current, gm, gds):
    gm_id = gm_id_curve(vgs, current, gm, gds)[4]
    return float(gm_id[0]) if len(gm_id) else np.nan


def at_gm_id(vgs, current, gm, gds, target):
    vgs, current, gm, gds, gm_id = gm_id_curve(vgs, current, gm, gds)
    blank = {"vgs": np.nan, "id": np.nan, "gain": np.nan, "va": np.nan}
    if len(vgs) < 2:
        return blank
    vgs_target = float(np.interp(target, gm_id[::-1], vgs[::-1], left=np.nan, right=np.nan))
    if np.isnan(vgs_target):
        return blank
    return {
        "vgs": vgs_target,
        "id": float(np.exp(np.interp(vgs_target, vgs, np.log(current)))),
        "gain": float(np.interp(vgs_target, vgs, gm / gds)),
        "va": float(np.interp(vgs_target, vgs, current / gds)),
    }


def fixed_current_vgs(reference, others, target):
    current = at_gm_id(*reference, target)["id"]
    if np.isnan(current):
        return current, [np.nan for _ in others]
    return current, [vgs_at_current(other[0], other[1], current) for other in others]


def threshold(vgs, current, length):
    return vgs_at_current(vgs, current, THRESHOLD_CURRENT * WIDTH / length)


# OUTPUT
def write_csv(path, process, sweeps):
    lines = ["process,temp,L,vsb,vgs,id,gm,gds,id_w,gm_id"]
    for key in sorted(sweeps):
        sweep = sweeps[key]
        for vgs, current, gm, gds in zip(sweep["vgs"], sweep["id"], sweep["gm"], sweep["gds"]):
            gm_id = gm / current if current > 0 else np.nan
            values = (*key, vgs, current, gm, gds, current / WIDTH, gm_id)
            lines.append(process + "," + ",".join(f"{value:.9g}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def number(value, spec=".3f", scale=1.0):
    return "-" if np.isnan(value) else f"{value * scale:{spec}}"


def table(title, header, rows):
    widths = [max(len(row[index]) for row in [header] + rows) for index in range(len(header))]

    def line(cells):
        return "  ".join([cells[0].ljust(widths[0])] + [c.rjust(w) for c, w in zip(cells[1:], widths[1:])])

    return ["", title, line(header)] + [line(row) for row in rows]


def curves(sweep):
    return sweep["vgs"], sweep["id"], sweep["gm"], sweep["gds"]


def summary(results):
    cold, hot = TEMPS[0], TEMPS[-1]
    heading = [
        f"gm/ID tables, W = {WIDTH:g} um, |VDS| = 1.0 V; Vth is the constant-current threshold, "
        f"|VGS| at ID = {THRESHOLD_CURRENT * 1e6:g} uA x W/L; dVGS/dT is "
        f"(VGS({hot:g} C) - VGS({cold:g} C)) / {hot - cold:g} K at the ID/W where gm/ID "
        f"takes its value at {REFERENCE_TEMP:g} C",
        "PMOS voltages and currents are magnitudes with the well at the source; "
        "the NMOS body is at 0 V with the source raised by VSB",
        f"max gm/ID is the top of the branch on which gm/ID falls without a break to VGS = {VGS_STOP:g} V; "
        "targets above it show -",
    ]

    # THRESHOLD
    header = ["device", "process", "L/um", "VSB/V"]
    header += [f"Vth {temp:g}C/V" for temp in TEMPS] + ["dVth/dT mV/K"]
    header += [f"max gm/ID {temp:g}C" for temp in TEMPS]
    rows = []
    for (device, process), sweeps in results.items():
        for length in LENGTHS:
            for vsb in DEVICES[device]["vsbs"]:
                by_temp = [curves(sweeps[(temp, length, vsb)]) for temp in TEMPS]
                thresholds = [threshold(vgs, current, length) for vgs, current, _, _ in by_temp]
                slope = (thresholds[-1] - thresholds[0]) / (hot - cold)
                rows.append(
                    [short_name(device), process, f"{length:g}", f"{vsb:g}"]
                    + [number(value) for value in thresholds]
                    + [number(slope, ".3f", 1e3)]
                    + [number(gm_id_top(*sweep), ".2f") for sweep in by_temp]
                )
    thresholds_table = table("THRESHOLD", header, rows)

    # OPERATING POINTS
    header = ["device", "process", "T/C", "L/um", "VSB/V", "gm/ID", "VGS/V", "ID/W uA/um", "gm/gds", "VA/V"]
    rows = []
    for (device, process), sweeps in results.items():
        for temp in TEMPS:
            for length in LENGTHS:
                for vsb in DEVICES[device]["vsbs"]:
                    for target in GM_ID_TARGETS:
                        point = at_gm_id(*curves(sweeps[(temp, length, vsb)]), target)
                        rows.append([
                            short_name(device), process, f"{temp:g}", f"{length:g}", f"{vsb:g}", f"{target:g}",
                            number(point["vgs"]),
                            number(point["id"] / WIDTH, ".4g", 1e6),
                            number(point["gain"], ".1f"),
                            number(point["va"], ".2f"),
                        ])
    points_table = table("OPERATING POINTS", header, rows)

    # TEMPERATURE SLOPE
    header = ["device", "process", "L/um", "VSB/V", "gm/ID", "ID/W uA/um"]
    header += [f"VGS {temp:g}C/V" for temp in TEMPS] + ["dVGS/dT mV/K"]
    rows = []
    for (device, process), sweeps in results.items():
        for length in LENGTHS:
            for vsb in DEVICES[device]["vsbs"]:
                by_temp = {temp: curves(sweeps[(temp, length, vsb)]) for temp in TEMPS}
                for target in SLOPE_TARGETS:
                    current, gates = fixed_current_vgs(by_temp[REFERENCE_TEMP], by_temp.values(), target)
                    slope = (gates[-1] - gates[0]) / (hot - cold)
                    rows.append(
                        [short_name(device), process, f"{length:g}", f"{vsb:g}", f"{target:g}"]
                        + [number(current / WIDTH, ".4g", 1e6)]
                        + [number(value) for value in gates]
                        + [number(slope, ".3f", 1e3)]
                    )
    slopes_table = table("TEMPERATURE SLOPE", header, rows)

    return "\n".join(heading + thresholds_table + points_table + slopes_table) + "\n"


def short_name(device):
    return device.removeprefix("sky130_fd_pr__")


def main():
    try:
        library, spinit = kit_files()
        runs = [(device, process) for device in DEVICES for process in PROCESSES]
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            outcomes = list(pool.map(lambda run: run_ngspice(*run, library, spinit), runs))
    except RunError as error:
        sys.exit(f"gmid: {error}")

    results = dict(zip(runs, outcomes))
    for (device, process), sweeps in results.items():
        write_csv(BUILD / f"{device}_{process}.csv", process, sweeps)
    text = summary(results)
    (BUILD / "summary.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
