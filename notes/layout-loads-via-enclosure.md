# dac8_loads layout: met2 too small around the via1 cuts

**Seen.** The first cut of `layout/loads.py` (before 770ac5e, 2026-12-24) failed DRC in
`signoff run signoff/loads.toml -j 2`: KLayout's m2.5 (met2 enclosure of via 0.085 um on two
adjacent edges) at all ten via1 pads, and Magic's met2.4/met2.5 (met2 overlap of via1 under
0.03 um in one direction) at the same places.

**Cause.** Each via1 had a met2 pad of 0.30 x 0.30 um around its 0.15 um cut: 0.075 um on every
side.

**Fix.** The pads are 0.32 um square (0.085 um on every side). DRC then passed in both decks.
