# dac8 datasheet: 8-bit self-calibrating voltage-output DAC, SKY130

dac8 (solid-steps) sets the laser driver's bias and modulation reference levels of a SKY130
optical transceiver. It is a current-steering DAC built into a Banba sub-bandgap reference:
its 256 unit PMOS current cells are extra branches of the reference's own mirror, and the
output develops across an 18 kOhm res_high_po load ratioed to the reference's resistors,
so the 0.8 V full scale into 2 pF is a fixed fraction of V_BG, with no V-to-I converter and
no separate reference. At power-up its logic measures each of the 15 MSB units with its own
comparator and a 1/8-LSB sub-DAC, with the loads swapped to cancel offset, and reorders the
thermometer sequence so that the running sum of unit errors stays near zero; READY then
rises, and every rising clock edge after it takes a new code.

Every figure below names its source: a run (commit and command), a script, or the design
plan where it is a design value and not a measurement. Figures not yet measured are said to
be so. The project's open items are in `signoff/pending`.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| OUT | analog out | 0 to 0.8 V across the internal 18 kOhm load; for an external 2 pF (no DC load) |
| CLK | digital in | 10 MHz system clock; the logic acts on rising edges, the comparator decides on falling edges |
| RST_N | digital in | asynchronous reset, active low; its release (synchronised in two edges) starts a calibration; a new pulse recalibrates. The design has no power-on reset: hold RST_N low until VDD has reached 1.62 V, and release it no later than 7.5 us after that. READY rises 32.5 us after the release at 10 MHz |
| CODE[7:0] | digital in | the output code; ignored before the apply edge, registered on every rising edge after it |
| READY | digital out | high from the 325th rising edge after the release of RST_N: calibration done, OUT follows CODE |
| PD | digital in | power-down, active high, asynchronous: the analog blocks draw no bias current, OUT goes to 0 V, READY falls and the calibrated order is kept; CLK may stop. READY rises on the 85th rising edge after PD falls |
| MUTE | digital in | mute, active high, asynchronous (no clock): every unit routed to OUT goes to DUMP, so OUT goes to 0 V; codes are still registered and the calibration is untouched |

Internal nets between the calibration logic (`rtl/dac8_logic.sv`) and the analog top
(`spice/dac8_core.spice`): ROUTE[39:0] and SUB[4:0] into the latch row, CMP_EN to and CMP_OUT
from the comparator. Each output of the logic is a sky130_fd_sc_hd__buf_2 at its port
(flow/config.mk), and the benches drive the analog blocks through that cell and CLK through
a clkbuf_2.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Clock | | 10 | | MHz |
| Load on OUT | | 2 | | pF (capacitive) |

The corners judged (signoff/dac8.limits.toml): tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C,
resistors and capacitors high), ss_hot (1.62 V, 85 C, high), ff_hot (1.98 V, 85 C, low).

## Electrical characteristics

Run named: **CI-52cb945** is the clean-clone `.ci/run` of commit 52cb945 (2026-12-23, from
09:10 UTC; `signoff run signoff/dac8.toml -j 10` after `signoff run signoff/array.toml`); both
ended SIGNOFF PASS. **CI-9c70f10** is the clean-clone `.ci/run` of commit 9c70f10 (2026-12-24,
from 04:16 UTC), with the loads drawn and the modes: the array and the loads ended SIGNOFF
PASS, dac8 SIGNOFF FAIL on one row (`model_inl_own_mismatch`, 0.157 LSB against 0.15 on one tt
sample, now listed in `signoff/pending`). The table of every row and the modes' figures are
from CI-9c70f10; the specification rows' table below is still from CI-52cb945, whose figures
the later run repeats closely: INL within 0.0004 LSB, the error at READY within 0.001 LSB,
settling within 1.1 ns (236.3, 255.7, 276.3, 210.8 ns), drift within 0.02 ppm/C.

### Specification rows

