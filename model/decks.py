from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# BLOCKS AND PINS, AS WIRED IN cells/mulvref.sp
BLOCKS = (
    ("xprereg", "mulvref_prereg", ("vdd", "vss", "vbn", "top", "vset", "ng", "nb", "vreg", "vreg")),
    ("xibias", "mulvref_ibias", ("vreg", "vss", "vbw", "vbn", "vbp") + ("vreg",) * 7 + ("vss",) * 8),
    ("xcore", "mulvref_core", ("vreg", "vss", "vbp", "vref", "pdi", "top")),
    ("xstartup", "mulvref_startup", ("vdd", "vss", "ng", "nb", "vbw", "vbn", "vset", "vreg", "vref", "pdi")),
    ("xpdsw", "mulvref_pdsw", ("vdd", "vss", "pd", "ng", "nb", "vset", "vbw", "vbn", "vbp", "vreg", "vref", "pdi")),
)
PIN_NAMES = {
    "xprereg": ("vdd", "vss", "vbn", "top", "vset", "ng", "nb", "vfb", "vreg"),
    "xibias": ("vreg", "vss", "vbw", "vbn", "vbp") + tuple(f"therm{k}" for k in range(1, 16)),
    "xcore": ("vreg", "vss", "vbp", "vref", "pd", "top"),
    "xstartup": ("vdd", "vss", "ng", "nb", "vbw", "vbn", "vset", "vreg", "vref", "pd"),
    "xpdsw": ("vdd", "vss", "pd", "ng", "nb", "vset", "vbw", "vbn", "vbp", "vreg", "vref", "pdi"),
}
NETS = ("vreg", "vbn", "vbp", "vbw", "top", "vset", "ng", "nb", "vref")

# Operating point of the whole macro, read from the first deck and used to
# hold nodes and to start every copy of the second one.
OP_NETS = {net: f"xdut.{net}" for net in NETS if net != "vref"}
OP_NETS["vref"] = "vref"


# A copy with vreg held at the macro's value amplifies any error of that value
# by the loop gain at nb. At the default reltol of 1e-3 the macro's vreg came
# out up to 2 mV apart between runs, which moved nb by 0.2 V in the held copies
# and put vref's rejection 3 dB off the macro's at 100 kHz (tt, 125 C, high
# res), so the macro's operating point is solved to tight tolerances.
TOLERANCES = ".options reltol=1e-6 vntol=1e-9 abstol=1e-15"


def pins_on(name):
    return [(instance, pin) for instance, _, nets in BLOCKS
            for pin, wired in zip(PIN_NAMES[instance], nets) if wired == name]


def header(title, signoff_header, signoff_netlist):
    return [title, f".include {signoff_header}", f".include {signoff_netlist}"]


def net(copy, name):
    return "0" if name == "vss" else f"{name}_{copy}"


def instances(copy, moved=None):
    moved = moved or {}
    lines = []
    for instance, cell, nets in BLOCKS:
        pins = []
        for pin, name in zip(PIN_NAMES[instance], nets):
            pins.append(moved.get((instance, pin), net(copy, name)))
        lines.append(f"{instance}_{copy} {' '.join(pins)} {cell}")
    return lines


def supply(copy, ac=0, impedance=True):
    vdd = net(copy, "vdd")
    lines = []
    if impedance:
        lines += [f"vsup_{copy} sup_{copy} 0 dc {{vdd}} ac {ac}",
                  f"rsup_{copy} sup_{copy} sl_{copy} 10",
                  f"lsup_{copy} sl_{copy} {vdd} 1n"]
    else:
        lines.append(f"vsup_{copy} {vdd} 0 dc {{vdd}} ac {ac}")
    lines += [f"vpd_{copy} pdin_{copy} 0 0", f"rpd_{copy} pdin_{copy} {net(copy, 'pd')} 1k",
              f"cload_{copy} {net(copy, 'vref')} 0 2p"]
    return lines


def nodeset(copy, op, extra=None):
    values = {net(copy, name): op[name] for name in NETS}
    values.update(extra or {})
    return ".nodeset " + " ".join(f"v({node})={value:.9g}" for node, value in values.items())


def hold(name, node, value, ac=0):
    return f"{name} {node} 0 dc {value:.12g} ac {ac}"


