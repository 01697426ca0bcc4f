"""Tests of the trim fit (measure/trim.py) on resonator records with known a and b."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import trim  # noqa: E402


def free_run(a, b, n=30, r0=0.0, r1=0.02):
    r = [r0, r1]
    for _ in range(n - 2):
        r.append(-a * r[-1] - b * r[-2])
    return np.array(r)


@pytest.mark.parametrize("eps", [-1.2e-3, 8e-4, 2.55e-3])
def test_fit_recovers_eps(eps):
    assert trim.fit_eps(free_run(-2 + eps, 1.0)) == pytest.approx(eps, rel=2e-3)


def test_fit_reads_zero_on_a_straight_line():
    assert trim.fit_eps(free_run(-2.0, 1.0)) == pytest.approx(0.0, abs=1e-12)


def test_fit_with_b_below_one_reads_a_plus_b_plus_one():
    # b = 0.999, a = -2 + 1.8e-3: a + b + 1 = 8e-4
    assert trim.fit_eps(free_run(-2 + 1.8e-3, 0.999)) == pytest.approx(8e-4, rel=0.05)


def test_steps_of_a_quarter_thousandth_are_resolved_with_noise():
    rng = np.random.default_rng(1)
    a_fit = []
    for k in range(16):
        r = free_run(-2 - 1.2e-3 + 2.5e-4 * k, 1.0)
        a_fit.append(trim.fit_eps(r + rng.normal(0, 2e-6, r.size)))
    assert trim.steps_up(a_fit) == 15


def test_one_step_down_is_counted_once_in_either_order():
    up = [0.1 * k for k in range(16)]
    up[7], up[8] = up[8], up[7]
    assert trim.steps_up(up) == 14
    assert trim.steps_up(up[::-1]) == 1


def test_too_short_a_record_fails():
    with pytest.raises(trim.TrimError):
        trim.fit_eps(free_run(-2, 1, n=5))


def test_a_resonator_that_never_moved_fails():
    with pytest.raises(trim.TrimError):
        trim.fit_eps(np.full(20, 1e-5))


def test_constant_forcing_is_fitted_apart_from_a():
    r = [0.0, 0.02]
    for _ in range(28):
        r.append((2 - 8e-4) * r[-1] - r[-2] + 1e-4)
    assert trim.fit_eps(np.array(r)) == pytest.approx(8e-4, rel=2e-3)


def test_missing_record_fails(tmp_path):
    args = [str(tmp_path / "trim.dat"), "--vdd", "1.2", "--first-clock", "5", "--per-code", "24",
            "--free-from", "4"]
    assert trim.main(args) != 0


def test_record_short_of_the_last_code_fails(tmp_path):
    T = 390.625e-9
    t = np.arange(0, 60 * T, T / 4)
    clk = np.where(((t - 10e-9) % T) < T / 2, 1.2, 0.0)
    rows = np.column_stack([t, 0.6 + 0 * t, 0.6 + 0 * t, clk])
    p = tmp_path / "trim.dat"
    np.savetxt(p, rows)
    args = [str(p), "--vdd", "1.2", "--first-clock", "5", "--per-code", "24", "--free-from", "4"]
    assert trim.main(args) != 0


K1 = trim.k1_drawn()
KICK = K1 * 0.05 * 0.8


def kicked_segment(gain=1.0, eps=8e-4, c=3e-4, n=22):
    """One code's states from the clock before the kick (in reset, r = 0) on: r[1] just out of
    reset, the kick gain x k1 x 0.05 FS from r[1] to r[2], then free running with forcing c."""
    r = [0.0, 1e-4]
    r.append((2 - eps) * r[1] - r[0] + gain * KICK + c)
    for _ in range(n - 3):
        r.append((2 - eps) * r[-1] - r[-2] + c)
    return np.array(r)


def test_k1_is_cs_over_ci_from_the_drawn_capacitors():
    assert K1 == pytest.approx(0.2408, abs=1e-4)


def test_a_kick_that_arrived_passes():
    assert abs(trim.check_kick(kicked_segment(), K1)) < 1e-3


@pytest.mark.parametrize("gain", [0.0, 0.5, -1.0, 2.0])
def test_a_missing_halved_swapped_or_doubled_kick_fails(gain):
    # charge injection alone (c = 3e-4 V a clock) still moves r by tens of mV over the segment
    r = kicked_segment(gain=gain)
    assert np.ptp(r) > 1e-2
    with pytest.raises(trim.TrimError):
        trim.check_kick(r, K1)


def trim_record(path, gain_by_code, per_code=24, first_clock=5, codes=16, c=3e-4):
    """A trim-bench record: clk rising at 10 ns + n T; r = rp - rn changes at 0.75 T of each clock
    and is read just before clk falls; per segment: clocks 0-2 in reset (r = 0), clock 3 kicked,
    clocks 4.. free, eps stepping with the code."""
    T = 390.625e-9
    total = first_clock + codes * per_code + 2
    r = np.zeros(total + 1)
    for k in range(codes):
        eps = -1.2e-3 + 2.5e-4 * k
        s = first_clock + k * per_code
        r[s + 3:s + per_code] = kicked_segment(gain_by_code[k], eps, c, per_code - 2)[1:]
    t = np.arange(0, total * T, T / 40)
    ph = ((t - 10e-9) % T) / T
    n = np.floor((t - 10e-9) / T).astype(int)
    clk = np.where((t >= 10e-9) & (ph < 0.5), 1.2, 0.0)
    idx = np.clip(np.where(ph < 0.75, n, n + 1), 0, total)
    rr = r[idx]
    np.savetxt(path, np.column_stack([t, 0.6 + rr / 2, 0.6 - rr / 2, clk]))
    return str(path)


TRIM_ARGS = ["--vdd", "1.2", "--first-clock", "5", "--per-code", "24", "--free-from", "4"]


def test_trim_record_with_its_kicks_gives_every_step(tmp_path, capsys):
    assert trim.main([trim_record(tmp_path / "trim.dat", [1.0] * 16)] + TRIM_ARGS) == 0
    out = capsys.readouterr().out
    assert "steps_up = 15" in out
    assert "kick_err_pct = " in out


@pytest.mark.parametrize("gain", [0.0, 0.5])
def test_trim_record_with_one_kick_missing_or_halved_fails(tmp_path, capsys, gain):
    gains = [1.0] * 16
    gains[9] = gain
    assert trim.main([trim_record(tmp_path / "trim.dat", gains)] + TRIM_ARGS) != 0
    out = capsys.readouterr().out
    assert "steps_up" not in out
    assert "code 9" in out
