import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "cells" / "insh_tspc_dff_1" / "insh_tspc_dff_1.v"
BENCH = CASES / "tspc_dff_model_tb.v"


def simulate(model, folder, defines=()):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    image = folder / "bench.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", *(f"-D{name}" for name in defines), "-o", str(image),
                               str(model), str(BENCH)], capture_output=True, text=True, timeout=300)
    assert compiled.returncode == 0 and not compiled.stderr.strip(), compiled.stdout + compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    assert ran.returncode == 0, ran.stdout + ran.stderr

    counts = dict(re.findall(r"(?m)^(checks|errors) = (\d+)$", ran.stdout))
    assert set(counts) == {"checks", "errors"}, f"the bench printed no count:\n{ran.stdout}"
    return int(counts["checks"]), int(counts["errors"]), ran.stdout


@pytest.mark.parametrize("defines", [(), ("USE_POWER_PINS",)])
def test_model_follows_d_on_rising_clk(tmp_path, defines):
    checks, errors, log = simulate(MODEL, tmp_path, defines)
    assert checks == 24
    assert errors == 0, log


def test_bench_rejects_a_transparent_latch(tmp_path):
    checks, errors, log = simulate(CASES / "transparent_latch.v", tmp_path)
    assert checks == 24
    assert errors > 0, log


def test_first_line_names_the_cell():
    assert MODEL.read_text().splitlines()[0].startswith("// insh_tspc_dff_1 ")