# MACRO DECK
def macro_deck(signoff_header, signoff_netlist):
    lines = header("mulvref model, the whole macro at one corner", signoff_header, signoff_netlist)
    lines += [f".include {ROOT / 'cells' / 'mulvref.sp'}",
              "vsup sup 0 dc {vdd} ac 1", "rsup sup sl 10", "lsup sl vdd 1n",
              "vpd pdin 0 0", "rpd pdin pd 1k",
              "xdut vdd 0 pd vref mulvref", "cload vref 0 2p",
              ".nodeset v(vref)=1.22 v(xdut.vreg)=2.6 v(xdut.vbn)=1.0 v(xdut.vbp)=1.5 v(xdut.ng)=2.5 v(xdut.nb)=0.8",
              TOLERANCES, ".control", "set num_threads=1", "set numdgt=12", "op"]
    for name, node in OP_NETS.items():
        lines.append(f"let op_{name} = v({node})")
    lines.append("let op_idd = -i(vsup)")
    lines.append("print " + " ".join(f"op_{name}" for name in OP_NETS) + " op_idd")
    lines += ["ac dec 20 1 10meg", "set wr_singlescale", "set wr_vecnames",
              "wrdata macro_ac.txt v(vref) v(vdd) v(xdut.vreg)",
              "noise v(vref) vsup dec 10 0.1 10meg",
              "wrdata macro_noise.txt noise1.onoise_spectrum",
              "dc temp -40 125 5",
              "wrdata macro_drift.txt v(vref) v(xdut.top) v(xdut.xcore.mid)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# BLOCK DECK
# Each copy is the macro with one wire moved onto a source, so the blocks see
# their real neighbours. The copies share only ground, so one AC run gives
# every transfer at once.
def block_deck(signoff_header, signoff_netlist, op):
    lines = header("mulvref model, block transfers and noise at one corner", signoff_header, signoff_netlist)
    ac_vectors = []
    noise_runs = []

    # vreg held, vdd driven: injection into vreg and the direct path
    lines += supply("h", ac=1)
    lines += instances("h")
    lines.append(hold("vhold_h", "vreg_h", op["vreg"]))
    lines.append(nodeset("h", op))
    ac_vectors += ["i(vhold_h)", "v(vdd_h)", "v(vref_h)"]
    noise_runs += [("vbp_h", "vsup_h"), ("vbn_h", "vsup_h")]

    # vreg driven alone
    lines += supply("r")
    lines += instances("r")
    lines.append(hold("vhold_r", "vreg_r", op["vreg"], ac=1))
    lines.append(nodeset("r", op))
    ac_vectors += ["v(vref_r)", "v(top_r)"]

    # vreg held, vdd and ng driven together, so only M2's drain conductance is left
    lines += supply("g", ac=1, impedance=False)
    lines += instances("g")
    lines.append(hold("vhold_g", "vreg_g", op["vreg"]))
    lines.append(hold("vng_g", "ng_g", op["ng"], ac=1))
    lines.append(nodeset("g", op))
    ac_vectors += ["i(vhold_g)"]

    # vreg held, vdd driven, the pre-regulator's vbn pin held: no path through the bias
    lines += supply("q", ac=1)
    lines += instances("q", {("xprereg", "vbn"): "vbnp_q"})
    lines.append(hold("vhold_q", "vreg_q", op["vreg"]))
    lines.append(hold("vbnp_q", "vbnp_q", op["vbn"]))
    lines.append(nodeset("q", op))
    ac_vectors += ["i(vhold_q)", "v(vdd_q)"]

    # the same with ng driven as vdd: M2's drain conductance alone
    lines += supply("k", ac=1, impedance=False)
    lines += instances("k", {("xprereg", "vbn"): "vbnp_k"})
    lines.append(hold("vhold_k", "vreg_k", op["vreg"]))
    lines.append(hold("vbnp_k", "vbnp_k", op["vbn"]))
    lines.append(hold("vng_k", "ng_k", op["ng"], ac=1))
    lines.append(nodeset("k", op))
    ac_vectors += ["i(vhold_k)"]

    # vreg held, current into vref: the output impedance of the core
    lines += supply("o")
    lines += instances("o")
    lines.append(hold("vhold_o", "vreg_o", op["vreg"]))
    lines.append("iz_o 0 vref_o dc 0 ac 1")
    lines.append(nodeset("o", op))
    ac_vectors += ["v(vref_o)"]

    # vreg held, ng driven alone: the mirror node's admittance and M2's gm
    lines += supply("n", impedance=False)
    lines += instances("n")
    lines.append(hold("vhold_n", "vreg_n", op["vreg"]))
    lines.append(hold("vng_n", "ng_n", op["ng"], ac=1))
    lines.append(nodeset("n", op))
    ac_vectors += ["i(vng_n)", "i(vhold_n)"]

    # Tian's probe in the vreg wire to every load, voltage and current injection
    for copy, (vac, iac) in (("tv", (1, 0)), ("ti", (0, 1))):
        lines += supply(copy)
        moved = {pin: net(copy, "vregl") for pin in pins_on("vreg") if pin != ("xprereg", "vreg")}
        lines += instances(copy, moved)
        lines.append(f"vprobe_{copy} {net(copy, 'vregl')} {net(copy, 'vreg')} dc 0 ac {vac}")
        lines.append(f"iprobe_{copy} 0 {net(copy, 'vregl')} dc 0 ac {iac}")
        lines.append(nodeset(copy, op, {net(copy, "vregl"): op["vreg"]}))
        ac_vectors += [f"v({net(copy, 'vregl')})", f"i(vprobe_{copy})"]

    # current into vreg, vdd quiet: the closed-loop impedance
    lines += supply("z")
    lines += instances("z")
    lines.append("iz_z 0 vreg_z dc 0 ac 1")
    lines.append(nodeset("z", op))
    ac_vectors += ["v(vreg_z)"]

    # vreg held, the core's vbp pin driven alone
    lines += supply("b")
    lines += instances("b", {("xcore", "vbp"): "vbpc_b"})
    lines.append(hold("vhold_b", "vreg_b", op["vreg"]))
    lines.append(hold("vbpc_b", "vbpc_b", op["vbp"], ac=1))
    lines.append(nodeset("b", op))
    ac_vectors += ["v(vref_b)"]

    # the pre-regulator's vbn pin driven alone, vreg free
    lines += supply("m")
    lines += instances("m", {("xprereg", "vbn"): "vbnp_m"})
    lines.append(hold("vbnp_m", "vbnp_m", op["vbn"], ac=1))
    lines.append(nodeset("m", op))
    ac_vectors += ["v(vref_m)"]

    # CORE NOISE: vreg, the core's vbp pin and the pre-regulator's vbn pin held
    lines += supply("c")
    lines += instances("c", {("xcore", "vbp"): "vbpc_c", ("xprereg", "vbn"): "vbnp_c"})
    lines.append(hold("vhold_c", "vreg_c", op["vreg"]))
    lines.append(hold("vbpc_c", "vbpc_c", op["vbp"]))
    lines.append(hold("vbnp_c", "vbnp_c", op["vbn"]))
    lines.append(nodeset("c", op))
    noise_runs.append(("vref_c", "vsup_c"))

    # PRE-REGULATOR NOISE: its vbn and top pins held, vreg free
    lines += supply("p")
    lines += instances("p", {("xprereg", "vbn"): "vbnp_p", ("xprereg", "top"): "topp_p"})
    lines.append(hold("vbnp_p", "vbnp_p", op["vbn"]))
    lines.append(hold("vtopp_p", "topp_p", op["top"]))
    lines.append(nodeset("p", op))
    noise_runs.append(("vreg_p", "vsup_p"))

    # Every copy must sit at the macro's operating point. The pre-regulator
    # copy holds its top pin, which takes M5r's current off the core, so its
    # vref moves and vreg is compared in its place.
    copies = sorted({line.split()[0].rsplit("_", 1)[1] for line in lines if line.startswith("xcore_")})
    checked = {copy: ("vreg" if copy == "p" else "vref") for copy in copies}
    # Fourteen copies in one matrix need more than the default 100 Newton steps
    # at the cold corners; past them ngspice falls back to a transient op that
    # left every copy some 10 mV off the macro's vref.
    lines += [".options itl1=1000", ".control", "set num_threads=1", "op"]
    lines += [f"let check_{copy} = v({net(copy, name)})" for copy, name in checked.items()]
    lines += ["print " + " ".join(f"check_{copy}" for copy in checked)]
    lines += [
              "ac dec 20 1 10meg", "set wr_singlescale", "set wr_vecnames",
              "wrdata blocks_ac.txt " + " ".join(ac_vectors)]
    # Each noise run adds a spectrum plot and a plot of its integrals.
    for index, (node, source) in enumerate(noise_runs):
        lines += [f"noise v({node}) {source} dec 10 0.1 10meg",
                  f"wrdata noise_{node}.txt noise{2 * index + 1}.onoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", ac_vectors, [node for node, _ in noise_runs], checked
