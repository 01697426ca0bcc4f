"""Model fit: the loop's parameters from transistor simulations at one corner and sample.

The model command (model/bench.py) runs these decks through $SIGNOFF_HEADER (the corner's
models, temperature, supply and mismatch seed) and $SIGNOFF_NETLIST (the cells as signoff
gives them: schematic, or a drawn cell's extraction where the configuration names its layout):

    rescap   benches/rescap_c.sp   Cs, CI, Ch1, Ch2a, Ch2b, Ct, the trim step per code
    ota      benches/ota.sp        open-loop gain, loop unity-gain frequency of each phase's
                                   network, slew current per side with the legs on and off
    swing    benches/ota_swing.sp  output swing per side at which the gain falls to 60 dB
    quant    benches/quant.sp      the quantizer's input-referred offset
    noise    benches/noise.sp      in-band input-referred noise (a .noise estimate: ngspice
             + measure.noise       has no periodic noise analysis and its devices are silent
                                   in transient)

and turns their figures into the parameters of rtl/munsdm_model.sv:

    eps_cap[k] = (Ch2 - (Ch1 - k tstep)) / CI     the capacitors' own eps at trim code k, Ch2 the
                                                  mean of Ch2a and Ch2b (the model adds the finite
                                                  gain's share from A0 and the capacitors)
    cs_f, ci_f, ch2a_f, ch2b_f                    measured, each the mean of the two sides; the
                                                  model alternates Ch2a and Ch2b (design review S3)
    a0         = 10^(gain_db / 20)
    gbw_ph     = UGF_ph / beta_ph                 UGF_ph: the loop's own unity-gain frequency in
                                                  each phase's network (load included); the model
                                                  applies beta_ph1 = CI/(CI+Cp), beta_ph2 =
                                                  CI/(CI+Cs+Ch1+Ch2+Cp) itself
    sr_ph      = 2 I_slew / C_load,ph             differential, legs on; C_load,ph2 = CI Csum /
                                                  (CI + Csum) + Cw, C_load,ph1 = Ch1 + Ch2 + Cc +
                                                  Cd + Cw (per side)
    c, d       = k1 Cc / Cx, -k1 Cd / Cx          the summer's coefficients (its drawn ratios)
    r_clip     = 2 swing / (k1 FS)                FS units of r (swing per side, V)
    vos_fs     = offset_mv / g_sum                FS units at v (g_sum: the summer's volts per
                                                  FS unit of v, 0.8 V Cx / (Cx + Cc + Cd))
    noise_v2   = the noise bench's noise_v2       V^2 in band, differential, at the input
    cm_decay   = Cc / (Cc + Cr)                   the switched-capacitor CMFB's error left
                                                  after one clock (its capacitors, cells/ota.spice)

Each simulation's figures are parsed from its log; a deck that fails, or a figure that is
missing or not a number, stops the fit (FitError): the model is never fitted to a default.
"""
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FS_V = 0.8              # full scale, V peak differential
T_CLK = 390.625e-9      # clock period at 2.56 MHz
# Settling time of each phase: half a period less clkgen's non-overlap gaps and the signal
# side's delay (doc/interfaces.md, clock phases: gap >= 3 ns, delayed phases 2-4 ns later).
T_PHASE = T_CLK / 2 - 8e-9
C_WIRE = 0.3e-12        # the OTA output's wire load, as the ota bench estimates it
C_VG = 50e-15           # virtual-ground parasitic (wires, open switches' junctions), as the ota bench
CMFB_CC_UM = 18.26      # cells/ota.spice: XCCP/XCCN, vctl to the sensed output (side of a square)
CMFB_CR_UM = 12.9       # cells/ota.spice: XCRP/XCRN, the switched reference capacitor
SUMMER = (70e-15, 583e-15, 292e-15)   # Cx, Cc, Cd of the summer (architecture, block 2)
# bias_ok's delay after en: not fitted. The reference settles within 0.5 to 0.8 us at every
# corner (startup bench); the model's flag only has to come up within the sequencer's two clocks.
T_OK = 0.5e-6
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FitError(Exception):
    """A characterisation run failed or left a figure out."""


def cap_cmim(side_um):
    """The kit's cap_cmim, square: 1.5 fF/um^2 plus 0.04 fF/um of perimeter, in F."""
    return 1.5e-15 * side_um ** 2 + 0.04e-15 * 4 * side_um


