# quantizer: 0.37 uA with the bias off at the fast corner

**Seen.** Scratch copy of the quant deck, ion_q = 0 and every phase stopped low: 37 uA
at tt (see quantizer-rs-latch-op.md) and 371 nA at ff, 1.32 V, 85 C into the
quantizer's vdd.

**Cause.** The preamp tails and the bias diode were 8/1 um. With ion_q at zero their
gates sit at 0 V, but the summing nodes stay near vcm, so the input pair is on and each
tail has the pair's drop across it. An off NMOS at ff, 85 C leaks about 8 nA/um at
L = 0.5-1 um against 1 nA/um at 0.13 um (Vds 0.5 V, measured in the scratch folder).

**Fix.** Diode and tails 4/0.13 um (width keeps their Vds need low at the slow corner),
and the DAC-select drivers inv_4 and buf_4 instead of _8. Bias off, clocks stopped:
2.5 nA at tt, 123 nA at fast, of which about 5 nA is the preamp (summing nodes at 0 V:
118 nA); the rest is kit-cell leakage.
