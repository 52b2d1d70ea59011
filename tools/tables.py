#!/usr/bin/env python3
# ============================================================================
# tables.py   gm/ID and inverter sizing tables, sg13_lv
# ============================================================================
"""Sweep sg13_lv_nmos/pmos and self-biased sg13_lv inverters in ngspice.

Writes, under --out:
  mos.csv       corner, device, l_um, vgs_v, id_per_w_a_um, gm_id_per_v, gm_gds, ft_hz
  gmid.csv      the same sweep read at round gm/ID values (sizing lookup)
  inverter.csv  self-biased inverters: trip point, gm, gds, gain, current, delays
  runs/         one folder per ngspice job (deck, log, raw columns)

VGS, VDS and ID are magnitudes for both devices. Small-signal values come from
the PSP operating-point outputs (@n...[gm]); numerical derivatives of finer
sweeps (gm, gds) and a slow gate ramp (Cgg) check them, and replace them if the
operating-point outputs cannot be read. Any ngspice error, missing output or
non-finite number stops the script with a non-zero exit.
"""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# ---- sweep plan --------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str       # signoff corner name
    section: str    # cornerMOSlv.lib section
    vdd: float
    temp_c: float


CORNERS = (
    Corner("tt_1p20V_27C", "mos_tt", 1.20, 27.0),
    Corner("ss_1p08V_m20C", "mos_ss", 1.08, -20.0),
    Corner("ff_1p32V_85C", "mos_ff", 1.32, 85.0),
)
DEVICES = ("nmos", "pmos")
LENGTHS_UM = (0.13, 0.2, 0.3, 0.45, 0.7, 1.0)
W_UM = 2.0
VGS_LO = 0.1
VGS_STEP = 0.025      # table grid
FINE_STEP = 0.005     # sweep step for the numerical derivatives
VDS_DELTA = 0.005     # drain step for the numerical gds
RAMP_SLOPE = 1.0e6    # V/s gate ramp for the numerical Cgg

GMID_TARGETS = (5, 8, 10, 12, 15, 18, 20, 22, 25)

INV_WN_UM = 1.0
INV_RATIOS = (1.0, 2.0, 3.0, 4.0)
INV_LENGTHS_UM = (0.13, 0.2, 0.45)
INV_LOADS_FF = (20.0, 100.0)
STEP_EDGE_S = 10e-12
STEP_HOLD_S = 8e-9
TRAN_MAX_STEP_S = 2e-12

# checks of the operating-point outputs against the numerical ones
GM_TOL = 0.03
GDS_TOL = 0.10
CGG_TOL = 0.10
TRIP_TOL_V = 0.002
GAIN_TOL = 0.10

JUNCTION_UM = 0.34    # source/drain extension for as/ad/ps/pd, ng=1


class TableError(Exception):
    """A sweep that did not run cleanly."""


# ---- kit and ngspice -----------------------------------------------------------

def kit_dir():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = Path(root) / "ihp-sg13g2"
    if not (kit / "libs.tech/ngspice/.spiceinit").is_file():
        raise TableError(f"IHP SG13G2 kit not found under {root}")
    return kit


def mos_line(name, d, g, s, b, device, w_um, l_um):
    """Kit device line with explicit junction areas (ng=1)."""
    area = w_um * JUNCTION_UM
    perim = 2.0 * (w_um + JUNCTION_UM)
    return (f"X{name} {d} {g} {s} {b} sg13_lv_{device} w={w_um:g}u l={l_um:g}u ng=1 "
            f"as={area:.6g}p ad={area:.6g}p ps={perim:.6g}u pd={perim:.6g}u")


def op_vec(name, device, param):
    """Operating-point output of the PSP instance inside a kit subcircuit."""
    return f"@n.x{name}.nsg13_lv_{device}[{param}]"


ERROR_PATTERN = re.compile(
    r"error|abort|too small|singular|no convergence|can't find|cannot find|"
    r"not found|unknown", re.IGNORECASE)


