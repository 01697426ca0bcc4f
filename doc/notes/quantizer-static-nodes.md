# quantizer: isolated stack nodes in the latch logic, and a floating latch tail

**Seen** (scratch copy of the quant deck, tt, every node saved, kit-cell logic):
- The strong-arm latch's tail node lt sat at up to 1.04 V while latch was low. It was held only
  by the input pair's subthreshold current, at a level set by the preamp's output.
- Stack nodes in the kit gates after the latch were isolated and kicked: the RS latch's NOR2
  stacks reached 1.376 V (0.18 V above vdd), the nand2b_2 select gates' NMOS stacks -0.21 V,
  and the decision NOR2s' stacks drifted between 0.11 and 1.27 V over about 1 us.

**Cause.** A series stack's inner node is isolated whenever both of its devices are off. The
gate edges next to it then move it past a rail, and nothing brings it back until one device
turns on again. The tail had no device of its own while latch was low.

**Fix** (in the quantizer cell):
- A 0.5 um precharge PMOS on lt, like the other latch nodes.
- The kit gates were replaced with hand-placed static gates of the same sizes, and every
  stack node is the output of an inverter of the stack's other input:
  - yp = NOR(ab, b) with its stack node driven (PMOS on b fed from NOT ab);
  - gp = OAI21(yp, dp; ph2d), in place of NOR2 plus nand2b, with its NMOS stack node pulled
    to vdd while ph2d is low; two stages shorter;
  - the RS latch NORs drive their stack nodes the same way as yp.
  The device count is unchanged (58 in the logic).

**After** (signoff sim, quant bench, tt / slow / fast): decide_ns 6.36 / 6.56 / 6.25 (was
6.33 / 6.51 / 6.24), i_q_ua 6.05 / 4.13 / 8.52 (was 5.98 / 4.07 / 8.43), offset_mv 0.05 at
each corner (unchanged), sum_err_pct 0.96 / 0.93 / 0.87 (unchanged). Scratch runs:
- Every node of the latch and logic stays within 75 mV of the rails at tt.
- q and qb undershoot by 0.16 V for about 50 ps while the RS latch flips. This is Miller
  coupling on a driven node; the kit latch showed 0.13 V.
- The latch's own decision at slow for 0.95 mV takes 1.74 ns (was 1.57 ns): lt now starts
  from vdd.
- Off current at fast with the bias off is 130 nA, against 139 nA for the kit-cell logic.

**Unchanged.** The RS latch still has its symmetric operating point before the first strobe
(see the note "quantizer: the RS latch can start metastable in ngspice").
