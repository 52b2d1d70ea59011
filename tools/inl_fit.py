#!/usr/bin/env python3
# ============================================================================
# inl_fit.py   Straight-line fit of the INL bench points
# ============================================================================
"""Fit the inl bench's transfer points and print its figures.

Input: inl.dat in the folder named by $SIGNOFF_DIR, or the file or folder given
as the argument. One point a line, "delta_c_ff vout_diff_v", exactly 17 points
with distinct delta_c_ff. Prints

    inl_pct = X          largest |residual| of a least-squares line, % of 800 mV
    gain_mv_per_ff = Y   slope of that line

and exits non-zero on a missing file, a wrong point count, a non-number or NaN.
"""

import math
import os
import sys
from pathlib import Path

POINTS = 17
SPAN_V = 0.8          # full differential output span, -400..+400 mV
MIN_SPAN_V = 0.4      # a sweep whose line spans less has not moved the output


class FitError(Exception):
    """Input that cannot give a trustworthy fit."""


def locate(argv):
    if len(argv) > 1:
        raise FitError("usage: inl_fit.py [inl.dat | folder]")
    if argv:
        path = Path(argv[0])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise FitError("no argument and SIGNOFF_DIR is not set")
        path = Path(folder)
    if path.is_dir():
        path = path / "inl.dat"
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    return path


def read_points(path):
    points = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise FitError(f"{path}:{number}: expected 2 numbers, got {line!r}")
        try:
            x, y = (float(f) for f in fields)
        except ValueError:
            raise FitError(f"{path}:{number}: not a number: {line!r}") from None
        if not (math.isfinite(x) and math.isfinite(y)):
            raise FitError(f"{path}:{number}: non-finite value: {line!r}")
        points.append((x, y))
    if len(points) != POINTS:
        raise FitError(f"{path}: {len(points)} points, expected {POINTS}")
    if len({x for x, _ in points}) != POINTS:
        raise FitError(f"{path}: repeated delta_c_ff values")
    if max(abs(x) for x, _ in points) < 1e-6:
        raise FitError(f"{path}: delta_c_ff looks like farads, expected fF")
    return points


def fit(points):
    """Least-squares line; returns (inl_pct, gain_mv_per_ff)."""
    n = len(points)
    mean_x = sum(x for x, _ in points) / n
    mean_y = sum(y for _, y in points) / n
    sxx = sum((x - mean_x) ** 2 for x, _ in points)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in points)
    slope = sxy / sxx
    worst = max(abs(y - mean_y - slope * (x - mean_x)) for x, y in points)
    reach = abs(slope) * (max(x for x, _ in points) - min(x for x, _ in points))
    if reach < MIN_SPAN_V:
        # a dead or clipped amplifier gives a flat, perfectly straight line
        raise FitError(f"the fitted line spans {reach * 1e3:.1f} mV, less than {MIN_SPAN_V * 1e3:.0f} mV")
    return 100.0 * worst / SPAN_V, 1000.0 * slope


def main(argv=None):
    try:
        points = read_points(locate(sys.argv[1:] if argv is None else argv))
        inl_pct, gain = fit(points)
    except (FitError, OSError, UnicodeDecodeError) as err:
        print(f"inl_fit: {err}", file=sys.stderr)
        return 1
    print(f"inl_pct = {inl_pct:.6g}")
    print(f"gain_mv_per_ff = {gain:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
