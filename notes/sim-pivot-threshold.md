# Every operating point fell back to gmin stepping

Seen: the first `array_dc` and `subdac` runs took 20 s and 100 s for 4 and 19 operating
points at tt; every point, even the next point of a `.dc` sweep 50 mV away, printed
"Starting dynamic gmin stepping", some "Dynamic gmin stepping failed".

Cause: the closed reference loop. With VBP forced by a source (the op-amp taken out), the
same sweep converged by plain Newton steps; with the loop closed it never did, and raising
`itl1`/`itl2` to 500 made it slower (7 minutes), so it was not a matter of iterations but of
the linear solve: the sparse solver's relative pivot threshold (`pivrel`, 1e-3 by default)
rejected the pivots it needed on the high-gain nodes.

Fix: `[spice] options = "pivrel=1e-2"` in `signoff/dac8.toml`, which every simulation takes.
`pivtol=1e-15` alone did the same. Figures did not move (array output resistance 32.2119
against 32.2119 GOhm); `subdac` fell from 100 s to 15 s, with gmin stepping only at the first
operating point. Loosening `vntol` also converged but moved the figures, so it was not taken.
