# bias: vcmi pushed up by the resonator plates in ph1

Seen: in the whole modulator (plain ngspice, tt, schematic) vcmi rose to 0.335 V at each ph1
and came back to 0.300 V only during ph2. The new switched load in the startup bench (38 pF
of cap_cmim moved by kit transmission gates between a 0.35 V node and vcmi at 2.56 MHz)
shows the same: vcmi_err_mv = 44 / 46 / 44 at tt / slow / fast, 50 ns after ph1's start.

Cause: the NMOS follower sources well but sinks only its 2 uA bias; 38 pF x 45 mV = 1.7 pC
takes ~0.9 us at 2 uA, and the 4.1 pF decoupling is small against 38 pF (charge sharing alone
leaves +45 mV; holding 10 mV passively would need ~150 pF).

Fix: the output is a flipped voltage follower. The follower MNF runs at a fixed 2 uA (Ib 3 uA
less 1 uA through the level-shift resistor); its drain drives a shunt NMOS (W/L 8) through a
resistor level shift bypassed by 1 pF, so a vcmi rise turns the shunt on to ~0.2 mA within a
few ns. A plain follower (1 uA) stays in parallel for sourcing. Side fixes found on the way:
- vg7 got 1 pF to vss: the followers' Cgs kicked it by a third of each vcmi step, and the
  set point undershot by 9 mV at fast.
- The Ib cascode's Cgd carried vfd's 0.3 V swing into ap (the ion_* cascode gate): the
  delivered currents rippled 2 % per clock with a 24 um cascode, 0.7 % (1.3 % at slow) at 6 um.
  An RC filter on ap took the ripple down to 0.35 % but slowed the start-up to 0.84 us at slow
  (the filter cap, charged high during the ramp, loaded ap), so it was dropped. The I_ls sink's
  gate is on a 420 kOhm / 0.22 pF copy of vgn (iop_ota ripple 1 % -> 0.15 %).
- The PTAT share of the vcmi replica went 1.5 -> 1.8 units and R3 0.965x: the old follower's
  DIBL offset (+17 mV at Vds 0.9 V) had made up for a low replica; the FVF runs MNF at about
  the replica's own Vds, so the replica itself now has to sit at 0.30 V.

Result (startup bench, signoff sim, schematic): vcmi_err_mv 5.1 / 2.4 / 3.6 at tt / slow /
fast; the largest error from 50 ns to the end of ph1 is 5.4 / 2.4 / 5.0 mV (plain ngspice
waveform of the same bench). Own current 8.19 -> 10.58 uA at tt. Sourcing is not improved: with
the plates at 0.25 V instead (scratch variant of the bench), the error 50 ns after ph1 is still
38 / 37 / 36 mV (before 39 / 36 / 39).
