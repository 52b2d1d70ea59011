# ============================================================================
# test_inl_fit.py   Checks of the INL straight-line fit
# ============================================================================
# Cases: 17 points at -100..+100 fF in 12.5 fF steps. The bow case is
# y = -4 mV/fF * x + a * x^2 with a = 1.28e-7 V/fF^2: the fitted line keeps the
# slope and takes the mean of a*x^2 (3750 a), so the largest residual is at the
# ends, a*(10000 - 3750) = 0.8 mV, 0.1 % of 800 mV. The flat case (+/-0.1 mV, as from a
# dead amplifier) is nearly straight and must fail, not pass with a small INL.

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "inl_fit.py"


def run(*args, env=None):
    proc = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, env=env, timeout=30)
    figures = {}
    for line in proc.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return proc.returncode, figures


def test_straight_line_gives_zero():
    code, figures = run(CASES / "inl_line.dat")
    assert code == 0
    assert figures["inl_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["gain_mv_per_ff"] == pytest.approx(4.0, rel=1e-9)


def test_known_bow_gives_its_residual():
    code, figures = run(CASES / "inl_bow.dat")
    assert code == 0
    assert figures["inl_pct"] == pytest.approx(0.1, rel=1e-3)
    assert figures["gain_mv_per_ff"] == pytest.approx(-4.0, rel=1e-6)


def test_order_of_points_does_not_matter():
    forward = run(CASES / "inl_bow.dat")
    backward = run(CASES / "inl_bow_reversed.dat")
    assert forward[0] == backward[0] == 0
    assert backward[1] == pytest.approx(forward[1], rel=1e-12)


def test_reads_the_signoff_folder():
    env = dict(os.environ, SIGNOFF_DIR=str(CASES / "inl_signoff_dir"))
    code, figures = run(env=env)
    assert code == 0
    assert figures["inl_pct"] == pytest.approx(0.1, rel=1e-3)


@pytest.mark.parametrize("case", ["no_such_file.dat", "inl_garbled.dat", "inl_nan.dat",
                                  "inl_short.dat", "inl_flat.dat"])
def test_bad_input_fails(case):
    code, figures = run(CASES / case)
    assert code != 0
    assert figures == {}
