import copy

import pytest

from insh.char import profile, worker
from insh.char.profile import PARTS, ProfileError


def task(kind, seconds, **parts):
    item = {"task": {"kind": kind}, "seconds": seconds}
    if parts:
        item["parts"] = parts
    return item


RESULT = {
    "job_seconds": 100.0,
    "load_seconds": 2.0,
    "results": [
        task("delay", 10.0),
        task("clock_energy", 1.5),
        task("setup", 30.0, short=12.0, long_phase=18.0),
        task("hold", 5.0, short=5.0),
        task("confirm", 4.0, long_phase=4.0),
        task("capture", 1.0),
        task("pulse", 20.0, short=20.0),
        task("leakage", 3.0),
    ],
}


def result(**changes):
    changed = copy.deepcopy(RESULT)
    changed.update(changes)
    return changed


def job(cell, corner, transients=10, **parts):
    return {"name": "tables", "cell": cell, "corner": corner, "transients": transients,
            "parts": dict.fromkeys(PARTS, 0.0) | parts}


# parts of one job

def test_parts():
    assert profile.parts(RESULT) == {"models": 2.0, "tables": 11.5, "searches": 17.0, "long_phases": 18.0,
                                     "confirming": 5.0, "pulse_widths": 20.0, "leakage": 3.0, "other": 23.5}


def test_parts_add_up_to_the_job():
    assert sum(profile.parts(RESULT).values()) == pytest.approx(100.0)


def test_parts_rounded():
    parts = profile.parts(result(job_seconds=10.0, load_seconds=1.234, results=[task("delay", 2.345)]))
    assert (parts["models"], parts["tables"], parts["other"]) == (1.23, 2.35, 6.42)


def test_every_task_of_the_worker_has_a_part():
    for kind in [*worker.TASKS, "leakage"]:
        profile.parts(result(job_seconds=10.0, results=[task(kind, 1.0)]))


def test_unknown_task_kind():
    with pytest.raises(ProfileError, match="task kind 'nokind' belongs to no part"):
        profile.parts(result(results=[task("delay", 1.0), task("nokind", 1.0)]))


@pytest.mark.parametrize("key", ["job_seconds", "load_seconds", "results"])
def test_job_key_missing(key):
    garbled = result()
    del garbled[key]
    with pytest.raises(ProfileError, match=f"a job result lacks '{key}'"):
        profile.parts(garbled)


@pytest.mark.parametrize("key", ["task", "seconds"])
def test_task_key_missing(key):
    item = task("delay", 1.0)
    del item[key]
    with pytest.raises(ProfileError, match=f"a job result lacks '{key}'"):
        profile.parts(result(results=[item]))


def test_task_without_its_kind():
    with pytest.raises(ProfileError, match="a job result lacks 'kind'"):
        profile.parts(result(results=[{"task": {}, "seconds": 1.0}]))


def test_parts_up_to_half_a_second_over_the_job():
    # the tasks add up to 76.5 s, and the job's own clock may lag the tasks' by half a second
    assert profile.parts(result(job_seconds=76.0))["other"] == 0.0
    with pytest.raises(ProfileError, match="the parts add up to 76.5 s, more than the job's 75.9 s"):
        profile.parts(result(job_seconds=75.9))


# rows and the table

def test_rows_add_the_jobs_of_each_cell_and_corner():
    summaries = [{"jobs": [job("insh_test_dff", "tt_025C_1v80", 10, tables=4.0),
                           job("insh_test_dff", "tt_025C_1v80", 5, searches=7.5)]},
                 {"jobs": [job("insh_test_dff", "tt_025C_1v80", 1, tables=1.0),
                           job("insh_test_dff", "ss_100C_1v60", 2, other=3.0)]}]
    found = profile.rows(summaries)
    assert list(found) == [("insh_test_dff", "tt_025C_1v80"), ("insh_test_dff", "ss_100C_1v60")]
    typical = found[("insh_test_dff", "tt_025C_1v80")]
    assert (typical["jobs"], typical["transients"], typical["tables"], typical["searches"]) == (3, 16, 5.0, 7.5)
    assert found[("insh_test_dff", "ss_100C_1v60")]["other"] == 3.0


def test_rows_of_a_job_without_parts():
    bare = job("insh_test_dff", "tt_025C_1v80")
    del bare["parts"]
    with pytest.raises(ProfileError, match="job tables of .* has no profile of every part"):
        profile.rows([{"jobs": [job("insh_test_dff", "tt_025C_1v80"), bare]}])


def test_rows_of_a_job_short_of_a_part():
    short = job("insh_test_dff", "tt_025C_1v80")
    del short["parts"]["leakage"]
    with pytest.raises(ProfileError, match="has no profile of every part"):
        profile.rows([{"jobs": [short]}])


def test_table_keeps_the_order_asked():
    found = profile.rows([{"jobs": [job("insh_a", "tt_025C_1v80", 3, tables=10.4),
                                    job("insh_b", "tt_025C_1v80", 4, searches=20.0, other=1.0)]}])
    lines = profile.table(found, [("insh_b", "tt_025C_1v80"), ("insh_a", "tt_025C_1v80")], "new")
    assert lines[0] == ("| Cell | Corner | Searches | Jobs | Transients | Models | Tables | Searches, short runs | "
                        "Searches, long phases | Confirming runs | Pulse widths | Leakage | Process and files | All |")
    assert lines[1] == "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    assert lines[2:] == ["| insh_b | tt_025C_1v80 | new | 1 | 4 | 0 | 0 | 20 | 0 | 0 | 0 | 0 | 1 | 21 |",
                         "| insh_a | tt_025C_1v80 | new | 1 | 3 | 0 | 10 | 0 | 0 | 0 | 0 | 0 | 0 | 10 |",
                         "| all | | new | 2 | 7 | 0 | 10 | 20 | 0 | 0 | 0 | 0 | 1 | 31 |"]


def test_table_columns_match_its_head():
    found = profile.rows([{"jobs": [job("insh_a", "tt_025C_1v80", 3, tables=10.4)]}])
    lines = profile.table(found, [("insh_a", "tt_025C_1v80")], "seeded")
    assert len({line.count("|") for line in lines}) == 1


def test_table_of_seeded_searches():
    found = profile.rows([{"jobs": [job("insh_a", "tt_025C_1v80", 3, tables=10.4)]}])
    lines = profile.table(found, [("insh_a", "tt_025C_1v80")], "seeded")
    assert lines[2:] == ["| insh_a | tt_025C_1v80 | seeded | 1 | 3 | 0 | 10 | 0 | 0 | 0 | 0 | 0 | 0 | 10 |",
                         "| all | | seeded | 1 | 3 | 0 | 10 | 0 | 0 | 0 | 0 | 0 | 0 | 10 |"]


def test_table_of_a_cell_not_run():
    found = profile.rows([{"jobs": [job("insh_a", "tt_025C_1v80")]}])
    with pytest.raises(ProfileError, match="no jobs of insh_a at ss_100C_1v60"):
        profile.table(found, [("insh_a", "tt_025C_1v80"), ("insh_a", "ss_100C_1v60")], "new")