| Parameter | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| INL after calibration | <= 0.75 LSB | 0.190 | 0.206 | 0.221 | 0.179 | startup command logs |
| INL before calibration (not bound) | - | 0.293 | 0.314 | 0.345 | 0.274 | as above |
| DNL after calibration | - | 0.203 | 0.225 | 0.240 | 0.196 | as above |
| READY after VDD = 1.62 V (RST_N released as VDD crosses 1.62 V) | <= 40 us | 32.43 | 32.43 | 32.43 | 32.41 | as above |
| Output error at READY | <= 0.5 LSB | 0.010 | 0.012 | 0.023 | 0.009 | as above |
| Full-scale step settling to 0.5 LSB, 2 pF | <= 300 ns | 235.2 | 255.7 | 275.4 | 210.7 | settle |
| Full-scale drift, box method | <= 80 ppm/C | 22.8 | 22.8 | (ss: 22.8) | 22.2 | drift, extracted array (below) |
| Full scale V(255) - V(0) | 0.8 V nominal | 0.7997 | 0.7989 | 0.7979 | 0.7971 | startup |
| Zero-code output V(0) | - | <= 1 uV | <= 1 uV | <= 1 uV | <= 1 uV | startup |
| Model agreement (model_diff_lsb) | <= 0.15 LSB | 0.0086 | 0.0050 | 0.0139 | 0.0120 | startup; the row is judged on the five tt samples: 0.0087 to 0.0116 |
| Model's own calibration: d_k difference | <= 0.125 LSB | 0 | 0 | 0 | 0 | startup; 0.0625 on each of the five tt samples |
| Model's own calibration: INL difference | <= 0.15 LSB | 0.0079 | 0.0043 | 0.0128 | 0.0101 | startup; 0.0056 to 0.0790 on the tt samples |

The INL and DNL rows include three unit errors that the startup bench adds as ideal current
sources (about +0.25, -0.15 and -0.1 LSB on MSB units 2, 7 and 12: 44, -26 and -17 nA,
`KNOWN_ERRORS` in benches/startup.py). They are not part of the circuit.

The drift row is not the schematic figure that the specification names: CI-52cb945 ran the
drift bench on the extracted array beside the schematic reference, loads and other blocks, and
CI-9c70f10 with the loads extracted too (22.25 to 22.85 ppm/C). The loads' extraction cannot
move it: the kit's models that the benches include define sky130_fd_pr__res_high_po_1p41 as
sky130_fd_pr__res_high_po at w 1.41, the schematic's device. On the schematic the same bench
gives 27.7, 27.4 and 27.5 ppm/C at tt, ss_cold and ff_hot (`signoff sim signoff/dac8.toml
drift --corner CORNER --schematic`, one run a corner, at c8b479c, 2026-12-24), so the
extracted array lowers the figure by about 5 ppm/C; both views meet the limit and the 40 ppm/C
stretch goal.

Mismatch (`mc`, 40 samples at ss_cold, model and RTL on each sample's schematic unit
currents): INL after calibration median 0.49 LSB, worst 0.74 LSB; 40 of 40 within 0.75 LSB
(`mc_yield` 1.000, at least 0.95); full scale 0.775 to 0.826 V, median 0.798 V, so a
full-scale error within -3.1 % and +3.3 % of 0.8 V over the samples; one LSB cell's
sigma(I)/I 4.80 % (row 4.5 to 5.0 %). The five tt samples of the startup bench on the
transistors, with the same three unit errors: INL 0.253 to 0.528 LSB after calibration (0.328
to 0.934 before), full scale 0.787 to 0.809 V.

The model's inputs in the startup bench are a block operating point of the same core and
draw, read at the end of its sweep, and the comparator's offset from its block bench at the
corner with no mismatch (its draw inside the core cannot be repeated in a block); its
comparator has no noise there, because the transistors' transient has none. The `mc` bench
adds the block's noise and the CAL nodes' kT/C.

### Every row of the sign-off run

Printed by `tools/results_table.py VALUES_CSV --datasheet CI-9c70f10` from CI-9c70f10's
values.csv (the dac8 run, which ended SIGNOFF FAIL on `model_inl_own_mismatch` alone): the
least and largest figure over the corners and samples judged, and the typical one.

