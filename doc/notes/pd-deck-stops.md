# Power-down deck stopped while the loop woke up

Seen: the power-down deck (the whole macro with the sequencer as kit gates) stopped on
"timestep too small ... trouble with node vcm" at the fast corner in its first run (clock held
high), while its second run (clock held low), the same circuit up to 5 us but for the DC level
on the kit mux's unselected input, ran through: at 1.5728 us with the sparse solver, with and
without a 1 ns maximum step; at 0.597 us with KLU and a 1 ns step; at 0.60 us with KLU alone.
With the clock made by the bench source itself (no mux) and the sparse solver, both runs
stopped at 0.899 us. Every stop is during the wake-up (en at 0.2 us, valid near 4.4 us), on a
step that diverges to NaN (the step falls to 1e-20 s), as in the other whole-modulator decks
(doc/notes/sim-internal-edges.md). All runs: signoff sim, fast, schematic.

Cause: not found. The instant moves with changes that leave the circuit as it was (one DC level,
the solver's ordering), so the deck's circuit is not what fails; the Newton solve of one step is.

Fix (of the deck, not the circuit): the clock comes from the bench source itself, a PWL of 14
cycles with 1 ns edges whose last fall goes to the held level (hold = 1 keeps it high, hold = 0
lets it fall and holds it low), and the deck uses KLU as the ramp deck does. Both runs reach
30 us at fast: i_high_ua 1.353, i_low_ua 1.364, i_ua 1.364 uA against the 1 uA limit (signoff
sim pd --corner fast, schematic). The power-down current itself is open (signoff/pending).

Again (sign-off run of a8c5d70, `.ci/run` on a clean clone): with the OTA's CMFB Cc changed from
1 to 0.5 pF the deck's first run stopped at 4.70 us at fast, during the wake-up ("timestep too
small", trouble at vcm), so pd_current had no figure. Scratch copies of a8c5d70 with only the
deck's .tran changed, each through `signoff sim signoff/munsdm.toml pd --corner fast --samples
0 -j 1`: a 2 ns maximum step stopped at 5.15 us (at en's fall in the first run); a 1 ns maximum
step, as the ramp deck has, ran both runs through in 24.7 min: i_ua 0.765 uA (clock held low;
0.751 held high), met. Fix: the deck's 1 ns maximum step, and the bench's time-out 45 min.
