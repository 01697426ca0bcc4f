munsdm design review
====================

Faults found in the plan before design work (R1-R10, one round by reviewers who had only the
specification and the plan) and in a second reading of the plan (S1-S5). Each row gives the
failing case, its severity (A blocks a binding row; B degrades a row's margin or lets a row
pass falsely; C minor), the fix or the reason for none, and the test or run that covers it.
"Listed" means the item stands in ``signoff/pending`` until the part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 38 4 30 23

   * - #
     - failing case
     - sev.
     - fix
     - covered by
   * - R1
     - Comparing sinc3(dout) with the input delayed by the filter's 46.5 clocks scores the
       filter's rounding of the ramp's corners: 3.7 % FS on an ideal loop, against 1 %.
     - A
     - The figure compares sinc3(dout) with the same sinc3 of the per-clock input
       (``measure/ramp.py``); ramp over +-0.5 FS.
     - ``tests/test_ramp.py``: the stimulus as bitstream reads 0; an ideal loop reads
       0.06-0.07 %; a 1 % gain error reads about 0.5 % FS; 3 % gain, 1.5 % offset and a swapped
       sign fail; a missing, truncated or garbled record fails. Rows ramp_tt, ramp,
       ramp_mismatch.
   * - R2
     - k1 = 0.28 put the resonator's peak past the OTA's linear swing at 1.08 V (SQNR 62-63 dB
       when r clips); no row saw it.
     - A
     - k1 = 0.24: Cs = 2 pF, CI = Ch1 = Ch2 = 8.3 pF (``cells/rescap.spice``); summer
       70 : 583 : 292 fF.
     - ``ota`` bench prints swing_v at every corner; the model's clip term is listed (model
       not built).
   * - R3
     - No design point meets SNDR >= 72 dB at the fast corner within 200 uW (kT/C of Cs, Ch1,
       Ch2 unshaped at the input: 71.3 dB at Cs = 2 pF).
     - A
     - Design point Cs = 2 pF; the sndr rows stay listed with this analysis; three recorded
       attempts to follow with the model (first cut; F lowered; Cs 2.5-3.1 pF).
     - Rows sndr, sndr_mismatch (listed: model not built).
   * - R4
     - A class-A OTA needs >= 160 uA to slew Ch1 + Ch2 each ph1 (236 uW in all).
     - A
     - Class-A core plus output current legs gated by ``leg`` (first ~120 ns of ph1, ~40 ns of
       ph2), in ``cells/ota.spice`` and ``cells/clkgen.spice``.
     - Row power (ramp bench at tt); ``ota`` bench prints islew_ua.
   * - R5
     - A beta multiplier on rppd loses 29-42 % of its current at ss, -40 C, res wcs.
     - A
     - Corner-flat reference, PTAT plus CTAT on one rppd (``cells/bias.spice``).
     - ``startup`` bench prints the settled currents at every corner.
   * - R6
     - Power-down needed clock edges; a host that drops en and stops the clock in the same
       half-period leaves bias on and valid high.
     - A
     - ``rtl/munsdm_seq.sv``: bias_en follows en with no flop; en low resets every flop
       asynchronously; only en's rise is synchronised; the count restarts on !bias_ok.
     - ``pd`` bench stops the clock in the half-period of en's fall, once high and once low.
       Logic bench and Icarus reset test: listed (not built).
   * - R7
     - Start-up and wake rows compared each current with its own settled value: a dead
       reference passed them all.
     - B
     - ``startup`` and ``wake`` start from zero and compare the settled currents with their
       design values; outside +-25 % the figure prints as failed.
     - Rows startup, wake_time, wake_bias, wake_cm. The planted fault that removes the
       start-up device: listed.
   * - R8
     - The OTA's offset reaches the input multiplied by (Cs + Ch1 + Ch2)/Cs = 9.3: 8.4 mV
       sigma against 8 mV.
     - A
     - fs/2 chopper when mismatch is closed (S4: the larger-sinks alternative is dropped).
     - Row ramp_mismatch (3 samples); the chopper is listed.
   * - R9
     - A trim input of 1/64 FS puts the idle tone at the band edge; the search picked wrong
       codes.
     - B
     - Trim input 1/16 FS; search with noise over three fixed seeds.
     - Trim tests (listed: model and trim search not built).
   * - R10
     - A 160 us ramp run of ~350 PSP devices takes ~20 min on one thread.
     - C
     - Save only dout, the clock, the input, valid and the supply current; the ramp prints
       run_s.
     - run_s in the ramp bench; CI time printed by ``.ci/run``.
   * - S1
     - The SNDR row re-trims at every corner, where a part keeps its one factory code: with
       the code held, the gain drift from 27 C to 85 C moves eps out of its window (about
       3 dB of SQNR).
     - B
     - The model's sndr bench is to pick the code at tt, 27 C, 1.2 V for each process corner
       and sample, then measure SNDR with that code held at the corner's temperature and
       supply; the eps budget carries drift over temperature and supply.
     - Listed with the model (not built).
   * - S2
     - int_rst reached no analog block: after a stop at large r, a wake starts with old charge
       on CI, Ch2 and Cd; the wake rows start from zero and the ramp's pre-roll hides it.
     - B
     - ``resswitch`` takes int_rst: it shorts rp to rn and vgp to vgn, zeroing the differential
       charge on CI while the CMFB holds the common mode; Ch1, both Ch2 and both Cd sample
       r = 0 during the reset's clocks.
     - ``wake`` bench: run, stop with charge held, wake again; project row wake_reset on
       r_rst_fs.
   * - S3
     - The model has one eps per code and no Ch2a/Ch2b difference, which folds noise from
       fs/2 into the band (about 1.5 dB at 0.1 % mismatch).
     - B
     - The model is to alternate the two halves' measured coefficients, with a test of a known
       difference.
     - Listed with the model (not built).
   * - S4
     - The allowed alternative to the chopper (larger folding sinks) leaves 3 sigma of
       input-referred offset near 12 mV, against 8 mV: about 5 % of dies fail.
     - A
     - Alternative dropped: the chopper is required (the first-cut OTA's own estimate,
       0.64 mV at the OTA, is 6.0 mV at the input, 18 mV at 3 sigma).
     - ramp_mismatch; the chopper is listed.
   * - S5
     - The power-down figure could leave out the sequencer, which d_cosim simulates without
       supply current.
     - B
     - The ``pd`` bench uses the sequencer's synthesised kit-gate netlist on the same supply.
     - Row pd_current.

