# Power-down current: the OTA's PMOS mirrors left half on

**Seen.** The power-down deck read i_ua 1.364 uA at fast against the 1 uA limit (`signoff sim
signoff/munsdm.toml pd --corner fast`, schematic, clock held low; 1.353 uA held high). The
deck gave no split per block: every block sat on the macro's one supply pin.

**Split.** `munsdm_core` (cells/munsdm.spice) now takes each block's supply on a port of its own
(vdd_clk, vdd_ota, vdd_sw, vdd_sum, vdd_q; `munsdm_analog` ties them to vdd), and the
power-down deck feeds each block through a 0 V source of its own and prints each block's mean
current (i_bias_ua ... i_seq_ua) over the window that gives i_ua. A scratch copy of the deck with
the same ammeters (initial solution with en low, fast; block 1 extracted, the rest schematic)
put 0.897 uA in the OTA alone.

**Cause.** With en low the bias cell pulls its own PMOS gates to vdd and its NMOS gates to vss,
but the line iop_ota (the OTA's PMOS current mirror input, sunk by the bias cell's XMNO1 and
XMNO1C) was held only by the OTA's PMOS diode against those off sinks. Their leakage left the
line 0.115 V below vdd, and the OTA's PMOS sources, about 33 times the diode's width, mirrored
that leakage up.

**Fix.** A PMOS switch XSW4 in cells/bias.spice pulls iop_ota to vdd while en is low (0.3 um /
0.13 um, as the cell's other power-down switches: it carries only leakage; while en is high it
is off). The OTA's share fell to about 0.1 uA in the scratch copy.

**After** (`signoff sim signoff/munsdm.toml pd --corner fast --samples 0 -j 1`, block 1 extracted,
the rest schematic): i_ua 0.776 uA (clock held low; 0.765 uA held high), met. Per block, clock
held low: bias 0.096, clkgen 0.158, ota 0.100, resswitch 0.048, summer 0.001, quantizer 0.138,
sequencer gates 0.232 uA; the sum 0.775 uA, the rest (1.7 nA) is trim3's 1 kOhm tie in the
bench. The sequencer's kit gates are now the largest share.
