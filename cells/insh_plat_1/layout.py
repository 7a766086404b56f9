"""Layout generator of insh_plat_1.

Usage: python cells/insh_plat_1/layout.py build/gds/insh_plat_1.gds
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

from insh.layout import CellLayout  # noqa: E402
from insh.schematic import read_subckt  # noqa: E402
from insh.tech import RULES  # noqa: E402

CELL = "insh_plat_1"
SITES = 11

# device rows; the poly endcaps stay 0.105 inside the cell for abutment
N_BOTTOM = 0.235
P_TOP = 2.485
START = 0.135

# poly contact levels: 0.19 over the nfets, 0.235 under the narrow pfets,
# and the highest level that clears the 0.84 um input pfets
LOWER = 0.93
UPPER = 1.745
UNDER_WIDE = 1.325
D_LEVEL = 1.19

L = 0.15
LI1 = RULES["li1_width"]
LI1_SPACE = RULES["li1_space"]
POLY_SPACE = RULES["poly_space"]
PAD = RULES["licon"] / 2 + RULES["licon_poly_enclosure"]   # half the short side of a poly pad
REACH = RULES["licon"] / 2 + RULES["li1_licon_enclosure_end"]  # li1 of a contact along its long side
CONTACT = RULES["licon_gate_space"] + RULES["licon"] / 2       # gate edge to a contact column beside it
END = CONTACT + RULES["licon"] / 2 + RULES["licon_diff_enclosure"]  # contacted end region

# wall of PB at the left end, narrow so that P can be contacted on the inverter gate beside it
PB_WALL = (START + 0.04, START + 0.04 + LI1)

# gate columns, left edge of each gate
INVERTER = PB_WALL[1] + LI1_SPACE + LI1 / 2 - L / 2
# the 0.42 um pfet diffusion runs 0.075 past the inverter gate before the 0.84 um one starts
WIDE_START = INVERTER + L + RULES["poly_diff_space"]
DATA = WIDE_START + END
# the D pin sits between the P riser on the inverter gate and the PB riser on the input gate
PIN_LEFT = INVERTER + L / 2 + LI1 / 2 + LI1_SPACE
PIN_D = (PIN_LEFT, 1.105, PIN_LEFT + 0.52, 1.615)
INPUT = PIN_D[2] + LI1_SPACE + LI1 / 2 - L / 2
# P climbs between the two PB contacts, 0.21 clear of both pads
CLIMB = INPUT + L / 2 + PAD + POLY_SPACE
FEEDBACK = CLIMB + L + POLY_SPACE + PAD - L / 2
# the S wall clears the P contact, and the SB contact on the next gate clears the wall
S_WALL = (FEEDBACK + L / 2 + LI1 / 2 + LI1_SPACE, FEEDBACK + L / 2 + LI1 / 2 + LI1_SPACE + LI1)
HOLD = S_WALL[1] + LI1_SPACE + LI1 / 2 - L / 2
STORE = HOLD + L + 0.28
# the SB wall runs 0.17 clear of the S contact on the storage gate, right of its own contacts
SB_WALL = (STORE + L / 2 + LI1 / 2 + LI1_SPACE, STORE + L / 2 + LI1 / 2 + LI1_SPACE + LI1)
OUTPUT_START = STORE + L + END + RULES["diff_space"]
OUTPUT = OUTPUT_START + END

# P crosses from the input nfet to the feedback pfet on poly, PB on li1
P_LOW = (0.80, 0.95)
P_HIGH = (1.305, 1.455)
S_BRIDGE = (1.05, 1.20)

# li1 tracks; PB passes under the D pin and P over it
PB_TRACK = (PIN_D[1] - LI1_SPACE - LI1, PIN_D[1] - LI1_SPACE)
P_TRACK = (PIN_D[3] + LI1_SPACE, PIN_D[3] + LI1_SPACE + LI1)
S_TRACK = (LOWER - LI1 / 2, LOWER + LI1 / 2)
SB_TRACK = (UPPER - LI1 / 2, UPPER + LI1 / 2)

# the P pin lies over the input pfets, 0.17 clear of their VPWR contact
PIN_P = (DATA - CONTACT + LI1 / 2 + LI1_SPACE, P_TRACK[0], DATA - CONTACT + LI1 / 2 + LI1_SPACE + 0.52, 2.295)
PIN_Q = (OUTPUT - 0.065, 1.105, OUTPUT + 0.455, 1.615)


def build():
    _, devices = read_subckt(HERE / f"{CELL}.spice", CELL)
    cell = CellLayout(CELL, SITES)
    if abs(devices["XN1"].l - L) > 1e-9:
        raise ValueError(f"{CELL}: columns are spaced for L = {L}, the schematic has {devices['XN1'].l}")
    half = RULES["licon"] / 2
    n_top = N_BOTTOM + devices["XN1"].w
    p_bottom = P_TOP - devices["XP1"].w
    wide_bottom = P_TOP - devices["XP2"].w
    out_n_top = N_BOTTOM + devices["XN7"].w
    out_p_bottom = P_TOP - devices["XP7"].w
    gates = [INVERTER, DATA, INPUT, FEEDBACK, HOLD, STORE]
    centre = {x: x + L / 2 for x in gates + [OUTPUT]}

    # nfets: inverter of P, both clocked inverters and the storage inverter in one strip
    n = cell.chain("nfet", devices, ["XN1", "XN2", "XN3", "XN4", "XN5", "XN6"], START, gates,
                   ["1cx", "1by", "0", "1cxr", "0", "1by", "1cx"],
                   [p_bottom - n_top, wide_bottom - n_top, P_LOW[1] - n_top, LOWER - n_top,
                   p_bottom - n_top, p_bottom - n_top], N_BOTTOM, P_TOP)

    # pfets: the 0.84 um input pair shares VPWR with the inverter and S with the
    # feedback pair through steps in the diffusion
    p_inverter = cell.chain("pfet", devices, ["XP1"], START, [INVERTER], ["1cx", "0"], [p_bottom - n_top],
                            N_BOTTOM, P_TOP)
    p_input = cell.chain("pfet", devices, ["XP2", "XP3"], WIDE_START, [DATA, INPUT], ["1ty", "0", "0"],
                         [wide_bottom - n_top, wide_bottom - UNDER_WIDE], N_BOTTOM, P_TOP)
    p_feedback = cell.chain("pfet", devices, ["XP4", "XP5", "XP6"], INPUT + L, [FEEDBACK, HOLD, STORE],
                            ["1cx", "0", "1ty", "1cx"],
                            [p_bottom - P_HIGH[0], p_bottom - n_top, p_bottom - n_top], N_BOTTOM, P_TOP)

    # output inverter
    n_output = cell.chain("nfet", devices, ["XN7"], OUTPUT_START, [OUTPUT], ["1", "2cx"],
                          [out_p_bottom - out_n_top], N_BOTTOM, P_TOP)
    p_output = cell.chain("pfet", devices, ["XP7"], OUTPUT_START, [OUTPUT], ["2ty", "3cx"],
                          [out_p_bottom - out_n_top], N_BOTTOM, P_TOP)

    # poly: P from the input nfet over to the feedback pfet, S to the output gate
    cell.poly(INPUT, P_LOW[0], CLIMB + L, P_LOW[1])
    cell.poly(CLIMB, P_LOW[0], CLIMB + L, P_HIGH[1])
    cell.poly(CLIMB, P_HIGH[0], FEEDBACK + L, P_HIGH[1])
    cell.poly(STORE, S_BRIDGE[0], OUTPUT + L, S_BRIDGE[1])

    # the P pad is filled down to the track, which would otherwise leave a 0.125 um poly notch
    cell.poly(centre[FEEDBACK] - PAD, P_HIGH[0], centre[FEEDBACK] + PAD, UPPER)

    # poly contacts
    cell.poly_contact(centre[INVERTER], UNDER_WIDE, poly_long="y")
    cell.poly_contact(centre[DATA], D_LEVEL, poly_long="y", li1_long="x")
    cell.poly_contact(centre[INPUT], UNDER_WIDE, poly_long="y")
    cell.poly_contact(centre[FEEDBACK], LOWER, poly_long="y")
    cell.poly_contact(centre[FEEDBACK], UPPER, poly_long="y")
    cell.poly_contact(centre[HOLD], UPPER, poly_long="y")
    cell.poly_contact(centre[STORE], LOWER, poly_long="y")

    # supply contacts to the rails
    def strip(x, y0, y1):
        cell.li1(x - half, y0, x + half, y1)

    for x in (n[1], n[5], n_output[0]):
        strip(x, 0.0, N_BOTTOM + 0.3)
    for x in (p_input[0], p_feedback[2], p_output[0]):
        strip(x, P_TOP - 0.3, 2.72)

    # PB: wall at the left end, a track to the feedback nfet gate, a riser to the input pfet gate
    for column in (n[0], p_inverter[0]):
        if column is None or column - REACH > PB_WALL[1]:
            raise ValueError(f"{CELL}: the PB contact at {column} misses the wall")
    cell.li1(PB_WALL[0], n_top - 0.295, PB_WALL[1], p_bottom + 0.295)
    cell.li1(PB_WALL[0], PB_TRACK[0], centre[FEEDBACK] + half, PB_TRACK[1])
    strip(centre[INPUT], PB_TRACK[0], UNDER_WIDE)

    # P: riser on the inverter gate, a track over the D pin to the feedback pfet
    strip(centre[INVERTER], UNDER_WIDE, P_TRACK[1])
    cell.li1(centre[INVERTER] - half, P_TRACK[0], centre[FEEDBACK] + half, P_TRACK[1])

    # S: contacts joined over the feedback gates, and a track to the storage gate
    s_column = n[3]
    if p_feedback[0] is None or abs(p_feedback[0] - s_column) > 1e-6:
        raise ValueError(f"{CELL}: the S contacts at {s_column} and {p_feedback[0]} are not in one column")
    cell.li1(s_column - half, n_top - 0.295, S_WALL[1], n_top - 0.125)
    cell.li1(s_column - half, p_bottom + 0.125, S_WALL[1], p_bottom + 0.295)
    cell.li1(S_WALL[0], n_top - 0.295, S_WALL[1], p_bottom + 0.295)
    cell.li1(S_WALL[0], S_TRACK[0], centre[STORE] + half, S_TRACK[1])

    # SB: wall beside its contacts, a track to the feedback gates
    for column in (n[6], p_feedback[3]):
        if column is None or column + REACH < SB_WALL[0]:
            raise ValueError(f"{CELL}: the SB contact at {column} misses the wall")
    cell.li1(SB_WALL[0], n_top - 0.295, SB_WALL[1], p_bottom + 0.295)
    cell.li1(centre[HOLD] - half, SB_TRACK[0], SB_WALL[1], SB_TRACK[1])

    # Q
    if abs(n_output[1] - p_output[1]) > 1e-6:
        raise ValueError(f"{CELL}: the Q contacts are not in one column")
    strip(n_output[1], out_n_top - 0.1, out_p_bottom + 0.1)

    # psdm keeps 0.11 off every poly contact and 0.125 over the pfets;
    # only the output pfet keeps the template's edge
    enclosure = RULES["implant_diff_enclosure"]
    step = INPUT + L + 0.25 + enclosure
    cell.cut("psdm", 0.0, 1.0, step, wide_bottom - enclosure)
    cell.cut("psdm", step, 1.0, OUTPUT_START - enclosure, p_bottom - enclosure)

    cell.pin("D", *PIN_D)
    cell.pin("P", *PIN_P)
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
