# Trim figure reads eps low when b is not 1

Seen (model tests, tests/test_model.py, on the model's open-loop runs): `measure/trim.py`'s fit
of the second difference against r reads eps = a + b + 1 about 5 % of the finite-gain shift
too low when b < 1 (at A0 = 1000: -9e-5 to -2.2e-4), and a Ch2a/Ch2b difference of 2e-3 moves
its reading by about +-9e-5.

Cause: the fit folds (1 - b)(r[n] - r[n-1]) into its constant, but over the 22 free clocks of a
code r[n] - r[n-1] drifts with r, so part of that term leaks into the slope.

Open: at the design's gain (81 dB at tt, b within 3e-4 of 1) the error is under 1e-5, a tenth
of a trim step; the fit is to take the drift term as its own regressor (signoff/pending,
trim_fit_b). The model tests hold the figure to 10 % of the shift meanwhile.
