"""Layout generator of insh_tspc_dff_1.

Usage: python cells/insh_tspc_dff_1/layout.py build/gds/insh_tspc_dff_1.gds
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

from insh.layout import CellLayout  # noqa: E402
from insh.schematic import read_subckt  # noqa: E402
from insh.tech import RULES  # noqa: E402

CELL = "insh_tspc_dff_1"
SITES = 14

# device rows; the poly endcaps stay 0.105 inside the cell for abutment
N_BOTTOM = 0.235
P_TOP = 2.485

# the channel between the rows: contacts at two levels, the clock bus
# between them, and bridges under the li1 wires
LOWER = 0.93
UPPER = 1.745
BUS_HIGH = (1.275, 1.425)
BUS_LOW = (1.25, 1.40)
PAD = 0.165                 # half the long side of a poly contact pad
CORNER = 0.1                # run past a pad corner that keeps 0.21 of poly diagonally
BRIDGE = (0.795, 0.945)
QN_BRIDGE = (1.20, 1.35)

# gate columns, left edge of each gate; each is set by the spacing rule it meets
L = 0.15
CONTACT = 0.14              # gate edge to the centre of a contact beside it
T = 0.40
U = T + L + 0.21
X_TAP = T + L / 2 + 0.135 + 0.21 + PAD   # X contact, clear of the D contact
Y_N = X_TAP + 0.34          # Y contact one li1 pitch right of the X wire
V = Y_N + CONTACT
W = V + L + 0.21
Z = W + L + 0.28
A = Z + 0.45                # A's upper pad 0.21 clear of Z
# the bus rises past A's upper pad and clears A's lower contact
RISE = (A + L / 2 + PAD + CORNER, A + L / 2 + PAD + CORNER + 0.085)
A_TAP = RISE[1] + CORNER + PAD
QN_X = A_TAP + 0.34         # QN wire one li1 pitch right of that contact
B = QN_X + CONTACT
C = B + 0.42                # C's pad 0.21 clear of B's stub
QN_TAP = C + 0.555          # QN contact 0.21 clear of C's pad
QNB_X = QN_TAP + 0.34
D1 = QNB_X + CONTACT
D2 = D1 + L + 0.075 + 0.265  # the wide output diffusion 0.075 clear of D1

# the bus drops past the X contact
DROP = (X_TAP + PAD + 0.16, X_TAP + PAD + 0.36)

# pins, two usable met1 rows each
PIN_D = (0.15, 0.765, 0.67, 1.285)
PIN_CLK = (Y_N + 0.255, 1.105, Y_N + 0.775, 1.615)
PIN_Q = (D2 - 0.065, 1.105, D2 + 0.455, 1.615)


def wire_at(columns, index, x):
    """A wire laid at x must land on the contact column the PCell drew."""
    if columns[index] is None or abs(columns[index] - x) > 1e-6:
        raise ValueError(f"{CELL}: wire at {x} misses the contact column at {columns[index]}")
    return x


def build():
    _, devices = read_subckt(HERE / f"{CELL}.spice", CELL)
    cell = CellLayout(CELL, SITES)
    l = devices["XN1"].l
    if abs(l - L) > 1e-9:
        raise ValueError(f"{CELL}: columns are spaced for L = {L}, the schematic has {l}")
    half = RULES["licon"] / 2
    n_top = N_BOTTOM + devices["XN2"].w
    p_bottom = P_TOP - devices["XP3"].w
    p_out_bottom = P_TOP - devices["XP9"].w
    channel = p_bottom - n_top

    # stage 1
    n1 = cell.chain("nfet", devices, ["XN1"], 0.135, [T], ["1by", "1cx"], [channel], N_BOTTOM, P_TOP)
    p1 = cell.chain("pfet", devices, ["XP1", "XP2"], 0.135, [T, U], ["1ty", "0", "1tx"],
                    [channel, p_bottom - BUS_HIGH[0]], N_BOTTOM, P_TOP)

    # stages 2 and 3 with the keeper stacks
    n2 = cell.chain("nfet", devices, ["XN2", "XN3", "XN4", "XN5", "XN7", "XN8"], V - 0.265,
                    [V, W, Z, A, B, C], ["1", "0", "1by", "0", "1cyr", "0", "1by"],
                    [BRIDGE[1] - n_top, BUS_HIGH[1] - n_top, channel, BRIDGE[1] - n_top,
                    BRIDGE[1] - n_top, channel], N_BOTTOM, P_TOP)
    p2 = cell.chain("pfet", devices, ["XP3", "XP4", "XP8", "XP7"], Z - 0.265,
                    [Z, A, B, C], ["1", "1ty", "1cyr", "0", "1ty"],
                    [channel, p_bottom - (UPPER - 0.135), p_bottom - BUS_HIGH[0], channel], N_BOTTOM, P_TOP)

    # keeper inverter and output inverter share the supply contact
    n_out_top = N_BOTTOM + devices["XN9"].w
    n3 = cell.chain("nfet", devices, ["XN6"], D1 - 0.265, [D1], ["1", "0"], [p_bottom - n_top], N_BOTTOM, P_TOP)
    n4 = cell.chain("nfet", devices, ["XN9"], D2 - 0.265, [D2], ["1", "2cx"],
                    [p_out_bottom - n_out_top], N_BOTTOM, P_TOP)
    p3 = cell.chain("pfet", devices, ["XP6"], D1 - 0.265, [D1], ["1", "0"], [p_bottom - n_top], N_BOTTOM, P_TOP)
    p4 = cell.chain("pfet", devices, ["XP9"], D2 - 0.265, [D2], ["2ty", "3cx"],
                    [p_out_bottom - n_out_top], N_BOTTOM, P_TOP)

    # poly wiring: clock bus, X and Y bridges, QN bridge
    cell.poly(U, BUS_HIGH[0], DROP[1], BUS_HIGH[1])
    cell.poly(DROP[0], BUS_LOW[0], RISE[1], BUS_LOW[1])
    cell.poly(RISE[0], BUS_HIGH[0], B + l, BUS_HIGH[1])
    cell.poly(X_TAP, BRIDGE[0], V + l, BRIDGE[1])
    cell.poly(A, BRIDGE[0], B + l, BRIDGE[1])
    cell.poly(QN_TAP, QN_BRIDGE[0], D2 + l, QN_BRIDGE[1])

    # poly contacts
    cell.poly_contact(T + l / 2, LOWER, poly_long="y")
    cell.poly_contact(X_TAP, LOWER)
    cell.poly_contact(W + l / 2, sum(BUS_LOW) / 2, poly_long="y")
    cell.poly_contact(A + l / 2, UPPER)
    cell.poly_contact(A_TAP, LOWER)
    cell.poly_contact(C + l / 2, LOWER, poly_long="y", li1_long="x")
    cell.poly_contact(QN_TAP, 1.27, poly_long="y")

    # supply contacts to the rails
    def strip(x, y0, y1):
        cell.li1(x - half, y0, x + half, y1)

    for x in (n1[0], n2[2], n2[6], n4[0]):
        strip(x, 0.0, N_BOTTOM + 0.3)
    for x in (p1[0], p2[1], p2[4], p4[0]):
        strip(x, P_TOP - 0.3, 2.72)

    # X
    cell.li1(n1[1] - 0.165, 0.36, X_TAP + half, 0.53)
    strip(X_TAP, 0.36, 2.425)

    # Y: to A's upper contact over the clock pin, to its lower contact under it
    strip(wire_at(n2, 0, Y_N), 0.28, 1.955)
    cell.li1(Y_N - half, 1.785, A + l / 2 + half, 1.955)
    strip(p2[0], 1.785, 2.44)
    cell.li1(Y_N - half, 0.765, A_TAP + half, 0.935)

    # QN
    strip(wire_at(n2, 4, wire_at(p2, 2, QN_X)), 0.28, 2.44)
    cell.li1(QN_X - half, 1.185, QN_TAP + half, 1.355)

    # QNB
    strip(wire_at(n3, 0, wire_at(p3, 0, QNB_X)), 0.28, 2.44)
    cell.li1(C + l / 2 - 0.165, 0.765, QNB_X + half, 0.935)

    # Q
    strip(wire_at(n4, 1, p4[1]), 0.80, 1.56)

    # psdm stays 0.11 clear of every poly contact and covers the narrow
    # pfets by 0.125; only the wide output pfet keeps the template's edge
    cell.cut("psdm", 0.0, 1.0, D2 - 0.265 - 0.125, p_bottom - 0.125)

    cell.pin("D", *PIN_D)
    cell.pin("CLK", *PIN_CLK)
    cell.pin("Q", *PIN_Q)
    return cell


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    build().write(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
