"""Runner of the munsdm real-number model (rtl/munsdm_model.sv, stimulus rtl/munsdm_model_tb.sv).

    run(params, n, code=..., seed=..., workdir=...)   -> dout as +-1 (numpy int8), n clocks
    run_states(...)                                   -> (dout, r): also the resonator state
    write_params(params, path)                        the model's parameter file
    default_params()                                  the ideal loop (the model's built-in one)
    coefficients(params, code)                        a, b, g, eps of each ping-pong half

The model is compiled once into workdir (munsdm_model.vvp, rebuilt when a source is newer)
and each run writes its own files there, so runs may share a workdir. Any Icarus error, a
missing or short record or a value other than 0/1 raises ModelError.
"""
import math
import os
import subprocess
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "rtl", "munsdm_model.sv"), os.path.join(ROOT, "rtl", "munsdm_model_tb.sv")]
VVP_NAME = "munsdm_model.vvp"

FS_HZ = 2.56e6                 # clock
OSR = 64
FS_V = 0.8                     # full scale, V peak differential
DEFAULT_FREQ = 5.1171875e3     # the SNDR row's tone: bin 131 of 65536 clocks
DEFAULT_SKIP = 64              # clocks left out at the start: int_rst (2) and the loop's settling

# the model's parameter names, in the file's order (see rtl/munsdm_model.sv for units)
SCALAR_NAMES = ("a0", "cs_f", "ci_f", "ch2a_f", "ch2b_f", "cp_f", "c", "d", "gbw1_hz", "gbw2_hz",
                "sr1_vps", "sr2_vps", "tset1_s", "tset2_s", "r_clip", "cm0_mv", "cm_decay",
                "t_ok_s", "vos_fs", "noise_v2")
EPS_NAMES = tuple(f"eps_cap{k}" for k in range(16))
NAMES = SCALAR_NAMES[:6] + EPS_NAMES + SCALAR_NAMES[6:]


class ModelError(Exception):
    """The model could not be built or run, or its record is missing, short or garbled."""


def default_params():
    """The ideal loop, equal to the model's built-in defaults: A0 1e6, settled within
    picoseconds, no clip, offset or noise, eps_cap 8e-4 at code 8 in steps of 2.5e-4."""
    p = {"a0": 1e6, "cs_f": 2.0e-12, "ci_f": 8.3e-12, "ch2a_f": 8.3e-12, "ch2b_f": 8.3e-12,
         "cp_f": 0.0}
    p.update({f"eps_cap{k}": 8e-4 + (k - 8) * 2.5e-4 for k in range(16)})
    p.update({"c": 2.0, "d": -1.0, "gbw1_hz": 1e12, "gbw2_hz": 1e12, "sr1_vps": 1e15,
              "sr2_vps": 1e15, "tset1_s": 170e-9, "tset2_s": 170e-9, "r_clip": 1e6,
              "cm0_mv": 0.0, "cm_decay": 0.0, "t_ok_s": 0.5e-6, "vos_fs": 0.0, "noise_v2": 0.0})
    return p


def write_params(params, path):
    """Write the model's parameter file: every name once, `name value`, nothing else."""
    missing = [k for k in NAMES if k not in params]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    unknown = sorted(set(params) - set(NAMES))
    if unknown:
        raise ModelError(f"unknown parameters: {', '.join(unknown)}")
    lines = ["# munsdm_model parameters (name value; units in rtl/munsdm_model.sv)"]
    for k in NAMES:
        try:
            v = float(params[k])
        except (TypeError, ValueError):
            raise ModelError(f"parameter {k} is not a number: {params[k]!r}")
        if not math.isfinite(v):
            raise ModelError(f"parameter {k} is not finite: {v}")
        lines.append(f"{k} {v!r}")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def coefficients(params, code):
    """The loop coefficients that the model uses at a trim code, per ping-pong half
    (index 0: Ch2a delivers, 1: Ch2b), from charge conservation with finite gain A0:
        D_k = CI + (CI + Cs + Ch1 + Ch2_k + Cp)/A0
        a_k = -(CI + Ch1 + (CI + Cp)/A0)/D_k,  b_k = Ch2_k/D_k,  g_k = CI/D_k
        eps_k = a_k + b_k + 1,  Ch1 = (Ch2a + Ch2b)/2 - eps_cap[code] CI.
    Returns a dict of numpy arrays a, b, g, eps (two values each) and eps_mean, the eps that a
    second-difference fit of an open-loop record reads."""
    if not 0 <= int(code) <= 15:
        raise ModelError(f"trim code {code} is not 0..15")
    a0, cs, ci, cp = (float(params[k]) for k in ("a0", "cs_f", "ci_f", "cp_f"))
    ch2 = np.array([float(params["ch2a_f"]), float(params["ch2b_f"])])
    ch1 = ch2.mean() - float(params[f"eps_cap{int(code)}"]) * ci
    dk = ci + (ci + cs + ch1 + ch2 + cp) / a0
    a = -(ci + ch1 + (ci + cp) / a0) / dk
    b = ch2 / dk
    g = ci / dk
    eps = a + b + 1
    return {"a": a, "b": b, "g": g, "eps": eps, "eps_mean": float(eps.mean())}


def sigma_fs(params):
    """Per-clock input noise of the model, FS units rms: sqrt(noise_v2 OSR) / FS."""
    return math.sqrt(float(params["noise_v2"]) * OSR) / FS_V