def kit_subckts(names, netlist):
    """The kit's SPICE of the standard cells in names that the netlist does not define."""
    with open(netlist) as f:
        have = set(re.findall(r"(?im)^\.subckt\s+(\S+)", f.read()))
    missing = [n for n in names if n not in have]
    if not missing:
        return []
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                       "spice", "sg13g2_stdcell.spice")
    with open(kit) as f:
        text = f.read()
    out = []
    for name in missing:
        m = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text)
        if not m:
            raise FitError(f"the kit's standard cells have no {name}")
        out.append(m.group(0))
    return out


def compose(deck, header, netlist, out, kit_cells=()):
    """Write a runnable deck: the bench's title, the corner's header and the cells (and the kit
    cells named in kit_cells that they lack), then the bench's own lines ($ROOT resolved, bench
    includes inlined, one thread)."""
    with open(os.path.join(ROOT, deck)) as f:
        lines = f.read().split("\n")
    body = []
    for line in lines[1:]:
        line = line.replace("$ROOT", ROOT)
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith(ROOT + "/benches/"):
            # a bench include (the sequencer's d_cosim models): inlined with $ROOT resolved
            with open(words[1]) as f:
                body.append(f.read().replace("$ROOT", ROOT))
            continue
        body.append(line)
        if line.strip().lower() == ".control":
            body.append("set num_threads=1")
    with open(out, "w") as f:
        f.write("\n".join([lines[0], f".include {os.path.abspath(header)}", f".include {os.path.abspath(netlist)}",
                             *kit_subckts(kit_cells, netlist), *body]) + "\n")


def figures(text):
    """Every 'name = number' line of a log, last one winning."""
    found = {}
    for m in re.finditer(rf"(?m)^([a-z_][a-z0-9_]*) = ({NUM})\s*$", text):
        found[m.group(1)] = float(m.group(2))
    return found


def run_deck(name, deck, header, netlist, workdir, minutes=30, kit_cells=(), measures_may_fail=False):
    """Run one bench deck at the corner; returns its figures. A non-zero exit, an ngspice
    error or a time-out raises FitError. measures_may_fail: a failed .meas of the deck (and
    the expressions that use it) is no error here, since the fit takes only the figures that it
    names and fails on any of those that is missing."""
    folder = os.path.abspath(os.path.join(workdir, name))
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "run.sp")
    compose(deck, header, netlist, path, kit_cells)
    log = os.path.join(folder, "run.log")
    try:
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                  timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise FitError(f"{name}: ngspice had not finished after {minutes} min; see {log}")
    with open(log, errors="replace") as f:
        text = f.read()
    errors = re.findall(r"(?m)^(?:Error|ERROR)\b.*$|fatal error.*$", text)
    if measures_may_fail:
        errors = [e for e in errors if not re.match(r"Error: (measure\s|RHS )", e)]
    if done.returncode != 0 or errors:
        raise FitError(f"{name}: ngspice failed (exit {done.returncode}); see {log}")
    return figures(text), folder


def need(found, names, what):
    missing = [n for n in names if n not in found or not math.isfinite(found[n])]
    if missing:
        raise FitError(f"{what}: no figure {', '.join(missing)}")
    return [found[n] for n in names]


def quantizer_offset_sign(text):
    """The quantizer bench prints the offset's magnitude as a figure and its sign on an info line."""
    m = re.search(rf"signed offset ({NUM}) mV", text)
    if not m:
        raise FitError("quant: no signed offset on the info line")
    return -1.0 if float(m.group(1)) < 0 else 1.0


