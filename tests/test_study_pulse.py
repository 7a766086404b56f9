import importlib.util
from pathlib import Path

import pytest


ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("study_pulse", ROOT / "scripts" / "study_pulse.py")
study_pulse = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study_pulse)


def test_ratios_just_inside_and_just_past_each_limit():
    low, high = study_pulse.RATIO_LIMITS
    _, reasons = study_pulse.compare([100 * low, 100 * high], [100.0, 100.0])
    assert reasons == []
    _, reasons = study_pulse.compare([100 * low - 0.1, 100.0], [100.0, 100.0])
    assert len(reasons) == 1 and "0.01 ns" in reasons[0]
    _, reasons = study_pulse.compare([100.0, 100 * high + 0.1], [100.0, 100.0])
    assert len(reasons) == 1 and "0.2 ns" in reasons[0]


def test_a_factor_of_two_either_way_fails():
    _, reasons = study_pulse.compare([200.0, 50.0], [100.0, 100.0])
    assert len(reasons) == 2


def test_a_fixture_width_of_zero_fails():
    with pytest.raises(study_pulse.StudyError):
        study_pulse.compare([100.0, 100.0], [100.0, 0.0])


def test_bench_log_in_order(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("width_sharp = 2.1e-10\npulse_ps            =  2.10000e+02\npulse_ps = 1.891e+02\n")
    assert study_pulse.bench_widths(log) == [210.0, 189.1]


def test_bench_log_missing_short_or_garbled_fails(tmp_path):
    with pytest.raises(study_pulse.StudyError):
        study_pulse.bench_widths(tmp_path / "none.log")
    log = tmp_path / "run.log"
    log.write_text("pulse_ps = 2.1e+02\n")
    with pytest.raises(study_pulse.StudyError):
        study_pulse.bench_widths(log)
    log.write_text("pulse_ps = 2.1e+02\npulse_ps = failed\n")
    with pytest.raises(study_pulse.StudyError):
        study_pulse.bench_widths(log)
