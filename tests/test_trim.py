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