| Row | Limit | Min | Typ (tt) | Max | Figures | Run |
|---|---|---|---|---|---|---|
| inl | <= 0.75 LSB | 0.1794 | 0.1899 | 0.221 | 4 | CI-9c70f10 |
| mc_yield | >= 0.95  | 1 | - | 1 | 1 | CI-9c70f10 |
| ready_time | <= 40 us | 32.41 | 32.43 | 32.43 | 4 | CI-9c70f10 |
| ready_error | <= 0.5 LSB | 0.0089 | 0.0095 | 0.0223 | 4 | CI-9c70f10 |
| settling | <= 300 ns | 203.4 | 236.3 | 276.3 | 8 | CI-9c70f10 |
| drift | <= 80 ppm/C | 22.25 | 22.82 | 22.85 | 3 | CI-9c70f10 |
| power | <= 0.3 mW | 0.1225 | 0.1225 | 0.1225 | 1 | CI-9c70f10 |
| model_agreement | <= 0.15 LSB | 0.0067 | - | 0.0092 | 5 | CI-9c70f10 |
| logic_failures | <= 0  | 0 | 0 | 0 | 1 | CI-9c70f10 |
| logic_setup_slack | >= 0 ns | 21.16 | 21.16 | 21.16 | 1 | CI-9c70f10 |
| logic_hold_slack | >= 0 ns | 0.099 | 0.099 | 0.099 | 1 | CI-9c70f10 |
| logic_violations | <= 0  | 0 | 0 | 0 | 1 | CI-9c70f10 |
| inl_typical | <= 0.75 LSB | 0.1899 | 0.1899 | 0.1899 | 1 | CI-9c70f10 |
| reference_loop_stability | >= 60 deg | 66.16 | 70.02 | 73 | 4 | CI-9c70f10 |
| reference_startup | <= 0.1 % | 6.327e-05 | 6.327e-05 | 0.0003662 | 4 | CI-9c70f10 |
| inl_typ_stretch | <= 0.35 (stretch) LSB | 0.1899 | 0.1899 | 0.1899 | 1 | CI-9c70f10 |
| drift_stretch | <= 40 (stretch) ppm/C | 22.25 | 22.82 | 22.85 | 4 | CI-9c70f10 |
| cal_dk | <= 0.125 LSB | 0.0273 | 0.0273 | 0.0477 | 4 | CI-9c70f10 |
| cal_dk_mismatch | <= 0.125 LSB | 0.0275 | - | 0.0634 | 5 | CI-9c70f10 |
| order_match | >= 1  | 1 | 1 | 1 | 4 | CI-9c70f10 |
| order_match_mismatch | >= 1  | 1 | - | 1 | 5 | CI-9c70f10 |
| inl_units | <= 0.05 LSB | 0.0038 | 0.0081 | 0.0144 | 4 | CI-9c70f10 |
| inl_units_mismatch | <= 0.05 LSB | 0.0053 | - | 0.0105 | 5 | CI-9c70f10 |
| sweep_settled | <= 0.01 LSB | 0.0035 | 0.00409 | 0.00638 | 4 | CI-9c70f10 |
| wake_time | <= 10 us | 8.415 | 8.415 | 8.415 | 4 | CI-9c70f10 |
| wake_error | <= 0.5 LSB | 0.0089 | 0.0118 | 0.0264 | 4 | CI-9c70f10 |
| model_dk_diff | <= 0.125 LSB | 0 | 0 | 0 | 4 | CI-9c70f10 |
| model_dk_diff_mismatch | <= 0.125 LSB | 0 | - | 0.0625 | 5 | CI-9c70f10 |
| model_inl_own | <= 0.15 LSB | 0.0048 | 0.0079 | 0.0132 | 4 | CI-9c70f10 |
| model_inl_own_mismatch | <= 0.15 LSB | 0.0028 | - | 0.157 | 5 | CI-9c70f10 |
| model_draw | <= 0.05 LSB | 0.0012 | 0.0019 | 0.0029 | 4 | CI-9c70f10 |
| model_draw_mismatch | <= 0.05 LSB | 0.001 | - | 0.0026 | 5 | CI-9c70f10 |
| array_rout | >= 6 GOhm | 21.1 | 31.58 | 59 | 4 | CI-9c70f10 |
| array_headroom | <= 100 ppm | 9.071 | 11.21 | 20.69 | 4 | CI-9c70f10 |
| subdac_step | <= 0.03125 LSB | 0.00431 | 0.00743 | 0.01014 | 4 | CI-9c70f10 |
| subdac_monotonic | >= 1  | 1 | 1 | 1 | 4 | CI-9c70f10 |
| subdac_conducts | >= 0 V | 0.0004 | 0.0005 | 0.0011 | 4 | CI-9c70f10 |
| subdac_saturation | >= 0.05 V | 0.1651 | 0.179 | 0.1795 | 4 | CI-9c70f10 |
| calnode_residue | <= 0.03125 LSB | 0.0003185 | 0.001658 | 0.006515 | 4 | CI-9c70f10 |
| array_cout | <= 100 fF | 49.5 | 78.45 | 84.32 | 4 | CI-9c70f10 |
| array_knee | >= 50 mV | 404.7 | 604.6 | 746.6 | 4 | CI-9c70f10 |
| cmp_offset_sigma | <= 3.75 mV | 3.132 | - | 3.251 | 2 | CI-9c70f10 |
| cmp_offset_mean | >= -1.25 <= 1.25 mV | -0.495 | - | -0.495 | 1 | CI-9c70f10 |
| cmp_offset_nominal | >= -1.25 <= 1.25 mV | 0 | 0 | 0 | 4 | CI-9c70f10 |
| cmp_hysteresis | <= 0.5 mV | 0.2 | 0.2 | 0.2 | 4 | CI-9c70f10 |
| cmp_noise | <= 0.625 mV | 0.1236 | 0.1266 | 0.1628 | 4 | CI-9c70f10 |
| cmp_gain | >= 10  | 15.09 | 21.48 | 27 | 4 | CI-9c70f10 |
| cmp_gain_cm_low | >= 10  | 15.04 | 21.45 | 23.63 | 4 | CI-9c70f10 |
| cmp_gain_cm_high | >= 10  | 14.55 | 21.2 | 27.09 | 4 | CI-9c70f10 |
| cmp_delay | <= 20 ns | 0.8905 | 1.228 | 2.036 | 4 | CI-9c70f10 |
| cmp_input_cap | <= 30 fF | 25.21 | 26.26 | 28.67 | 4 | CI-9c70f10 |
| cmp_off_current | <= 10 nA | 1.43 | 2.177 | 3.893 | 4 | CI-9c70f10 |
| cmp_on_current | <= 74 uA | 9.742 | 14.7 | 20.43 | 4 | CI-9c70f10 |
| cmp_outp_en_low | <= 0.1 V | 3.193e-09 | 3.517e-09 | 8.4e-08 | 4 | CI-9c70f10 |
| drv_move | <= 5 ns | 1.816 | 2.152 | 3.009 | 4 | CI-9c70f10 |
| drv_skew | <= 1 ns | 0.2593 | 0.3795 | 0.748 | 4 | CI-9c70f10 |
| drv_overlap | >= 0.001 ns | 0.1484 | 0.2356 | 0.4389 | 4 | CI-9c70f10 |
| drv_alloff | <= 0 ns | 0 | 0 | 0 | 4 | CI-9c70f10 |
| drv_leak | <= 0.01 V | 7.786e-05 | 7.786e-05 | 0.0004185 | 4 | CI-9c70f10 |
| drv_decode | <= 0  | 0 | 0 | 0 | 4 | CI-9c70f10 |
| drv_static_current | <= 50 nA | 2.59 | 2.691 | 8.032 | 4 | CI-9c70f10 |
| drv_clock_current | <= 2 uA | 1.896 | 1.896 | 1.896 | 1 | CI-9c70f10 |
| drv_pd_decode | <= 0  | 0 | 0 | 0 | 4 | CI-9c70f10 |
| drv_pd_clock_current | <= 50 nA | 3.01 | 5.095 | 14.63 | 4 | CI-9c70f10 |
| cmp_enable | <= 400 ns | 50 | 50 | 50 | 4 | CI-9c70f10 |
| logic_power | <= 15 uA | 3.14 | 3.14 | 3.14 | 1 | CI-9c70f10 |
| logic_gl_failures | <= 0  | 0 | 0 | 0 | 1 | CI-9c70f10 |
| logic_pd_power | <= 1.5 uA | 1.076 | 1.076 | 1.076 | 1 | CI-9c70f10 |
| logic_pd_leakage | <= 1.5 uA | 0.01 | 0.01 | 0.01 | 1 | CI-9c70f10 |
| mc_cell_sigma | >= 4.5 <= 5 % | 4.809 | - | 4.809 | 1 | CI-9c70f10 |
| mc_full_scale | >= 0.76 <= 0.84 V | 0.7692 | - | 0.8206 | 40 | CI-9c70f10 |
| model_ref_inl | <= 0.001 LSB | 0 | 0 | 0 | 1 | CI-9c70f10 |
| model_ref_order | >= 1  | 1 | 1 | 1 | 1 | CI-9c70f10 |
| model_ref_fs | <= 1 ppm | 0 | 0 | 0 | 1 | CI-9c70f10 |
| model_ref_settle | <= 0.1 ns | 0.085 | 0.085 | 0.085 | 1 | CI-9c70f10 |
| mute_on | <= 300 ns | 202.7 | 228.8 | 267.2 | 4 | CI-9c70f10 |
| mute_off | <= 300 ns | 209.7 | 234.8 | 275.1 | 4 | CI-9c70f10 |
| mute_overshoot | <= 0.5 LSB | 0.0002 | 0.0007 | 0.0027 | 4 | CI-9c70f10 |
| mute_row | <= 0  | 0 | 0 | 0 | 4 | CI-9c70f10 |
| power_transistors | <= 0.273 mW | 0.1214 | 0.1214 | 0.1214 | 1 | CI-9c70f10 |
| pd_current_analog | <= 0.5 uA | 0.00189 | 0.00189 | 0.00189 | 1 | CI-9c70f10 |
| pd_current_analog_stopped | <= 0.5 uA | 0.00152 | 0.00152 | 0.00152 | 1 | CI-9c70f10 |
| ref_branch_current | >= 4 <= 8 uA | 4.78 | 5.586 | 6.275 | 4 | CI-9c70f10 |
| ref_state_error | <= 0.1 % | 6.327e-05 | 6.327e-05 | 0.0003662 | 4 | CI-9c70f10 |
| ref_startup_off | <= 0.1 % | 2.867e-16 | 1.636e-11 | 8.195e-09 | 4 | CI-9c70f10 |
| ref_settle | <= 5 us | 2.164 | - | 2.164 | 1 | CI-9c70f10 |
| ref_opamp_gain | >= 80 dB | 84.36 | 86.63 | 87.39 | 4 | CI-9c70f10 |
| ref_opamp_offset | <= 100 uV | 6.635 | 6.635 | 16.49 | 4 | CI-9c70f10 |
| ref_opamp_error_drift | <= 60 uV | 11.06 | 12.23 | 15.12 | 4 | CI-9c70f10 |
| ref_loop_phase_margin | >= 60 deg | 66.16 | 70.02 | 73 | 4 | CI-9c70f10 |
| ref_opamp_headroom | >= 100 mV | 170.4 | - | 452.4 | 3 | CI-9c70f10 |
| ref_unit_m1_headroom | >= 50 mV | 77.27 | 92.89 | 92.89 | 4 | CI-9c70f10 |
| ref_unit_m2_headroom | >= 50 mV | 318.8 | 503.8 | 663.7 | 4 | CI-9c70f10 |
| ref_unit_switch | >= 50 mV | 131 | 329.2 | 510.6 | 4 | CI-9c70f10 |
| ref_vbc_sink | >= 50 mV | 78.77 | 317.4 | 555.2 | 4 | CI-9c70f10 |
| ref_opamp_current | <= 10 uA | 6.313 | 6.313 | 6.313 | 1 | CI-9c70f10 |
| ref_branches_current | <= 16 uA | 13.98 | 13.98 | 13.98 | 1 | CI-9c70f10 |
| ref_startup_current | <= 0.5 uA | 0.3582 | 0.3582 | 0.3582 | 1 | CI-9c70f10 |
| ref_curvature | <= 30 ppm/C | 17.43 | 17.43 | 18.04 | 3 | CI-9c70f10 |

