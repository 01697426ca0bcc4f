"""Tests of the step figures (measure/step.py) on synthetic step-bench records."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import step  # noqa: E402
from measure.trim import k1_drawn  # noqa: E402

T = 390.625e-9
VDD = 1.2
VCM = VDD / 2
K1 = k1_drawn()


def record(path, gain=1.0, dx=-0.2, eps=2e-3, c=1e-5, dead=False, clocks=27, nrel=12, n0=18, dac=1.0):
    """A step-bench record: ph1 high over 0.03..0.48 T of each clock, ph1d to 0.49 T; int_rst
    released at nrel T - 0.08 T; x = 0.8 V (y = +1 FS, u = 0) but x + dx in clock n0; r follows
    the resonator with the kick gain x k1 dx and changes at 0.6 T (in ph2). dac scales the DAC's
    charge (-1: reversed, 0: dead)."""
    x = np.full(clocks, 0.8)
    x[n0] += dx
    r = np.zeros(clocks + 1)
    r[nrel] = 2e-5
    for n in range(nrel, clocks):
        u = x[n] - dac * 0.8
        r[n + 1] = (2 - eps) * r[n] - r[n - 1] + gain * K1 * u + c
    t = np.arange(0, clocks * T, T / 200)
    ph = (t % T) / T
    n = np.minimum((t // T).astype(int), clocks - 1)
    ph1 = np.where((ph > 0.03) & (ph < 0.48), VDD, 0.0)
    ph1d = np.where((ph > 0.03) & (ph < 0.49), VDD, 0.0)
    rst = np.where(t < nrel * T - 0.08 * T, VDD, 0.0)
    # r[n] from 0.6 T of clock n-1 to 0.6 T of clock n
    rn_idx = np.where(ph < 0.6, n, n + 1)
    rr = r[rn_idx]
    # input of clock n from 0.85 T of clock n-1 (in ph2)
    xn_idx = np.minimum(np.where(ph < 0.85, n, n + 1), clocks - 1)
    xx = x[xn_idx]
    inp, inn = VCM + xx / 2, VCM - xx / 2
    if dead:
        cslp, csln = np.full(t.size, 0.45), np.full(t.size, 0.40)
    else:
        # the switch opens after ph1d's fall (its gate falls behind ph1d_b)
        on = (ph > 0.03) & (ph < 0.5)
        cslp = np.where(on, inp, VCM + 0.4)
        csln = np.where(on, inn, VCM - 0.4)
    rows = np.column_stack([t, ph1, ph1d, VCM + rr / 2, VCM - rr / 2, inp, inn, cslp, csln, rst])
    np.savetxt(path, rows)
    return str(path)


def figures(path):
    t, cols = step.read_wrdata(path, step.NAMES)
    return step.step_figures(t, cols, VDD, K1)


def test_known_answer(tmp_path):
    kick_err, track_err, d = figures(record(tmp_path / "s.dat"))
    assert kick_err < 0.05
    assert track_err < 1e-6
    assert d["n0"] == 18


def test_the_kick_does_not_lean_on_eps(tmp_path):
    for eps in (-1e-3, 4e-3):
        assert figures(record(tmp_path / "s.dat", eps=eps))[0] < 0.05


def test_a_kick_twice_too_large_fails(tmp_path):
    assert figures(record(tmp_path / "s.dat", gain=2.0))[0] == pytest.approx(100, abs=0.1)


def test_a_kick_of_the_wrong_sign_fails(tmp_path):
    assert figures(record(tmp_path / "s.dat", gain=-1.0))[0] == pytest.approx(200, abs=0.1)


def test_a_dead_input_switch_fails_both_figures(tmp_path):
    kick_err, track_err, _ = figures(record(tmp_path / "s.dat", gain=0.0, dead=True))
    assert kick_err == pytest.approx(100, abs=0.1)
    assert track_err > 0.1


def test_main_prints_the_figures(tmp_path, capsys):
    assert step.main([record(tmp_path / "s.dat"), "--vdd", str(VDD)]) == 0
    out = capsys.readouterr().out
    assert "kick_err_pct = " in out and "track_err = " in out


def test_missing_record_fails(tmp_path, capsys):
    assert step.main([str(tmp_path / "none.dat"), "--vdd", str(VDD)]) != 0
    assert "kick_err_pct" not in capsys.readouterr().out


def test_garbled_record_fails(tmp_path, capsys):
    p = record(tmp_path / "s.dat")
    with open(p, "a") as f:
        f.write("Error: timestep too small\n")
    assert step.main([p, "--vdd", str(VDD)]) != 0
    assert "kick_err_pct" not in capsys.readouterr().out


def test_record_cut_after_the_kick_fails(tmp_path):
    p = record(tmp_path / "s.dat", clocks=21)
    assert step.main([p, "--vdd", str(VDD)]) != 0


def test_no_step_in_the_input_fails(tmp_path):
    assert step.main([record(tmp_path / "s.dat", dx=0.0), "--vdd", str(VDD)]) != 0


def test_a_resonator_that_compresses_after_the_kick_does_not_move_the_kick(tmp_path):
    # d2 gains 0.05 r^2 / V once r is large (the OTA running out of swing): the level comes from
    # the clocks before the kick, so the kick still reads k1 dx
    p = record(tmp_path / "s.dat")
    d = np.loadtxt(p)
    r = d[:, 3] - d[:, 4]
    bend = np.where(r < -0.1, 0.5 * (r + 0.1) ** 2, 0.0)
    d[:, 3] += bend / 2
    d[:, 4] -= bend / 2
    np.savetxt(p, d)
    assert figures(p)[0] < 0.05


def test_the_dac_cancels_the_input(tmp_path):
    d = figures(record(tmp_path / "s.dat"))[2]
    # the level c = 1e-5 V of the record against k1 x 0.8 V
    assert d["dac_err_pct"] == pytest.approx(100 * 1e-5 / (K1 * 0.8), rel=0.05)


def test_a_reversed_or_dead_dac_fails(tmp_path):
    for dac, want in ((-1.0, 200.0), (0.0, 100.0), (0.98, 2.0)):
        d = figures(record(tmp_path / "s.dat", dac=dac, c=0.0))[2]
        assert d["dac_err_pct"] == pytest.approx(want, rel=0.02), dac
