"""Tests of the real-number model (rtl/munsdm_model.sv) through its runner (model/sim.py)."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import sim  # noqa: E402
from measure import trim  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
FS = sim.FS_HZ


@pytest.fixture(scope="module")
def workdir(tmp_path_factory):
    d = str(tmp_path_factory.mktemp("model"))
    sim.build(d)
    return d


def sndr_db(y, f0=sim.DEFAULT_FREQ, fs=FS, osr=sim.OSR):
    """In-band SNDR of a bitstream: the tone at f0 (amplitude, phase and a constant by least
    squares) against the in-band power of the rest, from its Hann-windowed spectrum (bins 1 to
    n/(2 OSR), scaled by the window's power). The fit keeps the tone's window leakage out of
    the band: 5.1171875 kHz is 32.75 bins of 16384 clocks, and a Hann window's skirt there lies
    above a 73 dB floor."""
    y = np.asarray(y, dtype=float)
    n = y.size
    t = np.arange(n)
    m = np.column_stack([np.sin(2 * np.pi * f0 * t / fs), np.cos(2 * np.pi * f0 * t / fs),
                         np.ones(n)])
    coef, *_ = np.linalg.lstsq(m, y, rcond=None)
    w = np.hanning(n)
    p = np.abs(np.fft.rfft((y - m @ coef) * w)) ** 2
    nb = n // (2 * osr)
    noise = 2 * p[1:nb + 1].sum() / (n * np.sum(w ** 2))
    return 10 * np.log10((coef[0] ** 2 + coef[1] ** 2) / 2 / noise)


def test_sndr_meter_reads_a_known_floor():
    # the inline meter: a -6 dBFS tone in white noise 50 dB below it, over 65536 samples
    n = 65536
    rng = np.random.default_rng(1)
    x = 0.5 * np.sin(2 * np.pi * sim.DEFAULT_FREQ * np.arange(n) / FS)
    x += rng.normal(0, np.sqrt(0.125 * 1e-5 * sim.OSR), n)
    assert sndr_db(x) == pytest.approx(50.0, abs=0.6)


def kick_input(n, at=6, size=0.05):
    """Open-loop input: zero but for one clock of `size` FS at clock `at`."""
    x = np.zeros(n)
    x[at] = size
    return x


def free_d2_fit(r, first, cols):
    """Least squares of the second difference d2[i] = r[i+1] - 2 r[i] + r[i-1] (i from first)
    against the given regressor functions of (r, i); returns the coefficients."""
    i = np.arange(first, r.size - 1)
    d2 = r[i + 1] - 2 * r[i] + r[i - 1]
    m = np.column_stack([f(r, i) for f in cols])
    sol, *_ = np.linalg.lstsq(m, d2, rcond=None)
    return sol


def test_ideal_loop_sqnr(workdir):
    """Architecture, section Loop: 73.5 dB at eps = 8e-4 over 65536 samples (73.1 to 74.2 for
    eps 7.5e-4 to 1e-3), 65 dB at eps = -1e-3. Over 16384 clocks the ideal loop's in-band noise
    varies by about +-1.5 dB with the record's start (70.2 to 74.0 measured over segments)."""
    kw = dict(code=8, seed=1, workdir=workdir, amp=0.5, freq=sim.DEFAULT_FREQ)
    y = sim.run(sim.default_params(), 16384, **kw)
    assert y.dtype == np.int8 and y.size == 16384 and set(np.unique(y)) == {-1, 1}
    s16 = sndr_db(y)
    assert 70.5 < s16 < 75.5, s16
    s64 = sndr_db(sim.run(sim.default_params(), 65536, **kw))
    assert 73.0 < s64 < 74.5, s64
    # eps of the opposite sign (code 2: -7e-4) reads several dB lower
    kw["code"] = 2
    assert sndr_db(sim.run(sim.default_params(), 16384, **kw)) < s16 - 3


def test_builtin_defaults_equal_default_params(workdir):
    a = sim.run(None, 4096, code=8, seed=1, workdir=workdir, amp=0.5, freq=sim.DEFAULT_FREQ)
    b = sim.run(sim.default_params(), 4096, code=8, seed=1, workdir=workdir, amp=0.5,
                freq=sim.DEFAULT_FREQ)
    assert np.array_equal(a, b)


def difference_run(co, x, first=3):
    """The open-loop difference equation r[i] = -a r[i-1] - b r[i-2] + g x[i] with one ping-pong
    half's coefficients from sim.coefficients, r = 0 before clock `first` (the reset)."""
    a, b, g = co["a"][0], co["b"][0], co["g"][0]
    r = np.zeros(x.size)
    for i in range(first, x.size):
        r[i] = -a * r[i - 1] - b * r[i - 2] + g * x[i]
    return r


@pytest.mark.parametrize("a0, code", [(1e6, 8), (1e3, 3), (1e3, 12)])
def test_open_loop_eps(workdir, a0, code):
    """eps of an open-loop record is eps_cap[code] plus the finite-gain shift, which is
    (Cs + Ch1 + Ch2)/(A0 CI) to first order: positive, 2.2e-3 at A0 = 1000.
    r[i] is the state after clock i: int_rst holds clocks 0 to 2, the kick of 0.05 FS at clock
    6 lands in r[6], and d2[i] = r[i+1] - 2 r[i] + r[i-1] is free from i = 6 on (from 7 here)."""
    p = sim.default_params()
    p["a0"] = a0
    p[f"eps_cap{code}"] += 3.3e-4      # off the built-in value: the file's entry is the one used
    n = 30
    x = kick_input(n)
    _, r = sim.run_states(p, n, code=code, seed=1, workdir=workdir, x=x, skip=0, openloop=True)
    eps_cap = p[f"eps_cap{code}"]
    co = sim.coefficients(p, code)
    ci, cs, ch2 = p["ci_f"], p["cs_f"], p["ch2a_f"]
    shift_hand = (cs + ch1_of(p, code) + ch2) / (a0 * ci)
    assert co["eps_mean"] - eps_cap == pytest.approx(shift_hand, rel=0.02)
    # exact fit: d2 = -(a + b + 1) r[i] - (1 - b)(r[i] - r[i-1]) + const
    sol = free_d2_fit(r, 7, [lambda r, i: r[i], lambda r, i: r[i] - r[i - 1],
                             lambda r, i: np.ones(i.size)])
    assert -sol[0] == pytest.approx(co["eps_mean"], abs=1e-8)
    assert 1 + sol[1] == pytest.approx(co["b"][0], abs=1e-8)
    if a0 < 1e4:
        assert -sol[0] - eps_cap > 0.98 * shift_hand            # the sign and size of the shift
        assert 1 - (1 + sol[1]) > 3.0 / a0                      # the leak: b about 1 - 3.2/A0
    # the trim bench's fit (measure/trim.py: d2 against r and a constant) on the same clocks:
    # it reads the model's record as it reads the difference equation's, and with b < 1 it
    # falls short of a + b + 1 by about 5 % of the shift over these 22 free clocks (the
    # (1 - b)(r[i] - r[i-1]) term drifts with r)
    free = np.arange(7, n - 1)
    eps_trim, _ = trim.fit_d2(r, free)
    assert eps_trim == pytest.approx(trim.fit_d2(difference_run(co, x), free)[0], abs=1e-9)
    assert eps_trim == pytest.approx(co["eps_mean"], abs=max(0.1 * (co["eps_mean"] - eps_cap), 1e-7))
    # the kick arrived with the input's gain g = CI/D, as the trim bench's kick check reads it
    # (through the same fit: within 0.5 % at A0 = 1000)
    assert trim.kick(r, 5, free) == pytest.approx(0.05 * co["g"][0], rel=5e-3)


def ch1_of(p, code):
    return 0.5 * (p["ch2a_f"] + p["ch2b_f"]) - p[f"eps_cap{code}"] * p["ci_f"]


@pytest.mark.parametrize("delta", [2e-3, -2e-3])
def test_ping_pong_b_difference(workdir, delta):
    """Ch2a = CI (1 + delta/2), Ch2b = CI (1 - delta/2): with b_k delivered on alternate clocks
    (Ch2a on the first ph2 after bias_en), the second difference has the fs/2 term
    -(b_k - b_mean) r[i-1] = -(-1)^i (b_a - b_b)/2 r[i-1] for r[i+1] of clock i + 1."""
    p = sim.default_params()
    p["ch2a_f"] = p["ci_f"] * (1 + delta / 2)
    p["ch2b_f"] = p["ci_f"] * (1 - delta / 2)
    n = 40
    _, r = sim.run_states(p, n, code=8, seed=1, workdir=workdir, x=kick_input(n, size=0.2),
                          skip=0, openloop=True)
    co = sim.coefficients(p, 8)
    want = co["b"][0] - co["b"][1]
    assert want == pytest.approx(delta, rel=1e-3)
    # d2 at i (r[i+1] made at clock i + 1): the alternation follows the parity of clock i + 1
    sign = lambda r, i: (-1.0) ** (i + 1)  # noqa: E731
    sol = free_d2_fit(r, 7, [lambda r, i: r[i], lambda r, i: sign(r, i) * r[i - 1],
                             lambda r, i: np.ones(i.size)])
    assert -2 * sol[1] == pytest.approx(want, rel=0.01)
    # and the slope on r is the pair's mean eps
    assert -sol[0] == pytest.approx(co["eps_mean"], abs=1e-7)
    # the fs/2 term itself: d2 less its fitted smooth part alternates in sign with the clock
    i = np.arange(7, n - 1)
    d2 = r[i + 1] - 2 * r[i] + r[i - 1]
    resid = d2 - (sol[0] * r[i] + sol[2])
    assert np.all(np.sign(resid) == np.sign(sign(r, i) * r[i - 1] * sol[1]))


def test_equal_halves_give_no_fs2_term(workdir):
    n = 40
    _, r = sim.run_states(sim.default_params(), n, code=8, seed=1, workdir=workdir,
                          x=kick_input(n, size=0.2), skip=0, openloop=True)
    sol = free_d2_fit(r, 7, [lambda r, i: r[i], lambda r, i: (-1.0) ** (i + 1) * r[i - 1],
                             lambda r, i: np.ones(i.size)])
    assert abs(sol[1]) < 1e-6


def test_settling(workdir):
    """Per-phase settling on the open loop's kick of 0.05 FS from r = 0 (clock 6), whose ideal
    result is r[6] = 0.05 g. In volts the step is k1 FS 0.05 = 9.6 mV (k1 = 2/8.3).
      ph2 one pole, tau2 = tset2/5:        r[6] = 0.05 g (1 - e^-5)
      ph2 slew only, sr2 = half the step over tset2:  r[6] = 0.05 g / 2
      ph1 one pole, tau1 = tset1/3: Ch1 samples r[6] (1 - e^-3), which r[7] carries."""
    n = 10
    x = kick_input(n)
    base = sim.default_params()
    co = sim.coefficients(base, 8)
    target = 0.05 * co["g"][0]
    ci, cs, cp, ch2 = base["ci_f"], base["cs_f"], base["cp_f"], base["ch2a_f"]
    ch1 = ch1_of(base, 8)
    beta2 = ci / (ci + cs + ch1 + ch2 + cp)
    step_v = cs / ci * 0.8 * target

    p = dict(base)
    p["gbw2_hz"] = 5 / (2 * np.pi * p["tset2_s"] * beta2)
    _, r = sim.run_states(p, n, code=8, seed=1, workdir=workdir, x=x, skip=0, openloop=True)
    assert r[6] == pytest.approx(target * (1 - np.exp(-5)), rel=1e-6)

    p = dict(base)
    p["sr2_vps"] = 0.5 * step_v / p["tset2_s"]
    _, r = sim.run_states(p, n, code=8, seed=1, workdir=workdir, x=x, skip=0, openloop=True)
    assert r[6] == pytest.approx(target / 2, rel=1e-6)

    p = dict(base)
    p["gbw1_hz"] = 3 / (2 * np.pi * p["tset1_s"])          # beta1 = 1 with Cp = 0
    _, r = sim.run_states(p, n, code=8, seed=1, workdir=workdir, x=x, skip=0, openloop=True)
    a0 = p["a0"]
    dk = ci + (ci + cs + ch1 + ch2 + cp) / a0
    r7 = ((ci + (ci + cp) / a0) * r[6] + ch1 * r[6] * (1 - np.exp(-3))) / dk
    assert r[6] == pytest.approx(target, rel=1e-9)
    assert r[7] == pytest.approx(r7, rel=1e-6)


def test_clip_at_r_clip(workdir):
    # architecture, section Loop: a clip at 2 FS units drops the SQNR to about 40 dB; the
    # unclipped loop's r reaches about 3 at -6 dBFS
    kw = dict(code=8, seed=1, workdir=workdir, amp=0.5, freq=sim.DEFAULT_FREQ)
    y0, r0 = sim.run_states(sim.default_params(), 16384, **kw)
    p = sim.default_params()
    p["r_clip"] = 2.0
    y1, r1 = sim.run_states(p, 16384, **kw)
    assert np.max(np.abs(r0)) > 2.6
    assert np.max(np.abs(r1)) == pytest.approx(2.0, abs=1e-12)
    assert np.sum(np.abs(r1) >= 2.0 - 1e-12) > 10
    assert sndr_db(y0) - sndr_db(y1) > 15


def test_seed_repeats_and_differs(workdir):
    p = sim.default_params()
    p["noise_v2"] = 1e-8
    kw = dict(code=8, workdir=workdir, amp=0.5, freq=sim.DEFAULT_FREQ)
    a = sim.run(p, 4096, seed=7, **kw)
    b = sim.run(p, 4096, seed=7, **kw)
    c = sim.run(p, 4096, seed=8, **kw)
    assert np.array_equal(a, b)
    assert np.mean(a != c) > 0.05


def test_noise_level(workdir):
    """noise_v2 in V^2 over the band gives sigma^2 = noise_v2 OSR per clock: a floor 50 dB below
    the -6 dBFS tone (noise_v2 = 0.8^2 x 0.125 x 1e-5) reads 50 dB, with the 74 dB of
    quantization noise adding 0.02 dB. A factor of 2 in sigma would read 44 dB."""
    p = sim.default_params()
    p["noise_v2"] = 0.8 ** 2 * 0.125 * 1e-5
    assert sim.sigma_fs(p) == pytest.approx(np.sqrt(p["noise_v2"] * 64) / 0.8)
    y = sim.run(p, 65536, code=8, seed=3, workdir=workdir, amp=0.5, freq=sim.DEFAULT_FREQ)
    assert sndr_db(y) == pytest.approx(50.0, abs=0.8)


def test_comparator_offset(workdir):
    """An offset at v is cancelled by the loop: at DC, r = -(vos + e)/(1 + eps), so the
    resonator's mean moves by -vos (c + d = 1) while the bitstream's mean still follows x. (A
    DC input alone can lock the loop in a pattern whose |v| never falls under the offset.)"""
    kw = dict(n=16384, code=8, seed=1, workdir=workdir, amp=0.5, freq=sim.DEFAULT_FREQ)
    _, r0 = sim.run_states(sim.default_params(), **kw)
    for vos in (0.2, -0.1):
        p = sim.default_params()
        p["vos_fs"] = vos
        y1, r1 = sim.run_states(p, **kw)
        assert r1.mean() - r0.mean() == pytest.approx(-vos, abs=0.01)
        assert abs(y1.mean()) < 0.002


def test_x_file_equals_tone(workdir):
    n, skip = 4096, 64
    k = np.arange(skip + n)
    x = 0.5 * np.sin(2 * np.pi * sim.DEFAULT_FREQ * k / FS) + 0.01
    a = sim.run(sim.default_params(), n, code=8, seed=1, workdir=workdir, x=x, skip=skip)
    b = sim.run(sim.default_params(), n, code=8, seed=1, workdir=workdir, amp=0.5,
                freq=sim.DEFAULT_FREQ, dc=0.01, skip=skip)
    assert np.mean(a == b) > 0.99


def test_short_x_file_fails(workdir):
    with pytest.raises(sim.ModelError):
        sim.run(sim.default_params(), 100, code=8, seed=1, workdir=workdir, x=np.zeros(50))


def test_write_params_refuses_missing_and_unknown(tmp_path):
    p = sim.default_params()
    del p["cp_f"]
    with pytest.raises(sim.ModelError, match="cp_f"):
        sim.write_params(p, str(tmp_path / "p"))
    p = sim.default_params()
    p["gbw_hz"] = 1e8
    with pytest.raises(sim.ModelError, match="gbw_hz"):
        sim.write_params(p, str(tmp_path / "p"))
    p = sim.default_params()
    p["a0"] = float("nan")
    with pytest.raises(sim.ModelError):
        sim.write_params(p, str(tmp_path / "p"))


def _vvp(workdir, params_path, tmp_path):
    out = str(tmp_path / "d")
    return subprocess.run(["vvp", "-n", os.path.join(workdir, sim.VVP_NAME), "+n=10",
                           f"+out={out}", f"+params={params_path}"], capture_output=True, text=True)


def _edit(text, name, line):
    """The file's text with the line of `name` replaced by `line` (None: removed)."""
    out = []
    for ln in text.splitlines():
        if ln.split() and ln.split()[0] == name:
            if line is not None:
                out.append(line)
        else:
            out.append(ln)
    return "\n".join(out) + "\n"


@pytest.mark.parametrize("name, line, why", [
    ("eps_cap15", None, "missing from"),
    ("noise_v2", None, "missing from"),
    ("cp_f", "cpp_f 0", "unknown parameter 'cpp_f'"),
    ("eps_cap3", "eps_cap16 0", "unknown parameter 'eps_cap16'"),
    ("a0", "a0 1e6 1e5", "want `name value`"),
    ("a0", "a0 sixty", "want `name value`"),
    ("ci_f", "ci_f 8.3e-12\nci_f 8.3e-12", "given twice"),
    ("cm_decay", "cm_decay 1.5", "cm_decay"),
])
def test_bad_params_file_fails(workdir, tmp_path, name, line, why):
    good = tmp_path / "good.params"
    sim.write_params(sim.default_params(), str(good))
    assert _vvp(workdir, str(good), tmp_path).returncode == 0
    bad = tmp_path / "bad.params"
    bad.write_text(_edit(good.read_text(), name, line))
    p = _vvp(workdir, str(bad), tmp_path)
    assert p.returncode != 0
    assert why in p.stdout + p.stderr


def test_missing_params_file_fails(workdir, tmp_path):
    p = _vvp(workdir, str(tmp_path / "nothing.params"), tmp_path)
    assert p.returncode != 0 and "cannot open" in p.stdout + p.stderr


def _wake(tmp_path, t_ok_s):
    vvp = str(tmp_path / "wake.vvp")
    c = subprocess.run(["iverilog", "-g2012", "-s", "model_wake_tb", "-o", vvp,
                        os.path.join(ROOT, "rtl", "munsdm_model.sv"),
                        os.path.join(CASES, "model_wake_tb.sv")], capture_output=True, text=True)
    assert c.returncode == 0 and not c.stderr.strip(), c.stdout + c.stderr
    p = sim.default_params()
    p.update(t_ok_s=t_ok_s, cm0_mv=80.0, cm_decay=0.5)
    sim.write_params(p, str(tmp_path / "wake.params"))
    return subprocess.run(["vvp", "-n", vvp, f"+params={tmp_path / 'wake.params'}"],
                          capture_output=True, text=True)


def test_wake_outputs(tmp_path):
    """bias_ok after t_ok_s, cm_err_mv's decay per clock and dout's timing (the bench in
    tests/cases/model_wake_tb.sv); the same bench fails on a bias_ok 0.3 us early."""
    p = _wake(tmp_path, 1.3e-6)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "failures = 0" in p.stdout
    q = _wake(tmp_path, 1.0e-6)
    assert q.returncode != 0 and "bias_ok rose" in q.stdout