The rows `inl`, `inl_typical` and `inl_typ_stretch` include the startup bench's three unit
errors, and `drift` and `drift_stretch` are of the extracted array and loads, not of the
schematic (both under Specification rows, above).

## Power

At tt, 1.8 V, 27 C, after calibration, comparator off, code held, 10 MHz clock running
(CI-52cb945):

| Part | Power | Source |
|---|---|---|
| Reference core and op-amp | 37.2 uW | power_split |
| Unit array | 80.2 uW | power_split |
| Sub-DAC | 0.6 uW | power_split |
| Latch row and switch drivers | 3.4 uW | power_split |
| Comparator (off) | 0.0 uW | power_split |
| Logic (standard cells, clock gated) | 5.7 uW (3.14 uA) | logic_flow (OpenROAD report_power, typical Liberty), the stopped clean-clone run of 2e9d848 |
| **Total** | **0.127 mW** (limit 0.3 mW) | sum of the two benches |

The transistors' parts are from CI-52cb945; power_split gives the same 0.1214 mW at 2e9d848
(`signoff sim signoff/dac8.toml power_split --corner tt`, 2026-12-23). The startup bench's own
power figure (transistors, its power window after READY) is 0.121 mW at tt. With a random code
every cycle the logic draws 26.19 uA, with every code bit toggling every cycle 36.09 uA
(logic_flow, 2e9d848). The logic's figures before 2e9d848 (9.11 uA with the code held) gave the
synchronisers' outputs a default activity in the power report that cannot occur
(notes/flow-power-synchroniser-activity.md).

