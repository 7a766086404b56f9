"""Layout generator of insh_pgen_1.

Usage: python cells/insh_pgen_1/layout.py build/gds/insh_pgen_1.gds
"""

import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

from insh.layout import CellLayout  # noqa: E402
from insh.schematic import read_subckt  # noqa: E402
from insh.tech import DEVICES, ROW, RULES  # noqa: E402

CELL = "insh_pgen_1"
STAGES = 2

# device rows; the poly endcaps stay 0.105 inside the cell for abutment
N_BOTTOM = 0.235
P_TOP = 2.485
EDGE = 0.135
LEFT = 0.145                # leaves the first stage's clock contact 0.27 of npc inside the cell
NARROW = (0.42, 0.42)
WIDE = (0.65, 1.0)
NARROW_CHANNEL = P_TOP - NARROW[1] - (N_BOTTOM + NARROW[0])
WIDE_CHANNEL = P_TOP - WIDE[1] - (N_BOTTOM + WIDE[0])

# channel levels: contacts 0.19 above the narrow nfets and 0.11 below the
# narrow pfets' psdm, the clock band between them, and the one level that
# fits between the wide nfets and pfets
LOW = 0.93
HIGH = 1.745
BAND = (1.27, 1.44)
MID = 1.16

# region widths
END = 0.265
INNER = 0.28
L = 0.15

# a stage is one strip of two inverters; the gap holds the next input's pads
STRIP = 2 * END + INNER + 2 * L
GAP = 0.365
PITCH = STRIP + GAP
PAD = 0.205                 # pad centre left of the strip it feeds
RISE = 0.09                 # output risers lean toward the input gate, clear of the pads
LOW_TAP = 0.02              # the low contact of a stage's second gate leans away from the first
CLK_TAP = (0.045, 1.2)      # the first stage's clock contact; its npc merges with that of the low contact
UNDER = (0.715, 0.885)      # outputs pass under the low contacts to their load
HALF = RULES["licon"] / 2
WIDE_PAD = 0.165            # half the long side of a contact's li1

# the inverter after the chain, the nand and the output inverter share one
# nfet strip; the regions that carry wiring past a contact are widened
SHARED = 0.51               # keeps the high contact of N7A's gate 0.11 from the inverter's psdm
NAND_OUT = 0.485            # lets CLKDB pass the pfets' PN contact
OUTPUT = 0.315              # PN rises between CLKDB and the output's P columns
INVERTER_END = 0.35         # the inverter's nfet overlaps N7A's ground region

# clock pin over the inverter after the chain, and the nets around it
PIN_CLK = (0.13, 1.105, 0.65, 1.615)
CLK_OVER = (1.415, 1.585)
CLKDB_LOW = (1.785, 1.955)
CLKDB_HIGH = (1.885, 2.055)
CLKDB_JOG = 0.78
N7A_HIGH = 1.97


def group(devices, kind, drain, gate=None, count=1):
    """Width of the devices of one kind that drive a net, checked for count and size."""
    found = [device for device in devices.values()
             if kind in device.model and device.drain == drain and gate in (None, device.gate)]
    if len(found) != count:
        raise ValueError(f"{CELL}: expected {count} {kind} driving {drain}, found {len(found)}")
    sizes = {(device.w, device.l) for device in found}
    if len(sizes) != 1:
        raise ValueError(f"{CELL}: the {kind}s driving {drain} differ in size")
    w, l = sizes.pop()
    if abs(l - L) > 1e-9:
        raise ValueError(f"{CELL}: columns are spaced for L = {L}, {drain} has {l}")
    return w


def expect(w, planned, what):
    if abs(w - planned) > 1e-9:
        raise ValueError(f"{CELL}: {what} is drawn for W = {planned}, the schematic has {w}")


def read_circuit():
    _, devices = read_subckt(HERE / f"{CELL}.spice", CELL)
    source = "CLK"
    for k in range(1, STAGES + 1):
        for net in (f"M{k}", f"CLKD{k}"):
            expect(group(devices, "nfet", net), NARROW[0], f"nfet of {net}")
            expect(group(devices, "pfet", net), NARROW[1], f"pfet of {net}")
        if not any(device.drain == f"M{k}" and device.gate == source for device in devices.values()):
            raise ValueError(f"{CELL}: stage {k} is not fed from {source}")
        source = f"CLKD{k}"
    if any(device.drain == f"M{STAGES + 1}" for device in devices.values()):
        raise ValueError(f"{CELL}: the schematic has more than {STAGES} stages")
    expect(group(devices, "nfet", "CLKDB", source), NARROW[0], "nfet of CLKDB")
    expect(group(devices, "pfet", "CLKDB", source), NARROW[1], "pfet of CLKDB")
    expect(group(devices, "pfet", "PN", "CLK"), WIDE[1], "CLK pull-up")
    expect(group(devices, "pfet", "PN", "CLKDB"), WIDE[1], "CLKDB pull-up")
    expect(group(devices, "nfet", "PN", "CLK", 2), WIDE[0], "CLK pull-down")
    expect(group(devices, "nfet", "SN", "CLKDB", 2), WIDE[0], "CLKDB pull-down")
    expect(group(devices, "nfet", "P", "PN", 4), WIDE[0], "output nfet")
    expect(group(devices, "pfet", "P", "PN", 5), WIDE[1], "output pfet")

    # every pfet sits under the template's hvtp
    for name, device in devices.items():
        if "pfet" in device.model and device.model != DEVICES["pfet"]["model"]:
            raise ValueError(f"{CELL}: {name} is {device.model}, and the layout has no hvtp hole")


