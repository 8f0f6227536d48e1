# The sweep drove the captured MSB lines to VDD squared

**Seen.** Reading the startup bench's log of the clean-clone CI run of 77a945a
(2026-12-25): the read-back prints each held route as a voltage, 1.8 for a unit on at tt
(`o15_0 = 1.800000e+00`), and the sweep's captured MSB lines were PWL levels
`{og<m>_<u>*VDD}`, so 3.24 V at tt and 3.92 V at ff_hot on the inputs of the kit's buf_2 cells
that carry them into the core. The binary and natural-order lines went to VDD.

**Cause.** `og<m>_<u>` takes the held voltage (0 or VDD, the bridge's levels), not a bit,
and the deck scaled it by VDD once more.

**Fix.** benches/startup.py: the captured lines' level is `{og<m>_<u>}`, the held level itself.
The sweep's logic was right before (a buffer driven above its rail still drives its output to
VDD), but a 1.8 V cell's input at 3.24 V is outside what its model is made for, and the captured
and natural parts of the sweep drove their lines differently.

**Check.** `signoff sim signoff/dac8.toml startup --corner tt,ss_cold,ss_hot,ff_hot --samples 0`
at d279c6a (2026-12-25): every row of the bench met at the four corners, INL 0.1897 / 0.2057 /
0.2213 / 0.1793 LSB against 0.1897 / 0.2054 / 0.2210 / 0.1793 in CI-77a945a, inl_units
0.0069 / 0.0057 / 0.0133 / 0.0153 against 0.0093 / 0.0048 / 0.0145 / 0.0103 LSB.
