"""Trim figure of the munsdm resonator: the coefficient a at each trim code.

The trim bench runs the resonator on transistors for one segment of clocks per code: the
integrator is reset, one clock of input kicks the state r, and the resonator then runs free
(input and DAC cancel but for a small constant c, the switches' unequal charge injection),
    r[n+1] = -a r[n] - b r[n-1] + c.
Over the few clocks of a segment r is close to a straight line, so a, b and c together are
ill-conditioned. The fit takes the second difference instead:
    r[n+1] - 2 r[n] + r[n-1] = -(a + b + 1) r[n] + (1 - b)(r[n] - r[n-1]) + c,
where r[n] - r[n-1] barely changes and joins the constant: a least-squares line of the second
difference against r gives eps = a + b + 1 (= a + 2 when b = 1). b does not depend on the code,
so each step of eps is a step of a. The figure steps_up counts the codes k = 0..14 for which
eps(k+1) > eps(k): 15 means a moves upward at every step. eps is printed at every code.
"""
import argparse
import os
import sys

import numpy as np

from measure.ramp import RampError, edges, read_wrdata


class TrimError(Exception):
    """The trim bench's records are missing, truncated or garbled."""


def fit_eps(r):
    """eps = a + b + 1: least-squares slope of -(r[n+1] - 2 r[n] + r[n-1]) against r[n],
    with a constant."""
    r = np.asarray(r, dtype=float)
    if r.size < 8:
        raise TrimError(f"only {r.size} states: too few to fit eps")
    d2 = r[2:] - 2 * r[1:-1] + r[:-2]
    m = np.column_stack([r[1:-1], np.ones(r.size - 2)])
    sol, *_ = np.linalg.lstsq(m, d2, rcond=None)
    if not np.all(np.isfinite(sol)):
        raise TrimError("the fit of eps did not converge")
    if np.ptp(r) < 1e-3:
        raise TrimError(f"r moved by only {np.ptp(r):.2e} V: no kick reached the resonator")
    return -sol[0]


def steps_up(a_by_code):
    """Number of codes k whose next code has a larger value."""
    a = np.asarray(a_by_code, dtype=float)
    return int(np.sum(np.diff(a) > 0))


def segment_states(path, vdd, first_clock, per_code, codes, free_from, settle_ns=5.0):
    """For each code, r = rp - rn just before the falling clk (the end of ph1) of the clocks
    free_from .. per_code - 1 of its segment; segment k starts at clock first_clock + k per_code
    (clocks counted from the record's first rising edge)."""
    try:
        t, cols = read_wrdata(path, ["rp", "rn", "clk"])
    except RampError as e:
        raise TrimError(str(e))
    rises = edges(t, cols["clk"], vdd / 2, rising=True)
    falls = edges(t, cols["clk"], vdd / 2, rising=False)
    need = first_clock + codes * per_code
    if rises.size < need:
        raise TrimError(f"{path}: {rises.size} clocks, {need} needed for {codes} codes")
    out = []
    for k in range(codes):
        lo = rises[first_clock + k * per_code + free_from]
        hi = rises[first_clock + (k + 1) * per_code - 1]
        f = falls[(falls > lo) & (falls < hi + 1e-9 + (rises[1] - rises[0]))]
        ts = f - settle_ns * 1e-9
        out.append(np.interp(ts, t, cols["rp"]) - np.interp(ts, t, cols["rn"]))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("data", nargs="?", help="wrdata record (default: $SIGNOFF_DIR/trim.dat)")
    ap.add_argument("--vdd", type=float, default=None)
    ap.add_argument("--first-clock", type=int, required=True, help="clock at which code 0's segment starts")
    ap.add_argument("--per-code", type=int, required=True, help="clocks in each code's segment")
    ap.add_argument("--free-from", type=int, required=True, help="first free-running clock of a segment")
    ap.add_argument("--codes", type=int, default=16)
    args = ap.parse_args(argv)
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        if not np.isfinite(vdd):
            raise TrimError("no supply given (--vdd or SIGNOFF_VDD)")
        path = args.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "trim.dat")
        eps = [fit_eps(r) for r in
               segment_states(path, vdd, args.first_clock, args.per_code, args.codes, args.free_from)]
    except TrimError as e:
        print(f"trim: error: {e}", file=sys.stderr)
        print(f"trim: error: {e}")
        return 2
    for k, e in enumerate(eps):
        print(f"eps_{k:02d} = {e:.6e}")
    print(f"da_per_code = {(eps[-1] - eps[0]) / (args.codes - 1):.4e}")
    print(f"steps_up = {steps_up(eps)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