def build(workdir):
    """Compile the model and its stimulus into workdir once; return the .vvp's path."""
    os.makedirs(workdir, exist_ok=True)
    vvp = os.path.join(workdir, VVP_NAME)
    for s in SOURCES:
        if not os.path.isfile(s):
            raise ModelError(f"model source missing: {s}")
    if os.path.isfile(vvp) and os.path.getmtime(vvp) >= max(os.path.getmtime(s) for s in SOURCES):
        return vvp
    fd, tmp = tempfile.mkstemp(prefix="build-", suffix=".vvp", dir=workdir)
    os.close(fd)
    try:
        p = subprocess.run(["iverilog", "-g2012", "-s", "munsdm_model_tb", "-o", tmp] + SOURCES,
                           capture_output=True, text=True)
    except OSError as e:
        os.unlink(tmp)
        raise ModelError(f"iverilog could not be started: {e}")
    if p.returncode != 0 or p.stderr.strip():
        os.unlink(tmp)
        raise ModelError(f"iverilog failed (exit {p.returncode}):\n{p.stdout}{p.stderr}")
    os.replace(tmp, vvp)
    return vvp


def _read_record(path, n, what):
    if not os.path.isfile(path):
        raise ModelError(f"no {what} record: {path}")
    with open(path) as f:
        lines = f.read().split()
    if len(lines) != n:
        raise ModelError(f"{what} record has {len(lines)} values, {n} expected: {path}")
    return lines


def run_states(params, n, *, code, seed, workdir, amp=0.0, freq=0.0, dc=0.0, x=None,
               skip=DEFAULT_SKIP, openloop=False, want_r=True):
    """Run the model for skip + n clocks and return (dout, r) of clocks skip .. skip + n - 1:
    dout as +-1 (numpy int8), r (the resonator state after each clock's ph2, FS units) as
    float64, or None unless want_r. The input is a tone dc + amp sin(2 pi freq k / fs) over the
    clocks k from 0, or x, one value per clock for skip + n clocks. params None runs the
    model's built-in ideal loop. openloop removes the DAC (u = x)."""
    n, skip, code, seed = int(n), int(skip), int(code), int(seed)
    if n <= 0 or skip < 0:
        raise ModelError(f"n = {n}, skip = {skip}: n must be positive and skip not negative")
    if not 0 <= code <= 15:
        raise ModelError(f"trim code {code} is not 0..15")
    vvp = build(workdir)
    files = []

    def tmpfile(suffix):
        fd, path = tempfile.mkstemp(prefix="run-", suffix=suffix, dir=workdir)
        os.close(fd)
        files.append(path)
        return path

    try:
        out = tmpfile(".dout")
        args = ["vvp", "-n", vvp, f"+n={n}", f"+skip={skip}", f"+trim={code}", f"+seed={seed}",
                f"+out={out}"]
        if params is not None:
            pf = tmpfile(".params")
            write_params(params, pf)
            args.append(f"+params={pf}")
        if x is not None:
            if amp or dc:
                raise ModelError("give the input either as x or as a tone, not both")
            xs = np.asarray(x, dtype=float).ravel()
            if xs.size < skip + n:
                raise ModelError(f"x has {xs.size} values, {skip + n} clocks need one each")
            if not np.all(np.isfinite(xs)):
                raise ModelError("x holds a value that is not finite")
            xf = tmpfile(".x")
            np.savetxt(xf, xs[:skip + n], fmt="%.17g")
            args.append(f"+xfile={xf}")
        else:
            for k, v in (("amp", amp), ("freq", freq), ("dc", dc)):
                if not math.isfinite(float(v)):
                    raise ModelError(f"{k} is not finite")
            args += [f"+amp={float(amp)!r}", f"+freq={float(freq)!r}", f"+dc={float(dc)!r}"]
        if openloop:
            args.append("+openloop")
        rout = None
        if want_r:
            rout = tmpfile(".r")
            args.append(f"+rout={rout}")
        try:
            p = subprocess.run(args, capture_output=True, text=True)
        except OSError as e:
            raise ModelError(f"vvp could not be started: {e}")
        log = p.stdout + p.stderr
        if p.returncode != 0 or "FATAL" in log or "ERROR" in log:
            raise ModelError(f"the model run failed (exit {p.returncode}):\n{log}")
        bits = _read_record(out, n, "dout")
        bad = sorted(set(bits) - {"0", "1"})
        if bad:
            raise ModelError(f"dout record holds {bad[:3]}, not 0/1: {out}")
        dout = np.where(np.array(bits) == "1", 1, -1).astype(np.int8)
        r = None
        if want_r:
            try:
                r = np.array([float(v) for v in _read_record(rout, n, "r")])
            except ValueError as e:
                raise ModelError(f"r record garbled: {e}")
            if not np.all(np.isfinite(r)):
                raise ModelError("r record holds a value that is not finite")
        return dout, r
    finally:
        for f in files:
            if os.path.exists(f):
                os.unlink(f)


def run(params, n, *, code, seed, workdir, amp=0.0, freq=0.0, dc=0.0, x=None, skip=DEFAULT_SKIP):
    """The model's bitstream of n clocks after skip: numpy int8 of +-1 (see run_states)."""
    dout, _ = run_states(params, n, code=code, seed=seed, workdir=workdir, amp=amp, freq=freq,
                         dc=dc, x=x, skip=skip, want_r=False)
    return dout
