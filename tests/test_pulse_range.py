import importlib.util
import json
from pathlib import Path

import pytest

from insh import ngspice
from insh.char import liberty

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "pulse_range"
SPEC = importlib.util.spec_from_file_location("pulse_range", ROOT / "scripts" / "pulse_range.py")
pulse_range = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pulse_range)

PULSE = {"latches": 10, "wire_um": {}}


def libraries(**corners):
    return {corner: liberty.read(CASES / f"lib_{name}.lib") for corner, name in corners.items()}


# reading the hand-written tables

def test_total_load_by_hand():
    # ten latches of 2 fF, and 30 um of met1 and of met2 (5.17 and 4.09 fF)
    library = libraries(tt="tt")["tt"]
    assert pulse_range.total_load(PULSE, library) == pytest.approx(0.02)
    wired = {"latches": 10, "wire_um": {"met1": 30, "met2": 30}}
    assert pulse_range.total_load(wired, library) == pytest.approx(0.02 + (30 * 0.172375 + 30 * 0.136233) / 1e3)


def test_total_load_of_an_unknown_layer_fails():
    with pytest.raises(pulse_range.RangeError):
        pulse_range.total_load({"latches": 10, "wire_um": {"met9": 30}}, libraries(tt="tt")["tt"])


def test_generator_width_is_the_least_over_the_clock_rows():
    # at 20 fF: rows 0.11 to 0.38 ns and 0.13 to 0.39 ns, so 0.27 and 0.26 ns
    assert pulse_range.generator_width(libraries(tt="tt")["tt"], "insh_pgen_1", 0.02) == pytest.approx(0.26)


def test_load_at_and_just_past_the_max_capacitance():
    library = libraries(tt="tt")["tt"]
    assert pulse_range.generator_width(library, "insh_pgen_1", 0.03) == pytest.approx(0.27)
    with pytest.raises(pulse_range.RangeError, match="max_capacitance"):
        pulse_range.generator_width(library, "insh_pgen_1", 0.0301)


def test_least_write_by_hand():
    # 0.1 ns lies halfway between 0.05 ns (100 ps) and 0.15 ns (200 ps)
    assert pulse_range.least_write(libraries(tt="tt")["tt"], "insh_plat_1", 0.1) == pytest.approx(0.15)


def test_setup_is_the_largest_over_both_edges_and_data_transitions():
    # rise at D 0.15 ns: 0.10 at 0.05 and 0.12 at 0.15, so 0.11 at 0.1
    assert pulse_range.latch_setup(libraries(tt="tt")["tt"], "insh_plat_1", 0.1) == pytest.approx(0.11)
    assert pulse_range.latch_setup(libraries(ss="ss")["ss"], "insh_plat_1", 0.1) == pytest.approx(0.19)


def test_interpolation_refuses_a_point_outside_the_index():
    with pytest.raises(pulse_range.RangeError):
        pulse_range.interpolate([0.01, 0.15], [1.0, 2.0], 0.2)
    with pytest.raises(pulse_range.RangeError):
        pulse_range.interpolate([0.15, 0.01], [1.0, 2.0], 0.1)


# the checks

def sdc(margin=0.04, borrow=0.09):
    return {"pulse_margin": margin, "borrow_limit": borrow}


def check(ranges, rows=None, margin=0.04, borrow=0.09, **corners):
    return pulse_range.check(PULSE, ranges, dict(ranges) if rows is None else rows, sdc(margin, borrow),
                             libraries(**(corners or {"tt": "tt"})))


def test_the_hand_case_passes():
    figures, reasons = check({"tt": (200.0, 300.0, 100.0)})
    assert reasons == []
    assert figures["tt"]["least_write_ps"] == pytest.approx(150.0)
    assert figures["tt"]["setup_ps"] == pytest.approx(110.0)
    assert figures["tt"]["liberty_width_ps"] == pytest.approx(260.0)


def test_least_width_at_and_just_below_the_margin():
    # 1.3 times 150 ps is 195 ps; the borrow is then 195 - 110 = 85 ps
    _, reasons = check({"tt": (195.0, 300.0, 100.0)}, borrow=0.085)
    assert reasons == []
    _, reasons = check({"tt": (194.0, 300.0, 100.0)}, borrow=0.084)
    assert len(reasons) == 1 and "below 1.3 times" in reasons[0]


def test_a_slower_stated_edge_asks_for_a_wider_pulse():
    # at a P edge of 0.12 ns the least write is 170 ps and 1.3 times that 221 ps; the setup is 114 ps
    _, reasons = check({"tt": (221.0, 300.0, 120.0)}, borrow=0.107)
    assert reasons == []
    _, reasons = check({"tt": (220.0, 300.0, 120.0)}, borrow=0.106)
    assert len(reasons) == 1 and "below 1.3 times" in reasons[0]


def test_spec_rows_must_state_the_same_figures():
    _, reasons = check({"tt": (200.0, 300.0, 100.0)}, rows={"tt": (200.0, 301.0, 100.0)})
    assert len(reasons) == 1 and "spec rows" in reasons[0]
    _, reasons = check({"tt": (200.0, 300.0, 100.0)}, rows={"tt": (200.0, 300.0, 110.0)})
    assert len(reasons) == 1 and "spec rows" in reasons[0]
    _, reasons = check({"tt": (200.0, 300.0, 100.0)}, rows={})
    assert any("cover" in reason for reason in reasons)


