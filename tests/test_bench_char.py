import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from insh.char.profile import PARTS

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("bench_char", ROOT / "scripts" / "bench_char.py")
bench_char = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench_char)


def bench(tmp_path, *cells):
    """Run the script in its own process from the project's folder, as the Makefile does."""
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "bench_char.py"), "--out",
                           str(tmp_path / "profile.md"), "--folder", str(tmp_path / "bench"), "--corner",
                           "tt_025C_1v80", *cells], capture_output=True, text=True, cwd=ROOT, timeout=120,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)))


CASES = Path(__file__).parent / "cases" / "char" / "bench"


class Characteriser:
    """Stands in for the characteriser's process: keeps each command, and writes the summary of its pass where
    asked, from summaries by pass (new, or seeded where the command names a seeds file) or one for both. A pass
    named in failing exits with status 1."""

    def __init__(self, summaries=None, failing=()):
        self.summaries, self.failing = summaries, failing
        self.commands = []

    def __call__(self, command, **options):
        self.commands.append(command)
        folder = Path(command[command.index("--folder") + 1])
        cell = command[-1]
        start = "seeded" if "--seeds" in command else "new"
        summary = self.summaries.get(start) if isinstance(self.summaries, dict) and "jobs" not in self.summaries \
            else self.summaries
        if isinstance(summary, str):
            (folder / f"{cell}__corners.summary.json").write_text(summary)
        elif summary is not None:
            summary = dict(summary, jobs=[dict(job, cell=cell) for job in summary["jobs"]])
            (folder / f"{cell}__corners.summary.json").write_text(json.dumps(summary))
        return subprocess.CompletedProcess(command, 1 if start in self.failing else 0, "", "insh.char: boom\n")


def summary(wall, transients, tables):
    return {"wall_seconds": wall, "jobs": [{"name": "tables", "corner": "tt_025C_1v80", "transients": transients,
                                            "parts": dict.fromkeys(PARTS, 0.0) | {"tables": tables, "models": 1.0}}]}


SUMMARY = summary(61.6, 12, 50.0)
PASSES = {"new": SUMMARY, "seeded": summary(24.4, 5, 20.0)}


def main(monkeypatch, tmp_path, characteriser, *options):
    monkeypatch.setattr(bench_char.subprocess, "run", characteriser)
    return bench_char.main(["--out", str(tmp_path / "profile.md"), "--folder", str(tmp_path / "bench"),
                            "--corner", "tt_025C_1v80", *options])


def test_cell_that_does_not_exist(tmp_path):
    done = bench(tmp_path, "--cells", "nokit")
    assert done.returncode == 1
    assert done.stderr.startswith("bench_char: the characterisation of nokit failed: insh.char: ")
    assert "cells/nokit/definition.json" in done.stderr
    assert not (tmp_path / "profile.md").exists()


def test_kit_cell_that_does_not_exist(tmp_path):
    done = bench(tmp_path, "--kit-cells", "nokit")
    assert done.returncode == 1
    assert done.stderr.startswith("bench_char: the characterisation of nokit failed: ")
    assert "kit/nokit.json" in done.stderr


def test_no_cell(tmp_path):
    done = bench(tmp_path)
    assert done.returncode == 2
    assert done.stderr == "bench_char: name at least one cell\n"


@pytest.mark.parametrize("failing, runs", [(("new",), 1), (("seeded",), 2)])
def test_failing_characterisation(monkeypatch, tmp_path, capsys, failing, runs):
    characteriser = Characteriser(PASSES, failing=failing)
    assert main(monkeypatch, tmp_path, characteriser, "--cells", "insh_tspc_dff_1") == 1
    assert capsys.readouterr().err == "bench_char: the characterisation of insh_tspc_dff_1 failed: insh.char: boom\n"
    assert len(characteriser.commands) == runs
    assert not (tmp_path / "profile.md").exists()


def test_missing_summary(monkeypatch, tmp_path, capsys):
    assert main(monkeypatch, tmp_path, Characteriser(), "--cells", "insh_tspc_dff_1") == 1
    path = tmp_path / "bench" / "insh_tspc_dff_1" / "new" / "insh_tspc_dff_1__corners.summary.json"
    assert capsys.readouterr().err.startswith(f"bench_char: no readable summary at {path}: ")
    assert not (tmp_path / "profile.md").exists()


