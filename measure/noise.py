"""Noise figures of the munsdm loop filter: a .noise estimate of the in-band input-referred noise.

The noise bench runs .noise on static networks of the resonator's two phases (switches held on
by DC gate levels) and writes, per run, the density of every device's every noise generator
(ngspice's noise1 plot) and the integrated plot (noise2), as binary raw files. All outputs are
already input-referred (the deck scales each capacitor's held voltage by C/Cs, and the charge
held on CI by CI/Cs, since x reaches r through k1 = Cs/CI). This code:

    var_ph     sampled variance of a phase (V^2 differential, at the input): the density of each
               generator integrated over the whole sweep (1 Hz..10 GHz), so that the white noise
               that sampling folds into the band is counted; the flicker generators (names
               ending in _flicker, _1overf or '1/f noise') only above fs/2, where they fold as
               white does (below fs/2 they are a slow drift that the band takes directly,
               counted from network C); likewise the shot noise of DC leakage currents
               (_igs, _igd, _igb, _ibs, _ibd, 'shot noise'): a white current into the virtual
               ground, which network A's charge meter integrates down to its 80 Hz corner,
               where the loop takes only one clock's worth of it per sample (at 1 nA of
               leakage, some 1e-16 V^2 in band: nothing). At fast their sub-fs/2 part was 60 %
               of network A's whole-sweep integral, an artifact of the static network.
    in band    white sampled noise spreads over 0..fs/2: in band = var x 20 kHz / (fs/2) = var/OSR
    flicker    the OTA's (and its bias cell's) flicker generators in network C, referred to the
               OTA's input by that run's own gain (inoise/onoise), integrated over 20 Hz..20 kHz
               and multiplied by ((Cs + Ch1 + Ch2) / Cs)^2, the factor by which the capacitors
               on the virtual ground take the OTA's input noise to the input
    groups     by the deck's top-level instance names: x?_scs_*, x?_ccs_* Cs and its switches
               (cs); x?_sch_*, x?_cch_* Ch1, Ch2 and their switches (ch); x?_ota, x?_bias, x?_lq,
               x?_cci_* the OTA, its bias cell and CI (ota); xb_ssm_*, xb_csm_* the summer's
               loads on r (other). A generator of another network must contribute nothing, and
               a name that fits no group is an error.

Figures (V^2 unless named otherwise):
    noise_v2           in-band input-referred noise, differential: n_cs + n_ch + n_ota_white +
                       n_other + n_ota_flicker
    noise_dbfs         against a full-scale sine, 0.8 V peak differential (power 0.32 V^2)
    n_cs, n_ch         the capacitors' switches (kT/C, as the OTA's settling shapes it in ph2)
    n_sw               n_cs + n_ch less their ideal kT/C value (a part of n_cs + n_ch, not added)
    n_ota_white, n_ota_flicker, n_other
    n_ota_hold_unshaped  comparison only: the OTA's hold-phase noise if Ch1 and Ch2 held
                       independent samples (in the loop they take the same sample with opposite
                       signs, a clock apart, which shapes it out of the band)
    F                  white in-band noise over the kT/C-only value 4kT(Cs + Ch1 + Ch2)/(Cs^2 OSR)
    sndr_ceiling_db    SNDR of a -6 dBFS tone (0.08 V^2) against this noise plus the ideal loop's
                       quantization noise at the same tone (--sqnr-db)
    sndr_white_db      the same with the white terms only (what a chopper that left no residual
                       would leave)
    ktc_ratio          network K: the lone switch's sampled variance on its 1 pF over kT/C; the
                       figures are refused unless it lies within 10 % of 1
"""
import argparse
import math
import os
import re
import sys

import numpy as np

from measure import fail

K_B = 1.380649e-23
FS_HZ = 2.56e6
OSR = 64
F_BAND = 20e3
F_FLICKER_LO = 20.0
FS_POWER_V2 = 0.32          # full-scale sine, 0.8 V peak differential
SIG_POWER_V2 = 0.08         # -6 dBFS tone, 0.4 V peak differential
RUNS = ("a", "b", "b1", "c", "k")
OP_KEYS = ("temp_c", "cs_f", "ci_f", "ch1_f", "ch2_f", "ck_f", "op_ok", "end")
GROUPS = ("cs", "ch", "ota", "other")


class NoiseError(Exception):
    """The noise bench's output is missing, truncated or garbled."""