def test_sdc_margin_at_and_just_past_the_greatest_width():
    # the greatest 300 ps less the Liberty's 260 ps
    _, reasons = check({"tt": (200.0, 300.0, 100.0)}, margin=0.041)
    assert len(reasons) == 1 and "extends the pulse clocks" in reasons[0]
    _, reasons = check({"tt": (200.0, 300.0, 100.0)}, margin=0.039)
    assert len(reasons) == 1 and "extends the pulse clocks" in reasons[0]


def test_a_liberty_pulse_past_the_greatest_width_fails():
    _, reasons = check({"tt": (200.0, 259.0, 100.0)}, margin=-0.001)
    assert any("passes the greatest stated width" in reason for reason in reasons)


def test_borrow_just_past_the_limit_fails():
    _, reasons = check({"tt": (200.0, 300.0, 100.0)}, borrow=0.091)
    assert len(reasons) == 1 and "borrowing" in reasons[0]


@pytest.mark.parametrize("least_tt, least_ss, borrow", [(200.0, 260.0, 0.07), (250.0, 260.0, 0.07),
                                                        (200.0, 320.0, 0.09)])
def test_borrow_is_taken_where_the_difference_is_least_in_either_order(least_tt, least_ss, borrow):
    # tt: least - 110 ps; ss: least - 190 ps
    _, reasons = check({"tt": (least_tt, 400.0, 100.0), "ss": (least_ss, 400.0, 100.0)}, margin=0.14,
                       borrow=borrow, tt="tt", ss="ss")
    assert reasons == []


@pytest.mark.parametrize("greatest_tt, greatest_ss", [(300.0, 400.0), (400.0, 300.0)])
def test_margin_is_the_greatest_over_corners_in_either_order(greatest_tt, greatest_ss):
    _, reasons = check({"tt": (200.0, greatest_tt, 100.0), "ss": (260.0, greatest_ss, 100.0)}, margin=0.14,
                       borrow=0.07, tt="tt", ss="ss")
    assert reasons == []


def test_a_least_width_below_the_setup_fails_and_borrows_nothing():
    # 150 ps against a setup of 190 ps: the margin and the setup fail, and the borrow of 0 stands
    _, reasons = check({"ss": (150.0, 300.0, 100.0)}, borrow=0.0, ss="ss")
    assert len(reasons) == 2
    assert any("below 1.3 times" in reason for reason in reasons)
    assert any("shorter than the latch's setup" in reason for reason in reasons)


# inputs

def test_the_case_files_pass_end_to_end():
    assert pulse_range.main(["--definition", str(CASES / "definition.json"), "--lib", str(CASES / "lib_{corner}.lib"),
                             "--config", str(CASES / "rows.toml"), "--sdc", str(CASES / "constraint.sdc")]) == 0


def test_missing_liberty_fails(tmp_path):
    assert pulse_range.main(["--definition", str(CASES / "definition.json"), "--lib", str(tmp_path / "{corner}.lib"),
                             "--config", str(CASES / "rows.toml"), "--sdc", str(CASES / "constraint.sdc")]) == 1


@pytest.mark.parametrize("pulse", [
    {"width_ps": {"tt": [300, 200]}, "p_transition_ps": {"tt": 100}},
    {"width_ps": {"tt": [200, 300]}, "p_transition_ps": {"ss": 100}},
    {"width_ps": {"tt": [200, 300]}, "p_transition_ps": {"tt": -1}},
    {"width_ps": {"tt": [200, 300]}},
])
def test_garbled_definition_fails(tmp_path, pulse):
    path = tmp_path / "definition.json"
    path.write_text(json.dumps({"pulse": pulse}))
    with pytest.raises(pulse_range.RangeError):
        pulse_range.stated(path)


def test_unreadable_definition_fails(tmp_path):
    path = tmp_path / "definition.json"
    path.write_text("{")
    with pytest.raises(pulse_range.RangeError):
        pulse_range.stated(path)


def test_sdc_without_a_value_or_with_a_word_fails(tmp_path):
    path = tmp_path / "constraint.sdc"
    path.write_text("set pulse_margin 0.04\n")
    with pytest.raises(pulse_range.RangeError):
        pulse_range.sdc_values(path)
    path.write_text("set pulse_margin 0.04\nset borrow_limit none\n")
    with pytest.raises(pulse_range.RangeError):
        pulse_range.sdc_values(path)


def test_spec_row_without_one_corner_fails(tmp_path):
    path = tmp_path / "rows.toml"
    path.write_text('[[spec]]\nname = "x"\nfigure = "pgen_pulse.pulse_ps"\nmin = 1\nmax = 2\n')
    with pytest.raises(pulse_range.RangeError):
        pulse_range.spec_rows(path)
    path.write_text('[[spec]]\nname = "x"\nfigure = "pgen_pulse.p_slew_ps"\ncorners = ["tt"]\nmin = 1\n')
    with pytest.raises(pulse_range.RangeError):
        pulse_range.spec_rows(path)


def test_liberty_without_the_latch_fails():
    with pytest.raises(ngspice.NgspiceError):
        pulse_range.least_write(libraries(tt="tt")["tt"], "insh_plat_2", 0.1)


def test_the_committed_range_holds():
    # the definition, lib/, signoff/insh.toml and block/constraint.sdc as committed
    assert pulse_range.main([]) == 0
