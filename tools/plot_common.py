# plot_common: shared parts of the datasheet plots
"""Shared parts of the datasheet plot scripts (tools/plot_*.py): their command line, the model
run's parameters, and the 640 x 400 figure and its PNG.

A plot is made either from a record made elsewhere (a bitstream file or a folder of them,
with --source saying what made it) or from a model run (--params FILE, or --default-noise: the
ideal loop's parameters with the architecture's noise estimate), at --code and --seed.
"""
import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import sndr  # noqa: E402
from model import sim, trim  # noqa: E402

NOISE_V2_EST = 1.93e-9      # 4 k T F (Cs + Ch1 + Ch2) / (Cs^2 OSR), F = 1.6, Cs 2 pF, Ch 8.3 pF


def parser(doc):
    """The command line of a plot script: its docstring's first line, then OUT.png."""
    ap = argparse.ArgumentParser(description=doc.splitlines()[0])
    ap.add_argument("out", help="PNG to write")
    return ap


def add_source(ap, record, record_help, source_help, code_help=None):
    """One of a record (the option `record`, e.g. --bits) and a model run (--params or
    --default-noise); --source for the record, --code and --seed (default 11) for the run."""
    src = ap.add_mutually_exclusive_group(required=True)
    src.add_argument(record, help=record_help)
    src.add_argument("--params", help="model parameter file: run the model")
    src.add_argument("--default-noise", action="store_true",
                     help="run the model with the ideal loop's parameters and the noise estimate")
    ap.add_argument("--source", choices=("model", "schematic", "extracted"), help=source_help)
    ap.add_argument("--code", type=int, help=code_help)
    ap.add_argument("--seed", type=int, default=11)


def add_caption(ap):
    """--caption, a text appended to the plot's title."""
    ap.add_argument("--caption", default="")


def caption(text):
    """The title's tail for --caption: '; TEXT', or nothing."""
    return f"; {text}" if text else ""


def model_params(args):
    """The model run's parameters and the title's words for them, from --params or
    --default-noise; a model run needs --code."""
    if args.code is None:
        raise sndr.SndrError("a model run needs --code")
    if args.params:
        return (trim.read_params(args.params),
                f"{os.path.basename(args.params)}, code {args.code}, seed {args.seed}")
    params = sim.default_params()
    params["noise_v2"] = NOISE_V2_EST
    return params, f"ideal loop + noise estimate, code {args.code}, seed {args.seed}"


def figure():
    """One 6.4 x 4.0 in axes at 100 dpi: the datasheet's 640 x 400 PNG."""
    return plt.subplots(figsize=(6.4, 4.0), dpi=100)


def save(fig, path):
    """Lay the figure out, write it to path as a PNG at 100 dpi and say so."""
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    print(f"wrote {path} ({os.path.getsize(path)} bytes)")