def column(cell, x, y0, y1, shift=0.0):
    cell.li1(x + shift - HALF, y0, x + shift + HALF, y1)


def input_pads(cell, gate, pad):
    """Contacts at both channel levels on stubs from an input gate, clear of
    the output riser that lies between them and the gate."""
    for y, stub, li1 in ((LOW, (LOW - WIDE_PAD, LOW - WIDE_PAD + L), "y"),
                         (HIGH, (HIGH + WIDE_PAD - L, HIGH + WIDE_PAD), "x")):
        cell.poly(pad, stub[0], gate + L, stub[1])
        cell.poly_contact(pad, y, poly_long="y", li1_long=li1)


def output_route(cell, n_column, p_column, pad, n_contact, p_contact):
    """An output's drains reach the next input's pads under and over the clock band."""
    riser = pad - (WIDE_PAD - HALF)
    cell.li1(n_column, n_contact[0], riser + HALF, n_contact[1])
    column(cell, riser, n_contact[0], LOW + HALF)
    cell.li1(p_column, p_contact[0], riser + HALF, p_contact[1])
    column(cell, riser, HIGH - HALF, p_contact[1])


def stage(cell, k, start):
    gate_a = start + END
    gate_b = gate_a + L + INNER
    n = cell.strip("nfet", NARROW[0], L, start, [gate_a, gate_b], ["1cy", "1by", "1bx"], [NARROW_CHANNEL] * 2,
                   N_BOTTOM, P_TOP)
    p = cell.strip("pfet", NARROW[1], L, start, [gate_a, gate_b], ["1cy", "1ty", "1tx"], [RULES["poly_endcap"]] * 2,
                   N_BOTTOM, P_TOP)

    # supplies
    column(cell, n[1], 0.0, 0.545)
    column(cell, p[1], 2.175, ROW["height"])

    # M through the poly of its load, so that the clock band stays open
    tap = gate_b + L / 2
    cell.poly_contact(tap + LOW_TAP, LOW, poly_long="y", li1_long="y")
    cell.poly_contact(tap, HIGH, poly_long="y", li1_long="x")
    column(cell, n[0], 0.28, UNDER[1], RISE)
    cell.li1(n[0] + RISE - HALF, UNDER[0], tap + LOW_TAP + HALF, UNDER[1])
    column(cell, p[0], HIGH - HALF, 2.44, RISE)
    cell.li1(p[0] + RISE - HALF, HIGH - HALF, tap, HIGH + HALF)

    # input: CLK from the band in the first stage, otherwise pads in the gap on the left
    if k == 0:
        cell.poly_contact(gate_a + CLK_TAP[0], CLK_TAP[1], poly_long="y", li1_long="x")
        cell.li1(gate_a + CLK_TAP[0] - WIDE_PAD, CLK_TAP[1] - HALF, gate_a + CLK_TAP[0] + WIDE_PAD, BAND[1])
    else:
        input_pads(cell, gate_a, start - PAD)

    # CLKDk to the next input
    output_route(cell, n[2], p[2], start + PITCH - PAD, (0.295, 0.465), (2.255, 2.425))


