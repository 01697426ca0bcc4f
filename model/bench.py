"""Model command: fit the loop's model at one corner, trim it, and measure it.

signoff runs this once for each corner and mismatch sample, from the project's root, with
$SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR (signoff help spec, Scripts). Steps:

 1. fit       model/fit.py: the characterisation decks at the corner (and sample), then the
              model's parameters. Every figure that follows is the model's, fitted to the
              netlist that signoff gives: the line 'model netlist:' names what each block was.
 2. trim      the production trim (model/trim.py) picks the code on the model fitted at the
              same process (and sample) at 27 C and 1.2 V, and the code is held at the
              corner's own temperature and supply (specification S1 in the design review);
              at a corner that is itself at 27 C and 1.2 V the two fits are one.
 3. sndr      the model at the corner with that code: -6 dBFS tone at 5.1171875 kHz, 65536
              samples, noise on (seed fixed), SNDR in 20 kHz by measure/sndr.py: sndr_db.
 4. agree     at the typical corner without mismatch only: the transistors' ramp
              (benches/ramp.sp, the ramp bench's own deck, through the same header and
              netlist) and the model, both at the ramp deck's trim code 8 (untrimmed), the
              model fed with the same per-clock input from the clock at which valid rose; agree_pct is the largest difference of their length-32 sinc3
              outputs over the ramp and the filter's delay, in % of full scale (the ramp
              bench's metric, measure/ramp.py).

Printed: sndr_db, code, eps_trim (the model's eps at the corner with the picked code) and
eps_00 .. eps_15, agree_pct (typical only), and the fitted parameters as fit_* lines.
Exit status non-zero when a simulation or a measurement fails.
"""
import math
import os
import sys

import numpy as np

from measure import fail
from measure import ramp as rampm
from measure import sndr as sndrm
from model import fit, sim, trim

TONE_HZ = 5.1171875e3       # the specification's test tone: bin 131 of 65536 at 2.56 MHz
TONE_FS = 0.5               # -6 dBFS
N_SNDR = 65536
SNDR_SEED = 11              # fixed seed of the SNDR run's noise
RAMP_START_US = 44.0        # benches/ramp.sp: the ramp starts at 44 us, 256 clocks long
RAMP_CLOCKS = 256
MODEL_RST = 2               # rtl/munsdm_model_tb.sv: clocks of int_rst before the record (+rst)
RAMP_CODE = 8              # benches/ramp.sp: untrimmed, code 8


