"""Model check at typical: the fitted model's trim must reach the usable eps window.

A short own check of the model's figures, outside the sign-off's rows: it fits the model at the
typical corner (tt, 27 C, 1.2 V, no mismatch) to the schematic cells in cells/ (the capacitors,
the OTA without its swing sweep, the noise bench's .noise estimate; model/fit.py), runs the
production trim search (model/trim.py) on it, and prints

    fit_a0_db     the OTA's fitted open-loop gain
    code          the trim code that the search picks
    eps_trim      the model's eps at that code (the capacitors' own eps plus the finite gain's
                  share: model/sim.py, coefficients)
    sndr_db       the model's SNDR at that code (-6 dBFS, 5.1171875 kHz, 65536 clocks)

It fails, printing 'model check failed', when eps_trim lies outside the usable window 5e-4 to
1.25e-3 (architecture, Loop: the ideal SQNR falls off outside it) or the fitted gain is under
the specification's 60 dB. The planted fault of an unconnected gain booster in the OTA
(tests/faults/ota_booster_unconnected.patch) moves both.

    python3 -m model.check [--workdir build/model_check]
"""
import argparse
import math
import os
import sys

from model import fit, sim, trim
from measure import sndr as sndrm

EPS_WINDOW = (5e-4, 1.25e-3)
GAIN_MIN_DB = 60.0
CELLS = ["ota", "rescap", "resswitch", "summer", "quantizer", "bias", "clkgen"]
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MODELS = os.path.join(KIT, "libs.tech", "ngspice", "models")
OSDI = os.path.join(KIT, "libs.tech", "ngspice", "osdi")
STDCELL = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


def typical_header(path):
    """The kit's typical corner at 27 C and 1.2 V."""
    lines = ["* typical, 27 C, 1.2 V"]
    for lib, section in (("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
                         ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")):
        lines.append(f".lib {os.path.join(MODELS, lib)} {section}")
    lines += [".option method=gear reltol=1e-4", ".temp 27", ".param vdd=1.2", ""]
    with open(path, "w") as f:
        f.write("\n".join(lines))


def schematic_netlist(path):
    """The leaf cells of cells/ and the kit's standard cells."""
    parts = [f".include {STDCELL}"]
    for cell in CELLS:
        with open(os.path.join(fit.ROOT, "cells", f"{cell}.spice")) as f:
            parts.append(f.read())
    with open(path, "w") as f:
        f.write("\n".join(parts) + "\n")


def spice_init(folder):
    """ngspice's start file for the kit's compact models (PSP, the resistors), one thread."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\n")
        for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            f.write(f"osdi {os.path.join(OSDI, name)}\n")
    os.environ["SPICE_USERINIT_DIR"] = os.path.abspath(folder)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--workdir", default=os.path.join("build", "model_check"))
    args = ap.parse_args(argv)
    work = os.path.abspath(args.workdir)
    try:
        os.makedirs(work, exist_ok=True)
        spice_init(os.path.join(work, "spice"))
        header, netlist = os.path.join(work, "header.spice"), os.path.join(work, "cells.spice")
        typical_header(header)
        schematic_netlist(netlist)
        raw = fit.characterise(header, netlist, os.path.join(work, "fit"), parts=("rescap", "ota", "noise"))
        # no swing sweep and no quantizer run here: no clip, no comparator offset
        raw["ota"]["swing_v"] = 10.0
        raw["quant"] = {"offset_mv": 0.0}
        params = fit.params_from(raw, 1.2)
        code, _ = trim.search(params, workdir=os.path.join(work, "trim"), jobs=1)
        eps = float(sim.coefficients(params, code)["eps_mean"])
        bits = sim.run(params, 65536, code=code, seed=11, workdir=os.path.join(work, "sndr"), amp=0.5,
                       freq=sim.DEFAULT_FREQ)
        sndr = sndrm.sndr_db(bits, f_sig=sim.DEFAULT_FREQ)
    except (fit.FitError, sim.ModelError, sndrm.SndrError, OSError) as e:
        print(f"model check: error: {e}")
        return 2
    gain_db = 20 * math.log10(params["a0"])
    print(f"fit_a0_db = {gain_db:.2f}")
    print(f"code = {code}")
    print(f"eps_trim = {eps:.4g}")
    print(f"sndr_db = {sndr:.2f}")
    wrong = []
    if not EPS_WINDOW[0] <= eps <= EPS_WINDOW[1]:
        wrong.append(f"eps {eps:.3g} at the picked code {code} is outside {EPS_WINDOW[0]:g}..{EPS_WINDOW[1]:g}")
    if gain_db < GAIN_MIN_DB:
        wrong.append(f"fitted gain {gain_db:.1f} dB is under {GAIN_MIN_DB:g} dB")
    if wrong:
        print("model check failed: " + "; ".join(wrong))
        return 1
    print("model check: the trimmed model's eps is inside the usable window")
    return 0


if __name__ == "__main__":
    sys.exit(main())
