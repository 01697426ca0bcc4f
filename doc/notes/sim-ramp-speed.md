# Ramp deck: what the simulator's options buy in run time

Seen: the ramp deck takes about 80 min on one thread (six runs sharing the machine), against
the 14 min that the architecture plans and the 20 min aimed at. Six copies of the deck as
`signoff sim signoff/munsdm.toml ramp --corner tt --samples 0` composed it (schematic of every
block, the circuits of commit c81fc46), cut to the first 20 us, were run side by side, one
thread each, with `rusage all`:

| copy | options changed | analysis time | accepted / rejected points |
|---|---|---|---|
| A | none (klu, reltol 1e-3, maximum step 1 ns) | 507 s | 44,420 / 11,750 |
| B | maximum step 2 ns | 452 s | 35,902 / 11,889 |
| F | maximum step 1.5 ns | 467 s | 38,719 / 11,869 |
| C | reltol 2e-3 | 381 s | 37,612 / 8,667 |
| D | vntol 1e-5, abstol 1e-11 | 475 s | 44,459 / 11,827 |
| E | reltol 2e-3 and maximum step 2 ns | 363 s | 29,068 / 8,862 |

All six gave the same 52 output bits in those 20 us (the wake-up and the first clocks at
-0.5 FS); no copy was run over the ramp itself, so none is shown to keep the ramp's figures.

Cause: about a fifth of all time points are rejected, and the accepted ones average 0.45 ns
against the 1 ns maximum: the step is set by the edges inside the loop (the phases made in
clkgen, the legs, the latch), not by the maximum step. Options buy at most a quarter of the run
time, and the looser tolerance is the larger part of it.

Fix: none taken. The deck keeps its options; a looser reltol is taken only with a full ramp at
every corner showing the same figures (known-here: options that speed the run can change its
answer). The run time stays an open item of the ramp rows.
