"""Step figures of the munsdm resonator: one clock of known input moves r by k1 dx.

The step bench releases the integrator reset, holds u = x - y near zero, and changes the input
by dx for one clock n0 only. With r[n] and x[n] read at each fall of ph1 (where Ch1 and Ch2
sample r and Cs has taken x),
    d2[n] = r[n+1] + a r[n] + r[n-1] = k1 u[n] + c,      a = -2 + eps,
so the kick K = d2[n0] - c must be k1 dx. eps is fitted over the free clocks (every clock after
the first one out of reset, n0 left out; measure.trim.kick); the level c is the mean of d2 over
the free clocks before the kick, where r is still near zero: after it r ramps by K a clock, and
the resonator's r-dependent terms (settling, swing) would shift a level fitted there. K leans
on eps only through r[n0] less the mean r before it (a fraction of a mV). k1 = Cs/CI comes from
the drawn capacitors. Figures:
    kick_err_pct  100 |K / (k1 dx) - 1|
    dac_err_pct   100 |c| / (k1 x): the free clocks' level before the kick, where x = y = +1 FS
                  and u = x - y = 0, against the input's own kick k1 x; it holds the DAC's
                  charge error against the input's (gain and sign) with the offsets: a reversed
                  DAC reads 200, a dead one 100
    track_err     the larger of |csl_p - inp| and |csl_n - inn| at ph1d's fall of clock n0 (where
                  ph1d leaves its high level, 0.9 vdd: the last instant at which the switch is
                  still told to be closed; half a nanosecond later, at vdd/2, its gate is
                  already falling and csl leaves the input), in FS
The kicked clock and dx are read from the record: the one clock whose x is off the others'
median; any other clock off it by more than 1 % of dx, or dx under 0.05 FS, is an error.
"""
import argparse
import os
import sys

import numpy as np

from measure import fail

from measure.ramp import RampError, edges, read_wrdata
from measure.trim import FS_V, TrimError, fit_d2, k1_drawn, kick

NAMES = ["ph1", "ph1d", "rp", "rn", "inp", "inn", "csl_p", "csl_n", "int_rst"]


class StepError(Exception):
    """The step bench's record is missing, truncated or garbled."""


def step_figures(t, cols, vdd, k1):
    """(kick_err_pct, track_err, details) from the step bench's waveforms."""
    half = vdd / 2
    tf = edges(t, cols["ph1"], half, rising=False)
    tfd = edges(t, cols["ph1d"], 0.9 * vdd, rising=False)
    rel = edges(t, cols["int_rst"], half, rising=False)
    if rel.size != 1:
        raise StepError(f"int_rst falls {rel.size} times; the bench releases it once")
    r = np.interp(tf, t, cols["rp"]) - np.interp(tf, t, cols["rn"])
    x = np.interp(tf, t, cols["inp"]) - np.interp(tf, t, cols["inn"])
    first = int(np.searchsorted(tf, rel[0]))     # first ph1 fall after the release
    if first < 1:
        raise StepError("the record starts after the reset's release")
    xs = x[first:]
    dev = xs - np.median(xs)
    n0 = first + int(np.argmax(np.abs(dev)))
    dx = x[n0] - np.median(xs)
    if abs(dx) < 0.05 * FS_V:
        raise StepError(f"no step in the input: the largest change is {dx * 1e3:.2f} mV")
    others = np.delete(dev, n0 - first)
    if np.max(np.abs(others)) > 0.01 * abs(dx):
        raise StepError("the input is off its baseline at more than one clock")
    # free clocks: from the second ph1 fall after the release, with both neighbours
    free = [n for n in range(first + 1, r.size - 1) if n != n0]
    if n0 - 1 < first + 1 or n0 + 1 > r.size - 2:
        raise StepError("the kicked clock lacks free clocks on one side")
    if sum(n < n0 for n in free) < 3 or sum(n > n0 for n in free) < 3:
        raise StepError("fewer than three free clocks on a side of the kick")
    try:
        k = kick(r, n0, free, level=[n for n in free if n < n0])
    except TrimError as e:
        raise StepError(str(e))
    kick_err_pct = 100.0 * abs(k / (k1 * dx) - 1)
    # The DAC against the input: before the kick x = y = +1 FS, so u = x - y = 0 and the free
    # clocks' level c = k1 (x - y) holds only what the DAC's charge misses of the input's (its
    # gain and sign, with the offsets). A reversed DAC makes u = 2 FS, a dead one u = 1 FS.
    xb = float(np.median(xs))
    try:
        eps_c, _ = fit_d2(r, free)
    except TrimError as e:
        raise StepError(str(e))
    before = np.array([n for n in free if n < n0])
    c = float(np.mean(r[before + 1] - (2 - eps_c) * r[before] + r[before - 1]))
    dac_err_pct = 100.0 * abs(c) / (k1 * abs(xb))
    later = tfd[tfd > tf[n0]]
    if later.size == 0 or (n0 + 1 < tf.size and later[0] > tf[n0 + 1]):
        raise StepError("no fall of ph1d after the kicked clock's ph1")
    td = later[0]
    ep = np.interp(td, t, cols["csl_p"]) - np.interp(td, t, cols["inp"])
    en = np.interp(td, t, cols["csl_n"]) - np.interp(td, t, cols["inn"])
    track_err = max(abs(ep), abs(en)) / FS_V
    if not (np.isfinite(kick_err_pct) and np.isfinite(track_err) and np.isfinite(dac_err_pct)):
        raise StepError("a figure is not a number")
    return kick_err_pct, track_err, {"n0": n0, "dx_v": dx, "kick_v": k, "k1": k1,
                                     "level_v": c, "dac_err_pct": dac_err_pct}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("data", nargs="?", help="wrdata record (default: $SIGNOFF_DIR/step.dat)")
    ap.add_argument("--vdd", type=float, default=None)
    args = ap.parse_args(argv)
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    path = args.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "step.dat")
    try:
        if not np.isfinite(vdd):
            raise StepError("no supply given (--vdd or SIGNOFF_VDD)")
        try:
            t, cols = read_wrdata(path, NAMES)
            k1 = k1_drawn()
        except (RampError, TrimError) as e:
            raise StepError(str(e))
        kick_err_pct, track_err, d = step_figures(t, cols, vdd, k1)
    except StepError as e:
        return fail("step", e)
    print(f"k1 = {d['k1']:.5f}")
    print(f"dx_v = {d['dx_v']:.5f}")
    print(f"kick_v = {d['kick_v']:.6f}")
    print(f"kick_err_pct = {kick_err_pct:.4f}")
    print(f"track_err = {track_err:.3e}")
    print(f"level_v = {d['level_v']:.6f}")
    print(f"dac_err_pct = {d['dac_err_pct']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
