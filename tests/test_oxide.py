"""Tests of the oxide figures (measure/oxide.py) on synthetic oxide-bench records."""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import oxide  # noqa: E402


def record(path, names=None, lift=None):
    """A record on a 1 ns grid over 1 us with every saved net at 0.6 V but one: `lift` = (net,
    volts, start_ns, length_ns) holds that net at `volts` from start_ns for length_ns."""
    names = names or oxide.NAMES
    t = np.arange(0, 1001) * 1e-9
    cols = [np.full(t.size, 0.6) for _ in names]
    if lift:
        net, volts, start, length = lift
        cols[names.index(net)][start:start + length + 1] = volts
    np.savetxt(path, np.column_stack([t] + cols))
    return str(path)


def test_cell_devices_are_both_switches_and_their_bootstraps():
    devices = oxide.bootstrap_devices()
    names = {d[0] for d in devices}
    assert {"XMSP", "XMSN", "XMB3P", "XMB3N", "XMB9P", "XMB9N", "XMB10P", "XMB10N"} <= names
    # the Cs right-plate switches, the DAC and the hold networks share no net with a bootstrap
    assert not any(n.startswith(("XMSR", "XMD", "XM1", "XM2", "XMT", "XMK", "XMJ", "XMR")) for n in names)


def test_a_gate_lifted_for_a_phase_is_held(tmp_path, capsys):
    # bp_g at 2.1 V for 190 ns: XMSP's gate 1.5 V above inp (0.6 V), XMB2P's above vdd's 0.6 V
    path = record(tmp_path / "oxide.dat", lift=("bp_g", 2.1, 300, 190))
    assert oxide.main([path]) == 0
    out = capsys.readouterr().out
    assert "vox_max = 1.500" in out
    assert "vox_peak = 1.500" in out
    assert "vox_xmsp = 1.500" in out
    assert "vox_xmb1p = 0.600" in out    # gate at ph1d_b's 0.6 V, source at vss (0 V)


def test_an_edge_spike_is_peak_not_held(tmp_path, capsys):
    # bp_g at 2.1 V for 2 ns only: the peak reads it, the 10 ns held level does not
    path = record(tmp_path / "oxide.dat", lift=("bp_g", 2.1, 300, 2))
    assert oxide.main([path]) == 0
    out = capsys.readouterr().out
    assert "vox_peak = 1.500" in out
    assert "vox_max = 0.600" in out


def test_sliding_min_matches_the_plain_window():
    rng = np.random.default_rng(7)
    a = rng.normal(size=503)
    for w in (1, 2, 7, 50):
        plain = np.array([a[i:i + w].min() for i in range(a.size - w + 1)])
        assert np.array_equal(oxide.sliding_min(a, w), plain)


def test_a_net_the_record_lacks_is_an_error(tmp_path, capsys):
    names = [n for n in oxide.NAMES if n != "bp_k"]
    path = tmp_path / "oxide.dat"
    t = np.linspace(0, 1e-6, 11)
    np.savetxt(path, np.column_stack([t] + [np.full(t.size, 0.6) for _ in names]))
    # the record's width no longer matches the saved names: read_wrdata refuses it
    assert oxide.main([str(path)]) == 2
    t2, cols = t, {n: np.full(t.size, 0.6) for n in names}
    try:
        oxide.oxide_figures(t2, cols, oxide.bootstrap_devices())
    except oxide.OxideError as e:
        assert "bp_k" in str(e)
    else:
        raise AssertionError("a device on an unsaved net was read")
