# Start-up fault: the reference starts without its kick devices at tt and fast

Seen: with the reference's two kick devices removed (tests/faults/bias_no_startup.patch) the
startup bench failed only at slow; at tt and fast the reference started from every supply ramp
(1 us to 10 ms) and from en with the supply up.

Cause: at tt and fast the bare loops do not hold their zero-current state: the power-down
switches' precharge of the mirror gates and the devices' leakage carry them out of it. The kick
devices are needed at slow (ss, -40 C) only. No bench case can make their removal show at the
other corners without weakening the cell, which is not done.

Second finding: the startup bench judged a settled current only against the same cell's
operating point with the live state forced, so a reference whose start-up never lets go (its
current-copy detectors left out: the kick keeps pulling the loops' PMOS gates down) passed with
every current about 3.5 times its design value (17.6 uA against 5 uA at tt).

Fix: the startup bench now also holds that operating point within 25 % of the interface's
currents (5, 5 and 2 uA). The planted fault of the detectors left out
(tests/faults/bias_no_startup_off.patch, [[fault]] start_detectors_left_out) then reads 999 at
tt, slow and fast; the clean cell still settles in 0.48 to 0.75 us. The kick-removal patch is kept
as a listed miss (signoff/pending, fault_start_kick_removed).
