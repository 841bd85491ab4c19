#!/usr/bin/env python3
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/mulvref.toml"
WORK = ROOT / "build" / "plots"
NOTE = "doc/plots.py, signoff sim at {corner}, every block extracted"

# WHAT EACH PLOT WRITES OUT
PLOTS = {
    "powerup": "v(vdd) v(xdut.vreg) v(vref)",
    "powerdown": "v(pd) v(xdut.vreg) v(vref)",
    "psrr": "rejection_db vreg_db",
    "tempco": "v(vref)",
}


def rerun(bench, corner, vectors):
    """Run the bench once through signoff, then again in ngspice with its vectors written out."""
    subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner],
                   cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    source = ROOT / "build" / "signoff" / f"mulvref.sim.{bench}" / "spec" / bench / corner
    target = WORK / f"{bench}_{corner}"
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(source, target)
    deck = (target / "run.sp").read_text().splitlines()
    end = max(i for i, line in enumerate(deck) if line.strip().lower() == ".endc")
    deck.insert(end, f"wrdata waves.txt {vectors}")
    (target / "run.sp").write_text("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    data = np.loadtxt(target / "waves.txt")
    if data.ndim != 2 or len(data) < 10:
        raise SystemExit(f"{bench} at {corner}: no waveform written")
    return data


def model_curves(corner):
    """Run the model bench once through signoff and read the curves that it writes."""
    subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", corner],
                   cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    source = ROOT / "build" / "signoff" / "mulvref.sim.model" / "spec" / "model" / corner
    curves = {}
    for name in ("model_psrr", "model_noise"):
        data = np.loadtxt(source / f"{name}.csv", delimiter=",", skiprows=1)
        if data.ndim != 2 or len(data) < 10:
            raise SystemExit(f"model at {corner}: no {name} curve written")
        curves[name] = data
    return curves


def finish(figure, axis, name, corner, note=NOTE):
    axis.grid(True, alpha=0.3)
    figure.text(0.99, 0.01, note.format(corner=corner), ha="right", fontsize=7, color="gray")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / f"{name}.png", dpi=90)
    plt.close(figure)


def time_plot(bench, corner, labels, title):
    data = rerun(bench, corner, PLOTS[bench])
    figure, axis = plt.subplots(figsize=(7, 3.6))
    for index, label in enumerate(labels):
        axis.plot(data[:, 0] * 1e6, data[:, 2 * index + 1], label=label)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title(title)
    axis.legend(loc="center right")
    finish(figure, axis, bench, corner)


def main():
    corner = "tt"
    WORK.mkdir(parents=True, exist_ok=True)

    # POWER-UP, BROWN-OUT AND POWER-DOWN
    time_plot("powerup", corner, ("vdd", "vreg", "vref"),
              "Power-up from a 10 us ramp, then a 1 ms brown-out to 0.5 V")
    time_plot("powerdown", corner, ("pd", "vreg", "vref"), "Power-down from 100 us to 300 us")

    # SUPPLY REJECTION, TRANSISTORS AND MODEL
    figure, axis = plt.subplots(figsize=(7, 3.6))
    for name, colour in (("tt", "C0"), ("ss_hot_low_res", "C3")):
        data = rerun("psrr", name, PLOTS["psrr"])
        axis.semilogx(data[:, 0], data[:, 1], color=colour, label=f"vref / vdd pin, {name}")
        model = model_curves(name)["model_psrr"]
        axis.semilogx(model[:, 0], model[:, 2], color=colour, linestyle="--", label=f"model, {name}")
    axis.plot([1e3], [-65], "kv", label="limit at 1 kHz, -65 dB")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dB")
    axis.set_title("Supply rejection, 10 ohm and 1 nH source, 2 pF load")
    axis.legend(loc="upper left", fontsize=8)
    finish(figure, axis, "psrr", "tt and ss_hot_low_res",
           NOTE + ", dashed: model")

    # OUTPUT NOISE, MODEL AND .NOISE
    figure, axis = plt.subplots(figsize=(7, 3.6))
    noise = model_curves(corner)["model_noise"]
    axis.loglog(noise[:, 0], noise[:, 1] * 1e9, label=".noise of the whole macro")
    axis.loglog(noise[:, 0], noise[:, 2] * 1e9, linestyle="--", label="model, block .noise referred to vref")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("nV/rtHz")
    axis.set_title("Noise density at vref")
    axis.legend(loc="upper right")
    finish(figure, axis, "noise", corner)

    # DRIFT
    figure, axis = plt.subplots(figsize=(7, 3.6))
    for name in ("tt", "ss_cold", "ff_hot", "ss_hot_low_res", "ff_hot_high_res"):
        data = rerun("tempco", name, PLOTS["tempco"])
        axis.plot(data[:, 0], data[:, 1], label=name)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("vref (V)")
    axis.set_title("vref against temperature at the five corners")
    axis.legend(fontsize=8)
    finish(figure, axis, "tempco", "the five corners")
    return 0


if __name__ == "__main__":
    sys.exit(main())
