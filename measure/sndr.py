"""SNDR of the munsdm modulator from its single-bit output.

The record is the bitstream y[n], one bit per clock (fs = 2.56 MHz), as +-1 or as 0/1 (mapped
to -1/+1), or any real-valued record in full-scale units (1 FS = the DAC level). Its spectrum
is taken with one FFT over the whole record:

    window   4-term Blackman-Harris, periodic (DFT-even). Its side lobes are 92 dB below the
             main lobe, so a tone that is not on a bin centre (any f_sig but the coherent ones)
             leaks less than -92 dB beyond +-4 bins. A Hann window's side lobes (-31 dB, falling
             18 dB an octave) leak a tone off a bin centre into the band far above the noise:
             a -6 dBFS tone at 5.3 kHz over a 60 dB floor, 2^20 points, read 44 dB with Hann
             and 59.9 dB with this window (tests/test_sndr.py holds this window to 60 +- 0.5
             dB there). Its far side lobes fall more slowly (6 dB an octave)
             than Hann's, against shaped noise that rises 12 dB an octave out of the band; on
             the ideal loop's 2^20-point record both windows read the same SNDR within 0.15 dB,
             so that far leakage is below the in-band noise (tests/test_sndr.py).
    power    P[k] = 2 |X[k]|^2 / (N sum w^2), one-sided: a sine of amplitude A gives A^2/2
             summed over its main lobe, and white noise of variance s^2 gives s^2 summed over
             0..fs/2. Powers are in FS^2 (a full-scale sine is 0.5 FS^2).
    band     bins k with k fs/N <= band (20 kHz: 512 bins at N = 65536).
    DC       bins 0..4 (the window's main lobe is +-4 bins wide) are left out everywhere.
    signal   the tone's bin and +-4 neighbours (its main lobe): 9 bins, summed. The tone's bin
             is the largest in-band bin; a given f_sig must lie within 4 bins of it.
    noise    every other band bin: noise and distortion together. The left-out bins are not
             filled in: for a flat floor the reading is high by at most 10 log10(512/498) =
             0.12 dB at N = 65536.
    spread   one record's reading of a white floor scatters from seed to seed by 0.26 dB (one
             sigma) at N = 65536 and 0.07 dB at N = 2^20 (40 seeds each, run with this code).

    sndr_db = 10 log10(signal / noise)

Refusals (SndrError, and a non-zero exit of the command): a missing file, a line that is not a
bit, a record shorter than the --n given or too short to hold MIN_NOISE_BINS noise bins in the
band, a tone outside the band or inside the DC bins, and a given f_sig whose bins do not hold
the record's largest in-band peak (the signal bin swapped for another).

usage: python3 -m measure.sndr FILE [--f-sig HZ] [--n COUNT] [--fs HZ] [--band HZ]
prints `sndr_db = X` (and signal_dbfs, noise_dbfs: in-band noise against a full-scale sine).
"""
import argparse
import math
import os
import sys

import numpy as np

from measure import fail

FS_HZ = 2.56e6        # clock
BAND_HZ = 20e3        # signal band
HALF_LOBE = 4         # Blackman-Harris main lobe: +-4 bins
DC_BINS = HALF_LOBE + 1   # bins 0..4 are DC
MIN_NOISE_BINS = 32   # fewest band bins left for noise (N >= 5888 at 20 kHz and 2.56 MHz)
FULL_SCALE_SINE = 0.5     # power of a full-scale sine, FS^2

# 4-term Blackman-Harris coefficients (92 dB side lobes)
BH4 = (0.35875, 0.48829, 0.14128, 0.01168)


class SndrError(Exception):
    """The bitstream is missing, garbled or truncated, or its tone is not where it is said."""


def window(n):
    """Periodic 4-term Blackman-Harris window of n points."""
    t = 2 * np.pi * np.arange(n) / n
    a0, a1, a2, a3 = BH4
    return a0 - a1 * np.cos(t) + a2 * np.cos(2 * t) - a3 * np.cos(3 * t)


def read_bits(path, n=None):
    """Read a bitstream file: one bit a line, written 0/1 or -1/+1 (1 and +1 alike); returns
    a float array of +-1. n: the count expected (fewer or more is an error)."""
    if not os.path.isfile(path):
        raise SndrError(f"{path}: no such file")
    vals = []
    seen = set()
    with open(path) as f:
        lines = f.read().split("\n")
    while lines and lines[-1].strip() == "":
        lines.pop()
    for lineno, line in enumerate(lines, 1):
        tok = line.strip()
        if tok in ("1", "+1"):
            vals.append(1.0)
        elif tok == "-1":
            vals.append(-1.0)
            seen.add("-1")
        elif tok == "0":
            vals.append(0.0)
            seen.add("0")
        else:
            raise SndrError(f"{path}:{lineno}: not a bit (0/1 or -1/+1): {line.strip()[:40]!r}")
    if len(seen) > 1:
        raise SndrError(f"{path}: mixes 0 and -1 (a garbled file)")
    if not vals:
        raise SndrError(f"{path}: empty")
    if n is not None and len(vals) != n:
        raise SndrError(f"{path}: {len(vals)} samples, expected {n} (a truncated record)"
                        if len(vals) < n else f"{path}: {len(vals)} samples, expected {n}")
    y = np.array(vals)
    if "0" in seen:
        y = 2 * y - 1
    return y


