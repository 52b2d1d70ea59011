# ============================================================================
# test_tables.py   Checks of the sizing-table sweeps
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import tables  # noqa: E402

TT = tables.CORNERS[0]


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_gm_id_falls_in_strong_inversion(tmp_path, device):
    rows = tables.sweep_mos(TT, device, (0.13,), tmp_path / device, vgs_lo=0.7, vgs_hi=0.9)
    assert [r["vgs_v"] for r in rows] == pytest.approx([0.7 + 0.025 * k for k in range(9)])
    gmid = [r["gm_id_per_v"] for r in rows]
    assert all(a > b for a, b in zip(gmid, gmid[1:]))
    # strong inversion: far below the weak-inversion 1/(n Ut), about 28 /V
    assert 2.0 < gmid[-1] < 8.0
    assert all(r["ft_hz"] > 1e9 and r["gm_gds"] > 1 for r in rows)


def test_id_per_width_does_not_depend_on_width(tmp_path):
    narrow = tables.sweep_mos(TT, "nmos", (0.45,), tmp_path / "w2", w_um=2.0,
                              vgs_lo=0.6, vgs_hi=0.6)
    wide = tables.sweep_mos(TT, "nmos", (0.45,), tmp_path / "w4", w_um=4.0,
                            vgs_lo=0.6, vgs_hi=0.6)
    assert len(narrow) == len(wide) == 1
    # the kit's narrow-width effect moves ID/W by about 8 % from 2 to 4 um
    assert wide[0]["id_per_w_a_um"] == pytest.approx(narrow[0]["id_per_w_a_um"], rel=0.15)
    assert wide[0]["gm_id_per_v"] == pytest.approx(narrow[0]["gm_id_per_v"], rel=0.1)
    # tens of uA/um at 0.25 V overdrive, L = 0.45 um
    assert 5e-6 < narrow[0]["id_per_w_a_um"] < 1e-4


def test_ngspice_error_fails(tmp_path):
    deck = "* broken\nX1 d g 0 0 no_such_device w=1u l=1u\nV1 d 0 1\n.control\nop\n" \
           "wrdata out.txt v(d)\n.endc\n.end\n"
    with pytest.raises(tables.TableError):
        tables.run_ngspice(tmp_path / "broken", deck, {"out.txt": 2})


def test_missing_output_fails(tmp_path):
    deck = "* no output\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(tables.TableError, match="wrote no"):
        tables.run_ngspice(tmp_path / "silent", deck, {"out.txt": 2})


def test_gm_id_lookup_interpolates_on_the_falling_branch():
    rows = [{"corner": "c", "device": "nmos", "l_um": 0.13, "vgs_v": v, "gm_id_per_v": g,
             "id_per_w_a_um": i, "gm_gds": 20.0, "ft_hz": f}
            for v, g, i, f in ((0.2, 24.0, 1e-8, 1e8), (0.3, 25.0, 1e-7, 1e9),
                               (0.4, 20.0, 1e-6, 4e9), (0.5, 10.0, 1e-5, 1e10))]
    found = {r["gm_id_per_v"]: r for r in tables.gmid_lookup(rows, targets=(15, 22, 30))}
    assert set(found) == {15, 22}          # 30 is never reached
    assert found[15]["vgs_v"] == pytest.approx(0.45)
    assert found[15]["id_per_w_a_um"] == pytest.approx(10 ** -5.5)
    assert found[22]["vgs_v"] == pytest.approx(0.36)