def env(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise fit.FitError(f"${name} is not set: run through signoff, or set it")
    return value


def trim_header(header, out):
    """The corner's header at 27 C and 1.2 V (same process, passives and mismatch seed)."""
    with open(header) as f:
        lines = f.read().split("\n")
    kept = [line for line in lines if not line.lower().startswith((".temp", ".param vdd"))]
    with open(out, "w") as f:
        f.write("\n".join(kept + [".temp 27", ".param vdd=1.2", ""]))


def netlist_kinds(netlist):
    """'schematic' or 'extracted' for each cell of the netlist, from signoff's comments."""
    kinds, current = {}, None
    with open(netlist) as f:
        for line in f:
            low = line.lower()
            if low.startswith(".subckt"):
                current = low.split()[1]
                kinds.setdefault(current, "schematic")
            elif current and low.startswith("*") and ("extract" in low or "parasitic" in low):
                kinds[current] = "extracted"
    return kinds


def agree(params, code, header, netlist, workdir, vdd):
    """Transistors' ramp against the model's, sinc3-filtered: largest difference in % FS."""
    # the deck's kit gates (the sequencer's buffers, the host's inverters) are not among the cells
    found, folder = fit.run_deck("ramp", "benches/ramp.sp", header, netlist, workdir, minutes=100,
                                 kit_cells=("sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_inv_1"))
    t, cols = rampm.read_wrdata(os.path.join(folder, "ramp.dat"), ["dout", "clk", "inp", "inn", "valid"])
    x, y, tf = rampm.samples_from_run(t, cols, vdd)
    tvalid = rampm.edges(t, cols["valid"], vdd / 2, rising=True)
    if tvalid.size == 0:
        raise fit.FitError("agree: valid never rose in the transistors' ramp")
    first = int(np.searchsorted(tf, tvalid[0]))
    start = int(np.searchsorted(tf, RAMP_START_US * 1e-6)) - first
    # the model's own test bench holds int_rst for its first RST clocks: those take the first
    # clock's input, so that the model's clock RST lines up with the transistors' clock at valid
    xm = np.concatenate([np.full(MODEL_RST, x[first]), x[first:]])
    ym = sim.run(params, x.size - first, code=code, seed=SNDR_SEED, workdir=os.path.join(workdir, "agree"),
                 x=xm, skip=MODEL_RST)
    yt = y[first:]
    if ym.size != yt.size:
        raise fit.FitError(f"agree: the model gave {ym.size} bits for {yt.size} clocks")
    h = rampm.sinc_taps()
    delay = (h.size - 1) // 2 + 1
    end = start + RAMP_CLOCKS
    if start < h.size - 1 or end + delay >= yt.size:
        raise fit.FitError("agree: the record does not hold the ramp and the filter's delay")
    ft = rampm.sinc_filter(yt)
    fm = rampm.sinc_filter(ym)
    lo, hi = start - (h.size - 1), end + delay - (h.size - 1)
    err_tr = rampm.ramp_error_pct(yt, x[first:], start, end)
    err_model = rampm.ramp_error_pct(ym, x[first:], start, end)
    print(f"info: transistors' ramp error {err_tr:.4f} %FS, model's {err_model:.4f} %FS (each against the input)")
    return 100.0 * float(np.max(np.abs(ft[lo:hi + 1] - fm[lo:hi + 1])))


def main():
    try:
        header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
        workdir = env("SIGNOFF_DIR")
        corner = env("SIGNOFF_CORNER")
        vdd, temp = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_TEMP"))
        seed = os.environ.get("SIGNOFF_SEED", "")
        kinds = netlist_kinds(netlist)
        print("model netlist: " + ", ".join(f"{cell} {kind}" for cell, kind in kinds.items()))

        raw = fit.characterise(header, netlist, os.path.join(workdir, "fit"))
        params = fit.params_from(raw, vdd)
        sim.write_params(params, os.path.join(workdir, "params.txt"))   # for the datasheet's plots
        if abs(vdd - 1.2) < 1e-9 and abs(temp - 27) < 1e-9:
            params_trim = params
        else:
            trim_hdr = os.path.join(workdir, "header_trim.spice")
            trim_header(header, trim_hdr)
            raw_t = fit.characterise(trim_hdr, netlist, os.path.join(workdir, "fit_trim"), parts=("rescap", "ota", "noise"))
            raw_t["ota"].setdefault("swing_v", raw["ota"].get("swing_v", float("nan")))
            raw_t["quant"] = raw["quant"]
            params_trim = fit.params_from(raw_t, 1.2)
        code, noise = trim.search(params_trim, workdir=os.path.join(workdir, "trim"), jobs=1)
        bits = sim.run(params, N_SNDR, code=code, seed=SNDR_SEED, workdir=os.path.join(workdir, "sndr"),
                       amp=TONE_FS, freq=TONE_HZ)
        sndr = sndrm.sndr_db(bits, f_sig=TONE_HZ)
        for name in sorted(params):
            value = params[name]
            if not name.startswith("eps_cap"):
                print(f"fit_{name} = {value:.6g}")
        # eps of the model at the corner for every code (the capacitors' own eps plus the finite
        # gain's share), and at the code the trim picked (design review C3: it must stay inside
        # the usable window 5e-4 to 1.25e-3 at every corner)
        for k in range(16):
            print(f"eps_{k:02d} = {float(sim.coefficients(params, k)['eps_mean']):.6g}")
        print(f"eps_trim = {float(sim.coefficients(params, code)['eps_mean']):.6g}")
        print(f"info: trim picked on the model at {corner} process, 27 C, 1.2 V; in-band noise per code "
              + " ".join(f"{v:.3g}" for v in noise))
        print(f"code = {code}")
        print(f"sndr_db = {sndr:.3f}")
        if corner == "tt" and seed == "":
            print(f"agree_pct = {agree(params, RAMP_CODE, header, netlist, workdir, vdd):.4f}")
    except (fit.FitError, sim.ModelError, sndrm.SndrError, rampm.RampError, trim.TrimSearchError, OSError) as e:
        return fail("model", e)
    return 0


if __name__ == "__main__":
    sys.exit(main())
