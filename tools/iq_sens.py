#!/usr/bin/env python3
# ============================================================================
# iq_sens.py   Side P's Iq against each device's mismatch, one sigma at a time
# ============================================================================
"""Run benches/iq_sens.sp at tt_1p20V_27C on the schematic and print dIq/Iq.

Each device of side P of ringamp (with the shared stage-1 tail), of side P's
trim XTRIMP and of dzreg is moved alone by one sigma of its local mismatch:
  MOS    threshold, PSP's delvto, sigma = A / sqrt(W L), A = 3.9 mV um (NMOS)
         or 2.2 mV um (PMOS), W the total width
  rhigh  resistance, sigma = 5 % um / sqrt(W L)
  rppd   resistance, from the kit's mismatch model of rppd
         (resistors_mod_mismatch.lib: smm_rsh 1.5 % um, smm_w and smm_l
         0.01 um^1.5), the three terms in quadrature
W and L of a resistor are the ones its r3_cmc model reads (width less or more
the kit's offset, length of every stripe and bend). A resistor is moved
through the model's own mismatch input: sw_mman = 1 and nsmm_rsh set to give
the sigma above, nsmm_w = nsmm_l = 0.

Prints one line a device (name, type, W/L, sigma, dIq/Iq per sigma), the
devices by share of the variance, and sigma(Iq) as the root sum of squares.
Exits non-zero when an operating point fails, leaves the hold configuration,
or a device's line is missing.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_1p20V_27C"

# Threshold mismatch coefficients of sg13_lv (V um)
A_VT = {"sg13_lv_nmos": 3.9e-3, "sg13_lv_pmos": 2.2e-3}
# Resistors: relative sheet sigma (% um), absolute W and L sigma (um^1.5),
# width offset and end resistance geometry of the kit's subcircuits
RES = {
    "rhigh": {"smm_rsh": 5.0, "smm_w": 0.0, "smm_l": 0.0, "dw": -0.04, "xw": -0.04},
    "rppd": {"smm_rsh": 1.5, "smm_w": 0.01, "smm_l": 0.01, "dw": 0.006, "xw": 0.006},
}
KAPPA = 1.85
PS_UM = 0.18

# Where each subcircuit sits in the bench, and which of its devices count
BLOCKS = [
    ("ringamp", "XAMP", ("stage 1 shared tail", "side P")),
    ("dztrim", "XTRIMP", None),
    ("dzreg", "XREG", None),
]

# The bench's hold configuration: outputs near VCM and Iq near typical
OUT_MV_MAX = 30.0
IQ_DEV_MAX = 0.25

ERROR_PATTERN = re.compile(
    r"error|abort|too small|singular|no convergence|can't find|cannot find|"
    r"not found|unknown|failed", re.IGNORECASE)
# ngspice falls back from gmin stepping to source stepping; only a failed
# fallback (an error, an aborted analysis) fails the run
FALLBACK = re.compile(r"gmin stepping failed", re.IGNORECASE)


class SensError(Exception):
    """A run that did not give every device's figure."""


# ---- devices -------------------------------------------------------------------

def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def devices(netlist):
    """(subckt, section, name, model, params) of every leaf device."""
    found = []
    subckt = section = None
    for raw in netlist.read_text().splitlines():
        line = raw.split(";")[0].strip()
        if raw.startswith("* ----"):
            section = raw.strip("* -")
            continue
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if fields[0].lower() == ".subckt":
            subckt, section = fields[1], None
        elif fields[0].lower() == ".ends":
            subckt = None
        elif subckt and fields[0][0].upper() == "X":
            params = dict(f.split("=", 1) for f in fields if "=" in f)
            model = [f for f in fields[1:] if "=" not in f][-1]
            found.append((subckt, section, fields[0], model, params))
    return found


def chosen(netlist):
    """The devices moved, each with its bench path, sigma and alter lines."""
    picked = []
    for subckt, section, name, model, params in devices(netlist):
        for block, path, sections in BLOCKS:
            if subckt != block:
                continue
            if sections and not (section and any(s in section for s in sections)):
                continue
            picked.append(device(path, name, model, params))
    return picked


