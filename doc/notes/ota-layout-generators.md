# ota layout: what the kit's generators draw besides the device

Seen (first cuts of `layout/ota.tcl`, `signoff run` of the OTA's configuration with
`--only drc,lvs`, layout as drawn):

- The MOS generator's defaults put a Via1 column and a Metal2 strip on every source, drain and
  gate contact (viasrc, viadrn, viagate 100). The script's Metal2 straps, which cross all
  stripes of an array, shorted every stripe to every strap, and the small Metal2 pads failed
  M2.b, M2.d, V1.a and V1.b (about 2,000 places). Fix: viasrc 0 viadrn 0 viagate 0; the script
  draws its own Via1 only where a strap takes a stripe or a gate.
- A gate contact left without a strap is 0.43 x 0.21 um of Metal1, under M1.d (0.09 um^2):
  214 places. Fix: every gate contact's Metal1 is grown 0.2 um outward.
- rppd: Magic's GDS of a generated rppd has no EXTBlock (111/0), so the resistor is no device
  for LVS (4 rppd in the schematic, 0 in the layout). Fix: each resistor cell carries the
  mask hint `property dimension MASKHINTS_EXTBLOCK "x1um y1um x2um y2um"` (its poly grown
  0.18 um). Given as plain numbers, or with `property` and no type, the hint was read in other
  units and the EXTBlock came out 40 to 100 um wide, over the input pair (2,802 Rppd.c places).
- Magic's `load` of a generator cell makes it the edit cell: everything drawn after the first
  device went into that device's cell, and `save ota` failed. Fix: the device procedure loads
  the top cell again after it saves the device.
- Two 0.13 um fingers on one diffusion put their gate contacts 0.08 um apart, so each CMFB
  switch is its own one-finger device.

Also met: LVS against `cells/ota.spice` fails while the schematic holds its wire-load estimates
Cwt and Cwc ("ideal elements, which can't be drawn"); the drawn cell carries its own wiring.
