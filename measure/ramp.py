"""Ramp figure of the munsdm modulator: sinc3 of the bitstream against sinc3 of the input.

The ramp bench holds the input at -0.5 FS, ramps it to +0.5 FS over 256 clocks and holds it
again. The modulator's STF is 1, so a length-32 sinc3 of the bitstream should follow the same
sinc3 applied to the input sampled once a clock. The figure is the largest difference between
the two, in % of full scale, from the ramp's start to its end plus the filter's delay. Comparing
with the delayed input instead would score the filter's own rounding of the ramp's corners
(3.7 % FS on an ideal loop), not the modulator.

    y[n]   bit decided at the end of ph1 of cycle n (+1 or -1), read at the next rising clk
    x[n]   differential input sampled at the end of ph1 of cycle n, in FS units (0.8 V = 1 FS)
    h      sinc3 of length 32: a 32-tap box convolved three times, 94 taps, sum 1
    err    max |(h * y)[m] - (h * x)[m]| over m in [start, end + delay], in % FS
"""
import argparse
import os
import sys

import numpy as np

from measure import fail

FS_V = 0.8            # full scale, V peak differential
SINC_LEN = 32         # sinc3 decimation length
SINC_ORDER = 3


class RampError(Exception):
    """The input to the ramp figure is missing, truncated or garbled."""


def sinc_taps(length=SINC_LEN, order=SINC_ORDER):
    """Impulse response of a sinc^order filter of the given length, with unit DC gain."""
    h = np.ones(1)
    box = np.ones(length) / length
    for _ in range(order):
        h = np.convolve(h, box)
    return h


def sinc_filter(seq, length=SINC_LEN, order=SINC_ORDER):
    """Full-rate sinc filter output; sample m uses inputs m - taps + 1 .. m (valid part only)."""
    h = sinc_taps(length, order)
    return np.convolve(np.asarray(seq, dtype=float), h, mode="valid")


def ramp_error_pct(y, x, start, end, length=SINC_LEN, order=SINC_ORDER):
    """Largest |sinc(y) - sinc(x)| in % FS for output samples whose newest input lies in
    [start, end + delay], delay being the filter's group delay (half its taps)."""
    y = np.asarray(y, dtype=float)
    x = np.asarray(x, dtype=float)
    if y.shape != x.shape:
        raise RampError(f"bitstream has {y.size} samples but the input has {x.size}")
    taps = sinc_taps(length, order).size
    delay = (taps - 1) // 2 + 1
    if start < taps - 1:
        raise RampError(f"the ramp starts at sample {start}: the filter needs {taps - 1} samples before it")
    if end + delay >= y.size:
        raise RampError(f"the record ends at sample {y.size - 1}, before the ramp's end plus the filter's delay ({end + delay})")
    fy = sinc_filter(y, length, order)
    fx = sinc_filter(x, length, order)
    # fy[k] is the output whose newest input is sample k + taps - 1
    lo = start - (taps - 1)
    hi = end + delay - (taps - 1)
    return 100.0 * float(np.max(np.abs(fy[lo:hi + 1] - fx[lo:hi + 1])))


def read_wrdata(path, names):
    """Read an ngspice `wrdata` file holding the vectors `names` (one time column each, or one
    shared time column with `set wr_singlescale`). Returns (time, {name: values})."""
    if not os.path.isfile(path):
        raise RampError(f"{path}: no such file (did the deck run to its end?)")
    rows = []
    with open(path) as f:
        for lineno, line in enumerate(f, 1):
            parts = line.split()
            if not parts:
                continue
            try:
                rows.append([float(p) for p in parts])
            except ValueError:
                raise RampError(f"{path}:{lineno}: not a row of numbers: {line.strip()[:60]!r}")
    if not rows:
        raise RampError(f"{path}: empty")
    width = len(rows[0])
    if any(len(r) != width for r in rows):
        raise RampError(f"{path}: rows of unequal length (a truncated or garbled file)")
    data = np.array(rows)
    if width == len(names) + 1:
        t = data[:, 0]
        cols = {n: data[:, i + 1] for i, n in enumerate(names)}
    elif width == 2 * len(names):
        t = data[:, 0]
        cols = {n: data[:, 2 * i + 1] for i, n in enumerate(names)}
    else:
        raise RampError(f"{path}: {width} columns, expected {len(names) + 1} or {2 * len(names)} for {names}")
    if np.any(np.diff(t) < 0):
        raise RampError(f"{path}: time runs backwards (a garbled file)")
    return t, cols


