"""Tests of the SNDR meter (measure/sndr.py) on records whose answer is known.

Known answers. A tone of amplitude A over white noise of variance s^2 has SNDR
A^2/2 / (s^2 band / (fs/2)) = A^2/2 / (s^2 / 64). The same record quantised by the ideal
second-order loop keeps that noise (STF = 1) and adds the loop's quantisation noise, which is
known without a window from the identity y = x + NTF e that the ideal loop obeys sample by
sample (e = y - v, the quantiser's error), NTF = (1 - (2 - eps) z^-1 + z^-2) / (1 + eps z^-1):
its in-band power is the plain DFT of e weighted by |NTF|^2. The known-floor records are 2^20
samples long, where one reading scatters by 0.07 dB (one sigma) from seed to seed, so that 0.5
dB holds the meter to its answer and not to chance; the rest use the product's 65536.
"""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import sndr  # noqa: E402

FS = 2.56e6
F_TONE = 5.1171875e3           # 131 cycles in 65536 clocks
A6 = 0.5                       # -6 dBFS
N_LONG = 2 ** 20
N_PROD = 65536


def tone(n, f=F_TONE, a=A6, phase=0.3):
    return a * np.sin(2 * np.pi * f * np.arange(n) / FS + phase)


def floor_sigma(sndr_db, a=A6):
    """White-noise sigma that puts a tone of amplitude a at sndr_db over the 20 kHz band."""
    return math.sqrt(a * a / 2 / 10 ** (sndr_db / 10) * 64)


def ideal_loop(x, eps=0.0):
    """The ideal second-order loop: y = sign(x + 2 r[n] - r[n-1]),
    r[n+1] = (2 - eps) r[n] - r[n-1] + x - y. Returns (y, e) with e = y - v."""
    y = np.empty_like(x)
    e = np.empty_like(x)
    r1 = r0 = 0.0
    for n, xn in enumerate(x.tolist()):
        v = xn + 2 * r1 - r0
        yn = 1.0 if v >= 0 else -1.0
        y[n] = yn
        e[n] = yn - v
        r1, r0 = (2 - eps) * r1 - r0 + xn - yn, r1
    return y, e


