"""Plot of the resonator's eps = a + 2 against the trim code for the datasheet.

usage:
    python3 tools/plot_eps_code.py OUT.png --params FILE [--measured FILE
                                   --measured-source schematic|extracted] [--caption TEXT]

--params is the model's parameter file (`name value` lines, every name of model/sim.py): its
eps_cap0..15, the capacitors' own eps per code, and the eps that the model uses with its finite
gain A0 (model.sim.coefficients, the mean of the two ping-pong halves), both marked "model".
--measured is the trim bench's output (its lines `eps_NN = value`, NN = 00..15, as
measure/trim.py prints them; other lines are not read), marked with --measured-source. A file
that lacks a code, repeats one or holds a garbled value is an error. The shaded band is the
usable eps window of the architecture (5e-4 to 1.25e-3), the dashed line the optimum 8e-4.
Writes a 640 x 400 PNG.
"""
import math
import os
import re
import sys

import numpy as np

import plot_common  # puts the repository on the path: measure, model
from model import sim, trim

EPS_OPT = 8e-4
EPS_WINDOW = (5e-4, 1.25e-3)
EPS_LINE = re.compile(r"^\s*eps_(\d+)\s*=\s*(\S+)\s*$")


class EpsFileError(Exception):
    """The trim bench's eps file is missing, incomplete or garbled."""


def read_measured(path):
    """eps per code 0..15 from the trim bench's `eps_NN = value` lines."""
    if not os.path.isfile(path):
        raise EpsFileError(f"{path}: no such file")
    eps = {}
    with open(path) as f:
        for lineno, line in enumerate(f, 1):
            m = EPS_LINE.match(line)
            if not m:
                if line.lstrip().startswith("eps_"):
                    raise EpsFileError(f"{path}:{lineno}: garbled eps line {line.strip()[:60]!r}")
                continue
            k = int(m.group(1))
            try:
                v = float(m.group(2))
            except ValueError:
                raise EpsFileError(f"{path}:{lineno}: {m.group(2)!r} is not a number")
            if not math.isfinite(v):
                raise EpsFileError(f"{path}:{lineno}: eps_{k:02d} is not finite")
            if not 0 <= k <= 15:
                raise EpsFileError(f"{path}:{lineno}: code {k} is not 0..15")
            if k in eps:
                raise EpsFileError(f"{path}:{lineno}: eps_{k:02d} given twice")
            eps[k] = v
    missing = [k for k in range(16) if k not in eps]
    if missing:
        raise EpsFileError(f"{path}: codes missing: {', '.join(str(k) for k in missing)}")
    return np.array([eps[k] for k in range(16)])


def main(argv=None):
    ap = plot_common.parser(__doc__)
    ap.add_argument("--params", required=True, help="model parameter file")
    ap.add_argument("--measured", help="trim bench output with eps_NN = value lines")
    ap.add_argument("--measured-source", choices=("schematic", "extracted"))
    plot_common.add_caption(ap)
    args = ap.parse_args(argv)
    try:
        params = trim.read_params(args.params)
        codes = np.arange(16)
        cap = np.array([params[f"eps_cap{k}"] for k in codes])
        eff = np.array([sim.coefficients(params, k)["eps_mean"] for k in codes])
        meas = None
        if args.measured:
            if not args.measured_source:
                raise EpsFileError("--measured-source must say what made the measured eps")
            meas = read_measured(args.measured)
    except (sim.ModelError, EpsFileError) as e:
        print(f"plot_eps_code: error: {e}", file=sys.stderr)
        return 2

    best = int(np.argmin(np.abs(eff - EPS_OPT)))
    fig, ax = plot_common.figure()
    ax.axhspan(EPS_WINDOW[0] * 1e3, EPS_WINDOW[1] * 1e3, color="0.9", label="usable window")
    ax.axhline(EPS_OPT * 1e3, color="C3", lw=0.7, ls="--", label="optimum 8e-4")
    ax.plot(codes, cap * 1e3, "o-", ms=3, lw=1, label="model: capacitors' own eps_cap")
    ax.plot(codes, eff * 1e3, "s--", ms=3, lw=0.8, label=f"model: with A0 = {params['a0']:.3g}")
    if meas is not None:
        ax.plot(codes, meas * 1e3, "^-", ms=4, lw=1, label=f"{args.measured_source}: trim bench")
    ax.set_xticks(codes)
    ax.set_xlabel("trim code")
    ax.set_ylabel("eps = a + 2, x 1e-3")
    step = (eff[-1] - eff[0]) / 15
    src = "model" + (f" and {args.measured_source}" if meas is not None else "")
    ax.set_title(f"{src}: eps per trim code, {step:.3e} a code; model eps nearest 8e-4 at code {best}\n"
                 f"{os.path.basename(args.params)}" + plot_common.caption(args.caption),
                 fontsize=8)
    ax.legend(fontsize=7, loc="upper left")
    ax.grid(True, lw=0.3)
    plot_common.save(fig, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