## Power-up and READY timing

From `rtl/dac8_logic.sv` (rising edges of CLK counted from the release of RST_N, 10 MHz):

| Edges | What happens |
|---|---|
| 1, 2 | reset synchroniser |
| 1 to 64 | reference wait; every unit on DUMP |
| 65 to 304 | 15 MSB units x 2 configurations (loads swapped) x 8 cycles: 2 settle, 6 SAR decisions of the sub-DAC |
| 306 to 320 | greedy order, one position a cycle |
| 321 | apply edge: OUT follows CODE through the new order, the comparator is switched off |
| 325 | READY rises |

So READY rises 32.5 us after the release of RST_N at 10 MHz. After PD falls, edges 1 and 2
are the synchroniser, 1 to 80 the wait, edge 81 applies the kept order and READY rises on
edge 85 (without a kept order a full calibration follows the wait instead). After READY a clock gate stops
every register of the logic but the route register, which has a gate of its own that passes
only the edges where the decoded route changes; a new code set up before a rising edge
reaches the switches on that edge. A new RST_N pulse recalibrates.

## Modes

| Mode | What runs | What is kept | Supply current at tt | Entry | Exit |
|---|---|---|---|---|---|
| Normal (READY high) | everything; the comparator is off | - | 0.121 mW and the logic's 3.14 uA (below) | - | - |
| Power-down (PD high) | the logic's four synchronisers and its root clock gate, while CLK runs | the order (ranks), the kept-order flag | analog 0.0019 uA (CLK running), 0.0015 uA (stopped); logic 1.076 uA (running), 0.010 uA (stopped) | at once: READY low, every unit on DUMP, the comparator off, the mirror cut | READY on the 85th rising edge after PD falls (8.5 us at 10 MHz), OUT at the held code through the kept order |
| Mute (MUTE high) | everything; codes are registered | the order, the code | as normal (the units conduct into DUMP) | OUT within 0.5 LSB of 0 V after at most 267 ns (ss_hot) | OUT within 0.5 LSB of the code after at most 275 ns (ss_hot) |

