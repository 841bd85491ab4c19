from pathlib import Path

from mulvref_shift import mos, wrap

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
TAPS = 64
SWITCHES = 15

# Complement lines of n = 7 - d, whose bits are d3, ~d2, ~d1 and ~d0
DRIFT_COMPLEMENT = {3: "qb3", 2: "q2", 1: "q1", 0: "q0"}


# THERMOMETER FUNCTIONS
# n >= j as a tree of ("and" | "or", children) over bit numbers of n, built from the top bit down

def at_least(j, bit=3):
    if bit < 0 or j & ((2 << bit) - 1) == 0:
        return None
    rest = at_least(j, bit - 1)
    if rest is None:
        return bit
    kind = "and" if (j >> bit) & 1 else "or"
    if isinstance(rest, tuple) and rest[0] == kind:
        return (kind, [bit] + rest[1])
    return (kind, [bit, rest])


class Network:
    """Series-parallel network of one device type between two nodes."""

    def __init__(self, prefix, model, body, w, l, series_kind):
        self.prefix, self.model, self.body, self.w, self.l = prefix, model, body, w, l
        self.series_kind = series_kind
        self.lines, self.count, self.nodes = [], 0, 0

    def build(self, tree, top, bottom):
        if isinstance(tree, int):
            self.count += 1
            self.lines.append(mos(f"{self.prefix}{self.count}", top, DRIFT_COMPLEMENT[tree], bottom,
                                  self.body, self.model, self.w, self.l))
            return
        kind, children = tree
        if kind == self.series_kind:
            for index, child in enumerate(children):
                if index == len(children) - 1:
                    lower = bottom
                else:
                    self.nodes += 1
                    lower = f"{self.prefix}s{self.nodes}"
                self.build(child, top, lower)
                top = lower
        else:
            for child in children:
                self.build(child, top, bottom)


def therm(j):
    tree = at_least(j)
    out = f"therm{j}"
    # The PMOS network conducts for n >= j, with AND in series, and the NMOS network is its dual
    pull_up = Network(f"therm{j}p", PFET, "vlog", 0.42, 1, "and")
    pull_up.build(tree, "vlog", out)
    pull_down = Network(f"therm{j}n", NFET, "vss", 0.42, 0.5, "or")
    pull_down.build(tree, out, "vss")
    return pull_up.lines + pull_down.lines


# VALUE TAPS
# True and complement lines of each bit of tap k = 32 + v, whose bits are ~v5, v4 ... v0

def tap_lines(bit):
    if bit == 5:
        return "qb9", "q9"
    return f"q{4 + bit}", f"qb{4 + bit}"


def tap(k):
    first = k == 0
    selb, sel = f"selb{k}", f"sel{k}"
    inputs = []
    for bit in range(6):
        true, complement = tap_lines(bit)
        inputs.append(true if (k >> bit) & 1 else complement)
    lines = []
    for bit, line in enumerate(inputs):
        lines.append(mos(f"tap{k}p{bit}", selb, line, "vlog", "vlog", PFET, 0.42, 0.5,
                         "one input low opens the tap within a nanosecond" if first and bit == 0 else ""))
    top = selb
    for bit, line in enumerate(reversed(inputs)):
        lower = "vss" if bit == 5 else f"tap{k}s{bit}"
        lines.append(mos(f"tap{k}n{bit}", top, line, lower, "vss", NFET, 0.42, 1,
                         "six in series at L 1 um, so selb falls more slowly than it rises" if first and bit == 0 else ""))
        top = lower
    lines.append(mos(f"tap{k}ip", sel, selb, "vlog", "vlog", PFET, 0.42, 1,
                     "weak, so the NMOS of the tap closes after selb falls" if first else ""))
    lines.append(mos(f"tap{k}in", sel, selb, "vss", "vss", NFET, 0.42, 0.5))
    return lines


def netlist():
    ports = ["vreg", "vss", "pd"]
    ports += [f"q{i}" for i in range(10)] + [f"qb{i}" for i in range(10)]
    ports += [f"therm{j}" for j in range(1, SWITCHES + 1)]
    ports += [f"sel{k}" for k in range(TAPS)] + [f"selb{k}" for k in range(TAPS)]
    lines = ["* mulvref_decode, written by cells/mulvref_decode.py"]
    lines += wrap([".subckt", "mulvref_decode"] + ports)

    lines += ["", "* LOGIC RAIL",
              "* A write draws its charge from the capacitor, and vreg sees only the recharge through the resistors."]
    for index in range(6):
        upper = "vreg" if index == 0 else f"vlog{index}"
        lower = "vlog" if index == 5 else f"vlog{index + 1}"
        note = "six segments, about 450 kohm" if index == 0 else ""
        line = f"xrlog{index} {upper} {lower} vss sky130_fd_pr__res_high_po w=0.69 l=158"
        lines.append(f"{line} $ {note}" if note else line)
    lines.append("xclog vlog vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF")

    lines += ["", "* INPUT LINES"]
    for i in range(4, 10):
        lines.append(f"cwq{i} q{i} vss 10f")
        lines.append(f"cwqb{i} qb{i} vss 10f")
    for line in DRIFT_COMPLEMENT.values():
        lines.append(f"cw{line} {line} vss 5f")

    lines += ["", "* DRIFT FIELD",
              "* Each gate reads only the complement lines of n, so in a change where every bit of n moves",
              "* the same way (d from 7 to -8 and back) no switch moves against the others."]
    for j in range(1, SWITCHES + 1):
        lines += therm(j)

    lines += ["", "* VALUE FIELD",
              "* Tap k = 32 + v has the bits ~v5, v4 ... v0, so the true line of its top bit is qb9. A write takes",
              "* both lines of a bit low for a while, which opens every tap between the old code and the new."]
    for k in range(TAPS):
        lines += tap(k)

    lines += ["", "* POWER-DOWN CLAMPS"]
    outputs = [f"therm{j}" for j in range(1, SWITCHES + 1)]
    outputs += [f"sel{k}" for k in range(TAPS)] + [f"selb{k}" for k in range(TAPS)]
    for index, out in enumerate(outputs):
        lines.append(mos(f"clamp{out}", out, "pd", "vss", "vss", NFET, 0.42, 1,
                         "L 1 um, so the clamps of the high outputs leak little from vlog" if index == 0 else ""))

    lines += ["", ".ends mulvref_decode", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    Path(__file__).with_suffix(".sp").write_text(netlist())
