# Sub-DAC cells of one long device each came out at a third of their weight

Seen: the first `subdac` run at tt gave a full range of 0.37 LSB for +8 eighths (1 LSB), not
monotonic, step errors of 0.45 LSB.

Cause: the cells were single source devices of L = 12 um with W scaled to the weight
(W/L = 1/3 of an LSB cell's times the weight). Near threshold (V_SG about 1.06 V at tt against
|V_th| near 1 V) the current depends steeply on V_th, and V_th of an L = 12 um pfet_01v8 is not
that of the LSB cell's L = 3 um, so W/L did not set the ratio.

Fix: every source device of the sub-DAC is the LSB cell's own M1 (W = 1, L = 3; see
notes/mc-cell-sigma-full-scale.md for L): 1 LSB is two
strings of two in series in parallel, 1/2 LSB two in series, 1/4 four, 1/8 eight; the cascodes
are stacked the same way from the LSB cell's M2. At tt the step error fell to 0.008 LSB
(budget 1/32) and the range to 0.997 LSB, monotonic.