In power-down the mirror is cut at its cascodes (VBC held at VDD), the op-amp's output (VBP)
and its second-stage gate are held at VSS so that the Miller capacitor stays near its working
charge, and the start-up, the bias cell and the VBC sink are forced off. The latch row is held
transparent and static, and the logic clears every route to DUMP asynchronously, so a stopped
CLK does not matter. When PD falls the reference restarts as at power-up, and the logic waits
80 edges (synchroniser included) before it applies the kept order, or calibrates in full if no
calibration has completed since the last RST_N; a PD during a calibration leaves no order
kept. RST_N always clears the kept order.

MUTE acts after the latches: each unit whose route is OUT goes to DUMP, DUMP closing before
OUT opens, and back on release; units on CALA, CALB or DUMP are not touched, so a calibration
is not disturbed. On release OUT goes to the latest code.

Power-down current by part at tt, PD high from the running state (`signoff sim
signoff/dac8.toml mute pd_current --corner tt,ss_cold,ss_hot,ff_hot --samples 0` at 1a02c22,
2026-12-23; a part's figure below 1 nA is at the simulation's resolution and may come out
negative):

| Part | CLK running | CLK stopped |
|---|---|---|
| Reference core | < 0.001 uA | < 0.001 uA |
| Op-amp | 0.0004 uA | 0.0003 uA |
| Unit array | 0.0007 uA | 0.0004 uA |
| Sub-DAC | 0.0001 uA | 0.0001 uA |
| Latch row | 0.0011 uA | 0.0010 uA |
| Comparator | < 0.001 uA | < 0.001 uA |
| Analog in all | 0.0019 uA | 0.0015 uA |
| Logic (flow's power report, typical Liberty) | 1.076 uA | 0.010 uA |

The analog core in all at the other corners (same run): ss_cold below 0.001 uA running and
stopped, ss_hot 0.011 and 0.002 uA, ff_hot 0.008 and 0.008 uA.

The logic's figures are from the stopped clean-clone run of 2e9d848 (logic_flow), and a run
of logic_flow at 1a02c22 gave the same. With CLK
running, its four synchronisers' clock pins draw 0.91 uA and the root gate's latch 0.15 uA;
the CLK net itself (about 21 fF of pins and wire) costs its driver another 0.37 uA at 10 MHz.

Wake and mute timing (transistors; the core's wake bench and the mute bench, extracted array,
2 pF on OUT):

| Figure | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|
| VBP within 0.1 % after PD falls | 4.32 us | 5.54 us | 4.11 us | 3.61 us | wake, ab66e28 (sf_cold: 6.21 us, 9403bec) |
| READY after PD falls, whole circuit | 8.41 us | 8.41 us | 8.41 us | 8.41 us | startup, CI-9c70f10 |
| OUT at that READY against its final level | 0.012 LSB | 0.019 LSB | 0.026 LSB | 0.009 LSB | startup, CI-9c70f10 |
| OUT to 0 V after MUTE rises, to 0.5 LSB | 228.8 ns | 251.6 ns | 267.2 ns | 202.7 ns | mute, 1a02c22 (3777279 gave the same) |
| OUT to the code after MUTE falls, to 0.5 LSB | 234.8 ns | 254.6 ns | 275.1 ns | 209.7 ns | mute, 1a02c22 |
| Overshoot on either MUTE edge | 0.0007 LSB | 0.0016 LSB | 0.0027 LSB | 0.0002 LSB | mute, 1a02c22 |

The whole-circuit figures are the startup bench's nominal runs in CI-9c70f10: after the
read-back PD rises from the running state for 2 us, and READY comes on the 85th edge after it
falls at every corner, since the logic counts its wait; OUT is then at the held code through
the kept order.

## Area

| Part | Area | Source |
|---|---|---|
| Unit array with dummies (drawn) | 7,911 um2 (73.5 x 107.7 um) | layout/array.py, signoff/array.toml (CI-52cb945: drc, lvs, pex passed) |
| Reference core (estimate) | about 17,100 um2 | tools/device_area.py |
| Op-amp (estimate) | about 8,700 um2 | tools/device_area.py |
| Loads (drawn) | 2,083 um2 (24.9 x 83.8 um) | layout/loads.py, signoff/loads.toml (`signoff run signoff/loads.toml` at 96252a6, 2026-12-24: drc, lvs, pex passed) |
| Latch row (estimate) | about 2,300 um2 | tools/device_area.py |
| Comparator (estimate) | about 3,300 um2 | tools/device_area.py |
| Sub-DAC (estimate) | about 400 um2 | tools/device_area.py |
| Logic, placed and routed | 30,511 um2 of cells in a 73,165 um2 die (40 % utilisation) | logic_flow (CI-52cb945; die area from its flow report, finish__design__die__area) |

The estimates are device footprints times 2 for wells, taps and wiring (an assumption, stated
in tools/device_area.py), until those blocks are drawn. In all about 115,000 um2, of which the
logic is two thirds.

## Plots

Made by `doc/plots.py` from CI-52cb945's run folder (`python3 doc/plots.py SPEC --stamp
CI-52cb945`), each stamped with the run:

- `doc/inl_dnl.png`: INL and DNL before and after calibration, tt (transistors, extracted
  array, with the startup bench's three unit errors; they are not part of the circuit) and
  the mc sample of largest INL (ss_cold sample 37, 0.738 LSB; model);
- `doc/startup.png`: the power-up transient at tt (VDD, READY, OUT);
- `doc/settle.png`: the full-scale step into 2 pF at tt with the +-0.5 LSB band;
- `doc/fs_temp.png`: full scale against temperature at tt, ss_cold and ff_hot (extracted
  array, as the drift row);
- `doc/array_layout.png` and `doc/loads_layout.png`: the drawn array and loads (layout/plot.py).
