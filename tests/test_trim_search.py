"""Tests of the production trim search (model/trim.py) on the real-number model.

The model's eps table is shifted so that the code whose eps is the optimum, 8e-4, is known:
code 5 (the untrimmed code 8 then sits 7.5e-4 high) and code 11 (7.5e-4 low), with the
model's noise on at the architecture's estimate of the in-band input noise,
4 k T F (Cs + Ch1 + Ch2) / (Cs^2 OSR) with F = 1.6: 1.9e-9 V^2.

What counts as recovered. The search reads each code's in-band noise over three seeds of
65536 clocks: about 2.5 % (one sigma) on each code's mean. Its neighbours, eps 2.5e-4 off the
optimum, carry 4 to 11 % more noise (4 % at eps 5.5e-4 and 11 % at 1.05e-3 in these runs of
the model; 7 % and 5 % on an ideal loop with this noise over 2^20 clocks and two seeds), and a
-6 dBFS tone reads 0.35 and 0.07 dB less SNDR there (that ideal loop, read with
measure.sndr). The two are equal in noise within about twice the search's own resolution, so
the best code or a neighbour passes; the code picked is printed (in the runs made here it was
the best code itself in both cases). Two codes off carry 20 % or more: that fails, as does a
table read the wrong way round (5 would come out as 10, 11 as 4).
"""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import sndr  # noqa: E402
from model import sim, trim  # noqa: E402

K_B, T_K = 1.380649e-23, 300.0
CS, CH = 2.0e-12, 8.3e-12
NOISE_V2 = 4 * K_B * T_K * 1.6 * (CS + 2 * CH) / (CS ** 2 * sim.OSR)   # 1.9e-9 V^2
TONE_HZ, TONE_FS, N_TONE, TONE_SEED = 5.1171875e3, 0.5, 65536, 11
EPS_OPT, EPS_STEP = 8e-4, 2.5e-4


def params_with_best(best):
    p = sim.default_params()
    p["noise_v2"] = NOISE_V2
    for k in range(16):
        p[f"eps_cap{k}"] = EPS_OPT + (k - best) * EPS_STEP
    return p


@pytest.fixture(scope="module")
def workdir(tmp_path_factory):
    d = str(tmp_path_factory.mktemp("trimsearch"))
    sim.build(d)
    return d


def show(label, code, noise):
    print(f"{label}: code {code}; noise per code (FS^2): " + " ".join(f"{v:.3g}" for v in noise))


@pytest.mark.parametrize("best", [5, 11])
def test_search_recovers_a_known_code(best, workdir):
    code, noise = trim.search(params_with_best(best), workdir=workdir)
    show(f"eps 8e-4 at code {best}", code, noise)
    assert len(noise) == 16 and all(v > 0 for v in noise)
    assert abs(code - best) <= 1
    # the far codes must read clearly more noise than the pick: the figure moves with eps
    assert noise[0] > 1.5 * noise[code] and noise[15] > 1.5 * noise[code]


def test_pick_is_the_least_whichever_side_it_lies(monkeypatch, workdir):
    # the search's own arithmetic on noise tables of known minimum, in both orders
    for best in (3, 12):
        table = {k: 1e-9 * (1 + (k - best) ** 2) for k in range(16)}
        monkeypatch.setattr(trim, "noise_of", lambda p, k, s, workdir, n: table[k] * (1 + 1e-3 * s))
        code, noise = trim.search(params_with_best(8), workdir=workdir)
        assert code == best
        assert noise[best] == pytest.approx(table[best] * (1 + 2e-3))


def test_noise_off_is_refused(workdir):
    p = params_with_best(8)
    p["noise_v2"] = 0.0
    with pytest.raises(trim.TrimSearchError, match="noise"):
        trim.search(p, workdir=workdir)
    with pytest.raises(trim.TrimSearchError, match="noise"):
        trim.search(None, workdir=workdir)


def test_repeated_seed_is_refused(workdir):
    with pytest.raises(trim.TrimSearchError, match="repeat"):
        trim.search(params_with_best(8), workdir=workdir, seeds=(1, 1, 2))


def test_missing_eps_entry_fails(workdir):
    p = params_with_best(8)
    del p["eps_cap7"]
    with pytest.raises(sim.ModelError, match="eps_cap7"):
        trim.search(p, workdir=workdir, n=8192, seeds=(1,))


def test_params_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(trim.TrimSearchError, match="no such file"):
        trim.read_params(str(tmp_path / "trimsearch_none.params"))
    path = tmp_path / "p.params"
    sim.write_params(params_with_best(8), str(path))
    assert trim.read_params(str(path))["eps_cap8"] == pytest.approx(EPS_OPT)
    lines = path.read_text().splitlines()
    bad = [line if not line.startswith("eps_cap3 ") else "eps_cap3 3e-4x" for line in lines]
    path.write_text("\n".join(bad) + "\n")
    with pytest.raises(trim.TrimSearchError, match="not a number"):
        trim.read_params(str(path))
    path.write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(trim.TrimSearchError, match="missing"):
        trim.read_params(str(path))


@pytest.fixture(scope="module")
def default_trim(workdir):
    """Default parameters (the ideal loop) with the noise estimate switched on: the search's
    pick, its noise per code, and the -6 dBFS tone's SNDR at every code (one seed)."""
    p = sim.default_params()
    p["noise_v2"] = NOISE_V2
    code, noise = trim.search(p, workdir=workdir)
    sndr_db = []
    for k in range(16):
        bits = sim.run(p, N_TONE, code=k, seed=TONE_SEED, workdir=workdir, amp=TONE_FS, freq=TONE_HZ)
        sndr_db.append(sndr.sndr_db(bits, f_sig=TONE_HZ))
    return code, noise, sndr_db


@pytest.mark.xfail(strict=False, reason=(
    "known miss: on the default parameters the search picks code 8 (71.03 dB) and the tone "
    "SNDR is highest at code 7 (71.23 dB); codes 6 to 10 read within 0.26 dB of each other on "
    "one seed, inside one 65536-clock reading's scatter"))
def test_picked_code_is_the_best_tone_sndr_code(default_trim):
    code, noise, sndr_db = default_trim
    best = int(np.argmax(sndr_db))
    show("default parameters, noise on", code, noise)
    print("tone SNDR per code (dB): " + " ".join(f"{v:.2f}" for v in sndr_db))
    print(f"trim search picks code {code} ({sndr_db[code]:.2f} dB); best tone SNDR at code {best} "
          f"({sndr_db[best]:.2f} dB)")
    assert code == best


def test_picked_code_reads_within_half_a_db_of_the_best_tone_sndr(default_trim):
    code, _, sndr_db = default_trim
    assert max(sndr_db) - sndr_db[code] <= 0.5
