import os
from pathlib import Path

import pytest

from insh import ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# The benches run on the extracted netlist. While the layout does not exist yet, INSH_CAPTURE_NETLIST
# can name another netlist of the cell, such as cells/insh_tspc_dff_1/insh_tspc_dff_1.spice
# (a relative path is taken from the repository root).
NETLIST = ROOT / os.environ.get("INSH_CAPTURE_NETLIST", "build/extracted/insh_tspc_dff_1.spice")

# sample name and the level of D at its edge
TT_SAMPLES = {
    "qa1": 1, "qb1": 1, "qa2": 1, "qb2": 1, "qa3": 0, "qb3": 0,
    "qa4": 0, "qb4": 0, "qa5": 1, "qb5": 1, "qa6": 0, "qb6": 0,
}
SS_SAMPLES = {"q1": 0, "q2": 1, "q3": 0, "q4": 1, "q5": 1, "q6": 0}

MARGIN = 0.1


def misses(values, samples, vdd):
    """Samples further than the margin from the rail that D set at their edge."""
    return {name: values[name] for name, level in samples.items()
            if abs(values[name] - level * vdd) > MARGIN * vdd}


def simulate(case, corner_name, load, netlist, folder, names):
    if not netlist.is_file():
        pytest.fail(f"no netlist at {netlist}; run `signoff extract signoff/insh.toml insh_tspc_dff_1` first")
    corner = ngspice.corner(corner_name)
    deck = ngspice.fill((CASES / case).read_text(), {
        "LIBRARY": ngspice.model_library(),
        "SECTION": corner.section,
        "TEMP": corner.temp,
        "VDD": corner.vdd,
        "NETLIST": netlist,
        "LOAD": load,
    })
    return ngspice.run(deck, folder, names), corner.vdd


def check(values, samples, vdd, folder):
    wrong = misses(values, samples, vdd)
    measured = ", ".join(f"{name} = {values[name]:.3f} V (D was {samples[name]})" for name in samples)
    assert not wrong, f"Q off its rail at {', '.join(wrong)}; measured {measured}; vdd {vdd} V; run in {folder}"


def test_capture_tt(tmp_path):
    values, vdd = simulate("capture_tt.sp", "tt_025C_1v80", "10f", NETLIST, tmp_path, TT_SAMPLES)
    check(values, TT_SAMPLES, vdd, tmp_path)


def test_capture_ss_heavy_load(tmp_path):
    values, vdd = simulate("capture_ss_heavy.sp", "ss_100C_1v60", "0.162p", NETLIST, tmp_path, SS_SAMPLES)
    check(values, SS_SAMPLES, vdd, tmp_path)


def test_capture_ff_heavy_load(tmp_path):
    """The conditional keeper leaves no current ratio to reverse at the fast corner (finding R10)."""
    values, vdd = simulate("capture_ss_heavy.sp", "ff_n40C_1v95", "0.162p", NETLIST, tmp_path, SS_SAMPLES)
    check(values, SS_SAMPLES, vdd, tmp_path)


def test_tt_bench_rejects_a_transparent_latch(tmp_path):
    latch = CASES / "transparent_latch.spice"
    values, vdd = simulate("capture_tt.sp", "tt_025C_1v80", "10f", latch, tmp_path, TT_SAMPLES)
    wrong = misses(values, TT_SAMPLES, vdd)
    early = {name for name in TT_SAMPLES if name.startswith("qa")}
    assert early <= set(wrong), f"the latch passed at {sorted(early - set(wrong))}: {values}"


def test_ss_bench_rejects_a_keeper_fed_from_q(tmp_path):
    flop = CASES / "keeper_from_q.spice"
    values, vdd = simulate("capture_ss_heavy.sp", "ss_100C_1v60", "0.162p", flop, tmp_path, SS_SAMPLES)
    assert misses(values, SS_SAMPLES, vdd), f"the flop with a keeper fed from Q passed: {values}"


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="no netlist"):
        simulate("capture_tt.sp", "tt_025C_1v80", "10f", tmp_path / "none.spice", tmp_path, TT_SAMPLES)


@pytest.mark.parametrize("value, level, missed", [
    (0.179, 0, False), (0.181, 0, True), (-0.181, 0, True),
    (1.621, 1, False), (1.619, 1, True), (1.981, 1, True),
])
def test_margin(value, level, missed):
    assert bool(misses({"q": value}, {"q": level}, 1.8)) == missed
