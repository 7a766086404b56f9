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


def libraries(**corners):
    return {corner: liberty.read(CASES / f"lib_{name}.lib") for corner, name in corners.items()}


# reading the hand-written tables

PULSE = {"latches": 10, "wire_um": {}}


def test_total_load_by_hand():
    # ten latches of 2 fF, and 30 um of met1 and of met2 (5.17 and 4.09 fF)
    library = libraries(tt="tt")["tt"]
    assert pulse_range.total_load(PULSE, library) == pytest.approx(0.02)
    wired = {"latches": 10, "wire_um": {"met1": 30, "met2": 30}}
    assert pulse_range.total_load(wired, library) == pytest.approx(0.02 + (30 * 0.172375 + 30 * 0.136233) / 1e3)


def test_total_load_of_an_unknown_layer_fails():
    with pytest.raises(pulse_range.RangeError):
        pulse_range.total_load({"latches": 10, "wire_um": {"met9": 30}}, libraries(tt="tt")["tt"])


def test_delivered_slew_on_the_slowest_clock_row_at_the_load():
    # 0.05 ns at 10 fF and 0.15 ns at 30 fF on the last row
    assert pulse_range.delivered_slew(libraries(tt="tt")["tt"], "insh_pgen_1", 0.02) == pytest.approx(0.1)


def test_load_at_and_just_past_the_max_capacitance():
    library = libraries(tt="tt")["tt"]
    assert pulse_range.delivered_slew(library, "insh_pgen_1", 0.03) == pytest.approx(0.15)
    with pytest.raises(pulse_range.RangeError, match="max_capacitance"):
        pulse_range.delivered_slew(library, "insh_pgen_1", 0.0301)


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

def sdc(longest=0.3, borrow=0.09):
    return {"pulse_longest": longest, "borrow_limit": borrow}


def test_the_hand_case_passes():
    figures, reasons = pulse_range.check(PULSE, {"tt": (200.0, 300.0)}, {"tt": (200.0, 300.0)}, sdc(), libraries(tt="tt"))
    assert reasons == []
    assert figures["tt"]["least_write_ps"] == pytest.approx(150.0)
    assert figures["tt"]["setup_ps"] == pytest.approx(110.0)


def test_least_width_at_and_just_below_the_margin():
    # 1.3 times 150 ps is 195 ps; the borrow is then 195 - 110 = 85 ps
    _, reasons = pulse_range.check(PULSE, {"tt": (195.0, 300.0)}, {"tt": (195.0, 300.0)}, sdc(borrow=0.085),
                                   libraries(tt="tt"))
    assert reasons == []
    _, reasons = pulse_range.check(PULSE, {"tt": (194.0, 300.0)}, {"tt": (194.0, 300.0)}, sdc(borrow=0.084),
                                   libraries(tt="tt"))
    assert len(reasons) == 1 and "below 1.3 times" in reasons[0]


def test_spec_rows_must_state_the_same_range():
    _, reasons = pulse_range.check(PULSE, {"tt": (200.0, 300.0)}, {"tt": (200.0, 301.0)}, sdc(), libraries(tt="tt"))
    assert len(reasons) == 1 and "spec row" in reasons[0]
    _, reasons = pulse_range.check(PULSE, {"tt": (200.0, 300.0)}, {}, sdc(), libraries(tt="tt"))
    assert any("cover" in reason for reason in reasons)


def test_sdc_must_end_the_pulse_at_the_longest_width():
    _, reasons = pulse_range.check(PULSE, {"tt": (200.0, 300.0)}, {"tt": (200.0, 300.0)}, sdc(longest=0.301),
                                   libraries(tt="tt"))
    assert len(reasons) == 1 and "longest" in reasons[0]


def test_borrow_just_past_the_limit_fails():
    _, reasons = pulse_range.check(PULSE, {"tt": (200.0, 300.0)}, {"tt": (200.0, 300.0)}, sdc(borrow=0.091),
                                   libraries(tt="tt"))
    assert len(reasons) == 1 and "borrowing" in reasons[0]


