import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("study_models", ROOT / "scripts" / "study_models.py")
study_models = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study_models)

FIGURES = {"cell_rise": 245.9294, "cell_fall": 339.8606, "rise_transition": 135.1618, "fall_transition": 86.1398}


class Runs:
    """Stands in for the two processes of a cell: the whole models give FIGURES, the cut ones FIGURES moved by
    `moved` ps, and a variant named in `failing` exits with status 1."""

    def __init__(self, moved=0.0, failing=(), cut=None):
        self.moved, self.failing, self.cut = moved, failing, cut
        self.commands = []

    def __call__(self, command, **options):
        self.commands.append(command)
        variant = command[-1]
        if variant in self.failing:
            return subprocess.CompletedProcess(command, 1, "", "NgspiceError: boom")
        figures = dict(FIGURES, load_seconds=11.2 if variant == "whole" else 0.6)
        if variant == "cut":
            figures = self.cut or {key: value + self.moved for key, value in figures.items()}
        return subprocess.CompletedProcess(command, 0, json.dumps(figures), "")


def study(monkeypatch, runs, *cells):
    monkeypatch.setattr(study_models.subprocess, "run", runs)
    return study_models.main(["study_models.py", "tt_025C_1v80", *(cells or ("insh_tspc_dff_1",))])


def test_study_of_the_flip_flop():
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "study_models.py"), "tt_025C_1v80",
                           "insh_tspc_dff_1"], capture_output=True, text=True, cwd=ROOT, timeout=300,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert done.returncode == 0, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    assert [line.split(":")[0] for line in lines[:4]] == [f"insh_tspc_dff_1 tt_025C_1v80 {key}" for key in
                                                          ("cell_fall", "cell_rise", "fall_transition",
                                                           "rise_transition")]
    assert lines[-1].startswith("largest difference ")


def test_difference_up_to_the_limit(monkeypatch, capsys):
    assert study(monkeypatch, Runs(moved=0.0099)) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "largest difference 0.0099 ps, limit 0.01 ps"


def test_difference_past_the_limit(monkeypatch, capsys):
    assert study(monkeypatch, Runs(moved=-0.0101)) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "largest difference 0.0101 ps, limit 0.01 ps"


def test_each_variant_in_its_own_process(monkeypatch):
    runs = Runs()
    assert study(monkeypatch, runs, "insh_tspc_dff_1", "insh_plat_1") == 0
    assert [command[-4:] for command in runs.commands] == [
        ["--one", cell, "tt_025C_1v80", variant] for cell in ("insh_tspc_dff_1", "insh_plat_1")
        for variant in ("whole", "cut")]


def test_failing_variant(monkeypatch, capsys):
    assert study(monkeypatch, Runs(failing=("cut",))) == 1
    assert capsys.readouterr().err == "study_models: insh_tspc_dff_1 with the cut models failed: NgspiceError: boom\n"


def test_variants_with_different_figures(monkeypatch, capsys):
    cut = {key: value for key, value in FIGURES.items() if key != "cell_fall"} | {"load_seconds": 0.6}
    assert study(monkeypatch, Runs(cut=cut)) == 1
    assert capsys.readouterr().err == "study_models: insh_tspc_dff_1: the two runs give different figures\n"


def test_usage(capsys):
    assert study_models.main(["study_models.py", "tt_025C_1v80"]) == 2
    assert "python scripts/study_models.py CORNER CELL" in capsys.readouterr().err