def read_raw(path):
    """Read an ngspice raw file (binary or ASCII, one real plot). Returns (names, data) with
    data[i] the values of variable names[i]."""
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: no such file (did the deck run to its end?)")
    with open(path, "rb") as f:
        blob = f.read()
    head = {}
    names = []
    pos = 0
    binary = None
    while True:
        end = blob.find(b"\n", pos)
        if end < 0:
            raise NoiseError(f"{path}: header ends before the data")
        line = blob[pos:end].decode("latin-1")
        pos = end + 1
        if line.startswith("Binary:"):
            binary = True
            break
        if line.startswith("Values:"):
            binary = False
            break
        if line.startswith("Variables:"):
            nvar = head.get("nvar")
            if nvar is None:
                raise NoiseError(f"{path}: variables listed before their number")
            for _ in range(nvar):
                end = blob.find(b"\n", pos)
                if end < 0:
                    raise NoiseError(f"{path}: variable list cut short")
                parts = blob[pos:end].decode("latin-1").strip("\r").split("\t")
                pos = end + 1
                parts = [p for p in parts if p != ""]
                if len(parts) < 3:
                    raise NoiseError(f"{path}: garbled variable line {parts!r}")
                names.append(parts[1])
            continue
        key, _, val = line.partition(":")
        key = key.strip()
        if key == "No. Variables":
            head["nvar"] = _int(path, val)
        elif key == "No. Points":
            head["npts"] = _int(path, val)
        elif key == "Flags":
            head["flags"] = val.strip()
    if "nvar" not in head or "npts" not in head or not names:
        raise NoiseError(f"{path}: not an ngspice raw file (no variables or points)")
    if "complex" in head.get("flags", ""):
        raise NoiseError(f"{path}: complex data; a noise plot is real")
    nvar, npts = head["nvar"], head["npts"]
    if binary:
        need = nvar * npts * 8
        raw = blob[pos:]
        if len(raw) < need:
            raise NoiseError(f"{path}: {len(raw)} data bytes, {need} expected (a truncated file)")
        data = np.frombuffer(raw[:need], dtype="<f8").reshape(npts, nvar).T.copy()
    else:
        toks = blob[pos:].decode("latin-1").split()
        vals = []
        i = 0
        try:
            for _ in range(npts):
                i += 1                              # the point's index
                vals.append([float(t) for t in toks[i:i + nvar]])
                i += nvar
        except ValueError as e:
            raise NoiseError(f"{path}: {e}")
        if len(vals) != npts or any(len(v) != nvar for v in vals):
            raise NoiseError(f"{path}: fewer values than the header states (a truncated file)")
        data = np.array(vals).T
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: values that are not finite")
    return names, data


def _int(path, val):
    try:
        return int(val.strip())
    except ValueError:
        raise NoiseError(f"{path}: garbled header value {val.strip()!r}")


def read_op(path):
    """The deck's scalars (name = value lines); every key of OP_KEYS must be there."""
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: no such file (did the deck run?)")
    vals = {}
    with open(path) as f:
        for lineno, line in enumerate(f, 1):
            if not line.strip():
                continue
            name, eq, val = line.partition("=")
            if not eq:
                raise NoiseError(f"{path}:{lineno}: not a 'name = value' line: {line.strip()[:60]!r}")
            try:
                vals[name.strip()] = float(val)
            except ValueError:
                raise NoiseError(f"{path}:{lineno}: not a number: {val.strip()[:40]!r}")
    missing = [k for k in OP_KEYS if k not in vals]
    if missing:
        raise NoiseError(f"{path}: no {', '.join(missing)} (the deck did not reach its end)")
    if vals["op_ok"] != 1:
        raise NoiseError("the operating-point check failed (op_ok = 0): no noise was run")
    return vals