def device(path, name, model, params):
    w_um = number(params["w"]) * 1e6
    l_um = number(params["l"]) * 1e6
    full = f"{path}.{name}"
    inner = full.lower()
    if model in A_VT:
        sigma = A_VT[model] / math.sqrt(w_um * l_um)
        kind = model.split("_")[-1]
        target = f"@n.{inner}.n{model}[delvto]"
        move = [f"alter {target} = {sigma:.6e}"]
        back = [f"alter {target} = 0"]
        size = f"{w_um:g}/{l_um:g}"
        return dict(name=full, kind=kind, size=size, sigma=sigma * 1e3, unit="mV",
                    move=move, back=back)
    if model in RES:
        kit = RES[model]
        bends = int(params.get("b", "0"))
        wid = w_um + kit["dw"]                               # the subcircuit's weff
        lng = (bends + 1) * l_um + (2 / KAPPA * wid + PS_UM) * bends
        w_model = wid + kit["xw"]                            # the model's own offset
        s_rsh = kit["smm_rsh"] / 100 / math.sqrt(wid * lng)
        s_w = kit["smm_w"] / math.sqrt(lng) / w_model
        s_l = kit["smm_l"] / math.sqrt(wid) / lng
        sigma = math.sqrt(s_rsh ** 2 + s_w ** 2 + s_l ** 2)
        # r3_cmc: rsh * exp(0.01 * nsmm_rsh * smm_rsh / sqrt(L W))
        nsmm = 100 * math.log(1 + sigma) * math.sqrt(wid * lng) / kit["smm_rsh"]
        target = f"@n.{inner}.nr1"
        move = [f"alter {target}[nsmm_w] = 0", f"alter {target}[nsmm_l] = 0",
                f"alter {target}[nsmm_rsh] = {nsmm:.6e}", f"alter {target}[sw_mman] = 1"]
        back = [f"alter {target}[sw_mman] = 0"]
        size = f"{w_um:g}/{l_um:g}" + (f" b={bends}" if bends else "")
        return dict(name=full, kind=model, size=size, sigma=sigma * 100, unit="%",
                    move=move, back=back)
    raise SensError(f"{full}: no mismatch rule for model {model}")


# ---- deck ----------------------------------------------------------------------

def header(kit):
    models = kit / "libs.tech/ngspice/models"
    libs = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"),
            ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"),
            ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]
    lines = [f".lib {models / f} {s}" for f, s in libs]
    lines += [".option method=gear reltol=1e-4", ".temp 27",
              ".param vdd=1.2", ".param vexc=1.2", ".param vcm=0.6"]
    for cell in ("clkgen", "excite", "caps", "cmbal", "cmfb", "cmcmp", "resetsw", "sampler"):
        lines.append(f".include {ROOT / 'ip' / (cell + '.spice')}")
    return lines


def block(index, dev):
    lines = [f"* {dev['name']}  {dev['kind']} {dev['size']}  {dev['sigma']:.4g} {dev['unit']}"]
    lines += dev["move"]
    lines += ["destroy all", "op",
              "let iq = -1e6*i(vddop)",
              "let out_mv = 1000*(v(outp)-v(vcmi))",
              f"echo \"sens {index} $&iq $&out_mv\""]
    lines += dev["back"]
    return lines


def deck(bench, kit, picked):
    text = bench.read_text().replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    loop = []
    for index, dev in enumerate(picked):
        loop += block(index, dev)
    body = body.replace("* DEVICES\n", "\n".join(loop) + "\n", 1)
    return "\n".join([title] + header(kit)) + "\n" + body


