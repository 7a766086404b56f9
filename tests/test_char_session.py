import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "char"
RUNNER = CASES / "session_run.py"
RC_DECK = CASES / "rc_charge.sp"
TAU = 1e-9


def run(folder, deck, *arguments):
    """Run the session helper in its own process, because libngspice can be held only once per process."""
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, str(RUNNER), str(folder), str(deck), *arguments], capture_output=True,
                          text=True, env=environment, timeout=20)


def assert_fails(done, message):
    assert done.returncode != 0
    assert f"NgspiceError: {message}" in done.stderr


def test_rc_charge(tmp_path):
    done = run(tmp_path, RC_DECK, "transient", "5e-9", "v(b)")
    assert done.returncode == 0, done.stderr
    waves = {name: numpy.array(values) for name, values in json.loads(done.stdout).items()}
    assert set(waves) == {"time", "v(b)"}
    assert waves["time"][-1] == pytest.approx(5e-9, rel=1e-9)
    assert len(waves["v(b)"]) == len(waves["time"])
    for when in (1e-9, 2e-9):
        hand = 1 - math.exp(-when / TAU)
        assert numpy.interp(when, waves["time"], waves["v(b)"]) == pytest.approx(hand, rel=0.01)
    assert (tmp_path / "run.log").is_file()
    assert (tmp_path / "deck.sp").read_text() == RC_DECK.read_text()


def test_missing_vector(tmp_path):
    done = run(tmp_path, RC_DECK, "transient", "5e-9", "v(b)", "v(nosuch)")
    assert_fails(done, "ngspice has no vector 'v(nosuch)'")


def test_ngspice_error(tmp_path):
    done = run(tmp_path, RC_DECK, "command", "alter nosuch c=1")
    assert_fails(done, "ngspice error on 'alter nosuch c=1'")
    assert "no such device or model name nosuch" in done.stderr


def test_good_command(tmp_path):
    done = run(tmp_path, RC_DECK, "command", "alter c1 c=2p")
    assert done.returncode == 0, done.stderr


def test_deck_error(tmp_path):
    done = run(tmp_path, CASES / "unknown_subckt.sp", "transient", "5e-9", "v(b)")
    assert_fails(done, "ngspice error on 'source")
    assert "unknown subckt" in done.stderr


def test_second_session(tmp_path):
    done = run(tmp_path, RC_DECK, "second")
    assert_fails(done, "libngspice is already held by a session in this process")
