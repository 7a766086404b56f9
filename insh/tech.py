"""Row template, layers and design rules of sky130_fd_sc_hd rows.

Every value here was read from the kit's technology LEF
(sky130_fd_sc_hd__nom.tlef), its cell GDS (sky130_fd_sc_hd.gds) and the
design rules that Magic's and KLayout's sky130A decks apply.
tests/test_template.py reads the LEF and GDS again and compares.
Lengths are in um.
"""

GRID = 0.005
DBU = 0.001

# gds layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "nwell_label": (64, 5),
    "nwell_pin": (64, 16),
    "pwell_label": (64, 59),
    "pwell_pin": (122, 16),
    "diff": (65, 20),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "li1": (67, 20),
    "li1_label": (67, 5),
    "li1_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
    "areaid_sc": (81, 4),
    "boundary": (235, 4),
}

# unithd row template
ROW = {
    "height": 2.72,
    "site": 0.46,
    "met1_rail_width": 0.48,
    "li1_rail_width": 0.17,
    "rail_mcon_pitch": 0.46,
    "rail_mcon_offset": 0.23,
    "nwell": (1.305, 2.91),
    "nwell_overhang": 0.19,
    "nsdm": (-0.19, 1.015),
    "psdm": (1.355, 2.91),
    "hvtp": (1.25, 2.72),
    "supply_pin_x": 0.23,
}

# routing grid of the sky130hd platform and the li1-to-met1 via
TRACKS = {
    "met1": {"x_offset": 0.17, "x_pitch": 0.34, "y_offset": 0.17, "y_pitch": 0.34},
    "li1": {"x_offset": 0.23, "x_pitch": 0.46, "y_offset": 0.17, "y_pitch": 0.34},
}
VIA_L1M1 = {
    "cut": 0.17,
    "li1": (0.17, 0.17),
    "met1": (0.29, 0.23),
    "met1_rotated": (0.23, 0.29),
}

RULES = {
    # diffusion
    "diff_width": 0.15,
    "diff_space": 0.27,
    # poly
    "poly_width": 0.15,
    "poly_space": 0.21,
    "poly_diff_space": 0.075,
    "poly_endcap": 0.13,
    "diff_past_gate": 0.25,
    # licon
    "licon": 0.17,
    "licon_space": 0.17,
    "licon_diff_enclosure": 0.04,
    "licon_diff_enclosure_end": 0.06,
    "licon_gate_space": 0.055,
    "licon_poly_enclosure": 0.05,
    "licon_poly_enclosure_end": 0.08,
    "poly_licon_diff_space": 0.19,
    "poly_licon_pdiff_space": 0.235,
    # nitride poly cut
    "npc_enclosure": 0.1,
    "npc_width": 0.27,
    "npc_space": 0.27,
    "npc_diff_licon_space": 0.09,
    # local interconnect
    "li1_width": 0.17,
    "li1_space": 0.17,
    "li1_licon_enclosure_end": 0.08,
    "li1_area": 0.0561,
    # metal 1 and its contact
    "mcon": 0.17,
    "mcon_space": 0.19,
    "met1_width": 0.14,
    "met1_space": 0.14,
    "met1_mcon_enclosure": 0.03,
    "met1_mcon_enclosure_end": 0.06,
    # wells and implants
    "nwell_width": 0.84,
    "nwell_pdiff_enclosure": 0.18,
    "nwell_ndiff_space": 0.34,
    "implant_diff_enclosure": 0.125,
    "implant_width": 0.38,
    "hvtp_width": 0.38,
}

DEVICES = {
    "nfet": {"model": "sky130_fd_pr__nfet_01v8", "min_w": 0.42, "min_l": 0.15},
    "pfet": {"model": "sky130_fd_pr__pfet_01v8_hvt", "min_w": 0.42, "min_l": 0.15},
}


def snap(value):
    """Round a length to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 4)


def dbu(value):
    """A length in um as an integer number of database units."""
    return int(round(value / DBU))
