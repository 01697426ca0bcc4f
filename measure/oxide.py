"""Gate-oxide voltages of the bootstrapped input switches (the oxide bench).

The devices and their nets come from the switch cell (cells/resswitch.spice): every MOS that has
a terminal on one of the bootstrap's own nets (bp_* on the p side, bn_* on the n side), the
switch itself included. For each, with vox(t) = max(|v(g) - v(s)|, |v(g) - v(d)|):
    held   the largest level that vox keeps for HOLD_S (10 ns) or longer: the voltage that the
           oxide carries through a phase (a clock phase is 190 ns; its edges and their settling
           take a few ns)
    peak   the largest instantaneous vox, edges included
and the figures are
    vox_max       the largest held level of all the devices, in V (the row: at most 1.32 V, the
                  top of the sg13_lv devices' supply range)
    vox_<device>  each device's held level, in V (lower-case instance name)
    vox_peak      the largest peak of all the devices, in V: printed, not a row
in V to the mV (the simulation's relative tolerance, 1e-4, is 0.13 mV at 1.32 V).
The oxide bench saves the cell's internal nets under their own names and the cell's ports under
the names they have there (inp, inn, csl_p, csl_n, ph1d, ph1d_b, vdd; vss is the bench's 0 V).
A device on a net that the record does not hold is an error: no device is left out unread.
"""
import argparse
import os
import re
import sys

import numpy as np

from measure import fail
from measure.ramp import RampError, read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = os.path.join(ROOT, "cells", "resswitch.spice")
INTERNAL = ["bp_t", "bp_b", "bp_g", "bp_x", "bp_k", "bp_m",
            "bn_t", "bn_b", "bn_g", "bn_x", "bn_k", "bn_m"]
NAMES = INTERNAL + ["inp", "inn", "csl_p", "csl_n", "ph1d", "ph1d_b", "vdd"]
GROUND = "vss"
HOLD_S = 10e-9
STEP_S = 50e-12          # the uniform grid on which the held level is found


class OxideError(Exception):
    """The cell or the record cannot be read as this measurement needs."""


def bootstrap_devices(path=CELL):
    """[(name, d, g, s)] of the MOS devices in the cell with a terminal on a bp_/bn_ net."""
    if not os.path.isfile(path):
        raise OxideError(f"{path}: no such file")
    lines = []
    with open(path) as f:
        for raw in f:
            if raw.lstrip().startswith("*"):
                continue
            line = raw.split(";", 1)[0].split(" $ ", 1)[0].rstrip()
            if not line.strip():
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    devices = []
    in_cell = False
    for line in lines:
        words = line.split()
        low = [w.lower() for w in words]
        if low[0] == ".subckt":
            in_cell = len(low) > 1 and low[1] == "resswitch"
            continue
        if low[0] == ".ends":
            in_cell = False
            continue
        if not in_cell or not low[0].startswith("x") or len(low) < 6:
            continue
        if not re.fullmatch(r"sg13_(lv|hv)_(nmos|pmos)", low[5]):
            continue
        d, g, s = low[1], low[2], low[3]
        if any(n.startswith(("bp_", "bn_")) for n in (d, g, s, low[4])):
            devices.append((words[0], d, g, s))
    names = {d[0].lower() for d in devices}
    if not devices or "xmsp" not in names or "xmsn" not in names:
        raise OxideError(f"{path}: the bootstrapped switches (XMSP, XMSN and their bootstraps) were not found")
    return devices


def sliding_min(a, w):
    """min(a[i:i + w]) for every i from 0 to a.size - w (van Herk / Gil-Werman)."""
    n = a.size
    if w <= 1:
        return a.copy()
    if n < w:
        raise OxideError(f"the record is shorter than the {HOLD_S * 1e9:.0f} ns hold")
    m = -(-n // w)
    pad = np.full(m * w, np.inf)
    pad[:n] = a
    blocks = pad.reshape(m, w)
    pre = np.minimum.accumulate(blocks, axis=1).ravel()
    suf = np.minimum.accumulate(blocks[:, ::-1], axis=1)[:, ::-1].ravel()
    i = np.arange(n - w + 1)
    return np.minimum(suf[i], pre[i + w - 1])


def oxide_figures(t, cols, devices):
    """{device: (held, peak, peak_time)} over the record."""
    if t.size < 2 or t[-1] - t[0] < HOLD_S:
        raise OxideError("the record is shorter than the hold")
    grid = np.arange(t[0], t[-1], STEP_S)
    w = int(round(HOLD_S / STEP_S))

    def v(net):
        if net == GROUND:
            return np.zeros_like(t)
        if net not in cols:
            raise OxideError(f"net {net} is not in the record: the deck must save it")
        return cols[net]

    out = {}
    for name, d, g, s in devices:
        vg = v(g)
        vox = np.maximum(np.abs(vg - v(s)), np.abs(vg - v(d)))
        if not np.all(np.isfinite(vox)):
            raise OxideError(f"{name}: not a number in the record")
        i = int(np.argmax(vox))
        held = float(np.max(sliding_min(np.interp(grid, t, vox), w)))
        out[name] = (held, float(vox[i]), float(t[i]))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("data", nargs="?", help="wrdata record (default: $SIGNOFF_DIR/oxide.dat)")
    args = ap.parse_args(argv)
    path = args.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "oxide.dat")
    try:
        devices = bootstrap_devices()
        try:
            t, cols = read_wrdata(path, NAMES)
        except RampError as e:
            raise OxideError(str(e))
        fig = oxide_figures(t, cols, devices)
    except OxideError as e:
        return fail("oxide", e)
    for name, _, _, _ in devices:
        held, peak, at = fig[name]
        print(f"{name}: held {held:.4f} V, peak {peak:.4f} V at {at * 1e6:.4f} us")
    for name, _, _, _ in devices:
        print(f"vox_{name.lower()} = {fig[name][0]:.3f}")
    worst = max(fig, key=lambda n: fig[n][0])
    spike = max(fig, key=lambda n: fig[n][1])
    print(f"held worst: {worst}; peak worst: {spike} at {fig[spike][2] * 1e6:.4f} us")
    print(f"vox_peak = {fig[spike][1]:.3f}")
    print(f"vox_max = {fig[worst][0]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