Review of the first cut
-----------------------

Faults found by reading the first cut's netlists and benches and by short runs of them at one
corner each (C1-C8). Same columns and severities as above.

.. list-table::
   :header-rows: 1
   :widths: 5 38 4 30 23

   * - #
     - failing case
     - sev.
     - fix
     - covered by
   * - C1
     - The bootstrapped Cs input switch never closed: at ph1d's rise the NMOS that had to pull
       the top-plate PMOS's gate down took it to the bottom plate, which floated and was charged
       up by the same fight. The boosted gate stayed near 0 V; Cs delivered y[n-1] - y[n]
       instead of x - y, and the input reached the loop only through the summer.
     - A
     - ``cells/resswitch.spice``: that gate is pulled to vss by an NMOS on ph1d through a series
       NMOS whose gate is at vdd; the keeper that holds it at the top plate while off is weak
       (0.3 um / 0.5 um). The boosted gate sits about 0.9 vdd above the input, never more than
       vdd.
     - ``step`` bench, project rows step_kick (one clock of a known x moves r by k1 x within
       1 %) and step_track (csl follows inp within 1e-4 FS at ph1d's fall), every corner.
   * - C2
     - The trim bench's guard (r moved) could not fail: charge injection alone moved r, so it
       passed while the kick never arrived.
     - B
     - ``measure/trim.py`` checks the kick's second difference against k1 x 0.05 FS at every
       code.
     - ``trim`` bench, every corner; ``tests/test_trim.py`` (a missing or halved kick fails).
   * - C3
     - The trim could not bring eps into its window at slow (codes 0 and 15: 2.0e-3 and
       4.66e-3), measured with C1's dead switch.
     - A
     - To be remeasured with C1 fixed; the row trim_monotonic and eps per code are printed at
       every corner.
     - ``trim`` bench at slow; listed in ``signoff/pending`` until met.
   * - C4
     - At 3.2 FS units each ph1 recharges about 17 pF per side; the legs deliver 5.03 of
       5.25 pC at tt and 5.39 of 5.77 pC at slow (computed).
     - B
     - The ``hold`` bench (transient of the hold network at r = 3.2 FS units) shows it worse:
       7.8 / 12.4 / 6.0 % short at tt / slow / fast, the legs' slew; mend (about 80 uA legs)
       to be chosen with the power row (``doc/notes/ota-hold-recharge.md``).
     - Row ``hold_recharge`` (the project's), every corner; listed in ``signoff/pending``.
   * - C5
     - The OTA's flicker noise, not kT/C, sets the SNDR: unchopped ceiling 67-68 dB.
     - A
     - The fs/2 chopper is required. The ``noise`` bench (.noise estimate) prints the in-band
       noise, its split and the ceiling at every corner: unchopped 67.8 / 68.7 / 66.9 dB at
       tt / slow / fast, 1/f 80-82 % of it.
     - Row ``noise_f`` (the project's: F within the plan's 1.6); chopper listed in
       ``signoff/pending``.
   * - C6
     - The ota bench closed its switches with 200 Ohm resistors and fed ideal bias currents.
     - C
     - The phase networks use the kit's switches held on by DC gate levels and the bias cell.
     - ``ota`` bench, every corner.
   * - C7
     - Documents claimed more than the runs showed: Cx called bootstrapped (it is a plain
       transmission gate), the input switch called 150 Ohm while it never turned on, DC
       conversion claimed from a 20-clock window.
     - C
     - The datasheet, the interfaces table and the README say what the runs show; conversion
       is claimed from the ramp runs only.
     - The documents, against the runs they name.
   * - C8
     - Every whole-modulator transient stopped on "timestep too small": Newton diverged to NaN
       on the kit's PSP devices (no voltage limiting), starting mostly at the dead bootstrap's
       floating nodes, then at the leg and latch drivers.
     - A
     - C1 first; no floating or weakly held switched node (the OTA's legs switched in their
       drains, the clock generator's latches and timers static, the quantizer's stack nodes
       driven); the ramp and step decks limit the step to 1 ns, since the stops fell on edges
       that clkgen makes inside the circuit, where ngspice sets no breakpoint. Options that
       loosen the solution (xtrtol, trapezoidal) changed the bitstream and are not used. With
       the small step a ramp takes about 100 min on one thread: open.
     - ``ramp`` bench at every corner and sample, its run time printed.
   * - C9
     - ss, -40 C, vdd ramp of 10 us or more, en high: the CTAT kick held MN4's drain down; bias
       2.5 times its value.
     - A
     - Kick sinks into R2, not vss.
     - ``startup`` bench, ramps 1 us to 1 ms.
   * - C10
     - Bootstrapped input switch: XMB3's gate at vss while on; XMB3's and XMB4's oxides held
       up to 2.01 V (fast).
     - A
     - Gate pulled to the bottom plate, held there by XMB10.
     - ``oxide`` bench, row switch_oxide.