def build():
    read_circuit()
    n_top = N_BOTTOM + WIDE[0]
    start = LEFT + STAGES * PITCH

    # gate columns of the shared strip
    c0 = start + END
    c1 = c0 + L + SHARED
    c2 = c1 + L + INNER
    c3 = c2 + L + INNER
    c4 = c3 + L + NAND_OUT
    c5 = c4 + L + OUTPUT
    c6 = c5 + L + INNER
    c7 = c6 + L + INNER
    c8 = c7 + L + INNER
    c9 = c8 + L + INNER
    right = c9 + L + END
    sites = math.ceil(round((right + EDGE) / ROW["site"], 6))
    cell = CellLayout(CELL, sites)

    # delay stages
    for k in range(STAGES):
        stage(cell, k, LEFT + k * PITCH)

    # CLKDB inverter
    inverter_n = cell.strip("nfet", NARROW[0], L, start, [c0], ["1cy", "0"], [NARROW_CHANNEL], N_BOTTOM, P_TOP,
                            end=INVERTER_END)
    inverter_p = cell.strip("pfet", NARROW[1], L, start, [c0], ["1cy", "1ty"], [RULES["poly_endcap"]], N_BOTTOM, P_TOP)
    input_pads(cell, c0, start - PAD)
    column(cell, inverter_p[1], 2.175, ROW["height"])

    # nand pull-down and output nfets, nand pull-ups and output pfets; the fifth
    # pull-up has no nfet below it, so its poly reaches down to the PN strap
    n = cell.strip("nfet", WIDE[0], L, c1 - END, [c1, c2, c3, c4, c5, c6, c7, c8],
                   ["1by", "1bx", "1tx", "1bx", "1bx", "1ty", "1by", "2cx", "1by"],
                   [N7A_HIGH + WIDE_PAD - n_top, MID + WIDE_PAD - n_top] + [WIDE_CHANNEL] * 6, N_BOTTOM, P_TOP)
    p = cell.strip("pfet", WIDE[1], L, c3 - END, [c3, c4, c5, c6, c7, c8, c9],
                   ["1tx", "1bxl", "1tx", "2by", "1tx", "2by", "1tx", "2by"],
                   [RULES["poly_endcap"]] * 6 + [P_TOP - WIDE[1] - (MID - L / 2)], N_BOTTOM, P_TOP)

    # supplies
    for x in (n[0], n[6], n[8]):
        column(cell, x, 0.0, 0.545)
    column(cell, n[4], 0.0, 0.465)
    for x in (p[0], p[2], p[4], p[6]):
        column(cell, x, 2.255, ROW["height"])

    # CLK: the band across the stages, the pin, then over N7A's gate to the nand
    tap = c2 + L + INNER / 2
    cell.li1(LEFT + END + CLK_TAP[0] - WIDE_PAD, BAND[0], start + PIN_CLK[0] + 0.17, BAND[1])
    cell.li1(start + 0.48, CLK_OVER[0], tap + HALF, CLK_OVER[1])
    column(cell, tap, MID, CLK_OVER[1])
    cell.poly(c2, MID - WIDE_PAD, c3 + L, MID + WIDE_PAD)
    cell.poly_contact(tap, MID, poly_long="y", li1_long="x")

    # CLKDB: under the clock to N7A's gate, over it to N7B's, joined by N7A's poly
    left = inverter_n[0] + RISE - HALF
    gate_a7 = c1 + L / 2
    gate_b7 = c4 + L / 2
    column(cell, inverter_n[0], 0.28, UNDER[1], RISE)
    cell.li1(left, UNDER[0], gate_a7 + HALF, UNDER[1])
    column(cell, gate_a7, UNDER[0], MID + HALF)
    cell.poly_contact(gate_a7, MID, poly_long="y", li1_long="x")
    column(cell, inverter_p[0], CLKDB_LOW[0], 2.44, RISE)
    jog = start + CLKDB_JOG
    cell.li1(left, CLKDB_LOW[0], jog + 0.17, CLKDB_LOW[1])
    cell.li1(jog, CLKDB_LOW[0], jog + 0.17, CLKDB_HIGH[1])
    cell.li1(jog, CLKDB_HIGH[0], gate_b7 + HALF, CLKDB_HIGH[1])
    cell.poly_contact(gate_a7, N7A_HIGH, poly_long="y", li1_long="x")
    column(cell, gate_b7, MID - WIDE_PAD, CLKDB_HIGH[1])
    cell.poly_contact(gate_b7, MID, poly_long="y", li1_long="y")

    # SN
    cell.li1(n[1], 0.295, n[3], 0.465)

    # PN: under CLKDB from both drains, up beside N7B's gate to the output's poly
    rise = gate_b7 + HALF + 0.17 + HALF
    out_tap = c6 + L / 2
    cell.li1(n[2] - WIDE_PAD, 0.655, rise + HALF, 0.825)
    column(cell, p[1], 0.655, 1.715)
    column(cell, rise, 0.655, MID + HALF)
    cell.li1(rise - HALF, MID - HALF, out_tap, MID + HALF)
    cell.poly(c5, MID - L / 2, c9 + L, MID + L / 2)
    cell.poly_contact(out_tap, MID, poly_long="y", li1_long="x")

    # P: rows joined in each device row, one riser at the last nfet drain
    cell.li1(n[5] - HALF, 0.715, n[7], 0.885)
    cell.li1(p[3], 1.545, p[7], 1.715)
    column(cell, n[7], 0.305, 2.135)

    # psdm stays 0.11 clear of every poly contact and covers the narrow
    # pfets by 0.125; over N7A's gate it clears the high contact
    pfet_left = c3 - END - 0.125
    cell.cut("psdm", 0.0, 1.0, pfet_left, P_TOP - NARROW[1] - 0.125)
    cell.cut("psdm", start + 2 * END + L + 0.125, 1.0, pfet_left, 2.2)

    cell.pin("CLK", start + PIN_CLK[0], PIN_CLK[1], start + PIN_CLK[2], PIN_CLK[3])
    cell.pin("P", n[7] - HALF, 0.765, n[7] + 0.435, 1.955)
    return cell


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    build().write(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
