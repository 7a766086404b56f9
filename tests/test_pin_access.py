import importlib.util
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pin_access"
TECH_LEF = CASES / "sky130hd_l1m1.tlef"
TRACKS = CASES / "make_tracks.tcl"
CELL = "insh_tspc_dff_1"
BUILT_GDS = ROOT / "build" / "gds" / f"{CELL}.gds"
CELL_LEF = ROOT / "lef" / f"{CELL}.lef"
PATCH = ROOT / "tests" / "faults" / "pin_off_tracks.patch"

spec = importlib.util.spec_from_file_location("pin_access", ROOT / "scripts" / "pin_access.py")
pin_access = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pin_access)

# two usable met1 rows (y = 0.85 and 1.19), and via centres from x = 0.235 to 0.585,
# which hold one x track at every offset
TWO_ROWS = (0.15, 0.765, 0.67, 1.285)


def write_cell(folder, pins, met1=(), mcon=(), sites=4, symmetry="X Y", name="case", gds_name=None, labels=None):
    """GDS and LEF of a cell with met1 rails and li1 pins, lengths in um."""
    width = sites * 0.46
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(gds_name or name)
    li1, li1_label = layout.layer(67, 20), layout.layer(67, 5)
    metal, metal_label = layout.layer(68, 20), layout.layer(68, 5)
    for y, net in ((0.0, "VGND"), (2.72, "VPWR")):
        cell.shapes(metal).insert(db.DBox(0, y - 0.24, width, y + 0.24))
        cell.shapes(metal_label).insert(db.DText(net, db.DTrans(db.DVector(0.23, y))))
    for pin, rects in pins.items():
        for rect in rects:
            cell.shapes(li1).insert(db.DBox(*rect))
    for pin, (x, y) in (labels or {pin: ((rects[0][0] + rects[0][2]) / 2, (rects[0][1] + rects[0][3]) / 2)
                                   for pin, rects in pins.items()}).items():
        cell.shapes(li1_label).insert(db.DText(pin, db.DTrans(db.DVector(x, y))))
    for rect in met1:
        cell.shapes(metal).insert(db.DBox(*rect))
    for rect in mcon:
        cell.shapes(layout.layer(67, 44)).insert(db.DBox(*rect))
    layout.write(str(folder / f"{name}.gds"))

    lines = ["VERSION 5.7 ;", f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {width:.3f} BY 2.720 ;"]
    if symmetry:
        lines.append(f"  SYMMETRY {symmetry} ;")
    lines.append("  SITE unithd ;")
    for pin, rects in pins.items():
        lines += [f"  PIN {pin}", "    DIRECTION INPUT ;", "    USE SIGNAL ;", "    PORT", "      LAYER li1 ;"]
        lines += [f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;" for x0, y0, x1, y1 in rects]
        lines += ["    END", f"  END {pin}"]
    for net, use, y in (("VGND", "GROUND", 0.0), ("VPWR", "POWER", 2.72)):
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT", "      LAYER met1 ;",
                  f"        RECT 0.000 {y - 0.24:.3f} {width:.3f} {y + 0.24:.3f} ;", "    END", f"  END {net}"]
    lines += [f"END {name}", "END LIBRARY", ""]
    (folder / f"{name}.lef").write_text("\n".join(lines))


def run(capsys, folder, *cells, gds=None, lef=None, tech=TECH_LEF, tracks=TRACKS, extra=()):
    """The script's status, printed lines, errors and JSON report."""
    out = folder / "access.json"
    out.unlink(missing_ok=True)
    status = pin_access.main([*cells, "--gds", str(gds or folder / "{cell}.gds"),
                              "--lef", str(lef or folder / "{cell}.lef"), "--tech-lef", str(tech),
                              "--tracks", str(tracks), "--json", str(out), *extra])
    captured = capsys.readouterr()
    report = json.loads(out.read_text()) if out.is_file() else None
    return status, captured.out.splitlines(), captured.err, report


def built_gds():
    if not BUILT_GDS.is_file():
        pytest.fail(f"{BUILT_GDS} is missing; run `make gds` in {ROOT}")
    return BUILT_GDS


def replaced(content, old, new):
    assert content.count(old) >= 1, old
    return content.replace(old, new, 1)


# counts at the limit

def test_two_points_at_the_worst_offset_pass(tmp_path, capsys):
    write_cell(tmp_path, {"A": [TWO_ROWS]})
    status, lines, _, report = run(capsys, tmp_path, "case")
    assert status == 0
    assert lines == ["case A 2 offset 0 N"]
    counts = report["cells"]["case"]["pins"]["A"]["counts"]
    assert set(counts) == {"N", "FS", "FN", "S"}
    assert all(value == [2] * 17 for value in counts.values())


def test_one_point_fails(tmp_path, capsys):
    # the pin's lower edge 5 nm above the via's li1 on the row at y = 0.85
    x0, y0, x1, y1 = TWO_ROWS
    write_cell(tmp_path, {"A": [(x0, y0 + 0.005, x1, y1)]})
    status, lines, errors, report = run(capsys, tmp_path, "case")
    assert status == 1
    assert lines == ["case A 1 offset 0 N  below 2"]
    assert "case pin A has 1 access point at offset 0 in N, fewer than 2" in errors
    assert report["cells"]["case"]["pins"]["A"]["least"] == 1


def test_report_only_does_not_fail(tmp_path, capsys):
    x0, y0, x1, y1 = TWO_ROWS
    write_cell(tmp_path, {"A": [(x0, y0 + 0.005, x1, y1)]})
    status, lines, errors, _ = run(capsys, tmp_path, "case", extra=["--report-only"])
    assert status == 0
    assert lines == ["case A 1 offset 0 N  below 2"]
    assert errors == ""


@pytest.mark.parametrize("left, right, worst", [(0.105, 0.915, 0), (0.225, 1.035, 16)])
def test_least_at_first_and_last_offset(tmp_path, capsys, left, right, worst):
    # via centres span 0.64 um, so every offset has two x tracks over the pin but the one
    # whose track falls 0.32 um from the left end of the span (x = 0.51 at offset 0, 0.63 at 16)
    write_cell(tmp_path, {"A": [(left, 0.765, right, 1.285)]}, symmetry="")
    status, lines, _, report = run(capsys, tmp_path, "case")
    assert status == 0
    assert lines == [f"case A 2 offset {worst} N"]
    counts = report["cells"]["case"]["pins"]["A"]["counts"]
    assert list(counts) == ["N"]
    assert counts["N"] == [2 if k == worst else 4 for k in range(17)]


@pytest.mark.parametrize("entries", [[(3, 0, "N"), (2, 1, "N")], [(2, 1, "N"), (3, 0, "N")]])
def test_least_of_unequal_counts_in_either_order(entries):
    assert pin_access.least(entries) == (2, 1, "N")


# met1 spacing

@pytest.mark.parametrize("bottom, expected", [(1.445, 2), (1.44, 1)])
def test_spacing_to_met1_of_another_net(tmp_path, capsys, bottom, expected):
    # the L1M1_PR pad on the row at y = 1.19 reaches y = 1.305, 0.14 below a bottom edge at 1.445
    write_cell(tmp_path, {"A": [TWO_ROWS]}, met1=[(0.0, bottom, 1.84, bottom + 0.14)])
    status, _, _, report = run(capsys, tmp_path, "case")
    assert report["cells"]["case"]["pins"]["A"]["least"] == expected
    assert status == (0 if expected >= 2 else 1)


@pytest.mark.parametrize("mcon, expected", [([(0.2, 1.1, 0.37, 1.27)], 2), ([], 0)])
def test_met1_of_the_pin_is_no_obstruction(tmp_path, capsys, mcon, expected):
    # met1 that comes down onto the pin is its own net only when an mcon joins them
    met1 = [(0.0, 1.44, 1.84, 1.58), (0.2, 1.07, 0.37, 1.44)]
    write_cell(tmp_path, {"A": [TWO_ROWS]}, met1=met1, mcon=mcon)
    _, _, _, report = run(capsys, tmp_path, "case")
    assert report["cells"]["case"]["pins"]["A"]["least"] == expected


def test_pad_on_a_rail_is_illegal(tmp_path, capsys):
    # the rows at y = 0.17 and 2.55 lie under the rails, so a pin over all eight rows keeps six
    write_cell(tmp_path, {"A": [(0.15, 0.0, 0.67, 2.72)]})
    status, _, _, report = run(capsys, tmp_path, "case")
    assert status == 0
    assert report["cells"]["case"]["pins"]["A"]["least"] == 6


# missing and garbled input

@pytest.mark.parametrize("missing, message", [("gds", "no GDS at"), ("lef", "no LEF at"),
                                              ("tech", "no technology LEF at"), ("tracks", "no track file at")])
def test_missing_file_fails(tmp_path, capsys, missing, message):
    write_cell(tmp_path, {"A": [TWO_ROWS]})
    absent = tmp_path / "absent"
    paths = {"gds": None, "lef": None, "tech": TECH_LEF, "tracks": TRACKS, missing: absent}
    status, lines, errors, report = run(capsys, tmp_path, "case", **paths)
    assert status == 1
    assert f"{message} {absent}" in errors
    assert lines == [] and report is None


def test_cell_not_in_the_gds_fails(tmp_path, capsys):
    write_cell(tmp_path, {"A": [TWO_ROWS]}, gds_name="other")
    status, _, errors, _ = run(capsys, tmp_path, "case")
    assert status == 1
    assert f"no cell case in {tmp_path / 'case.gds'}" in errors


def test_cell_not_in_the_lef_fails(tmp_path, capsys):
    write_cell(tmp_path, {"A": [TWO_ROWS]})
    status, _, errors, _ = run(capsys, tmp_path, "absent", lef=tmp_path / "case.lef", gds=tmp_path / "case.gds")
    assert status == 1
    assert f"no MACRO absent in {tmp_path / 'case.lef'}" in errors


def test_pin_without_li1_label_fails(tmp_path, capsys):
    write_cell(tmp_path, {"A": [TWO_ROWS], "B": [(1.0, 0.765, 1.52, 1.285)]}, labels={"A": (0.4, 1.0)})
    status, _, errors, _ = run(capsys, tmp_path, "case")
    assert status == 1
    assert "pin B has no li1 shape" in errors


def test_label_off_the_li1_fails(tmp_path, capsys):
    write_cell(tmp_path, {"A": [TWO_ROWS]}, labels={"A": (1.2, 1.0)})
    status, _, errors, _ = run(capsys, tmp_path, "case")
    assert status == 1
    assert "the li1 label of pin A lies on no li1 shape" in errors


@pytest.mark.parametrize("old, new, message", [
    ("RECT -0.145 -0.115 0.145 0.115 ;", "RECT -0.145 -0.115 0.145 ;", "via L1M1_PR: RECT needs four numbers"),
    ("RECT -0.115 -0.145 0.115 0.145 ;", "RECT -0.115 -0.145 0.115 O.145 ;", "'O.145' is not a number"),
    ("RECT -0.115 -0.145 0.115 0.145 ;", "RECT -0.115 -0.145 0.115 0.145", "via L1M1_PR_R: statement without"),
    ("  LAYER met1 ;\n  RECT -0.145 -0.115 0.145 0.115 ;\n", "",
     "via L1M1_PR must have the layers li1, mcon and met1, it has li1, mcon"),
    ("END L1M1_PR_R", "", "VIA L1M1_PR_R has no END L1M1_PR_R line"),
    ("RECT -0.085 -0.085 0.085 0.085 ;\n  LAYER met1", "RECT -0.085 -0.085 -0.085 0.085 ;\n  LAYER met1",
     "via L1M1_PR: RECT -0.085 -0.085 -0.085 0.085 is empty"),
], ids=["three_numbers", "letter", "no_semicolon", "no_met1", "no_end", "empty"])
def test_garbled_via_fails(tmp_path, capsys, old, new, message):
    write_cell(tmp_path, {"A": [TWO_ROWS]})
    tech = tmp_path / "garbled.tlef"
    tech.write_text(replaced(TECH_LEF.read_text(), old, new))
    status, lines, errors, _ = run(capsys, tmp_path, "case", tech=tech)
    assert status == 1
    assert message in errors
    assert lines == []


def test_tech_lef_without_li1_via_fails(tmp_path, capsys):
    write_cell(tmp_path, {"A": [TWO_ROWS]})
    text = TECH_LEF.read_text()
    tech = tmp_path / "no_via.tlef"
    tech.write_text(text[:text.index("VIA L1M1_PR DEFAULT")] + "END LIBRARY\n")
    status, _, errors, _ = run(capsys, tmp_path, "case", tech=tech)
    assert status == 1
    assert "has no li1-to-met1 via" in errors


@pytest.mark.parametrize("table, message", [
    ("", "LAYER met1 has no SPACING"),
    ("  SPACINGTABLE\n     PARALLELRUNLENGTH 0 0.5\n     WIDTH 0 0.14 0.14\n     WIDTH 3 0.28 0.28 ;\n",
     "SPACINGTABLE with 2 run lengths is not supported"),
    ("  SPACINGTABLE\n     PARALLELRUNLENGTH 0\n     WIDTH 0 0.14\n     WIDTH 3 ;\n",
     "SPACINGTABLE row cannot be read: WIDTH 3"),
], ids=["none", "two_run_lengths", "short_row"])
def test_unreadable_met1_spacing_fails(tmp_path, capsys, table, message):
    write_cell(tmp_path, {"A": [TWO_ROWS]})
    tech = tmp_path / "spacing.tlef"
    tech.write_text(replaced(TECH_LEF.read_text(), "  SPACINGTABLE\n     PARALLELRUNLENGTH 0\n"
                                                   "     WIDTH 0 0.14\n     WIDTH 3 0.28 ;\n", table))
    status, _, errors, _ = run(capsys, tmp_path, "case", tech=tech)
    assert status == 1
    assert message in errors


@pytest.mark.parametrize("width, spacing", [(3000, 140), (3005, 280)])
def test_wide_met1_needs_the_wider_spacing(width, spacing):
    assert pin_access.required_spacing([(0, 140), (3000, 280)], width) == spacing


@pytest.mark.parametrize("old, new, message", [
    ("make_tracks met1", "make_tracks met2", "must hold one make_tracks met1 line, it holds 0"),
    ("-y_pitch 0.34\nmake_tracks met2", "\nmake_tracks met2", "make_tracks met1 has no -y_pitch"),
    ("-x_pitch 0.34 -y_offset 0.17", "-x_pitch 0.34 -y_offset", "options cannot be read"),
], ids=["no_met1", "no_y_pitch", "odd_options"])
def test_garbled_tracks_fail(tmp_path, capsys, old, new, message):
    write_cell(tmp_path, {"A": [TWO_ROWS]})
    tracks = tmp_path / "make_tracks.tcl"
    tracks.write_text(replaced(TRACKS.read_text(), old, new))
    status, _, errors, _ = run(capsys, tmp_path, "case", tracks=tracks)
    assert status == 1
    assert message in errors


def test_unset_flow_home_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    write_cell(tmp_path, {"A": [TWO_ROWS]})
    status = pin_access.main(["case", "--gds", str(tmp_path / "case.gds"), "--lef", str(tmp_path / "case.lef")])
    assert status == 1
    assert "FLOW_HOME must be set" in capsys.readouterr().err


# platform files

def test_platform_tracks_vias_and_spacing():
    tracks = pin_access.read_tracks(pin_access.expand(pin_access.TRACKS))
    assert (tracks.x_offset, tracks.x_pitch, tracks.y_offset, tracks.y_pitch) == (170, 340, 170, 340)
    tech = pin_access.read_tech(pin_access.expand(pin_access.TECH_LEF))
    assert [via.name for via in tech.vias] == ["L1M1_PR", "L1M1_PR_R", "L1M1_PR_M", "L1M1_PR_MR", "L1M1_PR_C"]
    assert tech.spacing == [(0, 140), (3000, 280)]
    assert tech.sites["unithd"] == (460, 2720)
    assert pin_access.offsets(tech.sites["unithd"][0], tracks) == 17


# insh_tspc_dff_1

def test_hand_count_of_d(tmp_path, capsys):
    # D is li1 from (0.15, 0.765) to (0.67, 1.285). A via's li1 is 0.17 square, so its centre
    # runs from x = 0.235 to 0.585 and y = 0.85 to 1.20. At offset 0 in N the tracks are at
    # x = 0.17, 0.51, 0.85 and y = 0.51, 0.85, 1.19, 1.53, so x = 0.51 and y = 0.85 and 1.19
    # fit. The L1M1_PR pads there reach from y = 0.735 to 1.305, far from the rails (top of
    # VGND 0.24, bottom of VPWR 2.48), and the cell has no other met1. That gives 2 points.
    status, _, _, report = run(capsys, tmp_path, CELL, gds=built_gds(), lef=CELL_LEF,
                               tech=pin_access.TECH_LEF, tracks=pin_access.TRACKS)
    assert status == 0
    assert report["cells"][CELL]["pins"]["D"]["counts"]["N"][0] == 2


def test_every_pin_of_the_cell_has_two(tmp_path, capsys):
    status, lines, errors, report = run(capsys, tmp_path, CELL, gds=built_gds(), lef=CELL_LEF,
                                        tech=pin_access.TECH_LEF, tracks=pin_access.TRACKS)
    assert status == 0, errors
    pins = report["cells"][CELL]["pins"]
    assert sorted(pins) == ["CLK", "D", "Q"]
    assert report["cells"][CELL]["offsets"] == 17
    assert report["cells"][CELL]["orientations"] == ["N", "FS", "FN", "S"]
    for pin, found in pins.items():
        assert found["least"] >= 2, pin
    assert len(lines) == 3


def test_lef_ports_are_the_gds_pin_shapes():
    layout, cell = pin_access.Layouts().cell(built_gds(), CELL)
    macro = pin_access.read_macro(CELL_LEF, CELL)
    text = CELL_LEF.read_text()
    for pin in pin_access.read_pins(layout, cell, macro, CELL):
        body = re.search(rf"^  PIN {pin.name}\n(.*?)^  END {pin.name}$", text, re.S | re.M).group(1)
        assert "LAYER li1 ;" in body and "LAYER met1" not in body
        ports = db.Region([db.Box(*(round(float(value) * 1000) for value in rect))
                           for rect in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", body)])
        assert (ports ^ pin.shape).is_empty(), pin.name


# kit flip-flops

def test_kit_flip_flops_are_reported_not_failed(tmp_path, capsys):
    out = tmp_path / "kit.json"
    status = pin_access.main(["--kit", "--json", str(out)])
    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    pins = json.loads(out.read_text())["cells"]["sky130_fd_sc_hd__dfxtp_1"]["pins"]
    assert pins["CLK"]["least"] == 0 and pins["D"]["least"] == 0
    assert "sky130_fd_sc_hd__dfxtp_1 CLK 0 offset 0 N  below 2" in lines
    assert len(lines) == 10


def test_kit_cell_fails_without_report_only(capsys):
    status = pin_access.main(["sky130_fd_sc_hd__dfxtp_1", "--gds", pin_access.KIT_GDS, "--lef", pin_access.KIT_LEF])
    assert status == 1
    assert "sky130_fd_sc_hd__dfxtp_1 pin CLK has 0 access points" in capsys.readouterr().err


# deliberate bug

def test_pin_off_tracks_fault(tmp_path, capsys):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "insh", copy / "insh", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "cells" / CELL, copy / "cells" / CELL, ignore=shutil.ignore_patterns("__pycache__"))
    layout = copy / "cells" / CELL / "layout.py"

    def least_of_d(gds):
        built = subprocess.run([sys.executable, str(layout), str(gds)], cwd=copy, capture_output=True, text=True)
        assert built.returncode == 0, built.stderr
        status, _, _, report = run(capsys, tmp_path, CELL, gds=gds, lef=CELL_LEF,
                                   tech=pin_access.TECH_LEF, tracks=pin_access.TRACKS)
        return status, report["cells"][CELL]["pins"]["D"]["least"]

    # status and least count of D: 0 and 2 before the patch, 1 and 1 after
    assert PATCH.read_text().startswith("Deliberate test bug")
    assert least_of_d(tmp_path / "before.gds") == (0, 2)

    # a repository of its own, so that git apply takes paths from the copy's root
    subprocess.run(["git", "init", "-q"], cwd=copy, check=True)
    applied = subprocess.run(["git", "apply", str(PATCH)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    assert least_of_d(tmp_path / "after.gds") == (1, 1)
