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

The kick must also have arrived through the input path (design review C2): in the clock before
the first free one the input is x = 1.05 FS against the DAC's y = 1 FS, so the second
difference there, d2 = r[n+1] + a r[n] + r[n-1] above the free clocks' level c, must be
k1 x 0.05 FS (k1 = Cs/CI from the drawn capacitors). A code whose kick is more than KICK_TOL
off fails the whole record: an eps fitted to a resonator that the input never reached (only the
switches' charge injection moved it) is no figure.
"""
import argparse
import os
import re
import sys

import numpy as np

from measure import fail

from measure.ramp import RampError, edges, read_wrdata


FS_V = 0.8            # full scale, V peak differential
KICK_U_FS = 0.05      # the trim bench's kick: u = x - y = 1.05 - 1 FS
# The trim bench's kick may be off k1 x 0.05 FS by at most 10 %. The step bench holds k1 itself
# to 1 %; this guard only has to tell a kick that arrived from a missing one (0) or a partial one
# (a switch that half closes: 50 %). The kick is 9.6 mV on r, and the fit's own error on it is
# that of c over 19 free clocks, well under 1 %.
KICK_TOL = 0.10
RESCAP = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cells", "rescap.spice")


class TrimError(Exception):
    """The trim bench's records are missing, truncated or garbled."""


def cap_cmim(w_um, l_um):
    """The kit's cap_cmim: 1.5 fF/um^2 of area plus 0.04 fF/um of perimeter, in F."""
    return 1.5e-15 * w_um * l_um + 0.04e-15 * 2 * (w_um + l_um)


def k1_drawn(path=RESCAP):
    """k1 = Cs/CI from the drawn sizes of XCSP and XCIP in the resonator's capacitor cell."""
    sizes = {}
    try:
        with open(path) as f:
            for line in f:
                m = re.match(r"\s*(XCSP|XCIP)\s.*\bw=([0-9.]+)u\s+l=([0-9.]+)u", line, re.I)
                if m:
                    sizes[m.group(1).upper()] = cap_cmim(float(m.group(2)), float(m.group(3)))
    except OSError as e:
        raise TrimError(f"{path}: {e.strerror}")
    if set(sizes) != {"XCSP", "XCIP"}:
        raise TrimError(f"{path}: Cs (XCSP) or CI (XCIP) not found")
    return sizes["XCSP"] / sizes["XCIP"]


def fit_d2(r, idx=None):
    """(eps, c): least-squares line of the second difference r[n+1] - 2 r[n] + r[n-1] against
    r[n] over the clocks idx (default: every clock with both neighbours), slope -eps, intercept c."""
    r = np.asarray(r, dtype=float)
    idx = np.arange(1, r.size - 1) if idx is None else np.asarray(idx, dtype=int)
    if idx.size < 6:
        raise TrimError(f"only {idx.size} free clocks: too few to fit eps")
    if idx.min() < 1 or idx.max() > r.size - 2:
        raise TrimError("a free clock lacks a neighbour in the record")
    d2 = r[idx + 1] - 2 * r[idx] + r[idx - 1]
    m = np.column_stack([r[idx], np.ones(idx.size)])
    sol, *_ = np.linalg.lstsq(m, d2, rcond=None)
    if not np.all(np.isfinite(sol)):
        raise TrimError("the fit of eps did not converge")
    return -sol[0], sol[1]


def fit_eps(r):
    """eps = a + b + 1: least-squares slope of -(r[n+1] - 2 r[n] + r[n-1]) against r[n],
    with a constant."""
    r = np.asarray(r, dtype=float)
    if r.size < 8:
        raise TrimError(f"only {r.size} states: too few to fit eps")
    eps, _ = fit_d2(r)
    if np.ptp(r) < 1e-3:
        raise TrimError(f"r moved by only {np.ptp(r):.2e} V: no kick reached the resonator")
    return eps


def kick(r, n0, free, level=None):
    """The kick at clock n0: d2[n0] = r[n0+1] + a r[n0] + r[n0-1] less the free clocks' level,
    with a = -2 + eps fitted over the clocks `free` (n0 not among them). The level is the fit's
    intercept c, or, given `level` (free clocks), the mean of d2 over those clocks."""
    r = np.asarray(r, dtype=float)
    if n0 < 1 or n0 > r.size - 2:
        raise TrimError(f"the kick's clock {n0} lacks a neighbour in the record")
    if n0 in set(np.asarray(free, dtype=int).tolist()):
        raise TrimError("the kick's clock is among the free clocks")
    eps, c = fit_d2(r, free)

    def d2(n):
        return r[n + 1] - (2 - eps) * r[n] + r[n - 1]

    if level is not None:
        level = np.asarray(level, dtype=int)
        if level.size == 0 or n0 in set(level.tolist()):
            raise TrimError("no free clocks for the level, or the kick's clock among them")
        c = float(np.mean(d2(level)))
    return d2(n0) - c


def check_kick(r, k1, u_v=KICK_U_FS * FS_V, tol=KICK_TOL):
    """r: one code's states from the clock before the kick (r[0]) to the end of its segment; the
    kick is at r[1] -> r[2], the free clocks from r[2] on. Returns the kick's relative error;
    TrimError when it is more than tol off k1 u."""
    r = np.asarray(r, dtype=float)
    k = kick(r, 1, np.arange(3, r.size - 1))
    want = k1 * u_v
    err = k / want - 1
    if not abs(err) <= tol:
        raise TrimError(f"the kick's second difference is {k * 1e3:.3f} mV against k1 x {u_v / FS_V:g} FS = "
                        f"{want * 1e3:.3f} mV ({100 * err:+.1f} %, tolerance {100 * tol:g} %): "
                        "the input did not reach the resonator as it should")
    return err


def steps_up(a_by_code):
    """Number of codes k whose next code has a larger value."""
    a = np.asarray(a_by_code, dtype=float)
    return int(np.sum(np.diff(a) > 0))


def segment_states(path, vdd, first_clock, per_code, codes, free_from, settle_ns=5.0):
    """For each code, r = rp - rn just before the falling clk (the end of ph1) of the clocks
    free_from .. per_code - 1 of its segment; segment k starts at clock first_clock + k per_code
    (clocks counted from the record's first rising edge). free_from may be negative to start
    before the segment's first free clock."""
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
        if args.free_from < 3:
            raise TrimError("the kick (clock free_from - 1) needs two clocks before the first free one")
        k1 = k1_drawn()
        path = args.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "trim.dat")
        # from the clock before the kick (free_from - 2) to the segment's end
        states = segment_states(path, vdd, args.first_clock, args.per_code, args.codes, args.free_from - 2)
        eps, kick_err = [], []
        for k, r in enumerate(states):
            eps.append(fit_eps(r[2:]))
            try:
                kick_err.append(check_kick(r, k1))
            except TrimError as e:
                raise TrimError(f"code {k}: {e}")
    except TrimError as e:
        return fail("trim", e)
    for k, e in enumerate(eps):
        print(f"eps_{k:02d} = {e:.6e}")
    print(f"da_per_code = {(eps[-1] - eps[0]) / (args.codes - 1):.4e}")
    print(f"kick_err_pct = {100 * max(abs(e) for e in kick_err):.3f}")
    print(f"steps_up = {steps_up(eps)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