def as_record(bits):
    """A record in FS units from an array: a 0/1 array is mapped to +-1, anything else is
    taken as it is (a +-1 bitstream, or a real-valued record)."""
    y = np.asarray(bits, dtype=float)
    if y.ndim != 1:
        raise SndrError(f"the record must be one-dimensional, not of shape {y.shape}")
    if not np.all(np.isfinite(y)):
        raise SndrError("the record holds a value that is not a finite number")
    if y.size and np.all((y == 0) | (y == 1)) and np.any(y == 0):
        y = 2 * y - 1
    return y


def spectrum(bits, fs=FS_HZ):
    """One-sided power per bin (FS^2) of the windowed record, and the bin width in Hz."""
    y = as_record(bits)
    w = window(y.size)
    x = np.fft.rfft(y * w)
    p = 2 * np.abs(x) ** 2 / (y.size * np.sum(w ** 2))
    p[0] /= 2
    return p, fs / y.size


def _bins(n, fs, band, f_sig, p, tone):
    """Band edge bin, signal bins (empty when tone is False) and noise bins of an n-point record."""
    df = fs / n
    kb = int(math.floor(band / df + 1e-9))
    if kb > n // 2:
        raise SndrError(f"the band ({band:g} Hz) reaches beyond fs/2 ({fs / 2:g} Hz)")
    if kb - DC_BINS - (2 * HALF_LOBE + 1 if tone else 0) < MIN_NOISE_BINS:
        raise SndrError(f"{n} samples hold {kb} bins in the {band:g} Hz band, too few to leave "
                        f"{MIN_NOISE_BINS} noise bins (a truncated record?)")
    band_bins = np.arange(DC_BINS, kb + 1)
    if not tone:
        if f_sig is not None:
            raise SndrError("a record with no tone takes no f_sig")
        return kb, np.array([], dtype=int), band_bins
    k_peak = DC_BINS + int(np.argmax(p[DC_BINS:kb + 1]))
    if f_sig is None:
        k0 = k_peak
    else:
        if not (f_sig > 0 and f_sig <= band):
            raise SndrError(f"the tone at {f_sig:g} Hz is outside the band (0, {band:g}] Hz")
        k0 = int(round(f_sig / df))
        if k0 - HALF_LOBE < DC_BINS:
            raise SndrError(f"the tone at {f_sig:g} Hz falls in the DC bins of a {n}-point record "
                            f"(lowest tone bin {DC_BINS + HALF_LOBE}, {(DC_BINS + HALF_LOBE) * df:g} Hz)")
        if abs(k_peak - k0) > HALF_LOBE:
            raise SndrError(f"the largest in-band peak is at {k_peak * df:g} Hz (bin {k_peak}), not at "
                            f"the given tone {f_sig:g} Hz (bin {k0}): the signal bin is elsewhere")
        k0 = k_peak           # the lobe is centred on the peak that f_sig names
    if k0 - HALF_LOBE < DC_BINS:
        raise SndrError(f"the largest in-band peak (bin {k0}, {k0 * df:g} Hz) lies in the DC bins")
    sig = np.arange(k0 - HALF_LOBE, k0 + HALF_LOBE + 1)
    noise = band_bins[(band_bins < sig[0]) | (band_bins > sig[-1])]
    return kb, sig, noise


def measure(bits, fs=FS_HZ, f_sig=None, band=BAND_HZ, *, tone=True):
    """(signal, noise, f_tone) in FS^2 and Hz; with tone False the signal is 0 and f_tone None."""
    p, df = spectrum(bits, fs)
    n = as_record(bits).size
    _, sig, noise = _bins(n, fs, band, f_sig, p, tone)
    ps = float(np.sum(p[sig])) if tone else 0.0
    pn = float(np.sum(p[noise]))
    if tone and not ps > 0:
        raise SndrError("the tone's bins hold no power")
    f_tone = float(np.sum(p[sig] * sig) / np.sum(p[sig]) * df) if tone else None
    return ps, pn, f_tone


def sndr_db(bits, fs=FS_HZ, f_sig=None, band=BAND_HZ):
    """SNDR in dB of the tone at f_sig (None: the largest in-band bin away from DC)."""
    ps, pn, _ = measure(bits, fs, f_sig, band)
    if not pn > 0:
        raise SndrError("the band holds no noise: not a modulator's record")
    return 10 * math.log10(ps / pn)


def inband_noise(bits, fs=FS_HZ, f_sig=None, band=BAND_HZ, *, tone=True):
    """In-band noise and distortion power in FS^2, DC bins left out; with tone True the tone's
    bins (at f_sig, or the largest in-band bin) are left out too, with tone False (a DC-input
    record) none are."""
    return measure(bits, fs, f_sig, band, tone=tone)[1]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("data", help="bitstream file, one bit (0/1 or -1/+1) a line")
    ap.add_argument("--f-sig", type=float, default=None, help="tone frequency, Hz (default: the largest in-band bin)")
    ap.add_argument("--n", type=int, default=None, help="samples that the record must hold")
    ap.add_argument("--fs", type=float, default=FS_HZ)
    ap.add_argument("--band", type=float, default=BAND_HZ)
    args = ap.parse_args(argv)
    try:
        y = read_bits(args.data, args.n)
        ps, pn, f_tone = measure(y, args.fs, args.f_sig, args.band)
        if not pn > 0:
            raise SndrError("the band holds no noise: not a modulator's record")
    except SndrError as e:
        return fail("sndr", e)
    print(f"sndr_db = {10 * math.log10(ps / pn):.3f}")
    print(f"signal_dbfs = {10 * math.log10(ps / FULL_SCALE_SINE):.3f}")
    print(f"noise_dbfs = {10 * math.log10(pn / FULL_SCALE_SINE):.3f}")
    print(f"f_tone_hz = {f_tone:.2f}")
    print(f"samples = {y.size}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
