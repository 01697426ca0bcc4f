# bias: start-up kick held on at ss -40 C

Seen: operating point at the slow corner (ss, 1.08 V, -40 C, res wcs), plain ngspice in the
design folder, after the loop PMOS went from L = 2 um to 4 um: delivered currents 12.4 / 14.3
/ 5.0 uA instead of 5 / 5 / 2, CTAT loop with `ca` at the rail and the start-up node `suc` at
0.57 V.

Cause: the start-up's weak pull-up (PMOS 0.15/20 um) was not weak enough against its detector
(one CTAT unit with gate on `cb`). With the kick on, the CTAT loop found a second state in which
MN3 is nearly off and the kick current itself feeds the loop, so the detector never won.

Fix: pull-ups 0.15/40 um, detectors 4 units (CTAT) and 2 units (PTAT). Afterwards `sup` and
`suc` sit below 5 mV at tt, slow and fast (op), and the startup bench settles at every corner.
