# summer: no operating point at the slow corner

**Seen.** quant bench at slow: "Transient op failed, timestep too small"; dynamic and true
gmin stepping and source stepping all failed. The summer alone reproduced it; the
quantizer alone did not.

**Cause.** At t = 0 the Cd halves that are not in use float between off transmission
gates on both plates; at -40 C their leakage is too small for the solver to fix their
voltages.

**Fix.** In the bench, `.option rshunt=1e12` (1 TOhm to ground on every node, a 0.3 s
time constant on 0.3 pF). The run also starts in ph2 so the summing nodes are reset at
t = 0. A top-level deck that sees the same failure needs the same option.
