#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

DRIFT_CODES = range(-8, 8)
HEADROOM_V = 0.15  # least vdd - vreg and vreg - top, the headroom rows
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTS = ("vref_min_v", "vref_max_v", "vref_27_v", "vref_cold_v", "vref_hot_v", "headroom_v", "top_margin_v")


class SimulationError(RuntimeError):
    pass


# CODES
def closed_switches(drift):
    if drift not in DRIFT_CODES:
        raise ValueError(f"drift code {drift} is outside the field")
    return 7 - drift


def therm_nets(drift):
    closed = closed_switches(drift)
    return ["vreg" if switch <= closed else "0" for switch in range(1, 16)]


# DECK
def deck(header, netlist, drift):
    therm = " ".join(therm_nets(drift))
    lines = [
        f"mulvref drift at drift code {drift}, {closed_switches(drift)} R1 switches closed",
        f".include {header}",
        f".include {netlist}",
        "",
        "* SUPPLY, 10 OHM AND 1 NH",
        "vsup sup 0 {vdd}",
        "rsup sup sl 10",
        "lsup sl vdd 1n",
        "",
        "* PD LOW THROUGH 1 KOHM",
        "vpd pdin 0 0",
        "rpd pdin pd 1k",
        "",
        "* BLOCKS WIRED AS IN THE TOP, THE DRIFT GATES AT THE CODE",
        "xprereg vdd 0 vbn top vset ng nb vreg vreg mulvref_prereg",
        f"xibias vreg 0 vbw vbn vbp {therm} mulvref_ibias",
        "xcore vreg 0 vbp vref pdi top mulvref_core",
        "xstartup vdd 0 ng nb vbw vbn vset vreg vref pdi mulvref_startup",
        "xpdsw vdd 0 pd ng nb vset vbw vbn vbp vreg vref pdi mulvref_pdsw",
        "cload vref 0 2p",
        "",
        ".nodeset v(vref)=1.22 v(vreg)=2.6 v(vbn)=1.0 v(vbp)=1.5 v(ng)=2.5 v(nb)=0.8",
        ".control",
        "set num_threads=1",
        "dc temp -40 125 5",
        "meas dc vref_min_v min v(vref)",
        "meas dc vref_max_v max v(vref)",
        "meas dc vref_27_v find v(vref) at=27",
        "meas dc vref_cold_v find v(vref) at=-40",
        "meas dc vref_hot_v find v(vref) at=125",
        "let upper = v(vdd) - v(vreg)",
        "let lower = v(vreg) - v(top)",
        "meas dc headroom_v min upper",
        "meas dc top_margin_v min lower",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# NGSPICE
def run(text, name, folder):
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed on {name}.sp with exit code {result.returncode}")
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise SimulationError(f"ngspice reported an error on {name}.sp: {line.strip()}")
    return log


def read_prints(log, names):
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})", log, re.MULTILINE)
        if not found:
            raise SimulationError(f"{name} was not printed")
        values[name] = float(found[-1])
    return values


# FIGURES
def box_drift(vref_min, vref_max, vref_27):
    if vref_27 <= 0:
        raise ValueError("vref at 27 C is not positive")
    return (vref_max - vref_min) / (vref_27 * 165) * 1e6


def find_drift_code(evaluate, codes=DRIFT_CODES):
    """Bisect on the sign of vref(125 C) - vref(-40 C), which moves one way with R1.

    evaluate(code) returns (slope, drift, usable). A code whose headroom fails
    is never chosen, and the least drift of the codes tried near the sign
    change wins.
    """
    codes = list(codes)
    tried = {}

    def look(code):
        if code not in tried:
            tried[code] = evaluate(code)
        return tried[code]

    low, high = 0, len(codes) - 1
    low_rising = look(codes[low])[0] > 0
    high_rising = look(codes[high])[0] > 0
    if low_rising != high_rising:
        while high - low > 1:
            middle = (low + high) // 2
            if (look(codes[middle])[0] > 0) == low_rising:
                low = middle
            else:
                high = middle
        for neighbour in (low - 1, high + 1):
            if 0 <= neighbour < len(codes):
                look(codes[neighbour])
    usable = {code: result for code, result in tried.items() if result[2]}
    if not usable:
        raise SimulationError("no drift code tried keeps the headroom rows")
    return min(usable, key=lambda code: usable[code][1]), tried


# SEARCH
def search(folder, header, netlist):
    runs = {}

    def sweep(drift):
        if drift not in runs:
            found = read_prints(run(deck(header, netlist, drift), f"drift_{drift + 8:02d}", folder), PRINTS)
            found["tc_ppm"] = box_drift(found["vref_min_v"], found["vref_max_v"], found["vref_27_v"])
            runs[drift] = found
        return runs[drift]

    def evaluate(drift):
        found = sweep(drift)
        usable = found["headroom_v"] >= HEADROOM_V and found["top_margin_v"] >= HEADROOM_V
        return found["vref_hot_v"] - found["vref_cold_v"], found["tc_ppm"], usable

    untrimmed = sweep(0)
    drift, tried = find_drift_code(evaluate)
    trimmed = sweep(drift)
    return {
        "drift_code": drift,
        "codes_tried": len(tried),
        "tc_untrimmed_ppm": untrimmed["tc_ppm"],
        "tc_trimmed_ppm": trimmed["tc_ppm"],
        "vref_trimmed_v": trimmed["vref_27_v"],
        "headroom_trimmed_v": trimmed["headroom_v"],
        "top_margin_trimmed_v": trimmed["top_margin_v"],
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    out = search(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    for name, value in out.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"drift trim: {error}", file=sys.stderr)
        sys.exit(1)