def test_missing_summary_of_the_seeded_pass(monkeypatch, tmp_path, capsys):
    assert main(monkeypatch, tmp_path, Characteriser({"new": SUMMARY}), "--cells", "insh_tspc_dff_1") == 1
    path = tmp_path / "bench" / "insh_tspc_dff_1" / "seeded" / "insh_tspc_dff_1__corners.summary.json"
    assert capsys.readouterr().err.startswith(f"bench_char: no readable summary at {path}: ")


def test_garbled_summary(monkeypatch, tmp_path, capsys):
    assert main(monkeypatch, tmp_path, Characteriser('{"jobs": ['), "--cells", "insh_tspc_dff_1") == 1
    assert "bench_char: no readable summary at " in capsys.readouterr().err


def test_summary_without_parts(monkeypatch, tmp_path, capsys):
    bare = {"wall_seconds": 1.0, "jobs": [{"name": "tables", "corner": "tt_025C_1v80", "transients": 1}]}
    assert main(monkeypatch, tmp_path, Characteriser(bare), "--cells", "insh_tspc_dff_1") == 1
    assert "has no profile of every part" in capsys.readouterr().err


def option(command, name):
    return command[command.index(name) + 1] if name in command else None


def test_each_cell_new_then_seeded(monkeypatch, tmp_path):
    characteriser = Characteriser(PASSES)
    assert main(monkeypatch, tmp_path, characteriser, "--cells", "insh_tspc_dff_1", "--kit-cells",
                "sky130_fd_sc_hd__dfxtp_1") == 0
    commands = characteriser.commands
    assert [command[-1] for command in commands] == ["insh_tspc_dff_1"] * 2 + ["sky130_fd_sc_hd__dfxtp_1"] * 2
    for command, cell, start in zip(commands, ["insh_tspc_dff_1"] * 2 + ["sky130_fd_sc_hd__dfxtp_1"] * 2,
                                    ["new", "seeded"] * 2):
        folder = tmp_path / "bench" / cell / start
        assert option(command, "--folder") == str(folder)
        assert option(command, "--seeds-out") == str(folder / "seeds.json")
        # the seeded pass starts from what the new pass of the same cell wrote
        assert option(command, "--seeds") == (None if start == "new" else
                                              str(tmp_path / "bench" / cell / "new" / "seeds.json"))
    own, kit = commands[0], commands[2]
    assert own[own.index("--lef") + 1] == "build/lef/{cell}.lef"
    assert "--definition" not in own
    assert kit[kit.index("--definition") + 1] == "kit/{cell}.json"
    assert kit[kit.index("--lef") + 1] == os.path.expandvars(bench_char.KIT_LEF)


def test_table_of_both_passes(monkeypatch, tmp_path):
    assert main(monkeypatch, tmp_path, Characteriser(PASSES), "--cells", "insh_tspc_dff_1", "--kit-cells",
                "sky130_fd_sc_hd__dfxtp_1") == 0
    lines = (tmp_path / "profile.md").read_text().splitlines()
    assert lines[0].startswith("<!-- generated by python scripts/bench_char.py ")
    assert lines[1].startswith("| Cell | Corner | Searches | Jobs | Transients | Models | Tables |")
    assert lines[2] == "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    assert lines[3:9] == [
        "| insh_tspc_dff_1 | tt_025C_1v80 | new | 1 | 12 | 1 | 50 | 0 | 0 | 0 | 0 | 0 | 0 | 51 |",
        "| sky130_fd_sc_hd__dfxtp_1 | tt_025C_1v80 | new | 1 | 12 | 1 | 50 | 0 | 0 | 0 | 0 | 0 | 0 | 51 |",
        "| all | | new | 2 | 24 | 2 | 100 | 0 | 0 | 0 | 0 | 0 | 0 | 102 |",
        "| insh_tspc_dff_1 | tt_025C_1v80 | seeded | 1 | 5 | 1 | 20 | 0 | 0 | 0 | 0 | 0 | 0 | 21 |",
        "| sky130_fd_sc_hd__dfxtp_1 | tt_025C_1v80 | seeded | 1 | 5 | 1 | 20 | 0 | 0 | 0 | 0 | 0 | 0 | 21 |",
        "| all | | seeded | 2 | 10 | 2 | 40 | 0 | 0 | 0 | 0 | 0 | 0 | 42 |"]
    assert lines[9:] == ["", "| Cell | Wall time on 8 workers, new (s) | seeded (s) |", "|---|---|---|",
                         "| insh_tspc_dff_1 | 62 | 24 |", "| sky130_fd_sc_hd__dfxtp_1 | 62 | 24 |"]


