# Power-down: the reference's parking and a wake slowed by the op-amp's bias

**Parking.** With PD high, VBC is pulled to VDD, so every mirror branch (the reference's A
and B, the array's units, the sub-DAC's cells) is cut at its cascode, and the op-amp holds
VBP and X at VSS. Both plates of the Miller capacitor then sit at VSS, within about 0.16 V
of their working difference (VBP - X = 0.446 - 0.610 V at ss_cold), so the wake does not
slew Cc back by 1.7 V as a railed VBP would. These are rail states, so their charge does not
depend on how long PD stays high. The other candidate, isolating VBP and X so that Cc keeps
its charge, was not simulated. It puts two series switches in the loop, and the floating
VBP (3.5 pF of gates) and X drift with junction leakage over a long power-down, so its wake
would depend on the time spent in power-down.

**Seen.** A deck of dac8_bgr and dac8_opamp alone (3.5 pF from VBP to VDD and ref_start's
probe branch, PD high from 1 to 5 us, ngspice-45 at ss_cold, 2026-12-23, the netlists of
930dbcb without XKICKP and XKICKN): VBP first moved 1.4 us after PD fell and came within
0.1 % of its final value 7.0 us after it (tt 4.2 us, ff_hot 3.7 us).

**Cause.** PB (about 0.8 pF of gates) starts at VDD and falls only on the bias cell's own
0.5 uA, and N1 starts at VSS with only the 0.06 uA leak to lift it. Until PB is down, stage
2 cannot pull VBP up. Meanwhile VBC falls, the cascodes conduct with VBP near VSS, and the
mirror runs far above its current (47 uA in a reference branch instead of 5.1). VBP then
overshoots and the recovery is slewed at I_tail/Cc.

**Fix.** Two coupling capacitors in dac8_opamp: PD to PB (0.5 pF MIM), whose falling edge
puts PB about 20 mV above its working level at once, and PDB to N1 (72 fF). The same deck:
4.2 us at ss_cold, 2.8 us at tt, 3.2 us at ss_hot, 2.5 us at ff_hot. As a side effect the
power-up is faster too, because PD and PDB sit at VSS and VDD: ref_settle at ss_cold fell
from 3.75 to 2.16 us (`signoff sim signoff/dac8.toml ref_start --corner ss_cold`, ab66e28,
2026-12-23).

**Wake of the core.** `signoff sim signoff/dac8.toml wake --corner CORNER --samples 0 -j 1`
at ab66e28, 2026-12-23. PD is high for 3 us, and the routes return to 0xA5 65 clock periods
after PD falls. 1 LSB is the final level of 0xA5 divided by 165.

| Corner | VBP within 0.1 % | Cells' total within 0.5 LSB | OUT error at READY | Supply peak, PD rising | Supply peak, PD falling | DUMP peak |
|---|---|---|---|---|---|---|
| tt | 4.32 us | 4.37 us | -0.020 LSB | 1153 uA | 775 uA | 1.70 V |
| ss_cold | 5.54 us | 5.95 us | -0.069 LSB | 723 uA | 560 uA | 1.49 V |
| ss_hot | 4.11 us | 4.60 us | -0.040 LSB | 570 uA | 555 uA | 1.49 V |
| ff_hot | 3.61 us | 3.71 us | -0.006 LSB | 1646 uA | 1096 uA | 1.87 V |
| sf_cold | 6.21 us | 6.5 us or more | -0.098 LSB | 773 uA | 698 uA | 1.51 V |

sf_cold is a crossing (`signoff sim signoff/crossings.toml wake --corner sf_cold`,
9403bec with the same netlists, 2026-12-23): its total was still 0.50 LSB low at the apply edge and 0.1 LSB at READY.
Times are counted from PD's fall. The cells' total is OUT + DUMP (R_D = R_L), read before
the routes move, so it gives the earliest apply edge that the wake allows. The supply peaks
are spikes of a few ns on PD's edges (the kit's buffer, the inverters, the kick capacitors);
the running current is 58 to 77 uA. While VBP comes back from VSS with the cascodes already
on, every cell runs at a large V_SG into DUMP: DUMP rises to within about 0.1 V of VDD (the
switches and cascodes leave saturation, and R_D limits the array's share), and the supply
carries about 120 uA at ss_cold and up to about 340 uA at ff_hot for 1 to 2 us. The
reference then overshoots (VBP 0.76 V against 0.45 V at ss_cold, 1.31 V against 1.00 V at
ff_hot) and the mirror is nearly off for about 1 us before it settles. No row bounds these
peaks. On entry the reference alone (the deck above, with the kicks) keeps a branch within
14 % of its running current (5.79 against 5.08 uA at ss_cold, 6.83 against 6.27 uA at
ff_hot), because VBC reaches VDD - 0.3 V within 20 to 56 ns.

**Wait.** At the four corners the cells' total settles within 0.5 LSB at most 5.95 us
after PD falls (ss_cold), so the 64 edges of the plan leave about 0.5 us; at sf_cold it does
not settle before 6.5 us. A wait of 80 clock edges (8.0 us at 10 MHz, synchroniser included)
leaves at least 1.4 us of margin, and READY then comes 8.4 us after PD falls, within the
10 us row.
