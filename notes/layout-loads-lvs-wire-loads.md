# dac8_loads layout: LVS refuses the schematic's wire loads

**Seen.** `signoff run signoff/loads.toml -j 2` at c0e81da (2026-12-24) ends SIGNOFF FAIL on
lvs alone: "the schematic holds ideal elements, which can't be drawn: cw_out, cw_dump,
cw_cala, cw_calb". The planted fault (`tests/cases/loads_ra_open.patch`) then counts as
missed, because lvs fails before the patch as well. DRC, extraction, the OUT row and the
area goal pass.

**Cause.** `spice/dac8_loads.spice` still carries the four capacitors that estimate the wire
from the array's pins to the loads (notes/wire-loads-floorplan.md). They are removed from
the schematic once `dac8_loads` gets its layout key in `signoff/dac8.toml`.

**Fix.** The four capacitors left `spice/dac8_loads.spice` when the loads got their layout
key in `signoff/dac8.toml`. They estimate wire between two blocks, which neither block's
extraction holds, so they moved to `dac8_core` (written by `tools/gen_netlists.py`) until the
core is drawn. `signoff run signoff/loads.toml -j 2` then ended SIGNOFF PASS: DRC in both
decks, LVS, extraction, the OUT row, the area goal (2,082.7 um2) and the planted fault, which
failed LVS with R_A's two middle heads unmatched.
