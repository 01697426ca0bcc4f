"""Production trim of the munsdm resonator: the code with the least in-band noise on the model.

The trim moves eps = a + 2 of the resonator by about 2.5e-4 a code; the in-band quantisation
noise is least near eps = 8e-4 (NTF zeros at 11.5 kHz). The search, per code k = 0..15:

    input    a DC level of 1/16 FS. A DC input x puts the second-order loop's idle tone at
             x fs/2 = 80 kHz, outside the 20 kHz band (1/64 FS would put it at the band's
             edge), and breaks the idle tones of a zero input.
    runs     the model (model.sim.run) with its noise on, N_CLOCKS clocks after the model's
             start-up skip, at each of three fixed seeds. The same seeds serve every code, so
             that every code sees the same input noise and the codes differ by their
             quantisation noise, not by the draw.
    figure   in-band noise of each record in FS^2 (measure.sndr.inband_noise, DC bins left
             out, no tone), averaged over the seeds.
    pick     the code of least average noise: the minimum of a parabola fitted to the averages
             of the codes within three of the lowest one (least_noise_code), since near the
             optimum the noise grows as the square of eps's distance from it and neighbouring
             codes differ by less than the readings' scatter; the lowest reading itself where
             those averages do not curve upward.

N_CLOCKS = 65536: the band then holds 512 bins, and one record's in-band noise scatters by
about 4 % (one sigma) from seed to seed at the noise estimate of the architecture (section
Budgets, Noise: 4 k T F (Cs + Ch1 + Ch2) / (Cs^2 OSR) = 1.9e-9 V^2 with F = 1.6), 2.5 % on
the mean of three. Around the optimum the neighbouring codes (eps 2.5e-4 off) carry 4 to 11 %
more noise, two codes off 20 % or more: the pick is the best code or one of its neighbours,
whose -6 dBFS tone SNDR lies within 0.35 dB of the best (an ideal loop with that noise, 2^20
clocks, read with measure.sndr). Twice the clocks would resolve the neighbours better and take
twice the time: 48 runs of 65536 clocks take about 45 s with two model processes at once
(JOBS), 2 s each.

usage: python3 -m model.trim PARAMS_FILE --workdir DIR [--n N] [--jobs J]
PARAMS_FILE is the model's parameter file (`name value` lines, model.sim's names); prints the
noise per code (noise_NN, FS^2) and `code = K`. Exits non-zero when a run or a reading fails.
"""
import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from measure import fail
from measure import sndr
from model import sim

N_CLOCKS = 65536        # clocks per record (see above)
SEEDS = (1, 2, 3)       # the model's noise seeds, the same for every code
DC_FS = 1.0 / 16        # DC input, FS units: idle tone at 80 kHz
CODES = 16
JOBS = 2                # model processes at once
FIT_HALF_WIDTH = 3      # codes on each side of the lowest reading that the parabola spans


class TrimSearchError(sim.ModelError):
    """The trim search could not run or read one of its records."""


def noise_of(params, code, seed, *, workdir, n=N_CLOCKS):
    """In-band noise (FS^2) of one DC-input record of the model at one code and seed."""
    bits = sim.run(params, n, code=code, seed=seed, workdir=workdir, dc=DC_FS)
    if bits.size != n:
        raise TrimSearchError(f"code {code}, seed {seed}: {bits.size} clocks, {n} expected")
    try:
        v = sndr.inband_noise(bits, tone=False)
    except sndr.SndrError as e:
        raise TrimSearchError(f"code {code}, seed {seed}: {e}")
    if not (math.isfinite(v) and v > 0):
        raise TrimSearchError(f"code {code}, seed {seed}: in-band noise {v!r} is no reading")
    return v


def search(params, *, workdir, n=N_CLOCKS, seeds=SEEDS, jobs=JOBS):
    """The production trim on the model: returns (code, noise_per_code), noise_per_code being
    the 16 codes' in-band noise in FS^2, each averaged over the seeds."""
    seeds = tuple(int(s) for s in seeds)
    if not seeds:
        raise TrimSearchError("no seeds given")
    if len(set(seeds)) != len(seeds):
        raise TrimSearchError(f"seeds {seeds} repeat: the average would count one draw twice")
    if params is None or float(params.get("noise_v2", 0.0)) <= 0:
        raise TrimSearchError("the model's noise is off (noise_v2 = 0): the search runs with its noise on")
    sim.build(workdir)                      # once, before the runs share the image
    jobs_list = [(k, s) for k in range(CODES) for s in seeds]
    with ThreadPoolExecutor(max_workers=max(1, int(jobs))) as ex:
        vals = list(ex.map(lambda ks: noise_of(params, ks[0], ks[1], workdir=workdir, n=n), jobs_list))
    table = np.array(vals).reshape(CODES, len(seeds))
    noise = table.mean(axis=1)
    return least_noise_code(noise), [float(v) for v in noise]


def least_noise_code(noise, half_width=FIT_HALF_WIDTH):
    """The code of least in-band noise. Near the optimum the noise grows as the square of eps's
    distance from it, while neighbouring codes differ by less than one reading's scatter: the
    code is taken at the minimum of a parabola fitted (least squares) to the codes within
    half_width of the lowest reading, rounded to a code; where the readings there do not curve
    upward (no minimum inside that span), the lowest reading itself."""
    noise = np.asarray(noise, dtype=float)
    low = int(np.argmin(noise))
    lo, hi = max(0, low - half_width), min(noise.size - 1, low + half_width)
    k = np.arange(lo, hi + 1)
    if k.size < 3:
        return low
    a, b, _ = np.polyfit(k, noise[lo:hi + 1], 2)
    if a <= 0:
        return low
    vertex = -b / (2 * a)
    if not lo <= vertex <= hi:
        return low
    return int(round(vertex))


def read_params(path):
    """A model parameter file (`name value` a line, # comments) as a dict; every name of
    model.sim once, nothing else, each a finite number."""
    if not os.path.isfile(path):
        raise TrimSearchError(f"{path}: no such file")
    out = {}
    with open(path) as f:
        for lineno, line in enumerate(f, 1):
            body = line.split("#", 1)[0].split()
            if not body:
                continue
            if len(body) != 2:
                raise TrimSearchError(f"{path}:{lineno}: want `name value`, got {line.strip()[:60]!r}")
            name, value = body
            try:
                v = float(value)
            except ValueError:
                raise TrimSearchError(f"{path}:{lineno}: {value!r} is not a number")
            if not math.isfinite(v):
                raise TrimSearchError(f"{path}:{lineno}: {name} is not finite")
            if name in out:
                raise TrimSearchError(f"{path}:{lineno}: {name} given twice")
            out[name] = v
    missing = [k for k in sim.NAMES if k not in out]
    if missing:
        raise TrimSearchError(f"{path}: parameters missing: {', '.join(missing)}")
    unknown = sorted(set(out) - set(sim.NAMES))
    if unknown:
        raise TrimSearchError(f"{path}: unknown parameters: {', '.join(unknown)}")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("params", help="model parameter file")
    ap.add_argument("--workdir", required=True, help="folder for the model's image and runs")
    ap.add_argument("--n", type=int, default=N_CLOCKS)
    ap.add_argument("--jobs", type=int, default=JOBS)
    args = ap.parse_args(argv)
    try:
        params = read_params(args.params)
        code, noise = search(params, workdir=args.workdir, n=args.n, jobs=args.jobs)
    except sim.ModelError as e:
        return fail("trim search", e)
    for k, v in enumerate(noise):
        print(f"noise_{k:02d} = {v:.4e}")
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
