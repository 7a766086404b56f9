import os
from concurrent.futures import ThreadPoolExecutor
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


# the five runs start together, one ngspice each, because each spends most of its time loading the models
RUNS = {
    "tt": ("capture_tt.sp", "tt_025C_1v80", "10f", NETLIST, TT_SAMPLES),
    "ss_heavy": ("capture_ss_heavy.sp", "ss_100C_1v60", "0.162p", NETLIST, SS_SAMPLES),
    "ff_heavy": ("capture_ss_heavy.sp", "ff_n40C_1v95", "0.162p", NETLIST, SS_SAMPLES),
    "latch": ("capture_tt.sp", "tt_025C_1v80", "10f", CASES / "transparent_latch.spice", TT_SAMPLES),
    "keeper_from_q": ("capture_ss_heavy.sp", "ss_100C_1v60", "0.162p", CASES / "keeper_from_q.spice", SS_SAMPLES),
}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("capture")
    with ThreadPoolExecutor(max_workers=len(RUNS)) as pool:
        started = {name: pool.submit(simulate, case, corner, load, netlist, folder / name, samples)
                   for name, (case, corner, load, netlist, samples) in RUNS.items()}
    return {name: (future, folder / name) for name, future in started.items()}


def result(runs, name):
    future, folder = runs[name]
    values, vdd = future.result()
    return values, vdd, folder


def test_capture_tt(runs):
    values, vdd, folder = result(runs, "tt")
    check(values, TT_SAMPLES, vdd, folder)


def test_capture_ss_heavy_load(runs):
    values, vdd, folder = result(runs, "ss_heavy")
    check(values, SS_SAMPLES, vdd, folder)


def test_capture_ff_heavy_load(runs):
    """The conditional keeper leaves no current ratio to reverse at the fast corner (finding R10)."""
    values, vdd, folder = result(runs, "ff_heavy")
    check(values, SS_SAMPLES, vdd, folder)


def test_tt_bench_rejects_a_transparent_latch(runs):
    values, vdd, _ = result(runs, "latch")
    wrong = misses(values, TT_SAMPLES, vdd)
    early = {name for name in TT_SAMPLES if name.startswith("qa")}
    assert early <= set(wrong), f"the latch passed at {sorted(early - set(wrong))}: {values}"


def test_ss_bench_rejects_a_keeper_fed_from_q(runs):
    values, vdd, _ = result(runs, "keeper_from_q")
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
