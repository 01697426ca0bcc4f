# quantizer: the preamp's input capacitance bent the summer's output

**Seen.** quant bench at tt (schematic): sum_err_pct 1.9 % with the flipped Cd halves
and a 4/0.5 um input pair, against 0.4 % for the summer with a linear 15 fF load in
place of the quantizer. The per-cycle gain v / (x + 2 r[n] - r[n-1]) rose with |v|
(54.8 to 56.1 mV per FS unit), and a linear fit left residues of 0.7 mV: a
nonlinearity, not a ratio error. With the first 8/1 um pair it was larger still.

**Cause.** The input pair's gate capacitance (gate to the tail node, which follows the
larger input) and its Miller part (Cgd times stage 1's gain) load the summing node. For
small v both devices conduct and the load is largest; for large v one device is off and
the other is bootstrapped by the tail, so the load falls. It is sign-preserving (odd in
v), so the loop sees no error, but the sum is bent by about the capacitance's share of
the 945 fF.

**Fix.** Input pair 2/0.5 um: sum_err_pct 0.96 % at tt. The price is pair offset under
mismatch, about 5.5 mV sigma at the summing node (0.1 FS), which the loop's DC gain
suppresses; the schematic offset stays below 0.1 mV.
