#!/usr/bin/env python3
from pathlib import Path

TAPS = 64
FEEDBACK_TAP = 32
BOTTOM_UNITS = 296  # tap 32 at 328 units, so a step is 1/328 of vh
TOP_UNITS = 8  # vo at 367/328 of vh
UNIT = "w=0.69 l=3.5"  # about 2.18 kohm at tt, 798 kohm in all
LONG = "w=0.69 l=170"  # about 80 kohm at tt

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
RES = "sky130_fd_pr__res_high_po"
CAP = "sky130_fd_pr__cap_mim_m3_1"

SEL = " ".join(f"sel{index}" for index in range(TAPS))
SELB = " ".join(f"selb{index}" for index in range(TAPS))


def mos(name, drain, gate, source, body, model, width, length, reason=None):
    # diffusions 0.5 um long on either side of the gate
    area = width / 2
    perimeter = 2 * width + 1
    line = (f"x{name} {drain} {gate} {source} {body} {model} w={width:g} l={length:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
    return line + (f" $ {reason}" if reason else "")


def units(name, count, drain, gate, source, body, model, width, length, reason):
    return [mos(f"{name}{chr(ord('a') + index)}", drain, gate, source, body, model, width, length,
                reason if index == 0 else None)
            for index in range(count)]


def series(name, count, first, last, size, reason):
    nodes = [first] + [f"{name}{index}" for index in range(1, count)] + [last]
    return [f"x{name}{chr(ord('a') + index)} {low} {high} vss {RES} {size}" + (f" $ {reason}" if index == 0 else "")
            for index, (low, high) in enumerate(zip(nodes, nodes[1:]))]


def tap(index):
    return "fb" if index == FEEDBACK_TAP else f"t{index}"


def amplifier():
    return [
        ".subckt mulvref_buffer_amplifier vreg vss vbp vh fb pd vo",
        "",
        "* VH FILTER",
        *series("rf", 6, "vh", "vhf", LONG,
                "the core's halving node drives no load of its own, so its ripple above 100 kHz is filtered here; "
                "no DC current, so no error"),
        f"xcf vhf vss {CAP} w=32 l=32 $ about 2 pF, a pole near 170 kHz, well above the wake's time scale",
        "",
        "* TAIL",
        *units("m61", 3, "cs", "vbp", "vreg", "vreg", PFET, 10, 4,
               "three bias units, 1.0 uA at -40 C, so the slew rate into the Miller capacitor stays near 0.7 V/us"),
        "",
        "* INPUT PAIR",
        mos("m62a", "n1", "vhf", "cs", "cs", PFET, 20, 4,
            "two units a side in weak inversion, so VSG stays near the threshold and the tail keeps 0.18 V "
            "at sf, -40 C; the well at cs removes the body effect"),
        mos("m62b", "n1", "vhf", "cs", "cs", PFET, 20, 4),
        mos("m63a", "nd", "fb", "cs", "cs", PFET, 20, 4, "feedback side, on the mirror's diode"),
        mos("m63b", "nd", "fb", "cs", "cs", PFET, 20, 4),
        "",
        "* MIRROR LOAD",
        mos("m64", "nd", "nd", "vss", "vss", NFET, 8, 16, "128 um2 a device for its flicker noise"),
        mos("m65", "n1", "nd", "vss", "vss", NFET, 8, 16),
        "",
        "* SECOND STAGE",
        mos("m66", "vo", "n1", "vss", "vss", NFET, 4, 4, "near the mirror's density at tt, so n1 sits close to nd"),
        *units("m67", 7, "vo", "vbp", "vreg", "vreg", PFET, 10, 4,
               "seven units of half the vbp unit's area, 0.9 uA left in m66 at sf, -40 C with the bias at 1/1.26; "
               "the small gate area keeps the pre-regulator's phase margin"),
        "",
        "* COMPENSATION",
        *series("rz", 3, "n1", "nz", "w=0.69 l=180",
                "nulling resistor, about 250 kohm, whose zero offsets the pole of the 2 pF load at the middle code"),
        f"xcm nz vo {CAP} w=27 l=27 $ Miller capacitor, about 1.5 pF, its lower plate on vo",
        f"xco vo vss {CAP} w=30 l=30 $ about 1.8 pF, holds vo against vreg above the loop's crossover",
        "",
        "* POWER-DOWN CLAMPS",
        mos("m69", "vo", "pd", "vss", "vss", NFET, 1, 0.5, "minimum switch, the ladder and the capacitors to empty"),
        mos("m71", "n1", "pd", "vss", "vss", NFET, 1, 0.5, "n1 has no DC path of its own with the tail off"),
        "",
        "* WIRE LOAD ESTIMATE",
        "cw_vhf vhf vss 5f",
        "cw_cs cs vss 10f",
        "cw_n1 n1 vss 10f",
        "cw_nd nd vss 5f",
        "cw_nz nz vss 5f",
        "cw_vo vo vss 30f",
        ".ends mulvref_buffer_amplifier",
    ]


def ladder():
    lines = [f".subckt mulvref_buffer_ladder vo vss fb pd vref {SEL} {SELB}", "", "* LADDER"]

    # units in series from vss to vo, tap k at BOTTOM_UNITS + k
    nodes = ["vss"] + [f"rb{index}" for index in range(1, BOTTOM_UNITS)]
    nodes += [tap(index) for index in range(TAPS)]
    nodes += [f"rt{index}" for index in range(1, TOP_UNITS)] + ["vo"]
    reasons = {
        0: "bottom part, 296 units; every part is made of this one unit, so the heads, which have no "
           "temperature coefficient, are the same share everywhere and the tap ratios are counts",
        BOTTOM_UNITS: "63 segments between tap 0 and tap 63, one unit each",
        BOTTOM_UNITS + TAPS - 1: "top part, eight units, so that tap 63 sits below vo",
    }
    for index, (low, high) in enumerate(zip(nodes, nodes[1:])):
        line = f"xrl{index} {high} {low} vss {RES} {UNIT}"
        if index in reasons:
            line += f" $ {reasons[index]}"
        lines.append(line)

    lines += ["", "* TAP SWITCHES"]
    for index in range(TAPS):
        first = index == 0
        lines.append(mos(f"mn{index}", tap(index), f"sel{index}", "vt", "vss", NFET, 1, 0.5,
                         "NMOS half, on with sel high" if first else None))
        lines.append(mos(f"mp{index}", tap(index), f"selb{index}", "vt", "vo", PFET, 1, 0.5,
                         "PMOS half, its well at vo, above every tap" if first else None))

    lines += [
        "",
        "* OUTPUT FILTER",
        *series("ro", 3, "vt", "vref", LONG,
                "about 240 kohm, so the load pole at the middle code sits close to its zero, and the gate and well "
                "coupling of the 64 switches reaches the pin filtered"),
        f"xcout vref vss {CAP} w=35 l=35 $ about 2.5 pF beside the 2 pF load",
        "",
        "* POWER-DOWN CLAMPS",
        mos("m68", "vref", "pd", "vss", "vss", NFET, 1, 0.5, "minimum switches, only leakage to hold"),
        mos("m70", "fb", "pd", "vss", "vss", NFET, 1, 0.5),
        "",
        "* WIRE LOAD ESTIMATE",
        "cw_fb fb vss 10f",
        "cw_vt vt vss 20f",
        "cw_vref vref vss 20f",
        ".ends mulvref_buffer_ladder",
    ]
    return lines


def netlist():
    lines = [
        "* mulvref_buffer, written by cells/mulvref_buffer.py",
        f".subckt mulvref_buffer vreg vss vbp vh pd vref {SEL} {SELB}",
        "xamplifier vreg vss vbp vh fb pd vo mulvref_buffer_amplifier",
        f"xladder vo vss fb pd vref {SEL} {SELB} mulvref_buffer_ladder",
        ".ends mulvref_buffer",
        "",
        *amplifier(),
        "",
        *ladder(),
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_suffix(".sp").write_text(netlist())
