#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import mulvref_model as model  # noqa: E402

OP_TOLERANCE = 2e-3  # V, a copy further off is in another state
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    pass


# NGSPICE
def run(deck_text, name, folder):
    path = folder / f"{name}.sp"
    path.write_text(deck_text)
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
        found = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", log, re.MULTILINE)
        if not found:
            raise SimulationError(f"{name} was not printed")
        values[name] = float(found[-1])
    return values


def read_table(path, vectors, complex_values):
    # wrdata with wr_singlescale and wr_vecnames: one scale column, then one
    # column a vector, or two (real, imaginary) for a complex one.
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path.name} holds no data")
    width = 1 + len(vectors) * (2 if complex_values else 1)
    header = lines[0].split()
    if len(header) != width:
        raise SimulationError(f"{path.name} has {len(header)} columns, not {width}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != width:
            raise SimulationError(f"{path.name}, line {number}: {len(fields)} fields, not {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SimulationError(f"{path.name}, line {number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name} holds a value that is not finite")
    scale = data[:, 0]
    columns = {}
    for index, vector in enumerate(vectors):
        if complex_values:
            columns[vector] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
        else:
            columns[vector] = data[:, 1 + index]
    return scale, columns


def check_copies(held, checked, op):
    for copy, name in checked.items():
        value = held[f"check_{copy}"]
        if abs(value - op[name]) > OP_TOLERANCE:
            raise SimulationError(f"copy {copy} sits at {name} = {value:.6g} V, not at the macro's {op[name]:.6g} V")


# SIMULATIONS
def simulate(folder, signoff_header, signoff_netlist):
    log = run(decks.macro_deck(signoff_header, signoff_netlist), "macro", folder)
    names = [f"op_{name}" for name in decks.OP_NETS] + ["op_idd"]
    printed = read_prints(log, names)
    op = {name: printed[f"op_{name}"] for name in decks.OP_NETS}
    frequency, macro_ac = read_table(folder / "macro_ac.txt", ["v(vref)", "v(vdd)", "v(xdut.vreg)"], True)
    noise_frequency, macro_noise = read_table(folder / "macro_noise.txt", ["noise1.onoise_spectrum"], False)
    temperature, drift = read_table(folder / "macro_drift.txt",
                                    ["v(vref)", "v(xdut.top)", "v(xdut.xcore.mid)"], False)

    text, ac_vectors, noise_nodes, checked = decks.block_deck(signoff_header, signoff_netlist, op)
    log = run(text, "blocks", folder)
    check_copies(read_prints(log, [f"check_{copy}" for copy in checked]), checked, op)
    block_frequency, blocks = read_table(folder / "blocks_ac.txt", ac_vectors, True)
    if len(block_frequency) != len(frequency) or not np.allclose(block_frequency, frequency):
        raise SimulationError("the block and macro AC runs have different frequencies")
    block_noise = {}
    for index, node in enumerate(noise_nodes):
        vector = f"noise{2 * index + 1}.onoise_spectrum"
        scale, columns = read_table(folder / f"noise_{node}.txt", [vector], False)
        if len(scale) != len(noise_frequency) or not np.allclose(scale, noise_frequency):
            raise SimulationError(f"the noise run at {node} has different frequencies")
        block_noise[node] = columns[vector]
    return {
        "op": op, "idd": printed["op_idd"],
        "frequency": frequency, "macro_ac": macro_ac, "blocks": blocks,
        "noise_frequency": noise_frequency, "macro_noise": macro_noise["noise1.onoise_spectrum"],
        "block_noise": block_noise,
        "temperature": temperature, "drift": drift,
    }


# MODEL FROM THE BLOCK RUNS
ORDERS = {
    "drain": (2, 3), "mirror": (1, 2), "bias": (3, 3),
    "loop_gain": (3, 4), "open_impedance": (2, 3),
    "vreg_to_vref": (3, 3), "direct": (4, 4), "output_impedance": (1, 2),
    "vbp_to_vref": (2, 2), "vbn_to_vref": (3, 4),
}


def block_responses(runs):
    blocks = runs["blocks"]
    held = blocks["i(vhold_h)"] / blocks["v(vdd_h)"]
    no_bias = blocks["i(vhold_q)"] / blocks["v(vdd_q)"]
    drain = blocks["i(vhold_k)"]
    loop_gain = tian(blocks["v(vregl_tv)"], blocks["i(vprobe_tv)"], blocks["v(vregl_ti)"], blocks["i(vprobe_ti)"])
    return {
        "drain": drain,
        "mirror": no_bias - drain,
        "bias": held - no_bias,
        "loop_gain": loop_gain,
        "open_impedance": blocks["v(vreg_z)"] * (1 + loop_gain),
        "vreg_to_vref": blocks["v(vref_r)"],
        "direct": blocks["v(vref_h)"] / blocks["v(vdd_h)"],
        "output_impedance": blocks["v(vref_o)"],
        "vbp_to_vref": blocks["v(vref_b)"],
        "vbn_to_vref": blocks["v(vref_m)"],
    }


def tian(voltage_v, voltage_i, current_v, current_i):
    # return ratio from the voltage and the current injection
    return -1 / (1 - 1 / (2 * (voltage_i * current_v - voltage_v * current_i) + voltage_v + current_i))


def build(runs):
    frequency = runs["frequency"]
    responses = block_responses(runs)
    terms = {name: model.fit(frequency, responses[name], *ORDERS[name]) for name in ORDERS}
    fit_errors = {name: model.fit_error_db(terms[name], frequency, responses[name]) for name in ORDERS}
    prereg = model.Preregulator(terms["drain"], terms["mirror"], terms["bias"],
                                terms["loop_gain"], terms["open_impedance"])
    core = model.Core(terms["vreg_to_vref"], terms["direct"], terms["output_impedance"])
    block_noise = runs["block_noise"]
    noise = model.Noise(runs["noise_frequency"], block_noise["vref_c"], block_noise["vbp_h"],
                        block_noise["vbn_h"], block_noise["vreg_p"],
                        terms["vbp_to_vref"], terms["vbn_to_vref"])
    temperature = runs["temperature"]
    top = runs["drift"]["v(xdut.top)"]
    mid = runs["drift"]["v(xdut.xcore.mid)"]
    vref = runs["drift"]["v(vref)"]
    divider = float(np.interp(27.0, temperature, vref) / np.interp(27.0, temperature, top))
    drift = model.Drift(model.fit_quadratic(temperature, mid), model.fit_quadratic(temperature, top - mid), divider)
    return prereg, core, noise, drift, terms, fit_errors


def at(frequency, values, point):
    index = int(np.argmin(np.abs(np.log(frequency / point))))
    if abs(np.log(frequency[index] / point)) > 1e-6:
        raise SimulationError(f"no point at {point:g} Hz")
    return values[index]


def figures(runs, prereg, core, noise, drift, terms):
    frequency = runs["frequency"]
    macro = runs["macro_ac"]["v(vref)"] / runs["macro_ac"]["v(vdd)"]
    modelled = model.psrr(prereg, core, frequency)
    out = {"vref_op_v": runs["op"]["vref"], "idd_op_ua": runs["idd"] * 1e6}
    for point, label in ((1e3, "1k"), (1e4, "10k"), (1e5, "100k")):
        transistors = model.db(at(frequency, macro, point))
        estimate = model.db(at(frequency, modelled, point))
        out[f"psrr_{label}_db"] = transistors
        out[f"model_psrr_{label}_db"] = estimate
        out["psrr_error_db" if label == "1k" else f"psrr_error_{label}_db"] = abs(estimate - transistors)
    out["model_psrr_dc_db"] = float(model.db(model.psrr(prereg, core, 1.0)))

    noise_frequency = runs["noise_frequency"]
    macro_noise = runs["macro_noise"]
    macro_at_1k = at(noise_frequency, macro_noise, 1e3)
    model_at_1k = float(model.spectrum(noise, core, 1e3))
    out["noise_1k_nv"] = macro_at_1k * 1e9
    out["model_noise_1k_nv"] = model_at_1k * 1e9
    out["noise_error_db"] = abs(float(model.db(model_at_1k / macro_at_1k)))

    def macro_density(points):
        return np.exp(np.interp(np.log(points), np.log(noise_frequency), np.log(macro_noise)))

    def model_density(points):
        return model.spectrum(noise, core, points)

    out["noise_lf_uv"] = model.integrated(macro_density, 0.1, 10) * 1e6
    out["noise_wb_uv"] = model.integrated(macro_density, 10, 1e5) * 1e6
    out["model_noise_lf_uv"] = model.integrated(model_density, 0.1, 10) * 1e6
    out["model_noise_wb_uv"] = model.integrated(model_density, 10, 1e5) * 1e6

    temperature = runs["temperature"]
    out["tc_ppm"] = model.box_tc_ppm(temperature, runs["drift"]["v(vref)"])
    out["model_tc_ppm"] = model.box_tc_ppm(temperature, model.vref_drift(drift, temperature))
    out["tc_error_ppm"] = abs(out["model_tc_ppm"] - out["tc_ppm"])
    out["nmos_slope_uv_k"] = drift.nmos[1] * 1e6
    out["pmos_slope_uv_k"] = drift.pmos[1] * 1e6

    try:
        out["model_ugf_hz"] = model.crossover(terms["loop_gain"], frequency.min(), frequency.max())
    except ValueError as error:
        print(f"model_ugf_hz not given: {error} of the block runs", file=sys.stderr)
    out["direct_1k_db"] = float(model.db(core.direct(1e3)))
    out["bias_path_1k_ns"] = float(np.abs(prereg.bias(1e3))) * 1e9
    out["vref_impedance_kohm"] = terms["output_impedance"].dc / 1e3
    out["gds2_ns"] = terms["drain"].dc * 1e9
    out["n_gds3_ns"] = terms["mirror"].dc * 1e9
    out["loop_gain_dc_db"] = float(model.db(terms["loop_gain"].dc))
    out["vreg_to_vref_db"] = float(model.db(terms["vreg_to_vref"].dc))
    return out, frequency, macro, modelled


def write_curves(folder, frequency, macro, modelled, runs, noise, core):
    noise_frequency = runs["noise_frequency"]
    with (folder / "model_psrr.csv").open("w") as handle:
        handle.write("frequency_hz,transistors_db,model_db\n")
        for point, transistors, estimate in zip(frequency, model.db(macro), model.db(modelled)):
            handle.write(f"{point:.6e},{transistors:.4f},{estimate:.4f}\n")
    with (folder / "model_noise.csv").open("w") as handle:
        handle.write("frequency_hz,transistors_v_rthz,model_v_rthz\n")
        for point, transistors, estimate in zip(noise_frequency, runs["macro_noise"],
                                                model.spectrum(noise, core, noise_frequency)):
            handle.write(f"{point:.6e},{transistors:.6e},{estimate:.6e}\n")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    runs = simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    prereg, core, noise, drift, terms, fit_errors = build(runs)
    out, frequency, macro, modelled = figures(runs, prereg, core, noise, drift, terms)
    for name, error in fit_errors.items():
        out[f"fit_{name}_db"] = error
    write_curves(folder, frequency, macro, modelled, runs, noise, core)
    for name, value in out.items():
        if not np.isfinite(value):
            raise SimulationError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