def run_ngspice(folder, deck, outputs):
    """Run one batch deck in a fresh folder; return {output: array}."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    kit = kit_dir()
    spiceinit = (kit / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK_ROOT=str(kit.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=600)
    except FileNotFoundError as err:
        raise TableError("ngspice not found on PATH") from err
    except subprocess.TimeoutExpired as err:
        raise TableError(f"{folder}: ngspice timed out") from err
    log = proc.stdout + proc.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.splitlines() if ERROR_PATTERN.search(line)]
    if proc.returncode != 0 or bad:
        detail = "; ".join(bad[:5]) or f"exit code {proc.returncode}"
        raise TableError(f"{folder}: ngspice failed: {detail}")
    data = {}
    for name, columns in outputs.items():
        path = folder / name
        if not path.is_file():
            raise TableError(f"{folder}: ngspice wrote no {name}")
        table = np.loadtxt(path, skiprows=1, ndmin=2)
        if table.shape[0] == 0 or table.shape[1] != columns:
            raise TableError(f"{path}: expected {columns} columns, got {table.shape}")
        if not np.all(np.isfinite(table)):
            raise TableError(f"{path}: non-finite values")
        data[name] = table
    return data


def deck_head(title, corner):
    kit = kit_dir()
    return [
        f"* {title}",
        f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib {corner.section}",
        f".temp {corner.temp_c:g}",
        ".options method=gear reltol=1e-4",
    ]


# ---- transistor sweep ----------------------------------------------------------

OP_PARAMS = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol")


def grid(lo, hi, step):
    count = int(math.floor((hi - lo) / step + 1e-6)) + 1
    return lo + step * np.arange(count)


def mos_deck(corner, device, lengths_um, w_um, vgs_lo, vgs_hi, vds, use_op):
    """DC sweeps at VDS and VDS +/- delta, and a slow gate ramp."""
    names = [f"m{i}" for i in range(len(lengths_um))]
    lines = deck_head(f"gm/ID sweep, sg13_lv_{device}, {corner.name}", corner)
    sweep_lo = vgs_lo - FINE_STEP
    sweep_hi = vgs_hi + FINE_STEP
    ramp_lo = sweep_lo - 4 * FINE_STEP
    ramp_hi = sweep_hi + 4 * FINE_STEP
    ramp_time = (ramp_hi - ramp_lo) / RAMP_SLOPE
    ramp_step = FINE_STEP / RAMP_SLOPE
    pwl = f"PWL(0 {ramp_lo:.4f} {ramp_time:.6g} {ramp_hi:.4f})"
    if device == "nmos":
        lines += [f"VGS gate 0 DC {vgs_lo:.4f} {pwl}",
                  f"VDS drain 0 DC {vds:.4f}"]
        source = bulk = "0"
    else:
        lines += [f"VSUP src 0 DC {corner.vdd:.4f}",
                  f"VGS src gate DC {vgs_lo:.4f} {pwl}",
                  f"VDS src drain DC {vds:.4f}"]
        source = bulk = "src"
    for name, l_um in zip(names, lengths_um):
        lines += [f"VD{name} drain d{name} 0",
                  f"VG{name} gate g{name} 0",
                  mos_line(name, f"d{name}", f"g{name}", source, bulk, device, w_um, l_um)]
    currents = [f"i(vd{n})" for n in names]
    gates = [f"i(vg{n})" for n in names]
    ops = [op_vec(n, device, p) for n in names for p in OP_PARAMS] if use_op else []
    gate_v = "v(src,gate)" if device == "pmos" else "v(gate)"
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(currents + gates + ops),
        f"dc VGS {sweep_lo:.4f} {sweep_hi + 1e-6:.6f} {FINE_STEP:g}",
        "wrdata dc_mid.txt " + " ".join(currents + gates + ops),
        f"alter VDS dc = {vds - VDS_DELTA:.4f}",
        f"dc VGS {sweep_lo:.4f} {sweep_hi + 1e-6:.6f} {FINE_STEP:g}",
        "wrdata dc_low.txt " + " ".join(currents),
        f"alter VDS dc = {vds + VDS_DELTA:.4f}",
        f"dc VGS {sweep_lo:.4f} {sweep_hi + 1e-6:.6f} {FINE_STEP:g}",
        "wrdata dc_high.txt " + " ".join(currents),
        f"alter VDS dc = {vds:.4f}",
        "save " + " ".join(gates) + f" {'src gate' if device == 'pmos' else 'gate'}",
        f"tran {ramp_step:.6g} {ramp_time:.6g} 0 {ramp_step:.6g}",
        f"wrdata ramp.txt {gate_v} " + " ".join(gates),
        ".endc",
        ".end",
    ]
    count = len(names)
    outputs = {
        "dc_mid.txt": 1 + 2 * count + len(ops),
        "dc_low.txt": 1 + count,
        "dc_high.txt": 1 + count,
        "ramp.txt": 2 + count,
    }
    return "\n".join(lines) + "\n", outputs


def relative_mismatch(a, b, floor):
    return np.abs(a - b) / np.maximum(np.maximum(np.abs(a), np.abs(b)), floor)


def sweep_mos(corner, device, lengths_um, folder, w_um=W_UM, vgs_lo=VGS_LO,
              vgs_hi=None, use_op=True):
    """Rows of mos.csv for one corner and device (all lengths in one run)."""
    if vgs_hi is None:
        vgs_hi = corner.vdd
    vds = corner.vdd / 2.0
    deck, outputs = mos_deck(corner, device, lengths_um, w_um, vgs_lo, vgs_hi, vds, use_op)
    data = run_ngspice(folder, deck, outputs)
    mid, low, high, ramp = (data[k] for k in ("dc_mid.txt", "dc_low.txt",
                                              "dc_high.txt", "ramp.txt"))
    count = len(lengths_um)
    vgs = mid[:, 0]
    if not (low.shape == high.shape == (len(vgs), 1 + count)):
        raise TableError(f"{folder}: sweeps differ in length")
    targets = grid(vgs_lo, vgs_hi, VGS_STEP)
    index = np.searchsorted(vgs, targets - FINE_STEP / 2)
    if np.any(index < 1) or np.any(index >= len(vgs) - 1) or \
            np.any(np.abs(vgs[index] - targets) > 1e-6):
        raise TableError(f"{folder}: sweep grid does not cover {vgs_lo}..{vgs_hi} V")
    ramp_v = ramp[:, 1]
    order = np.argsort(ramp_v)
    rows = []
    for k, l_um in enumerate(lengths_um):
        current = np.abs(mid[:, 1 + k])
        gate_dc = mid[:, 1 + count + k]
        gm_num = (current[index + 1] - current[index - 1]) / (2 * FINE_STEP)
        gds_num = (np.abs(high[index, 1 + k]) - np.abs(low[index, 1 + k])) / (2 * VDS_DELTA)
        # gate current of the ramp less its DC part is Cgg * dVg/dt
        gate_ramp = np.interp(targets, ramp_v[order], ramp[order, 2 + k])
        cgg_num = np.abs(gate_ramp - np.interp(targets, vgs, gate_dc)) / RAMP_SLOPE
        ids = current[index]
        if use_op:
            base = 1 + 2 * count + k * len(OP_PARAMS)
            op = {p: mid[index, base + j] for j, p in enumerate(OP_PARAMS)}
            ids = np.abs(op["ids"])
            gm = np.abs(op["gm"])
            gds = np.abs(op["gds"])
            cgg = op["cgg"] + op["cgsol"] + op["cgdol"]
            checks = (
                ("ID", ids, current[index], 0.02, 1e-9 * w_um),
                ("gm", gm, gm_num, GM_TOL, 1e-8 * w_um),
                ("gds", gds, gds_num, GDS_TOL, 1e-9 * w_um),
                ("Cgg", cgg, cgg_num, CGG_TOL, 1e-16),
            )
            for label, a, b, tol, floor in checks:
                worst = relative_mismatch(a, b, floor)
                if np.max(worst) > tol:
                    at = targets[int(np.argmax(worst))]
                    raise TableError(
                        f"{folder}: L={l_um} um {label} operating point and numerical "
                        f"values differ by {np.max(worst):.1%} at VGS={at:.3f} V")
        else:
            gm, gds, cgg = gm_num, gds_num, cgg_num
        for j, v in enumerate(targets):
            if ids[j] <= 0 or gm[j] <= 0 or gds[j] <= 0 or cgg[j] <= 0:
                raise TableError(f"{folder}: non-positive small-signal value at "
                                 f"L={l_um} um, VGS={v:.3f} V")
            rows.append({
                "corner": corner.name,
                "device": device,
                "l_um": l_um,
                "vgs_v": round(float(v), 4),
                "id_per_w_a_um": ids[j] / w_um,
                "gm_id_per_v": gm[j] / ids[j],
                "gm_gds": gm[j] / gds[j],
                "ft_hz": gm[j] / (2 * math.pi * cgg[j]),
            })
    return rows


def gmid_lookup(rows, targets=GMID_TARGETS):
    """Read the sweep at round gm/ID values on its strong-inversion branch."""
    groups = {}
    for row in rows:
        groups.setdefault((row["corner"], row["device"], row["l_um"]), []).append(row)
    out = []
    for (corner, device, l_um), group in groups.items():
        group.sort(key=lambda r: r["vgs_v"])
        gmid = np.array([r["gm_id_per_v"] for r in group])
        peak = int(np.argmax(gmid))
        branch = group[peak:]             # gm/ID falls with VGS from here on
        x = np.array([r["gm_id_per_v"] for r in branch])[::-1]
        if np.any(np.diff(x) <= 0):
            raise TableError(f"gm/ID not monotonic above its peak: {corner} {device} L={l_um}")
        for target in targets:
            if not x[0] <= target <= x[-1]:
                continue
            row = {"corner": corner, "device": device, "l_um": l_um, "gm_id_per_v": target}
            for key in ("vgs_v", "id_per_w_a_um", "gm_gds", "ft_hz"):
                y = np.array([r[key] for r in branch])[::-1]
                if key == "id_per_w_a_um":
                    row[key] = float(np.exp(np.interp(target, x, np.log(y))))
                else:
                    row[key] = float(np.interp(target, x, y))
            out.append(row)
    return out


# ---- self-biased inverters -----------------------------------------------------

def inverter_sizes():
    return [(ratio, l_um) for l_um in INV_LENGTHS_UM for ratio in INV_RATIOS]


def inverter_deck(corner, sizes, loads_ff):
    """Self-biased op, open-loop transfer curve and step delays, one deck."""
    vdd = corner.vdd
    lines = deck_head(f"self-biased inverters, {corner.name}", corner)
    lines += [f"VDD vdd 0 DC {vdd:.4f}",
              f"VIN vin 0 DC 0",
              f"VSTEP step 0 DC 0 PULSE(0 {vdd:.4f} 100p {STEP_EDGE_S:g} {STEP_EDGE_S:g} "
              f"{STEP_HOLD_S:g} {2 * STEP_HOLD_S + 1e-9:g})"]
    op_vecs, tran_nodes, currents, vtc_nodes = [], [], [], []
    for i, (ratio, l_um) in enumerate(sizes):
        wp = INV_WN_UM * ratio
        # self-biased: input tied to output, own supply ammeter
        lines += [f"VS{i} vdd s{i} 0",
                  mos_line(f"p{i}", f"b{i}", f"b{i}", f"s{i}", "vdd", "pmos", wp, l_um),
                  mos_line(f"n{i}", f"b{i}", f"b{i}", "0", "0", "nmos", INV_WN_UM, l_um)]
        currents.append(f"i(vs{i})")
        op_vecs += [op_vec(f"{d}{i}", m, p) for d, m in (("n", "nmos"), ("p", "pmos"))
                    for p in ("ids", "gm", "gds")]
        # open loop, for the numerical check
        lines += [mos_line(f"pv{i}", f"v{i}", "vin", "vdd", "vdd", "pmos", wp, l_um),
                  mos_line(f"nv{i}", f"v{i}", "vin", "0", "0", "nmos", INV_WN_UM, l_um)]
        vtc_nodes.append(f"v(v{i})")
        for c in loads_ff:
            node = f"o{i}c{int(c)}"
            lines += [mos_line(f"po{node}", node, "step", "vdd", "vdd", "pmos", wp, l_um),
                      mos_line(f"no{node}", node, "step", "0", "0", "nmos", INV_WN_UM, l_um),
                      f"C{node} {node} 0 {c:g}f"]
            tran_nodes.append(f"v({node})")
    sb_nodes = [f"v(b{i})" for i in range(len(sizes))]
    tstop = 2 * STEP_HOLD_S + 0.2e-9
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(sb_nodes + currents + op_vecs),
        "op",
        "wrdata op.txt " + " ".join(sb_nodes + currents + op_vecs),
        "save vin " + " ".join(vtc_nodes),
        f"dc VIN 0 {vdd:.4f} 0.001",
        "wrdata vtc.txt " + " ".join(vtc_nodes),
        "save step " + " ".join(tran_nodes),
        f"tran {TRAN_MAX_STEP_S:g} {tstop:g} 0 {TRAN_MAX_STEP_S:g}",
        "wrdata tran.txt v(step) " + " ".join(tran_nodes),
        ".endc",
        ".end",
    ]
    outputs = {
        "op.txt": 1 + 2 * len(sizes) + len(op_vecs),
        "vtc.txt": 1 + len(sizes),
        "tran.txt": 2 + len(tran_nodes),
    }
    return "\n".join(lines) + "\n", outputs


def crossing(t, v, level, rising, after):
    """First time after `after` that v crosses level in the given direction."""
    s = v - level
    if not rising:
        s = -s
    hits = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) & (t[1:] > after))[0]
    if len(hits) == 0:
        return None
    k = hits[0]
    return t[k] + (t[k + 1] - t[k]) * (-s[k]) / (s[k + 1] - s[k])


def step_delays(t, vin, vout, vdd, label):
    """tpHL and tpLH of an inverting stage at 50 % of the supply."""
    half = vdd / 2
    t_rise = crossing(t, vin, half, True, 0.0)
    t_fall = crossing(t, vin, half, False, t_rise or 0.0)
    if t_rise is None or t_fall is None:
        raise TableError(f"{label}: input step not found")
    tphl = crossing(t, vout, half, False, t_rise)
    tplh = crossing(t, vout, half, True, t_fall)
    if tphl is None or tplh is None or tphl > t_fall:
        raise TableError(f"{label}: output did not switch")
    before_fall = vout[t < t_fall][-1]
    at_end = vout[-1]
    if before_fall > 0.1 * vdd or at_end < 0.9 * vdd:
        raise TableError(f"{label}: output did not settle within a half period")
    return tphl - t_rise, tplh - t_fall


def sweep_inverters(corner, folder, sizes=None, loads_ff=INV_LOADS_FF):
    if sizes is None:
        sizes = inverter_sizes()
    deck, outputs = inverter_deck(corner, sizes, loads_ff)
    data = run_ngspice(folder, deck, outputs)
    op, vtc, tran = data["op.txt"], data["vtc.txt"], data["tran.txt"]
    count = len(sizes)
    if op.shape[0] != 1:
        raise TableError(f"{folder}: operating point has {op.shape[0]} rows")
    op = op[0]
    t, vstep = tran[:, 0], tran[:, 1]
    vin = vtc[:, 0]
    rows = []
    for i, (ratio, l_um) in enumerate(sizes):
        trip = op[1 + i]
        supply = abs(op[1 + count + i])
        base = 1 + 2 * count + 6 * i
        idn, gmn, gdsn, idp, gmp, gdsp = (abs(x) for x in op[base:base + 6])
        gm, gds = gmn + gmp, gdsn + gdsp
        # numerical check: open-loop curve crosses vout = vin at the trip point
        vout = vtc[:, 1 + i]
        diff = vout - vin
        k = int(np.nonzero((diff[:-1] > 0) & (diff[1:] <= 0))[0][0])
        trip_vtc = vin[k] + (vin[k + 1] - vin[k]) * diff[k] / (diff[k] - diff[k + 1])
        gain_vtc = -(vout[k + 1] - vout[k - 1]) / (vin[k + 1] - vin[k - 1])
        label = f"{folder}: Wp/Wn={ratio:g} L={l_um} um"
        if abs(trip_vtc - trip) > TRIP_TOL_V:
            raise TableError(f"{label}: trip point {trip:.4f} V, transfer curve {trip_vtc:.4f} V")
        if abs(gain_vtc - gm / gds) > GAIN_TOL * gm / gds:
            raise TableError(f"{label}: gain {gm / gds:.2f}, transfer curve {gain_vtc:.2f}")
        if abs(idn - supply) > 0.02 * supply or abs(idp - supply) > 0.02 * supply:
            raise TableError(f"{label}: device currents differ from the supply current")
        row = {
            "corner": corner.name,
            "wn_um": INV_WN_UM,
            "wp_um": INV_WN_UM * ratio,
            "l_um": l_um,
            "trip_v": trip,
            "gm_s": gm,
            "gds_s": gds,
            "gain_v_v": gm / gds,
            "id_a": supply,
            "gm_id_per_v": gm / supply,
        }
        for j, c in enumerate(loads_ff):
            column = 2 + len(loads_ff) * i + j
            tphl, tplh = step_delays(t, vstep, tran[:, column], corner.vdd,
                                     f"{label} {c:g} fF")
            tag = f"{int(c)}f"
            row[f"tphl_{tag}_ps"] = tphl * 1e12
            row[f"tplh_{tag}_ps"] = tplh * 1e12
            row[f"tp_{tag}_ps"] = (tphl + tplh) / 2 * 1e12
        rows.append(row)
    return rows


# ---- output --------------------------------------------------------------------

def write_csv(path, rows):
    if not rows:
        raise TableError(f"{path}: no rows")
    fields = list(rows[0].keys())
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            out = {}
            for key in fields:
                value = row[key]
                if isinstance(value, float):
                    if not math.isfinite(value):
                        raise TableError(f"{path}: non-finite {key}")
                    value = f"{value:.5g}"
                out[key] = value
            writer.writerow(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/tables", help="output folder")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                        help="ngspice runs side by side")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    runs = out / "runs"
    for name in ("mos.csv", "gmid.csv", "inverter.csv"):
        (out / name).unlink(missing_ok=True)      # a failed run leaves no stale table
    start = time.monotonic()
    try:
        kit_dir()
        # first try the operating-point outputs; fall back to derivatives only if
        # the PSP instance parameters cannot be read at all
        use_op = True
        try:
            sweep_mos(CORNERS[0], "nmos", (0.13,), runs / "probe", vgs_lo=0.5, vgs_hi=0.6)
        except TableError as err:
            if "no such vector" not in str(err).lower():
                raise
            use_op = False
            print("operating-point outputs unreadable; using numerical derivatives",
                  file=sys.stderr)
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            inv_jobs = [pool.submit(sweep_inverters, c, runs / f"inv_{c.name}")
                        for c in CORNERS]
            mos_jobs = [pool.submit(sweep_mos, c, d, LENGTHS_UM, runs / f"{d}_{c.name}",
                                    use_op=use_op)
                        for c in CORNERS for d in DEVICES]
            mos_rows = [row for job in mos_jobs for row in job.result()]
            inv_rows = [row for job in inv_jobs for row in job.result()]
        write_csv(out / "mos.csv", mos_rows)
        write_csv(out / "gmid.csv", gmid_lookup(mos_rows))
        write_csv(out / "inverter.csv", inv_rows)
    except TableError as err:
        print(f"tables: {err}", file=sys.stderr)
        return 1
    print(f"tables: {len(mos_rows)} transistor rows, {len(inv_rows)} inverter rows "
          f"in {out} ({time.monotonic() - start:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
