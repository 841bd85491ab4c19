from pathlib import Path

BITS = 10
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def mos(name, drain, gate, source, body, model, w, l, note=""):
    line = (f"x{name} {drain} {gate} {source} {body} {model} w={w:g} l={l:g} "
            f"ad={0.5 * w:g} as={0.5 * w:g} pd={2 * w + 1:g} ps={2 * w + 1:g}")
    return f"{line} $ {note}" if note else line


def wrap(words, width=100):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line = f"{line} {word}" if line else word
    return lines + [line]


def bit(i):
    q, qb, t, tb = f"q{i}", f"qb{i}", f"t{i}", f"tb{i}"

    # Sizes are explained on bit 0 only
    def note(text):
        return text if i == 0 else ""

    return [
        mos(f"inp{i}", tb, t, "vccd", "vccd", PFET, 1, 0.5),
        mos(f"inn{i}", tb, t, "vss", "vss", NFET, 0.42, 1, note("L 1 um, for a low leakage from vccd at 125 C")),
        mos(f"latchp{i}", q, qb, "vdd", "vdd", PFET, 0.42, 8, note("6.5 uA at fs, -40 C and 3.6 V")),
        mos(f"latchpb{i}", qb, q, "vdd", "vdd", PFET, 0.42, 8),
        mos(f"latchn{i}", q, qb, "vss", "vss", NFET, 0.42, 1),
        mos(f"latchnb{i}", qb, q, "vss", "vss", NFET, 0.42, 1),
        mos(f"set{i}", qb, t, "vss", "vss", NFET, 2, 1,
            note("64 uA at fs, -40 C and 1.62 V, ten times the latch PMOS. At L 0.5 um the ten "
                 "of a held code leak 28 nA at sf and 125 C in power-down")),
        mos(f"clear{i}", q, tb, "vss", "vss", NFET, 2, 1),
        mos(f"reset{i}", q, "absent", "vss", "vss", NFET, 0.42, 1),
        f"cw{tb} {tb} vss 1f",
    ]


def netlist():
    ports = ["vdd", "vss", "vccd", "pd", "ng"]
    ports += [f"t{i}" for i in range(BITS)]
    ports += [f"q{i}" for i in range(BITS)]
    ports += [f"qb{i}" for i in range(BITS)]
    lines = ["* mulvref_shift, written by cells/mulvref_shift.py"]
    lines += wrap([".subckt", "mulvref_shift"] + ports)

    lines += [
        "",
        "* VCCD ABSENT",
        "* absent is high only while vccd is below about one threshold voltage, and then holds every latch at the zero code.",
        mos("copy", "absent", "ng", "vdd", "vdd", PFET, 0.42, 4,
            "about 35 nA at tt, the only standing current. A narrow device copies more than its W/L"),
        mos("sense", "absent", "vccd", "vss", "vss", NFET, 0.42, 2),
        mos("hold", "absent", "pd", "vss", "vss", NFET, 0.42, 1, "ng is at vdd in power-down, so absent needs a holder"),
        "cwabsent absent vss 10f $ wire along the ten bits",
    ]

    lines += [
        "",
        "* A write pulls one side of the latch low through set or clear, and the other side rises later through",
        "* the weak PMOS. Both lines of a bit are then low for a while, which keeps a skew of up to 15 ns",
        "* between bits from closing a third tap in the decoders.",
    ]
    for i in range(BITS):
        lines += ["", f"* BIT {i}"] + bit(i)

    lines += ["", ".ends mulvref_shift", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    Path(__file__).with_suffix(".sp").write_text(netlist())
