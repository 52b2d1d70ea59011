#!/usr/bin/env python3
# ============================================================================
# plot_frame.py   Plot of one conversion frame
# ============================================================================
"""plot_frame.py IN.dat OUT.png

IN.dat is an ngspice wrdata file of three vectors in this order: ADC
differential, output differential and the sampler phase PHS, as repeated
"time value" pairs (or one time column with wr_singlescale; an optional
wr_vecnames header line is skipped). OUT.png shows the last frame whose
sampler opening (PHS falling) has 5 ns of data after it: 100 ns before it to
5 ns after.
Exits non-zero on a missing, empty or malformed file.
"""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FRAME_S = 100e-9
AFTER_S = 5e-9
HELD_AFTER_S = 3e-9
MAX_BYTES = 100_000


class PlotError(Exception):
    """Input that cannot be plotted."""


def read_wrdata(path):
    """Return time, adc, out, phs lists."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if lines and not _numeric(lines[0][0]):
        lines = lines[1:]                  # wr_vecnames header
    if not lines:
        raise PlotError(f"{path}: no data")
    width = len(lines[0])
    if width not in (4, 6):
        raise PlotError(f"{path}: {width} columns, expected time and 3 vectors")
    rows = []
    for number, fields in enumerate(lines, 1):
        if len(fields) != width:
            raise PlotError(f"{path}: row {number} has {len(fields)} columns")
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise PlotError(f"{path}: row {number} is not numeric") from None
        if not all(math.isfinite(v) for v in values):
            raise PlotError(f"{path}: row {number} has a non-finite value")
        rows.append(values)
    if width == 6:
        time = [r[0] for r in rows]
        if any(r[2] != r[0] or r[4] != r[0] for r in rows):
            raise PlotError(f"{path}: the vectors have different time points")
        columns = [[r[1] for r in rows], [r[3] for r in rows], [r[5] for r in rows]]
    else:
        time = [r[0] for r in rows]
        columns = [[r[k] for r in rows] for k in (1, 2, 3)]
    if len(time) < 2 or any(b < a for a, b in zip(time, time[1:])):
        raise PlotError(f"{path}: time is not increasing")
    return (time, *columns)


def _numeric(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def sample_instants(time, phs):
    """Times at which PHS falls through its mid level (sampler opens)."""
    low, high = min(phs), max(phs)
    if high - low < 0.1:
        return []
    mid = (low + high) / 2
    found = []
    for k in range(1, len(time)):
        if phs[k - 1] >= mid > phs[k]:
            frac = (phs[k - 1] - mid) / (phs[k - 1] - phs[k])
            found.append(time[k - 1] + frac * (time[k] - time[k - 1]))
    return found


def plot(path_in, path_out):
    time, adc, out, phs = read_wrdata(path_in)
    samples = sample_instants(time, phs)
    whole = [s for s in samples if s + AFTER_S <= time[-1]] or samples
    if whole:
        marker = whole[-1]
        end = min(marker + AFTER_S, time[-1])
    else:
        end, marker = time[-1], None
    start = max(end - FRAME_S - AFTER_S, time[0])
    keep = [k for k, t in enumerate(time) if start <= t <= end]
    if len(keep) < 2:
        raise PlotError(f"{path_in}: fewer than 2 points in the frame")
    t_ns = [(time[k] - start) * 1e9 for k in keep]

    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 3.6), dpi=100,
                                      gridspec_kw={"height_ratios": [3, 1]})
    top.plot(t_ns, [out[k] * 1e3 for k in keep], lw=1.0, label="OUTP - OUTN")
    top.plot(t_ns, [adc[k] * 1e3 for k in keep], lw=1.0, label="ADCP - ADCN")
    top.set_ylabel("mV")
    top.grid(alpha=0.3)
    top.legend(loc="best", fontsize=8)
    bottom.plot(t_ns, [phs[k] for k in keep], lw=1.0, color="k")
    bottom.set_ylabel("PHS_RAW, V")
    bottom.set_xlabel(f"time from {start * 1e9:.1f} ns (ns)")
    bottom.grid(alpha=0.3)
    if marker is not None:
        # the held value is read 3 ns after the raw phase falls, as the convert bench reads it,
        # so that the sampler's own opening and charge injection are in it
        held_at = min(marker + HELD_AFTER_S, time[keep[-1]])
        held = adc[max(k for k in keep if time[k] <= held_at)] * 1e3
        for axis in (top, bottom):
            axis.axvline((marker - start) * 1e9, color="grey", lw=0.8, ls="--")
        top.set_title(f"Conversion frame, held {held:.1f} mV after the sampler opens", fontsize=9)
    else:
        top.set_title("Conversion frame (no sampler opening found)", fontsize=9)
    fig.tight_layout()
    for dpi in (100, 72):
        fig.savefig(path_out, dpi=dpi)
        if Path(path_out).stat().st_size < MAX_BYTES:
            break
    else:
        raise PlotError(f"{path_out}: larger than {MAX_BYTES} bytes")
    plt.close(fig)


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print("usage: plot_frame.py IN.dat OUT.png", file=sys.stderr)
        return 2
    try:
        plot(args[0], args[1])
    except (PlotError, OSError, UnicodeDecodeError) as err:
        print(f"plot_frame: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
