"""Tests of the noise figures (measure/noise.py) on synthetic noise-bench outputs with known
answers: raw files written here in ngspice's binary raw format, densities of known integrals."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import noise  # noqa: E402

KB = 1.380649e-23
T_C = 27.0
TK = T_C + 273.15
F = np.logspace(0, 10, 201)          # 1 Hz..10 GHz, 20 points a decade, as the deck sweeps
FP = 1e6                             # pole of the synthetic white densities
CS, CH1, CH2, CK = 2e-12, 8.3e-12, 8.3e-12, 1e-12


def lorentz_var(s0, fp=FP):
    """Integral of s0 / (1 + (f/fp)^2) over the sweep."""
    return s0 * fp * (math.atan(F[-1] / fp) - math.atan(F[0] / fp))


def lorentz(var, fp=FP):
    """A density (V/rtHz) whose power integrates to var over the sweep."""
    s0 = var / lorentz_var(1.0, fp)
    return np.sqrt(s0 / (1 + (F / fp) ** 2))


def write_raw(path, names, cols, plotname="Noise Spectral Density Curves"):
    npts = len(cols[0])
    head = ["Title: synthetic noise bench output", "Date: -", f"Plotname: {plotname}",
            "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {npts}", "Variables:"]
    for i, n in enumerate(names):
        head.append(f"\t{i}\t{n}\t{'frequency grid=3' if n == 'frequency' else 'voltage-density'}")
    head.append("Binary:")
    data = np.array(cols, dtype="<f8").T.tobytes()
    with open(path, "wb") as f:
        f.write(("\n".join(head) + "\n").encode())
        f.write(data)


def write_run(folder, run, gens, gain=1.0):
    """gens: {generator name: density}. Writes the density plot (with device totals, as ngspice
    lists them) and the integrated plot."""
    spec = np.sqrt(sum(d ** 2 for d in gens.values()))
    names, cols = ["frequency", "inoise_spectrum"], [F, spec / gain]
    devices = {}
    for g, d in gens.items():
        dev = g.rsplit("_", 1)[0]
        devices.setdefault(dev, []).append(d)
    for dev, ds in devices.items():
        names.append("onoise_" + dev)
        cols.append(np.sqrt(sum(d ** 2 for d in ds)))
    for g, d in gens.items():
        names.append("onoise_" + g)
        cols.append(d)
    names.append("onoise_spectrum")
    cols.append(spec)
    write_raw(os.path.join(folder, f"noise_{run}_dens.raw"), names, cols)
    tot = math.sqrt(noise.integrate(F, spec ** 2, F[0], F[-1]))
    write_raw(os.path.join(folder, f"noise_{run}_int.raw"), ["v(onoise_total)", "v(inoise_total)"],
              [[tot], [tot / gain]], plotname="Integrated Noise")


def write_op(folder, **over):
    vals = dict(temp_c=T_C, cs_f=CS, ci_f=8.3e-12, ch1_f=CH1, ch2_f=CH2, ck_f=CK, op_ok=1, end=1)
    vals.update(over)
    with open(os.path.join(folder, "noise_op.txt"), "w") as f:
        for k, v in vals.items():
            if v is not None:
                f.write(f"{k} = {v}\n")


# known variances of the synthetic bench (input-referred, V^2 per sample)
VA = {"cs": 3e-9, "ch": 2e-8, "ota": 5e-8}
VB = {"cs": 4e-9, "ch": 3.4e-8, "ota": 1e-12, "other": 2e-12}
VB1_OTA = 1.5e-8
K_FL = 2e-14                          # OTA flicker, V^2 at the output of network C: K/f
GAIN_C = 2.0                          # network C's gain from its input source to its output
SHOT = 1e-9                           # V^2 Hz: a 1/f^2 density, SHOT / f^2


def bench(folder, ktc=1.0):
    write_op(folder)
    write_run(folder, "a", {
        "n.xa_scs_p1.nsg13_lv_nmos_idid": lorentz(VA["cs"] / 2),
        "n.xa_scs_n1.nsg13_lv_nmos_idid": lorentz(VA["cs"] / 2),
        "n.xa_sch_1p1.nsg13_lv_nmos_idid": lorentz(VA["ch"]),
        "n.xa_ota.xmp1.nsg13_lv_pmos_idid": lorentz(VA["ota"] * 0.9),
        "n.xa_bias.xrcn.nr1_body thermal noise": lorentz(VA["ota"] * 0.1),
        # flicker below fs/2 is not white: a steep 1/f^3 that has nothing above 1.28 MHz
        "n.xa_ota.xmp1.nsg13_lv_pmos_flicker": np.sqrt(1e-6 / F ** 3),
        # leakage shot noise integrated by the charge meter: 1/f^2, counted above fs/2 only
        "n.xa_ota.xmp1.nsg13_lv_pmos_igs": np.sqrt(SHOT / F ** 2),
        "n.xb_ota.xmp1.nsg13_lv_pmos_idid": np.zeros_like(F),   # another network: silent
    })
    write_run(folder, "b", {
        "n.xb_scs_p1.nsg13_lv_nmos_idid": lorentz(VB["cs"]),
        "n.xb_sch_2n3.nsg13_lv_nmos_idid": lorentz(VB["ch"]),
        "n.xb_ota.xmn1.nsg13_lv_nmos_idid": lorentz(VB["ota"]),
        "r.xb_csm_cp.r1_thermal": lorentz(VB["other"]),
    })
    write_run(folder, "b1", {
        "n.xb_sch_1p1.nsg13_lv_nmos_idid": lorentz(1.7e-8),
        "n.xb_ota.xmn1.nsg13_lv_nmos_idid": lorentz(VB1_OTA),
    })
    write_run(folder, "c", {
        "n.xc_ota.xmp1.nsg13_lv_pmos_idid": np.full_like(F, 2e-8),
        "n.xc_ota.xmp1.nsg13_lv_pmos_flicker": np.sqrt(K_FL / F),
    }, gain=GAIN_C)
    r = 1e5           # pole at 1.6 MHz, far inside the sweep
    s0 = 4 * KB * TK * r * ktc
    write_run(folder, "k", {
        "n.xk_sw.nsg13_lv_nmos_idid": np.sqrt(s0 / (1 + (2 * math.pi * F * r * CK) ** 2)),
    })


def test_integrate_single_pole_gives_ktc():
    r = 1e5           # pole at 1.6 MHz, far inside the sweep
    s2 = 4 * KB * TK * r / (1 + (2 * math.pi * F * r * CK) ** 2)
    assert noise.integrate(F, s2, F[0], F[-1]) == pytest.approx(KB * TK / CK, rel=3e-3)


def test_integrate_band_of_white_and_of_one_over_f():
    assert noise.integrate(F, np.ones_like(F), 20, 20e3) == pytest.approx(19980, rel=1e-9)
    assert noise.integrate(F, 1 / F, 20, 20e3) == pytest.approx(math.log(1000), rel=1e-9)


def test_figures_known_answers_and_split_adds_up(tmp_path):
    bench(str(tmp_path))
    fig = noise.noise_figures(str(tmp_path), sqnr_db=73.5)
    band = 20e3 / 1.28e6
    assert fig["n_cs"] == pytest.approx((VA["cs"] + VB["cs"]) * band, rel=5e-3)
    assert fig["n_ch"] == pytest.approx((VA["ch"] + VB["ch"]) * band, rel=5e-3)
    shot_fold = SHOT * (1 / 1.28e6 - 1 / F[-1])       # the shot term above fs/2
    assert fig["n_ota_white"] == pytest.approx((VA["ota"] + VB["ota"] + shot_fold) * band,
                                               rel=5e-3)
    assert fig["n_other"] == pytest.approx(VB["other"] * band, rel=5e-3)
    assert fig["n_ota_hold_unshaped"] == pytest.approx(2 * VB1_OTA * band, rel=5e-3)
    gain = (CS + CH1 + CH2) / CS
    assert fig["n_ota_flicker"] == pytest.approx(gain ** 2 * K_FL / GAIN_C ** 2 * math.log(1000),
                                                 rel=1e-6)
    parts = fig["n_cs"] + fig["n_ch"] + fig["n_ota_white"] + fig["n_other"] + fig["n_ota_flicker"]
    assert fig["noise_v2"] == pytest.approx(parts, rel=1e-12)
    ktc_only = 4 * KB * TK * (CS + CH1 + CH2) / (CS ** 2 * 64)
    assert fig["F"] == pytest.approx((parts - fig["n_ota_flicker"]) / ktc_only, rel=1e-12)
    assert fig["n_sw"] == pytest.approx(fig["n_cs"] + fig["n_ch"] - ktc_only, rel=1e-12)
    assert fig["noise_dbfs"] == pytest.approx(10 * math.log10(parts / 0.32), abs=1e-9)
    nq = 0.08 / 10 ** 7.35
    assert fig["sndr_ceiling_db"] == pytest.approx(10 * math.log10(0.08 / (parts + nq)), abs=1e-9)
    assert fig["ktc_ratio"] == pytest.approx(1.0, rel=3e-3)


def test_ktc_check_off_by_more_than_ten_percent_fails(tmp_path):
    bench(str(tmp_path), ktc=1.15)
    with pytest.raises(noise.NoiseError, match="kT/C"):
        noise.noise_figures(str(tmp_path), sqnr_db=73.5)


def test_missing_file_fails(tmp_path):
    bench(str(tmp_path))
    os.remove(tmp_path / "noise_b_dens.raw")
    with pytest.raises(noise.NoiseError, match="no such file"):
        noise.noise_figures(str(tmp_path), sqnr_db=73.5)


def test_truncated_raw_fails(tmp_path):
    bench(str(tmp_path))
    p = tmp_path / "noise_a_dens.raw"
    blob = p.read_bytes()
    p.write_bytes(blob[:-800])
    with pytest.raises(noise.NoiseError, match="truncated"):
        noise.noise_figures(str(tmp_path), sqnr_db=73.5)


def test_garbled_header_fails(tmp_path):
    bench(str(tmp_path))
    p = tmp_path / "noise_c_dens.raw"
    p.write_bytes(p.read_bytes().replace(b"No. Points: 201", b"No. Points: x01", 1))
    with pytest.raises(noise.NoiseError, match="garbled"):
        noise.noise_figures(str(tmp_path), sqnr_db=73.5)


def test_deck_that_did_not_reach_its_end_fails(tmp_path):
    bench(str(tmp_path))
    write_op(str(tmp_path), end=None)
    with pytest.raises(noise.NoiseError, match="did not reach its end"):
        noise.noise_figures(str(tmp_path), sqnr_db=73.5)


def test_failed_operating_point_fails(tmp_path):
    bench(str(tmp_path))
    write_op(str(tmp_path), op_ok=0)
    with pytest.raises(noise.NoiseError, match="operating-point"):
        noise.noise_figures(str(tmp_path), sqnr_db=73.5)


def test_unknown_generator_fails(tmp_path):
    bench(str(tmp_path))
    write_run(str(tmp_path), "b", {
        "n.xb_scs_p1.nsg13_lv_nmos_idid": lorentz(VB["cs"]),
        "rbench_thermal": lorentz(1e-9),           # a noisy bench resistor at the top level
    })
    with pytest.raises(noise.NoiseError, match="fits no group"):
        noise.noise_figures(str(tmp_path), sqnr_db=73.5)


def test_main_prints_no_figure_on_failure(tmp_path, capsys):
    assert noise.main([str(tmp_path), "--sqnr-db", "73.5"]) == 2
    out = capsys.readouterr().out
    assert "noise_v2" not in out and "error" in out
