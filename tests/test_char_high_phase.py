"""The high-phase bench's reading of a Liberty file, its jobs and its verdict, on made-up tables."""

import pytest

from insh.char import high_phase, liberty, library
from insh.char.high_phase import HighPhaseError
from test_char_library import CASES, CELL, CORNER, DEFINITION, NETLIST, gathered

NS = 1e-9
# the made-up constraint of gathered(): base + 0.1 CLK slew - 0.05 D slew, in ns
BASES = {("setup", "rise"): 0.04, ("setup", "fall"): 0.06, ("hold", "rise"): -0.02, ("hold", "fall"): 0.0}


def write(tmp_path, results=None, name="insh_test.lib"):
    lines, sizes = library.cell_lines(CELL, CORNER, gathered() if results is None else results, 15.0)
    path = tmp_path / name
    path.write_text("\n".join(liberty.header("insh_test", CORNER, "pytest") + liberty.templates(sizes) + lines
                              + ["}", ""]))
    return path


def test_stated_reads_each_table(tmp_path):
    tables = high_phase.stated(write(tmp_path), CELL)
    assert sorted(tables) == sorted(BASES)
    for key, base in BASES.items():
        assert sorted(tables[key]) == [(row, column) for row in (0.01, 0.5, 1.5) for column in (0.01, 0.1667, 0.5)]
        for (row, column), value in tables[key].items():
            assert value == pytest.approx(base + 0.1 * row - 0.05 * column, abs=1e-9), (key, row, column)


def test_stated_keeps_rise_and_fall_apart(tmp_path):
    """Rise and fall differ by 20 ps in the made-up tables; each is read from its own group."""
    tables = high_phase.stated(write(tmp_path), CELL)
    assert tables[("hold", "fall")][(0.01, 0.01)] - tables[("hold", "rise")][(0.01, 0.01)] == \
        pytest.approx(0.02, abs=1e-9)
    assert tables[("setup", "fall")][(1.5, 0.5)] - tables[("setup", "rise")][(1.5, 0.5)] == \
        pytest.approx(0.02, abs=1e-9)


def test_missing_liberty(tmp_path):
    with pytest.raises(Exception, match="no Liberty file"):
        high_phase.stated(tmp_path / "absent.lib", CELL)


def test_garbled_liberty():
    with pytest.raises(Exception, match="not readable Liberty"):
        high_phase.stated(CASES / "garbled.lib", CELL)


def test_missing_table(tmp_path):
    path = write(tmp_path)
    text = path.read_text()
    start = text.index('timing_type : "hold_rising"')
    path.write_text(text[:start] + 'timing_type : "nochange_high_high"' + text[start + len('timing_type : "hold_rising"'):])
    with pytest.raises(HighPhaseError, match="no hold rise, hold fall table"):
        high_phase.stated(path, CELL)


def test_missing_point(tmp_path):
    """An index without a planned slew is refused, not read at the nearest point."""
    path = write(tmp_path)
    text = path.read_text()
    assert 'index_2("0.0100000, 0.1667000, 0.5000000")' in text
    path.write_text(text.replace('index_2("0.0100000, 0.1667000, 0.5000000")', 'index_2("0.0100000, 0.1667000, 0.4000000")'))
    with pytest.raises(liberty.LibertyError, match="holds no 0.5"):
        high_phase.stated(path, CELL)


def test_plan_gives_each_table_a_job(tmp_path):
    tables = high_phase.stated(write(tmp_path), CELL)
    jobs = high_phase.plan(CELL, CORNER, NETLIST, DEFINITION, tables)
    assert [job["name"] for job in jobs] == [f"{kind}_{direction}" for kind, direction in tables]
    for job in jobs:
        kind, direction = job["name"].split("_")
        assert len(job["tasks"]) == 9
        for task in job["tasks"]:
            assert (task["kind"], task["of"], task["direction"]) == ("capture", kind, direction)
            assert task["value"] == tables[(kind, direction)][(task["slew_clock"], task["slew_data"])]


def results_for(jobs, lost=()):
    return [{"results": [{"task": task, "result": {"holds": (job["name"], index) not in lost, "long_phase_ns": 800.0}}
                         for index, task in enumerate(job["tasks"])]} for job in jobs]


@pytest.fixture
def jobs(tmp_path):
    return high_phase.plan(CELL, CORNER, NETLIST, DEFINITION, high_phase.stated(write(tmp_path), CELL))


def test_judge_all_hold(jobs):
    lines, lost = high_phase.judge(jobs, results_for(jobs))
    assert lost == []
    assert lines[0] == "tt_025C_1v80 insh_test_dff setup rise: 9 of 9 points hold through 800 ns of CLK high"


@pytest.mark.parametrize("where", [("setup_rise", 0), ("hold_fall", 8)])
def test_judge_one_lost(jobs, where):
    lines, lost = high_phase.judge(jobs, results_for(jobs, lost={where}))
    job = next(job for job in jobs if job["name"] == where[0])
    assert lost == [dict(job["tasks"][where[1]], corner="tt_025C_1v80", cell="insh_test_dff")]
    line = next(line for line in lines if where[0].replace("_", " ") in line)
    assert "8 of 9 points hold" in line and "lost at CLK" in line


def test_judge_missing_result(jobs):
    results = results_for(jobs)
    results[2]["results"].pop()
    with pytest.raises(HighPhaseError, match="8 results for 9 points"):
        high_phase.judge(jobs, results)
    with pytest.raises(HighPhaseError, match="results for"):
        high_phase.judge(jobs, results_for(jobs)[:-1])


def test_judge_result_of_another_point(jobs):
    results = results_for(jobs)
    results[0]["results"][0]["task"] = dict(results[0]["results"][0]["task"], value=0.5)
    with pytest.raises(HighPhaseError, match="does not answer its point"):
        high_phase.judge(jobs, results)


def test_judge_garbled_outcome(jobs):
    results = results_for(jobs)
    results[1]["results"][3]["result"]["holds"] = "yes"
    with pytest.raises(HighPhaseError, match="does not answer its point"):
        high_phase.judge(jobs, results)



def test_main_without_a_netlist(tmp_path):
    with pytest.raises(HighPhaseError, match="no netlist"):
        high_phase.main(["--corner", "tt_025C_1v80", "--lib", str(write(tmp_path)), "--netlist",
                         str(tmp_path / "absent.spice"), "insh_tspc_dff_1"])


def test_main_with_an_unknown_cell(tmp_path):
    with pytest.raises(HighPhaseError, match="no definition of nokit_dff"):
        high_phase.main(["--corner", "tt_025C_1v80", "--lib", str(write(tmp_path)), "nokit_dff"])
