# ota: design failures in the first cut

Each entry names what was seen, its cause and the fix. All from plain ngspice runs of
`benches/ota.sp` on the schematic (scratch runs while designing, then `signoff sim` at tt).

1. **Gain 53-55 dB with a plain NMOS cascode.** The first operating point (sinks 42.5 uA,
   L = 1 um, fold node 0.16 V; NMOS cascode 48u/0.5u at 7 uA) gave an NMOS-side output
   resistance of ~0.5 MOhm: the kit's lv NMOS has an Early voltage of about 1 V even at
   L = 1-2 um (gm/gds 25-35, measured on a single device at 0.5 uA/sq), while the PMOS side
   reached 74 MOhm. Cause: the NMOS intrinsic gain, not the sizing. Fix: a 5-transistor
   booster per side (PMOS pair at the fold node against vref, NMOS mirror) drives the NMOS
   cascode gate and holds the fold node at vref ~0.15 V; gain 81 dB at tt.

2. **Legs gave 25 uA of slew instead of 40.** (a) The legs' series switches (4u and 8u at
   L = 0.13 um) sat at the sources of weak-inversion current sources: a 10 mV drop there
   cuts the current by ~25 %. Fix: switches 32u/48u (PMOS) and 16u (NMOS). (b) The top legs
   fed the top node under the PMOS cascode: 40 uA through the cascode needed ~70 mV more vsg,
   the top node rose to vdd - 0.04 V and the top sources went into triode. Fix: the top legs
   feed the outputs directly; the PMOS cascodes carry 5 uA at all times. Slew current 39 uA
   per side at tt.

3. **Swing 0.16 V per side at the slow corner.** The top sources sat at vds 0.08 V, below
   their vdsat (0.10 V), because RBP (40 kOhm) gave too small a drop for the cascode bias.
   Fix: RBP 112 kOhm (0.5 x 216 um rppd): swing 0.37 V at slow.

4. **Bench: operating point fell back to a transient one at the slow corner.** The CMFB
   battery (vcm - vbn) was first set by `alter` after a first `op`; the second `op` failed
   gmin and source stepping and ngspice silently used a transient op, leaving the CMFB node
   unsettled (output CM 130 mV low). Fix: the battery is a unity VCVS from vcm and the
   instance's vbn (one `op`), and the bench prints no figure unless the output and input
   common modes are within 30 mV of their targets (`op_ok`). A DC feedback of 100 MOhm to
   the inputs also allowed a second, wrong solution (inputs at 0.78 V); 1 MOhm (xc/xd) and
   10 MOhm (xa/xb) remove it.
