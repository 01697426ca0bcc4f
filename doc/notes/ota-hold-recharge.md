# Hold phase: the OTA's legs do not recharge Ch1, Ch2 and the summer in time

Seen (hold bench, signoff sim hold --corner tt,slow,fast, schematic): with r held at 3.2 FS
units, the capacitors that ph1 recharges from the OTA's outputs end ph1 short of r by
7.8 % (tt), 12.4 % (slow) and 6.0 % (fast), against 1e-3 (design review C4).

Cause (tt waveform of that bench): when ph1 rises, charge sharing with Ch1, Ch2 and the summer's
Cc and Cd pulls r from 0.619 V to 0.10 V; the outputs then slew on the legs at about 32 uA per
side until the legs' window ends, about 120 ns after ph1's rise (r 0.525 V); after that the
rising side has only the core's top sources, 5 uA, and r reaches 0.571 V at ph1's end. The
capacitors need 5.3 pC per side; the legs give 40 uA x 120 ns = 4.8 pC. It is slew, not the
switches' resistance and not the window's length: legs on for the whole of ph1 leave a floor of
about 0.4 % that scales with r, since the legs are then on at the sampling instant.

Mend (not made yet; scratch copies of the OTA in the same bench): legs for about 80 uA per side
with the window as it is bring Ch1 and Ch2 under 1e-3 at tt and slow (Cd 1.02e-3 at slow, Cc
3-4e-3, fast not run); 60 uA legs miss at slow (3.5e-3). The 80 uA legs add about 80 uW
(estimated from the leg currents and their duty, not simulated) against the power row's 200 uW
(189.2 uW at tt now), so the mend is to be chosen with the power row. Open in signoff/pending.
