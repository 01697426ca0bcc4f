# Trim bench: the three-coefficient fit of the resonator was ill-conditioned

Seen: fitting r[n+1] = -a r[n] - b r[n-1] + c to the 20 states of one code's free run
recovered a only to about 1e-3 under 2 uV of noise (tests/test_trim.py, noise case: 9 of 15
steps up), against steps of 2.5e-4.

Cause: over 20 clocks the free-running resonator (rotation of 0.02 to 0.05 rad per clock) is
nearly a straight line in n, on which r[n], r[n-1] and the constant are almost collinear. The
constant c cannot be left out: the input and the DAC cancel only to the switches' charge
injection, a few mV per clock on r.

Fix: `measure/trim.py` fits the second difference, r[n+1] - 2 r[n] + r[n-1], against r[n] with
an intercept. The slope is eps = a + b + 1 (= a + 2 at b = 1); b does not depend on the code,
so the steps of eps are the steps of a. The same noise case then resolves every step.
