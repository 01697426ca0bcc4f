"""Plot of SNDR against input level for the datasheet.

usage:
    python3 tools/plot_sndr_level.py OUT.png --folder DIR --source model|schematic|extracted
                                     [--f-sig HZ] [--caption TEXT]
    python3 tools/plot_sndr_level.py OUT.png --params FILE --code K [--levels LO:HI:STEP]
                                     [--seed S]
    python3 tools/plot_sndr_level.py OUT.png --default-noise --code K [--levels ...] [--seed S]

--folder reads one bitstream per level from DIR: files named level_<L>.txt, L in dBFS (for
example level_-6.txt, level_-80.5.txt), one bit a line; --source says what made them. Other
files in DIR are not read; a folder with fewer than two such files is an error. --params runs
the model (model/sim.py) with that parameter file, --default-noise with the ideal loop's
parameters and the architecture's noise estimate (1.9e-9 V^2 in band): a 5.1171875 kHz tone of
each level (default -80 to -10 dBFS in 5 dB steps, then -8, -6, -4, -3, -2, -1 and 0), 65536
clocks, the given code and seed (default 11); the plot then says "model". Each point is
measure.sndr's SNDR of the tone; a record that the meter refuses stops the plot. The dashed
line is the 72 dB row at -6 dBFS. --levels also takes a list, L1,L2,... in dBFS.
Writes a 640 x 400 PNG and prints the points.
"""
import argparse
import os
import re
import sys
import tempfile

import numpy as np

import plot_common  # puts the repository on the path: measure, model
from measure import sndr
from model import sim

TONE_HZ, N_TONE = 5.1171875e3, 65536
# 5 dB steps up to -10 dBFS, then finer around the peak and the overload
DEFAULT_LEVELS = [float(v) for v in range(-80, -9, 5)] + [-8.0, -6.0, -4.0, -3.0, -2.0, -1.0, 0.0]
LEVEL_FILE = re.compile(r"^level_([-+]?\d+(?:\.\d+)?)\.txt$")


def levels_arg(text):
    """'-80:0:5' -> [-80, -75, ..., 0]; '-6,-3,0' -> [-6, -3, 0]."""
    if "," in text:
        try:
            return sorted(float(v) for v in text.split(","))
        except ValueError:
            raise argparse.ArgumentTypeError(f"levels {text!r}: want numbers in dBFS")
    try:
        lo, hi, step = (float(v) for v in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"levels {text!r}: want LO:HI:STEP in dBFS")
    if step <= 0 or hi < lo:
        raise argparse.ArgumentTypeError(f"levels {text!r}: want LO <= HI and STEP > 0")
    return list(np.arange(lo, hi + step / 2, step))


def from_folder(folder, f_sig):
    if not os.path.isdir(folder):
        raise sndr.SndrError(f"{folder}: no such folder")
    pts = []
    for name in sorted(os.listdir(folder)):
        m = LEVEL_FILE.match(name)
        if m:
            y = sndr.read_bits(os.path.join(folder, name))
            pts.append((float(m.group(1)), sndr.sndr_db(y, f_sig=f_sig)))
    if len(pts) < 2:
        raise sndr.SndrError(f"{folder}: {len(pts)} files named level_<dBFS>.txt, at least 2 needed")
    return sorted(pts)


def from_model(params, code, seed, levels, f_sig):
    pts = []
    with tempfile.TemporaryDirectory(prefix="plot_sndr_level-") as wd:
        for lev in levels:
            amp = 10 ** (lev / 20)
            y = sim.run(params, N_TONE, code=code, seed=seed, workdir=wd, amp=amp, freq=f_sig)
            pts.append((lev, sndr.sndr_db(y, f_sig=f_sig)))
    return pts


def main(argv=None):
    ap = plot_common.parser(__doc__)
    plot_common.add_source(ap, "--folder", "folder of level_<dBFS>.txt bitstreams",
                           "what made the bitstreams (required with --folder)")
    ap.add_argument("--levels", type=levels_arg, default=DEFAULT_LEVELS)
    ap.add_argument("--f-sig", type=float, default=TONE_HZ)
    plot_common.add_caption(ap)
    args = ap.parse_args(argv)

    try:
        if args.folder:
            if not args.source:
                raise sndr.SndrError("--source must say what made the bitstreams")
            pts = from_folder(args.folder, args.f_sig)
            source, what = args.source, os.path.basename(os.path.normpath(args.folder))
        else:
            params, what = plot_common.model_params(args)
            pts = from_model(params, args.code, args.seed, args.levels, args.f_sig)
            source = "model"
    except (sndr.SndrError, sim.ModelError, OSError) as e:
        print(f"plot_sndr_level: error: {e}", file=sys.stderr)
        return 2

    lev = np.array([p[0] for p in pts])
    val = np.array([p[1] for p in pts])
    for L, v in pts:
        print(f"level_dbfs = {L:g}  sndr_db = {v:.2f}")
    k = int(np.argmax(val))
    fig, ax = plot_common.figure()
    ax.plot(lev, val, "o-", ms=3, lw=1)
    ax.plot([-6], [72], "x", color="C3")
    ax.axhline(72, color="C3", lw=0.6, ls="--")
    ax.text(lev[0], 73, "72 dB (row at -6 dBFS)", color="C3", fontsize=8)
    ax.set_xlabel("input level, dBFS")
    ax.set_ylabel("SNDR, dB (0 to 20 kHz)")
    ax.set_title(f"{source}: SNDR against level, peak {val[k]:.1f} dB at {lev[k]:g} dBFS\n"
                 f"{what}, tone {args.f_sig / 1e3:.3f} kHz"
                 + (f", {N_TONE} clocks" if not args.folder else "")
                 + plot_common.caption(args.caption), fontsize=8)
    ax.grid(True, lw=0.3)
    plot_common.save(fig, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
