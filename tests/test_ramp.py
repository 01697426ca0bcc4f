"""Tests of the ramp figure (measure/ramp.py) on signals whose answer is known."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import ramp  # noqa: E402
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
from make_ramp_ideal import ideal_loop  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
PRE, RAMP, TAIL = 96, 256, 48


def stimulus(pre=PRE, n=RAMP, tail=TAIL, lo=-0.5, hi=0.5):
    """The bench's per-clock input: hold lo, ramp to hi over n clocks, hold hi."""
    return np.concatenate([np.full(pre, lo), np.linspace(lo, hi, n + 1)[1:], np.full(tail, hi)])


def figure(y, x):
    return ramp.ramp_error_pct(y, x, PRE, PRE + RAMP)


def test_taps_have_unit_gain_and_94_taps():
    h = ramp.sinc_taps()
    assert h.size == 94
    assert abs(h.sum() - 1) < 1e-12


def test_stimulus_as_bitstream_reads_zero():
    x = stimulus()
    assert figure(x, x) == pytest.approx(0.0, abs=1e-12)


def test_ideal_loop_reads_within_a_quarter_percent():
    x = stimulus()
    err = figure(ideal_loop(x), x)
    assert 0.0 < err <= 0.25


def test_one_percent_gain_error_reads_half_a_percent_of_fs():
    # a gain error g on a ramp reaching 0.5 FS is 0.5 g of full scale at the ramp's ends
    x = stimulus()
    err = figure(ideal_loop(1.01 * x), x)
    assert 0.35 < err < 0.7


def test_gain_error_beyond_the_limit_fails():
    x = stimulus()
    assert figure(ideal_loop(1.03 * x), x) > 1.0


def test_offset_of_one_and_a_half_percent_fails():
    x = stimulus()
    assert figure(ideal_loop(x + 0.015), x) > 1.0


def test_swapped_sign_fails():
    x = stimulus()
    assert figure(-ideal_loop(x), x) > 50.0


def test_unequal_lengths_fail():
    x = stimulus()
    with pytest.raises(ramp.RampError):
        figure(ideal_loop(x)[:-3], x)


def test_record_too_short_for_the_filter_fails():
    x = stimulus(tail=10)
    with pytest.raises(ramp.RampError):
        figure(ideal_loop(x), x)


def run_cli(path, *extra):
    return subprocess.run([sys.executable, "-m", "measure.ramp", path, "--vdd", "1.2",
                           "--ramp-start-us", "44", *extra],
                          cwd=ROOT, capture_output=True, text=True)


def test_missing_file_fails_with_a_clear_error():
    p = run_cli(os.path.join(CASES, "no_such_ramp.dat"))
    assert p.returncode != 0
    assert "no such file" in p.stdout + p.stderr
    assert "err_pct" not in p.stdout


def test_truncated_file_fails(tmp_path):
    src = open(os.path.join(CASES, "ramp_ideal.dat")).read().splitlines()
    cut = tmp_path / "cut.dat"
    cut.write_text("\n".join(src[: len(src) // 2]) + "\n" + src[len(src) // 2][:7] + "\n")
    p = run_cli(str(cut))
    assert p.returncode != 0
    assert "err_pct" not in p.stdout


def test_garbled_file_fails(tmp_path):
    src = open(os.path.join(CASES, "ramp_ideal.dat")).read().splitlines()
    src[100] = "1.0e-06 nan? garbage here"
    bad = tmp_path / "bad.dat"
    bad.write_text("\n".join(src) + "\n")
    p = run_cli(str(bad))
    assert p.returncode != 0
    assert "err_pct" not in p.stdout


def test_waveform_file_of_an_ideal_loop_reads_within_a_quarter_percent():
    p = run_cli(os.path.join(CASES, "ramp_ideal.dat"))
    assert p.returncode == 0, p.stdout + p.stderr
    err = float(p.stdout.split("err_pct =")[1].split()[0])
    assert 0.0 < err <= 0.25