def characterise(header, netlist, workdir, parts=("rescap", "ota", "swing", "quant", "noise"), log=None):
    """Run the characterisation decks named in parts; returns the raw figures by deck."""
    if log is None:
        def log(text):
            print(text, flush=True)
    raw = {}
    if "rescap" in parts:
        raw["rescap"], _ = run_deck("rescap", "benches/rescap_c.sp", header, netlist, workdir, minutes=5)
        log("model fit: rescap done")
    if "ota" in parts:
        raw["ota"], _ = run_deck("ota", "benches/ota.sp", header, netlist, workdir, minutes=30)
        log("model fit: ota done")
    if "swing" in parts:
        sw, _ = run_deck("ota_swing", "benches/ota_swing.sp", header, netlist, workdir, minutes=20)
        (raw.setdefault("ota", {})["swing_v"],) = need(sw, ["swing_v"], "ota_swing")
        log("model fit: ota swing done")
    if "quant" in parts:
        # with mismatch the quantizer's offset can exceed the bench's 1 mV decision test, whose
        # measures then fail: the fit takes only the offset
        q, qdir = run_deck("quant", "benches/quant.sp", header, netlist, workdir, minutes=20, measures_may_fail=True)
        with open(os.path.join(qdir, "run.log"), errors="replace") as f:
            q["offset_sign"] = quantizer_offset_sign(f.read())
        raw["quant"] = q
        log("model fit: quant done")
    if "noise" in parts:
        n, ndir = run_deck("noise", "benches/noise.sp", header, netlist, workdir, minutes=10)
        post = subprocess.run([sys.executable, "-m", "measure.noise", ndir, "--sqnr-db", "73.5"], cwd=ROOT,
                              capture_output=True, text=True)
        with open(os.path.join(ndir, "post.log"), "w") as f:
            f.write(post.stdout + post.stderr)
        if post.returncode != 0:
            raise FitError(f"noise: measure.noise failed; see {os.path.join(ndir, 'post.log')}")
        raw["noise"] = figures(post.stdout)
        log("model fit: noise done")
    return raw


def params_from(raw, vdd):
    """The model's parameters (rtl/munsdm_model.sv) from the characterisation figures."""
    r = raw["rescap"]
    side = {}
    for key in ("cs", "ci", "c1", "c2a", "c2b", "tstep"):
        p, n = need(r, [f"{key}_p", f"{key}_n"], "rescap")
        side[key] = 0.5 * (p + n) * 1e-15      # the differential loop sees the sides' mean
    cs, ci, c1, c2a, c2b, tstep = (side[k] for k in ("cs", "ci", "c1", "c2a", "c2b", "tstep"))
    o = raw["ota"]
    gain_db, ugf, ugf_hold, islew, islew_off = need(o, ["gain_db", "ugf_mhz", "ugf_hold_mhz", "islew_ua", "islew_off_ua"], "ota")
    k1 = cs / ci
    c2 = 0.5 * (c2a + c2b)
    csum = cs + c1 + c2 + C_VG
    cx, cc, cd = SUMMER
    load_ph2 = ci * csum / (ci + csum) + C_WIRE
    load_ph1 = c1 + c2 + cc + cd + C_WIRE
    beta_ph1 = ci / (ci + C_VG)
    beta_ph2 = ci / (ci + csum)
    p = {
        "a0": 10 ** (gain_db / 20),
        "cs_f": cs, "ci_f": ci, "ch2a_f": c2a, "ch2b_f": c2b, "cp_f": C_VG,
        "c": k1 * cc / cx,
        "d": -k1 * cd / cx,
        "gbw1_hz": ugf_hold * 1e6 / beta_ph1,
        "gbw2_hz": ugf * 1e6 / beta_ph2,
        "sr1_vps": 2 * islew * 1e-6 / load_ph1,
        "sr2_vps": 2 * islew * 1e-6 / load_ph2,
        "tset1_s": T_PHASE,
        "tset2_s": T_PHASE,
        "cm_decay": cap_cmim(CMFB_CC_UM) / (cap_cmim(CMFB_CC_UM) + cap_cmim(CMFB_CR_UM)),
        "cm0_mv": -1000 * vdd / 2,
        "t_ok_s": T_OK,
    }
    for k in range(16):
        p[f"eps_cap{k}"] = (c2 - (c1 - k * tstep)) / ci
    if "swing_v" in o:
        p["r_clip"] = 2 * o["swing_v"] / (k1 * FS_V)
    if "quant" in raw:
        (off_mv,) = need(raw["quant"], ["offset_mv"], "quant")
        g_sum = FS_V * cx / (cx + cc + cd)
        p["vos_fs"] = raw["quant"].get("offset_sign", 1.0) * off_mv * 1e-3 / g_sum
    if "noise" in raw:
        (nv2,) = need(raw["noise"], ["noise_v2"], "noise")
        p["noise_v2"] = nv2
    return p