def test_table_where_the_seeded_pass_is_slower(monkeypatch, tmp_path):
    slower = {"new": PASSES["seeded"], "seeded": PASSES["new"]}
    assert main(monkeypatch, tmp_path, Characteriser(slower), "--cells", "insh_tspc_dff_1") == 0
    lines = (tmp_path / "profile.md").read_text().splitlines()
    assert lines[3] == "| insh_tspc_dff_1 | tt_025C_1v80 | new | 1 | 5 | 1 | 20 | 0 | 0 | 0 | 0 | 0 | 0 | 21 |"
    assert lines[-1] == "| insh_tspc_dff_1 | 24 | 62 |"


# the page around the tables

def page(monkeypatch, tmp_path, template):
    return main(monkeypatch, tmp_path, Characteriser(PASSES), "--cells", "insh_tspc_dff_1", "--template",
                str(template))


def test_template_holds_the_tables(monkeypatch, tmp_path):
    assert page(monkeypatch, tmp_path, CASES / "page.md") == 0
    lines = (tmp_path / "profile.md").read_text().splitlines()
    template = (CASES / "page.md").read_text().splitlines()
    at = template.index("<!-- profile -->")
    assert lines[0].startswith("<!-- generated by python scripts/bench_char.py ")
    assert f"--template {CASES / 'page.md'}" in lines[0]
    assert lines[1:at + 1] == template[:at]
    assert lines[len(lines) - (len(template) - at - 1):] == template[at + 1:]
    tables = lines[at + 1:len(lines) - (len(template) - at - 1)]
    assert tables[0].startswith("| Cell | Corner | Searches |")
    assert tables[-1] == "| insh_tspc_dff_1 | 62 | 24 |"
    assert "<!-- profile -->" not in lines


def test_missing_template(monkeypatch, tmp_path, capsys):
    assert page(monkeypatch, tmp_path, tmp_path / "page.md") == 1
    assert capsys.readouterr().err.endswith(f"bench_char: no template at {tmp_path / 'page.md'}\n")
    assert not (tmp_path / "profile.md").exists()


@pytest.mark.parametrize("name", ["no_marker.md", "two_markers.md", "indented_marker.md"])
def test_template_without_one_marker(monkeypatch, tmp_path, capsys, name):
    assert page(monkeypatch, tmp_path, CASES / name) == 1
    assert capsys.readouterr().err.endswith(
        f"bench_char: {CASES / name} must hold the line <!-- profile --> exactly once\n")
    assert not (tmp_path / "profile.md").exists()


def test_reuse_writes_the_page_from_an_earlier_run(monkeypatch, tmp_path):
    assert main(monkeypatch, tmp_path, Characteriser(PASSES), "--cells", "insh_test_dff") == 0
    first = (tmp_path / "profile.md").read_text()
    again = Characteriser(PASSES)
    assert main(monkeypatch, tmp_path, again, "--cells", "insh_test_dff", "--reuse") == 0
    assert again.commands == []
    # the tables are the earlier run's; only the command in the first line names the reuse
    assert (tmp_path / "profile.md").read_text().splitlines()[1:] == first.splitlines()[1:]
    assert "--reuse" in (tmp_path / "profile.md").read_text().splitlines()[0]


def test_reuse_without_an_earlier_run(monkeypatch, tmp_path, capsys):
    assert main(monkeypatch, tmp_path, Characteriser(PASSES), "--cells", "insh_test_dff", "--reuse") == 1
    assert "bench_char: no readable summary at" in capsys.readouterr().err
    assert not (tmp_path / "profile.md").exists()
