# dac8_cmp: state-dependent trip point (hysteresis)

**Seen.** `cmp_offset` at tt, no mismatch, first cut (NOR SR hold straight on the latch
outputs): ramping V(INP) − V(INN) up, OUTP turned high at +1.7 mV; ramping down it turned
low at −1.6 mV. The preamp outputs at the deciding edge were 27 × the input (no memory
in the preamp), so the latch itself decided with about ±45 mV at its inputs depending on
the previous decision. Re-run later with `reltol` 1e-4 (notes/cmp-sim-accuracy.md) and
the final preamp, the NOR hold still gives 5.6 mV: the effect is real.

**Cause.** The NOR hold's inputs sat on the StrongARM outputs LP and LN. The gate load
each NOR input presents depends on the state held (an NMOS with its drain at 0 or at
VDD), and in a PMOS StrongARM LP and LN first rise together to about 0.8 V before they
split, so that state-dependent load takes part in the race. Equal minimum inverters
between the latch and a NAND hold (trip point near VDD/2) still started to switch during
the common-mode rise and coupled their own state-dependent load back through C_gd
(−0.7 / +0.7 mV at the default `reltol`).

**Fix.** Skewed inverters (NMOS 0.42/0.5, PMOS 2/0.2) that trip near 1.1 V, above the
common-mode rise, so nothing after the latch moves until it has decided. Hysteresis now
0.2 mV at every corner, which is one step of the 0.2 mV ramp; 0.2 to 0.4 mV over 40
mismatch samples. `cmp_offset` ramps up and down and prints `hysteresis_mv` beside the
offset, so a return of this is seen.
