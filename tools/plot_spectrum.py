"""Plot of the output spectrum for the datasheet: a -6 dBFS tone's bitstream, SNDR in the title.

usage:
    python3 tools/plot_spectrum.py OUT.png --bits FILE --source model|schematic|extracted
                                   [--f-sig HZ] [--caption TEXT]
    python3 tools/plot_spectrum.py OUT.png --params FILE --code K [--seed S] [--caption TEXT]
    python3 tools/plot_spectrum.py OUT.png --default-noise --code K [--seed S] [--caption TEXT]

--bits reads a bitstream (one bit a line, 0/1 or -1/+1) made elsewhere, and --source says what
made it. --params runs the model (model/sim.py) with that parameter file, and --default-noise
runs it with the ideal loop's parameters and the architecture's noise estimate (1.9e-9 V^2 in
band); both at -6 dBFS, 5.1171875 kHz, 65536 clocks, the given code and seed (default 11):
the plot then says "model". The spectrum is measure.sndr's (4-term Blackman-Harris), scaled
so that a sine on a bin centre reads its level in dBFS; the noise is per bin (NBW 2.0 bins).
The title carries the source, the SNDR and the in-band noise. Writes a 640 x 400 PNG.
"""
import os
import sys
import tempfile

import numpy as np

import plot_common  # puts the repository on the path: measure, model
from measure import sndr
from model import sim

TONE_HZ, TONE_FS, N_TONE = 5.1171875e3, 0.5, 65536


def model_bits(params, code, seed):
    with tempfile.TemporaryDirectory(prefix="plot_spectrum-") as wd:
        return sim.run(params, N_TONE, code=code, seed=seed, workdir=wd, amp=TONE_FS, freq=TONE_HZ)


def sine_scaled_dbfs(y):
    """Per-bin spectrum in dBFS, scaled so that a sine on a bin centre reads its level."""
    y = sndr.as_record(y)
    w = sndr.window(y.size)
    x = np.fft.rfft(y * w)
    p = 2 * np.abs(x) ** 2 / np.sum(w) ** 2
    return 10 * np.log10(np.maximum(p / sndr.FULL_SCALE_SINE, 1e-30))


def main(argv=None):
    ap = plot_common.parser(__doc__)
    plot_common.add_source(ap, "--bits", "bitstream file",
                           "what made the bitstream file (required with --bits)",
                           code_help="trim code of the model run")
    ap.add_argument("--f-sig", type=float, default=TONE_HZ)
    plot_common.add_caption(ap)
    args = ap.parse_args(argv)

    try:
        if args.bits:
            if not args.source:
                raise sndr.SndrError("--source must say what made the bitstream")
            y = sndr.read_bits(args.bits)
            source = args.source
            what = os.path.basename(args.bits)
        else:
            params, what = plot_common.model_params(args)
            y = model_bits(params, args.code, args.seed)
            source = "model"
        ps, pn, f_tone = sndr.measure(y, f_sig=args.f_sig)
    except (sndr.SndrError, sim.ModelError, OSError) as e:
        print(f"plot_spectrum: error: {e}", file=sys.stderr)
        return 2

    sndr_db = 10 * np.log10(ps / pn)
    spec = sine_scaled_dbfs(y)
    f = np.arange(spec.size) * sndr.FS_HZ / y.size
    fig, ax = plot_common.figure()
    ax.semilogx(f[1:], spec[1:], lw=0.4, color="C0")
    ax.axvline(sndr.BAND_HZ, color="C3", lw=0.8, ls="--")
    ax.text(sndr.BAND_HZ * 1.05, -20, "20 kHz", color="C3", fontsize=8)
    ax.set_xlim(f[1], sndr.FS_HZ / 2)
    ax.set_ylim(-160, 5)
    ax.set_xlabel("frequency, Hz")
    ax.set_ylabel("dBFS (sine on a bin: its level; NBW 2 bins)")
    ax.set_title(f"{source}: SNDR {sndr_db:.1f} dB, tone {10 * np.log10(ps / 0.5):.1f} dBFS at "
                 f"{f_tone / 1e3:.3f} kHz, in-band noise {10 * np.log10(pn / 0.5):.1f} dBFS\n"
                 f"{what}, {y.size} clocks at 2.56 MHz" + plot_common.caption(args.caption),
                 fontsize=8)
    ax.grid(True, which="major", lw=0.3)
    print(f"sndr_db = {sndr_db:.3f}")
    plot_common.save(fig, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