def integrate(f, s2, fa, fb):
    """Integral of the power density s2(f) (V^2/Hz) from fa to fb, each segment of the sweep
    taken as a power law (as ngspice integrates its noise), clipped to [fa, fb]; a segment with
    a zero end is taken as linear in f."""
    f = np.asarray(f, dtype=float)
    s2 = np.asarray(s2, dtype=float)
    if fa < f[0] * (1 - 1e-9) or fb > f[-1] * (1 + 1e-9) or fb <= fa:
        raise NoiseError(f"band {fa:g}..{fb:g} Hz is not inside the sweep {f[0]:g}..{f[-1]:g} Hz")
    f1, f2 = f[:-1], f[1:]
    a, b = s2[:-1], s2[1:]
    lo = np.clip(f1, fa, fb)
    hi = np.clip(f2, fa, fb)
    use = hi > lo
    f1, f2, a, b, lo, hi = f1[use], f2[use], a[use], b[use], lo[use], hi[use]
    pos = (a > 0) & (b > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        n = np.where(pos, np.log(np.where(pos, b / np.where(pos, a, 1), 1)) / np.log(f2 / f1), 0.0)
        m = n + 1
        xl, xh = lo / f1, hi / f1
        near = np.abs(m) < 1e-9
        msafe = np.where(near, 1.0, m)
        plaw = np.where(near, a * f1 * np.log(xh / xl),
                        a * f1 / msafe * (xh ** msafe - xl ** msafe))
    sa = a + (b - a) * (lo - f1) / (f2 - f1)
    sb = a + (b - a) * (hi - f1) / (f2 - f1)
    lin = 0.5 * (sa + sb) * (hi - lo)
    return float(np.sum(np.where(pos, plaw, lin)))


def is_flicker(gen):
    return gen.endswith("_flicker") or gen.endswith("_1overf") or "1/f noise" in gen


def is_shot(gen):
    """Shot noise of a DC leakage current (the MOS gate and junction currents, the poly
    resistors' end contacts)."""
    return re.search(r"_(igs|igd|igb|ibs|ibd)$", gen) is not None or "shot noise" in gen


def top_instance(gen):
    """'n.xa_ota.xmp1.nsg13_lv_pmos_idid' -> 'xa_ota'; a top-level element has no path."""
    m = re.match(r"[a-z]\.([^.]+)\.", gen)
    return m.group(1) if m else None


def group_of(top, net):
    """The group of a generator in network `net` ('a', 'b', 'c', 'k'), or None if the generator
    belongs to another network."""
    m = re.match(r"x([abck])_(.*)$", top or "")
    if not m:
        return "?"
    if m.group(1) != net:
        return None
    rest = m.group(2)
    if re.match(r"(ota|bias|lq|cci_[pn])$", rest):
        return "ota"
    if re.match(r"(scs|ccs)_", rest):
        return "cs"
    if re.match(r"(sch|cch)_", rest):
        return "ch"
    if re.match(r"(ssm|csm)_", rest):
        return "other"
    if net == "k" and rest in ("sw", "c"):
        return "ktc"
    return "?"


def generators(names):
    """Indices of the generator densities among a noise1 plot's vectors: every onoise_ vector
    but the spectrum and the device totals (a total is a name that another name extends by
    '_')."""
    on = [(i, n[len("onoise_"):]) for i, n in enumerate(names)
          if n.startswith("onoise_") and n != "onoise_spectrum"]
    keys = sorted(set(g for _, g in on))
    totals = set()
    for j, g in enumerate(keys):
        k = j + 1
        while k < len(keys) and keys[k].startswith(g):
            if keys[k].startswith(g + "_"):
                totals.add(g)
                break
            k += 1
    return [(i, g) for i, g in on if g not in totals]


def run_split(names, data, net, f_fold, f_lo, f_hi, int_total=None):
    """Sampled variance of one run's output by group: {group: V^2}. Checks that the generators
    add up to the output spectrum and, given ngspice's integrated total (rms), that the sweep
    integrates to it."""
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise NoiseError(f"run {net}: no frequency or onoise_spectrum vector")
    f = data[names.index("frequency")]
    if f.size < 10 or np.any(np.diff(f) <= 0):
        raise NoiseError(f"run {net}: the frequency sweep is not increasing")
    spec2 = data[names.index("onoise_spectrum")] ** 2
    gens = generators(names)
    if not gens:
        raise NoiseError(f"run {net}: no per-device noise (was .noise run with a summary?)")
    total = integrate(f, spec2, f_lo, f_hi)
    if total <= 0:
        raise NoiseError(f"run {net}: zero output noise")
    out = {g: 0.0 for g in GROUPS + ("ktc",)}
    flick = {g: 0.0 for g in GROUPS + ("ktc",)}
    summed = np.zeros_like(spec2)
    for i, gen in gens:
        s2 = data[i] ** 2
        summed += s2
        grp = group_of(top_instance(gen), net)
        whole = integrate(f, s2, f_lo, f_hi)
        if grp is None:
            if whole > 1e-9 * total:
                raise NoiseError(f"run {net}: {gen} of another network reaches the output")
            continue
        if grp == "?":
            if whole > 1e-9 * total:
                raise NoiseError(f"run {net}: generator {gen!r} fits no group")
            continue
        if is_flicker(gen) or is_shot(gen):
            out[grp] += integrate(f, s2, f_fold, f_hi)
            flick[grp] += whole
        else:
            out[grp] += whole
    err = np.max(np.abs(summed - spec2) / np.maximum(spec2, 1e-300))
    if err > 1e-3:
        raise NoiseError(f"run {net}: the generators add up to the spectrum only within {err:.2%}")
    if int_total is not None:
        if abs(total / int_total ** 2 - 1) > 0.02:
            raise NoiseError(f"run {net}: the sweep integrates to {total:.4e} V^2, ngspice's total "
                             f"is {int_total ** 2:.4e} V^2")
    return out, flick, total, f


def int_total(names, data, path):
    for key in ("onoise_total", "v(onoise_total)"):
        if key in names:
            return float(data[names.index(key)][0])
    raise NoiseError(f"{path}: no onoise_total")


def noise_figures(folder, sqnr_db):
    """All figures from the bench's files in `folder`: a dict name -> value."""
    op = read_op(os.path.join(folder, "noise_op.txt"))
    runs = {}
    for r in RUNS:
        dens = read_raw(os.path.join(folder, f"noise_{r}_dens.raw"))
        ipath = os.path.join(folder, f"noise_{r}_int.raw")
        inames, idata = read_raw(ipath)
        runs[r] = (dens, int_total(inames, idata, ipath))
    f_lo, f_hi, f_fold = 1.0, 10e9, FS_HZ / 2
    split = {}
    for r, net in (("a", "a"), ("b", "b"), ("b1", "b")):
        (names, data), tot = runs[r]
        split[r], _, _, _ = run_split(names, data, net, f_fold, f_lo, f_hi, tot)
    # network K: the kT/C check
    (names, data), tot = runs["k"]
    ksplit, kflick, ktotal, _ = run_split(names, data, "k", f_fold, f_lo, f_hi, tot)
    t_k = op["temp_c"] + 273.15
    ktc_ratio = ktotal / (K_B * t_k / op["ck_f"])
    if abs(ktc_ratio - 1) > 0.10:
        raise NoiseError(f"kT/C check: a lone switch on 1 pF gives {ktc_ratio:.3f} kT/C, not within "
                         "10 %: the method does not hold at this corner")
    # network C: the OTA's input-referred flicker density, in band
    (names, data), tot = runs["c"]
    run_split(names, data, "c", f_fold, f_lo, f_hi, tot)     # consistency checks only
    f = data[names.index("frequency")]
    if "inoise_spectrum" not in names:
        raise NoiseError("run c: no inoise_spectrum")
    gain2 = (data[names.index("onoise_spectrum")] / data[names.index("inoise_spectrum")]) ** 2
    fl2 = np.zeros_like(f)
    for i, gen in generators(names):
        if is_flicker(gen) and group_of(top_instance(gen), "c") == "ota":
            fl2 += data[i] ** 2
    vn_fl = integrate(f, fl2 / gain2, F_FLICKER_LO, F_BAND)
    csum = op["cs_f"] + op["ch1_f"] + op["ch2_f"]
    noise_gain = csum / op["cs_f"]
    band = F_BAND / (FS_HZ / 2)
    n = {g: (split["a"][g] + split["b"][g]) * band for g in GROUPS}
    n_fl = noise_gain ** 2 * vn_fl
    ktc_only = 4 * K_B * t_k * csum / (op["cs_f"] ** 2 * OSR)
    n_white = sum(n.values())
    total = n_white + n_fl
    nq = SIG_POWER_V2 / 10 ** (sqnr_db / 10)
    return {
        "noise_v2": total,
        "noise_dbfs": 10 * math.log10(total / FS_POWER_V2),
        "n_cs": n["cs"],
        "n_ch": n["ch"],
        "n_sw": n["cs"] + n["ch"] - ktc_only,
        "n_ota_white": n["ota"],
        "n_ota_flicker": n_fl,
        "n_other": n["other"],
        "n_white": n_white,
        "n_ota_hold_unshaped": 2 * split["b1"]["ota"] * band,
        "var_ph2_v2": sum(split["a"].values()),
        "var_ph1_v2": sum(split["b"].values()),
        "ktc_only_v2": ktc_only,
        "F": n_white / ktc_only,
        "vn_flicker_uv": 1e6 * math.sqrt(vn_fl),
        "noise_gain": noise_gain,
        "ktc_ratio": ktc_ratio,
        "sqnr_ideal_db": sqnr_db,
        "sndr_ceiling_db": 10 * math.log10(SIG_POWER_V2 / (total + nq)),
        "sndr_white_db": 10 * math.log10(SIG_POWER_V2 / (n_white + nq)),
    }


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder", nargs="?", help="the bench's run folder (default: $SIGNOFF_DIR)")
    ap.add_argument("--sqnr-db", type=float, required=True,
                    help="ideal SQNR of the loop at -6 dBFS at the trimmed eps")
    args = ap.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise NoiseError("no run folder given (argument or SIGNOFF_DIR)")
        figs = noise_figures(folder, args.sqnr_db)
    except NoiseError as e:
        return fail("noise", e)
    bad = [k for k, v in figs.items() if not math.isfinite(v)]
    if bad:
        return fail("noise", f"figures that are not finite: {', '.join(bad)}")
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