@pytest.mark.parametrize("least_tt, least_ss, borrow", [(200.0, 260.0, 0.07), (250.0, 260.0, 0.07),
                                                        (200.0, 320.0, 0.09)])
def test_borrow_is_taken_where_the_difference_is_least_in_either_order(least_tt, least_ss, borrow):
    # tt: least - 110 ps; ss: least - 190 ps
    ranges = {"tt": (least_tt, 400.0), "ss": (least_ss, 400.0)}
    _, reasons = pulse_range.check(PULSE, ranges, dict(ranges), sdc(longest=0.4, borrow=borrow),
                                   libraries(tt="tt", ss="ss"))
    assert reasons == []


def test_borrow_is_never_below_zero():
    # 150 ps less a setup of 190 ps; the margin fails, the borrow of 0 stands
    ranges = {"ss": (150.0, 300.0)}
    _, reasons = pulse_range.check(PULSE, ranges, dict(ranges), sdc(borrow=0.0), libraries(ss="ss"))
    assert len(reasons) == 1 and "below 1.3 times" in reasons[0]


def test_longest_is_the_greatest_over_corners_in_either_order():
    for greatest_tt, greatest_ss in ((300.0, 400.0), (400.0, 300.0)):
        ranges = {"tt": (200.0, greatest_tt), "ss": (260.0, greatest_ss)}
        _, reasons = pulse_range.check(PULSE, ranges, dict(ranges), sdc(longest=0.4, borrow=0.07),
                                       libraries(tt="tt", ss="ss"))
        assert reasons == []


# inputs

def test_the_case_files_pass_end_to_end():
    assert pulse_range.main(["--definition", str(CASES / "definition.json"), "--lib", str(CASES / "lib_{corner}.lib"),
                             "--config", str(CASES / "rows.toml"), "--sdc", str(CASES / "constraint.sdc")]) == 0


def test_missing_liberty_fails(tmp_path):
    assert pulse_range.main(["--definition", str(CASES / "definition.json"), "--lib", str(tmp_path / "{corner}.lib"),
                             "--config", str(CASES / "rows.toml"), "--sdc", str(CASES / "constraint.sdc")]) == 1


def test_garbled_definition_fails(tmp_path):
    path = tmp_path / "definition.json"
    path.write_text(json.dumps({"pulse": {"width_ps": {"tt": [300, 200]}}}))
    with pytest.raises(pulse_range.RangeError):
        pulse_range.stated(path)
    path.write_text("{")
    with pytest.raises(pulse_range.RangeError):
        pulse_range.stated(path)


def test_sdc_without_a_value_or_with_a_word_fails(tmp_path):
    path = tmp_path / "constraint.sdc"
    path.write_text("set pulse_longest 0.3\n")
    with pytest.raises(pulse_range.RangeError):
        pulse_range.sdc_values(path)
    path.write_text("set pulse_longest 0.3\nset borrow_limit none\n")
    with pytest.raises(pulse_range.RangeError):
        pulse_range.sdc_values(path)


def test_spec_row_without_one_corner_fails(tmp_path):
    path = tmp_path / "rows.toml"
    path.write_text('[[spec]]\nname = "x"\nfigure = "pgen_pulse.pulse_ps"\nmin = 1\nmax = 2\n')
    with pytest.raises(pulse_range.RangeError):
        pulse_range.spec_rows(path)


def test_liberty_without_the_latch_fails():
    with pytest.raises(ngspice.NgspiceError):
        pulse_range.least_write(libraries(tt="tt")["tt"], "insh_plat_2", 0.1)


def test_the_committed_range_holds():
    # the definition, lib/, signoff/insh.toml and block/constraint.sdc as committed
    assert pulse_range.main([]) == 0
