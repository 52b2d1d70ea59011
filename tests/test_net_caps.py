# ============================================================================
# test_net_caps.py   Checks of the extracted wiring sum behind stab's loads
# ============================================================================
# The known case's nets carry 13, 2.5 and 40.5 fF (see its header); a factor
# of 2 (a capacitor counted at both ends of one net) or a missed coupling
# capacitor would move them. A garbled line, a net with no capacitance and a
# netlist without wiring capacitors must fail.

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "net_caps.py"


def run(*args):
    proc = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=30)
    figures = {}
    for line in proc.stdout.splitlines():
        net, value, unit = line.split()
        assert unit == "fF"
        figures[net] = float(value)
    return proc.returncode, figures


def test_known_sums():
    code, figures = run(CASES / "net_caps_known.spice", "GPP", "VH", "X1P")
    assert code == 0
    assert figures["GPP"] == pytest.approx(13.0, abs=0.05)
    assert figures["VH"] == pytest.approx(2.5, abs=0.05)
    assert figures["X1P"] == pytest.approx(40.5, abs=0.05)


def test_net_without_wiring_fails():
    code, _ = run(CASES / "net_caps_known.spice", "GPP", "NOSUCHNET")
    assert code != 0


def test_garbled_line_fails():
    code, _ = run(CASES / "net_caps_garbled.spice", "GPP")
    assert code != 0


def test_netlist_without_wiring_fails():
    code, _ = run(CASES / "inl_line.dat", "GPP")
    assert code != 0
