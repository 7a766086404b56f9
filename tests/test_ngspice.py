from pathlib import Path

import pytest

from insh import ngspice
from insh.ngspice import NgspiceError

CASES = Path(__file__).parent / "cases"


def deck(name):
    return (CASES / name).read_text()


def test_good_run(tmp_path):
    values = ngspice.run(deck("ngspice_rc.sp"), tmp_path, ["vb", "TDELAY"])
    assert set(values) == {"vb", "tdelay"}
    assert 0.8 < values["vb"] < 1.0
    assert 0.5e-9 < values["tdelay"] < 1.5e-9
    assert (tmp_path / "run.log").is_file()


def test_missing_figure(tmp_path):
    with pytest.raises(NgspiceError, match="no value for vc"):
        ngspice.run(deck("ngspice_rc.sp"), tmp_path, ["vb", "vc"])


def test_failed_measure(tmp_path):
    with pytest.raises(NgspiceError, match="failed measure tcross"):
        ngspice.run(deck("ngspice_failed_measure.sp"), tmp_path, ["vb"])


def test_garbled_figure(tmp_path):
    with pytest.raises(NgspiceError, match="garbled value for vb"):
        ngspice.run(deck("ngspice_garbled.sp"), tmp_path, ["vb", "vc"])


def test_figure_printed_twice(tmp_path):
    with pytest.raises(NgspiceError, match="more than once"):
        ngspice.run(deck("ngspice_twice.sp"), tmp_path, ["vb"])


def test_ngspice_error(tmp_path):
    with pytest.raises(NgspiceError, match="unknown subckt"):
        ngspice.run(deck("ngspice_unknown_subckt.sp"), tmp_path, ["vb"])


def test_time_out(tmp_path):
    with pytest.raises(NgspiceError, match="ran past"):
        ngspice.run(deck("ngspice_long.sp"), tmp_path, ["vb"], timeout=2)


def test_no_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NgspiceError, match="not on PATH"):
        ngspice.run(deck("ngspice_rc.sp"), tmp_path, ["vb"])


def test_no_figure_asked(tmp_path):
    with pytest.raises(ValueError):
        ngspice.run(deck("ngspice_rc.sp"), tmp_path, [])


@pytest.mark.parametrize("text, message", [
    ("vb = nan\n", "garbled"),
    ("vb = \n", "garbled"),
    ("vb = 1.2.3\n", "garbled"),
    ("vb = failed\n", "failed"),
    ("vc = 1\n", "no value for vb"),
    ("", "no value for vb"),
])
def test_bad_figures(text, message):
    with pytest.raises(NgspiceError, match=message):
        ngspice.figures(text, ["vb"])


def test_figures_read_meas_lines():
    text = "tdelay              =  1.234e-10 targ=  3.1e-09 trig=  2.9e-09\nvb = -4\nStack = 0 bytes.\n"
    assert ngspice.figures(text, ["tdelay", "vb"]) == {"tdelay": 1.234e-10, "vb": -4.0}


def test_fill():
    assert ngspice.fill("x @A@ @B_2@ @A@", {"A": 1, "B_2": "y"}) == "x 1 y 1"
    with pytest.raises(NgspiceError, match="no value for placeholder B"):
        ngspice.fill("@A@ @B@", {"A": 1})
    with pytest.raises(NgspiceError, match="no placeholder C"):
        ngspice.fill("@A@", {"A": 1, "C": 2})


def test_corners():
    assert ngspice.corner("ss_100C_1v60") == ngspice.Corner("ss_100C_1v60", "ss", 1.6, 100.0)
    with pytest.raises(NgspiceError, match="unknown corner"):
        ngspice.corner("nokit_025C_1v80")


def test_model_library(tmp_path, monkeypatch):
    assert ngspice.model_library().is_file()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(NgspiceError, match="no model library"):
        ngspice.model_library()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(NgspiceError, match="PDK_ROOT"):
        ngspice.model_library()
