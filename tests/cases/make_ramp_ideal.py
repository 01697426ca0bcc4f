"""Generator of tests/cases/ramp_ideal.dat (generated file: rerun this script to remake it).

Writes the waveforms that the ramp deck saves (time, dout, clk, inp, inn, valid; ngspice
wrdata layout with one shared time column) for an ideal second-order munsdm loop at vdd = 1.2 V,
on the ramp deck's schedule: valid at 4.7 us, ramp from 44 us over 256 clocks, 48 clocks after.
"""
import os

import numpy as np

T = 1 / 2.56e6        # clock period
T_FIRST_RISE = 10e-9  # first rising clk
EDGE = 1e-9
VDD = 1.2
VCM = VDD / 2
FS_V = 0.8
T_VALID = 4.7e-6
T_RAMP = 44e-6
N_RAMP, N_TAIL = 256, 48


def ideal_loop(x, eps=8e-4):
    """Second-order loop with ideal parts: r[n+1] = (2 - eps) r[n] - r[n-1] + x - y,
    y = sign(x + 2 r[n] - r[n-1])."""
    y = np.empty_like(x)
    r1 = r0 = 0.0
    for n, xn in enumerate(x):
        v = xn + 2 * r1 - r0
        y[n] = 1.0 if v >= 0 else -1.0
        r1, r0 = (2 - eps) * r1 - r0 + xn - y[n], r1
    return y


def x_of_t(t):
    """The deck's input in FS units: -0.5 until T_RAMP, a ramp to +0.5 over 256 clocks, then held."""
    return np.clip(-0.5 + (t - T_RAMP) / (N_RAMP * T), -0.5, 0.5)


def main(path):
    n_clocks = int(np.ceil((T_RAMP + (N_RAMP + N_TAIL) * T) / T)) + 2
    rises = T_FIRST_RISE + T * np.arange(n_clocks)
    falls = rises + T / 2
    x = x_of_t(falls)
    y = ideal_loop(x)
    rows = []
    dout = 0.0
    for k in range(n_clocks):
        for tt, c in ((rises[k], 0.0), (rises[k] + EDGE, VDD)):
            rows.append((tt, dout, c))
        for tt, c in ((falls[k], VDD), (falls[k] + EDGE, 0.0)):
            rows.append((tt, dout, c))
        # dout follows the decision 20 ns after the falling edge
        td = falls[k] + 20e-9
        rows.append((td, dout, 0.0))
        dout = VDD if y[k] > 0 else 0.0
        rows.append((td + EDGE, dout, 0.0))
    with open(path, "w") as f:
        for tt, d, c in rows:
            xv = x_of_t(tt) * FS_V
            valid = VDD if tt > T_VALID else 0.0
            f.write(f"{tt:.9e} {d:.4f} {c:.4f} {VCM + xv / 2:.6f} {VCM - xv / 2:.6f} {valid:.4f}\n")


if __name__ == "__main__":
    main(os.path.join(os.path.dirname(os.path.abspath(__file__)), "ramp_ideal.dat"))
