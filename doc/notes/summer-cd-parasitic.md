# summer: d came out 3.4 % high (Cd plate parasitics)

**Seen.** First cut of `cells/summer.spice`: each Cd half sampled r on one plate (other
plate fixed at vcm) and carried that same plate over to the opposite summing node to
make the minus sign. The quant bench (tt, schematic, summer with a linear 15 fF stand-in
for the preamp, scratch copy of the deck) fitted x : c : d = 1 : 1.996 : -1.034; the
sum error against x + 2 r[n] - r[n-1] was 5.9 %, largest where the terms nearly cancel.

**Cause.** The carried plate has about 10 fF of transmission-gate junction on it, which
is charged to r[n-1] with Cd and delivered with it, plus the signal-dependent channel
charge of the sampling gate when it opens (half of Cox (WLn + WLp) per volt, both
devices adding): Cd acted as about 302 fF instead of 292 fF. Drawing Cd smaller would
only track it at one corner.

**Fix.** Flipped, parasitic-insensitive halves with bottom-plate sampling: plate a
samples r (ph1dx) while plate b sits at vcm (ph1x, opens first); in the next ph1 plate a
goes to vcm and plate b onto the summing node of the same side. The flip makes the minus
sign; plate a is always driven, and plate b holds only the signal-free vcm charge when it
reaches the summing node. Same bench, summer alone: 1 : 1.996 : -1.000, error 0.4 %.
The summer now also takes ph1x, ph1x_b, ph1y, ph1y_b.