def shaped_inband(e, eps, f_tone=F_TONE):
    """In-band power of NTF e, from the plain DFT of e (no window), the tone's own bin left out
    (the part of e at the tone moves the output tone, it is not noise)."""
    n = e.size
    z = np.exp(-2j * np.pi * np.arange(n // 2 + 1) / n)
    ntf = (1 - (2 - eps) * z + z ** 2) / (1 + eps * z)
    p = 2 * np.abs(ntf * np.fft.rfft(e)) ** 2 / n ** 2
    kb = int(20e3 / (FS / n))
    k0 = int(round(f_tone / (FS / n)))
    keep = np.r_[1:k0, k0 + 1:kb + 1]
    return float(np.sum(p[keep]))


def test_ideal_loop_obeys_the_identity_the_tests_rest_on():
    x = tone(4096)
    for eps in (0.0, 8e-4):
        y, e = ideal_loop(x, eps)
        r = np.zeros(x.size + 1)
        for i in range(x.size):
            r[i + 1] = -eps * r[i] - e[i]
        assert np.max(np.abs(y - x - (e + 2 * r[:-1] - np.r_[0.0, r[:-2]]))) < 1e-12


@pytest.mark.parametrize("f", [F_TONE, 5.3e3, 13.77e3])
def test_tone_over_a_known_white_floor_reads_within_half_a_db(f):
    # 5.3 and 13.77 kHz are off the bin centres: the window must hold their leakage
    n = N_LONG
    w = np.random.default_rng(1).normal(0, floor_sigma(60.0), n)
    assert sndr.sndr_db(tone(n, f) + w, f_sig=f) == pytest.approx(60.0, abs=0.5)


def test_found_tone_reads_as_the_given_one():
    n = N_LONG
    rec = tone(n) + np.random.default_rng(2).normal(0, floor_sigma(60.0), n)
    assert sndr.sndr_db(rec) == pytest.approx(sndr.sndr_db(rec, f_sig=F_TONE), abs=1e-9)


def test_white_floor_alone_reads_its_variance_over_the_osr():
    n = N_LONG
    s = 0.01
    rec = 1 / 16 + np.random.default_rng(3).normal(0, s, n)       # a DC input and a floor
    got = sndr.inband_noise(rec, tone=False)
    assert 10 * math.log10(got / (s * s / 64)) == pytest.approx(0.0, abs=0.5)


def test_doubled_amplitude_reads_6_db_more():
    n = N_LONG
    w = np.random.default_rng(4).normal(0, floor_sigma(60.0), n)
    lo = sndr.sndr_db(tone(n, a=0.25) + w, f_sig=F_TONE)
    hi = sndr.sndr_db(tone(n, a=0.5) + w, f_sig=F_TONE)
    assert hi - lo == pytest.approx(20 * math.log10(2), abs=0.1)
    # and the absolute level: a factor of 2 in the tone's scale would read 54 or 66 dB
    assert lo == pytest.approx(60.0 - 6.02, abs=0.5)


def test_doubled_noise_reads_6_db_less():
    n = N_LONG
    w = np.random.default_rng(5).normal(0, floor_sigma(60.0), n)
    assert (sndr.sndr_db(tone(n) + w, f_sig=F_TONE) - sndr.sndr_db(tone(n) + 2 * w, f_sig=F_TONE)
            == pytest.approx(6.02, abs=0.1))


@pytest.mark.parametrize("eps", [0.0, 8e-4])
def test_bitstream_of_a_tone_over_a_known_floor_reads_within_half_a_db(eps):
    n = N_LONG
    s = floor_sigma(60.0)
    x = tone(n)
    y, e = ideal_loop(x + np.random.default_rng(6).normal(0, s, n), eps)
    known = 10 * math.log10(A6 ** 2 / 2 / (s * s / 64 + shaped_inband(e, eps)))
    assert set(np.unique(y)) == {-1.0, 1.0}
    assert sndr.sndr_db(y, f_sig=F_TONE) == pytest.approx(known, abs=0.5)


@pytest.mark.parametrize("eps", [0.0, 8e-4, -1e-3])
def test_ideal_loop_reads_its_own_shaped_quantisation_error(eps):
    n = N_LONG
    y, e = ideal_loop(tone(n), eps)
    known = 10 * math.log10(A6 ** 2 / 2 / shaped_inband(e, eps))
    got = sndr.sndr_db(y, f_sig=F_TONE)
    print(f"eps = {eps:g}: meter {got:.2f} dB, shaped quantiser error {known:.2f} dB")
    assert got == pytest.approx(known, abs=0.5)


def test_far_side_lobes_leak_no_shaped_noise_into_the_band():
    # Hann's far side lobes fall at 18 dB an octave, faster than the shaped noise rises:
    # on the ideal loop the Blackman-Harris reading must agree with it
    n = N_LONG
    k0 = int(round(F_TONE / (FS / n)))
    y, _ = ideal_loop(tone(n), 8e-4)
    hw = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)
    p = 2 * np.abs(np.fft.rfft(y * hw)) ** 2 / (n * np.sum(hw ** 2))
    noise = np.r_[3:k0 - 2, k0 + 3:n // 128 + 1]
    hann = 10 * math.log10(np.sum(p[k0 - 2:k0 + 3]) / np.sum(p[noise]))
    assert sndr.sndr_db(y, f_sig=F_TONE) == pytest.approx(hann, abs=0.15)


def test_swapped_signal_bin_fails():
    y, _ = ideal_loop(tone(N_PROD), 8e-4)
    with pytest.raises(sndr.SndrError, match="largest in-band peak"):
        sndr.sndr_db(y, f_sig=7.03125e3)


def test_neighbouring_bin_is_the_same_tone():
    y, _ = ideal_loop(tone(N_PROD), 8e-4)
    df = FS / N_PROD
    assert sndr.sndr_db(y, f_sig=F_TONE + 2 * df) == pytest.approx(sndr.sndr_db(y, f_sig=F_TONE))


@pytest.mark.parametrize("f", [25e3, -5e3, 0.0])
def test_tone_outside_the_band_fails(f):
    y, _ = ideal_loop(tone(N_PROD), 8e-4)
    with pytest.raises(sndr.SndrError, match="outside the band"):
        sndr.sndr_db(y, f_sig=f)


def test_tone_in_the_dc_bins_fails():
    y, _ = ideal_loop(tone(N_PROD, f=200.0), 8e-4)
    with pytest.raises(sndr.SndrError, match="DC bins"):
        sndr.sndr_db(y, f_sig=200.0)


def test_record_too_short_for_the_band_fails():
    y, _ = ideal_loop(tone(4096, f=5e3), 8e-4)
    with pytest.raises(sndr.SndrError, match="too few"):
        sndr.sndr_db(y)


def test_real_values_that_are_not_finite_fail():
    rec = tone(N_PROD)
    rec[100] = np.nan
    with pytest.raises(sndr.SndrError, match="finite"):
        sndr.sndr_db(rec)


def write_bits(path, y, zero_one=False):
    with open(path, "w") as f:
        for b in y:
            f.write(("1" if b > 0 else "0") if zero_one else ("1" if b > 0 else "-1"))
            f.write("\n")


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "measure.sndr", *args],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="module")
def loop_bits():
    y, _ = ideal_loop(tone(N_PROD), 8e-4)
    return y