def run(folder, text, kit):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spiceinit = (kit / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    (folder / "run.sp").write_text(text)
    env = dict(os.environ, PDK_ROOT=str(kit.parent), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.splitlines()
           if ERROR_PATTERN.search(line) and not FALLBACK.search(line)]
    if proc.returncode != 0 or bad:
        detail = "; ".join(bad[:5]) or f"exit code {proc.returncode}"
        raise SensError(f"ngspice failed ({folder / 'run.log'}): {detail}")
    return log


# ---- figures -------------------------------------------------------------------

def read(log, picked):
    nominal = re.search(r"^nominal: iq_ua (\S+) outp_mv (\S+) trim_p_mv (\S+)", log, re.M)
    if not nominal:
        raise SensError("no nominal operating point")
    iq0, out0, trim0 = (float(v) for v in nominal.groups())
    if abs(out0) > OUT_MV_MAX:
        raise SensError(f"nominal operating point {out0:.1f} mV from VCM: not the hold")
    found = {}
    for match in re.finditer(r"^sens (\d+) (.*)$", log, re.M):
        fields = match.group(2).split()
        try:
            found[int(match.group(1))] = (float(fields[0]), float(fields[1]))
        except (IndexError, ValueError):
            pass
    missing = [dev["name"] for i, dev in enumerate(picked) if i not in found]
    if missing:
        raise SensError(f"no figure for {len(missing)} devices: {', '.join(missing[:8])}")
    for i, dev in enumerate(picked):
        iq, out = found[i]
        if abs(out) > OUT_MV_MAX or abs(iq / iq0 - 1) > IQ_DEV_MAX:
            raise SensError(f"{dev['name']}: operating point left the hold "
                            f"({out:.1f} mV from VCM, Iq {iq:.4f} uA)")
        dev["rel"] = 100 * (iq / iq0 - 1)
    return iq0, out0, trim0


def report(picked, iq0, out0, trim0, top):
    print(f"iq_sens at {CORNER}, schematic, hold configuration of stab.sp: side P's Iq "
          f"{iq0:.4f} uA, outputs {out0:+.2f} mV from VCM, trim {trim0:+.2f} mV from mid-range")
    print(f"{'device':<16} {'type':<6} {'W/L (um)':<14} {'sigma':>10}  {'dIq/Iq per sigma':>16}")
    for dev in picked:
        print(f"{dev['name']:<16} {dev['kind']:<6} {dev['size']:<14} "
              f"{dev['sigma']:>7.3f} {dev['unit']:<2}  {dev['rel']:>+15.3f} %")
    var = sum(dev["rel"] ** 2 for dev in picked)
    total = math.sqrt(var)
    ranked = sorted(picked, key=lambda d: -d["rel"] ** 2)
    print()
    print(f"largest shares of the variance (of {len(picked)} devices):")
    for dev in ranked[:top]:
        print(f"  {dev['name']:<16} {dev['rel']:>+8.3f} %  {100 * dev['rel'] ** 2 / var:5.1f} %")
    rest = ranked[top:]
    rest_var = sum(d["rel"] ** 2 for d in rest)
    largest = max((abs(d["rel"]) for d in rest), default=0.0)
    print(f"  the other {len(rest)}: each at most {largest:.3f} %, together "
          f"{math.sqrt(rest_var):.3f} %  {100 * rest_var / var:5.1f} %")
    print(f"sigma(Iq) = {total:.2f} % of {iq0:.4f} uA (root sum of squares of {len(picked)} devices)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "build/iq_sens"), help="run folder")
    parser.add_argument("--top", type=int, default=16, help="devices listed by share")
    args = parser.parse_args(argv)
    if not os.environ.get("PDK_ROOT"):
        print("iq_sens: PDK_ROOT is not set (the kit's folder, holding ihp-sg13g2)", file=sys.stderr)
        return 1
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    try:
        picked = chosen(ROOT / "ip/ra_core.spice")
        text = deck(ROOT / "benches/iq_sens.sp", kit, picked)
        log = run(Path(args.out), text, kit)
        iq0, out0, trim0 = read(log, picked)
    except SensError as err:
        print(f"iq_sens: {err}", file=sys.stderr)
        return 1
    report(picked, iq0, out0, trim0, args.top)
    return 0


if __name__ == "__main__":
    sys.exit(main())