def edges(t, v, level, rising=True):
    """Times at which v crosses level (linear interpolation)."""
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in idx:
        if above[i + 1] != rising:
            continue
        f = (level - v[i]) / (v[i + 1] - v[i])
        out.append(t[i] + f * (t[i + 1] - t[i]))
    return np.array(out)


def samples_from_run(t, cols, vdd):
    """Per-clock input x[n] (FS units, at each falling clk: the end of ph1) and bit y[n] (dout
    read at the next rising clk), from a ramp run's waveforms. Returns (x, y, t_fall)."""
    half = vdd / 2
    falls = edges(t, cols["clk"], half, rising=False)
    rises = edges(t, cols["clk"], half, rising=True)
    if falls.size < 2 or rises.size < 2:
        raise RampError("the record holds fewer than two clock edges")
    xs, ys, tf = [], [], []
    for tfall in falls:
        later = rises[rises > tfall]
        if later.size == 0:
            break
        trise = later[0]
        xd = np.interp(tfall, t, cols["inp"]) - np.interp(tfall, t, cols["inn"])
        xs.append(xd / FS_V)
        ys.append(1.0 if np.interp(trise, t, cols["dout"]) > half else -1.0)
        tf.append(tfall)
    return np.array(xs), np.array(ys), np.array(tf)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("data", nargs="?", help="wrdata file of the ramp run (default: $SIGNOFF_DIR/ramp.dat)")
    ap.add_argument("--vdd", type=float, default=None, help="supply (default: $SIGNOFF_VDD)")
    ap.add_argument("--ramp-start-us", type=float, required=True, help="time at which the ramp starts")
    ap.add_argument("--ramp-clocks", type=int, default=256)
    ap.add_argument("--preroll-clocks", type=int, default=96, help="clocks of the first hold after valid")
    args = ap.parse_args(argv)
    path = args.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ramp.dat")
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        if not np.isfinite(vdd):
            raise RampError("no supply given (--vdd or SIGNOFF_VDD)")
        t, cols = read_wrdata(path, ["dout", "clk", "inp", "inn", "valid"])
        x, y, tf = samples_from_run(t, cols, vdd)
        start = int(np.searchsorted(tf, args.ramp_start_us * 1e-6))
        end = start + args.ramp_clocks
        tvalid = edges(t, cols["valid"], vdd / 2, rising=True)
        if tvalid.size == 0:
            raise RampError("valid never rose: no figure")
        # the pre-roll counts from valid: the ramp must start at least that many clocks later
        n_valid = int(np.searchsorted(tf, tvalid[0]))
        if start - n_valid < args.preroll_clocks:
            raise RampError(f"valid rose {start - n_valid} clocks before the ramp, fewer than the pre-roll of {args.preroll_clocks}")
        err = ramp_error_pct(y, x, start, end)
    except RampError as e:
        return fail("ramp", e)
    print(f"err_pct = {err:.4f}")
    print(f"ramp_samples = {x.size}")
    run_s = run_seconds(os.path.dirname(os.path.abspath(path)))
    if run_s is not None:
        print(f"run_s = {run_s:.1f}")
    return 0


def run_seconds(folder):
    """Wall time of the deck's transient, from the times of the two stamp files that it
    touches around `run`; None when they are absent (the figure is informative, no limit)."""
    try:
        t0 = os.path.getmtime(os.path.join(folder, "t_start.txt"))
        t1 = os.path.getmtime(os.path.join(folder, "t_end.txt"))
    except OSError:
        print("ramp: note: no run-time stamps beside the data; run_s not printed", file=sys.stderr)
        return None
    return t1 - t0


if __name__ == "__main__":
    sys.exit(main())