def test_cli_reads_a_bitstream_file_in_either_coding(tmp_path, loop_bits):
    direct = sndr.sndr_db(loop_bits, f_sig=F_TONE)
    for zero_one in (False, True):
        path = tmp_path / f"bits_{int(zero_one)}.txt"
        write_bits(path, loop_bits, zero_one)
        p = run_cli(str(path), "--f-sig", str(F_TONE), "--n", str(N_PROD))
        assert p.returncode == 0, p.stdout + p.stderr
        assert float(p.stdout.split("sndr_db =")[1].split()[0]) == pytest.approx(direct, abs=1e-3)


def test_cli_missing_file_fails():
    p = run_cli(os.path.join(ROOT, "tests", "cases", "sndr_no_such_record.txt"))
    assert p.returncode != 0
    assert "no such file" in p.stdout + p.stderr
    assert "sndr_db" not in p.stdout


@pytest.mark.parametrize("lineno, text, message", [
    (1000, "0.5", "not a bit"),     # a value that is no bit
    (10, "0", None),                # a 0 among -1/+1: the two codings mixed
], ids=["garbled_line", "mixed_codings"])
def test_cli_bad_line_fails(tmp_path, loop_bits, lineno, text, message):
    path = tmp_path / "bits.txt"
    write_bits(path, loop_bits)
    lines = path.read_text().splitlines()
    lines[lineno] = text
    path.write_text("\n".join(lines) + "\n")
    p = run_cli(str(path))
    assert p.returncode != 0
    if message:
        assert message in p.stdout + p.stderr
    assert "sndr_db" not in p.stdout


def test_cli_truncated_bitstream_fails(tmp_path, loop_bits):
    path = tmp_path / "cut.txt"
    write_bits(path, loop_bits[:N_PROD - 1])
    p = run_cli(str(path), "--n", str(N_PROD), "--f-sig", str(F_TONE))
    assert p.returncode != 0
    assert "truncated" in p.stdout + p.stderr
    assert "sndr_db" not in p.stdout


def test_cli_bitstream_cut_short_of_the_band_fails(tmp_path, loop_bits):
    path = tmp_path / "short.txt"
    write_bits(path, loop_bits[:3000])
    p = run_cli(str(path))
    assert p.returncode != 0
    assert "sndr_db" not in p.stdout


def test_cli_swapped_bin_fails(tmp_path, loop_bits):
    path = tmp_path / "bits.txt"
    write_bits(path, loop_bits)
    p = run_cli(str(path), "--f-sig", "9e3")
    assert p.returncode != 0
    assert "largest in-band peak" in p.stdout + p.stderr
    assert "sndr_db" not in p.stdout
