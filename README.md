# solid-steps: dac8, an 8-bit self-calibrating voltage-output DAC on SKY130

dac8 sets the laser driver's bias and modulation reference levels of a SKY130 optical
transceiver. It is a current-steering DAC superimposed on a Banba sub-bandgap reference: its
256 unit PMOS current cells are extra branches of the reference's own mirror, and the output
develops across an 18 kOhm res_high_po load ratioed to the reference's resistors, so the
0.8 V full scale into 2 pF is a fixed fraction of V_BG, with no V-to-I converter and no
separate reference. At power-up, synthesisable logic measures each of the 15 MSB units
against the binary segment plus a spare LSB with its own comparator and a 1/8-LSB sub-DAC,
swaps the loads and repeats to cancel offset, and reorders the thermometer sequence so that
the running sum of unit errors stays near zero. Supply 1.62 to 1.98 V, -40 to 85 C. Two
modes serve the transceiver: a power-down (pin PD) that keeps the calibrated order and wakes
without recalibrating, and an asynchronous mute (pin MUTE) that takes OUT to 0 V without
touching the calibration (`doc/datasheet.md`, Modes).

## Block diagram

```
           VDD ────────┬──────────────────────────┬──────────────┐
   ┌───────────────────┴──────┐   VBP, VBC  ┌─────┴────────────┐ │
   │ dac8_bgr  Banba core     ├────────────►│ dac8_array       │ │      ┌──────────┐
   │  Q1:Q2 pnp_05v5 1:24     │             │ 15 MSB (16 LSB)  ├─┼─OUT──┤ R_L 18k  ├─VSS
   │  R0 R1 R2 (res_high_po)  │             │ 4 binary 8 4 2 1 ├─┼─DUMP─┤ R_D 18k  ├─VSS
   │  start-up, VBC bias      │             │ 1 spare LSB      ├─┼─CALA─┤ R_A 72k  ├─VSS
   │ dac8_opamp 2-st Miller   │             │                  ├─┼─CALB─┤ R_B 72k  ├─VSS
   └──────────────────────────┘             └──▲───────────────┘ │      └──────────┘
                            VBP,VBC ┌──────────┼──────────┐      │   dac8_loads
                           ────────►│ dac8_subdac ±1 LSB   ├─CALA/CALB
                                    └──────────▲──────────┘      │
             route[39:0], sub[4:0]  ┌──────────┴──────────┐      │ CALA ─┐  ┌────────────┐
   ┌──────────────────┐────────────►│ dac8_drv latch +    │      │ CALB ─┴─►│ dac8_cmp   │
   │ dac8_logic (SV)  │    CLK ────►│ switch-driver row   │      │  CLK ───►│ preamp +   │
   │ sequencer, SAR,  │             └─────────────────────┘      │          │ StrongARM  │
   │ greedy order,    │◄───────────────────────── CMP_OUT ───────┼──────────┤ + SR hold  │
   │ decoder          │──────────────────────────── CMP_EN ──────┼─────────►└────────────┘
   └──▲─────▲─────▲───┘
     CLK  RST_N  CODE[7:0]          READY ◄── dac8_logic
```

One block a file: `spice/dac8_*.spice` (hand-written, each size explained beside its device;
`dac8_array` and the analog top `dac8_core` are written by `tools/gen_netlists.py`), the
layouts of the array and the loads `layout/array.py` and `layout/loads.py` (gdstk; their
pictures `doc/array_layout.png` and `doc/loads_layout.png`, made by `layout/plot.py`), the real-number model `model/dac8_model.sv` (its checks
`tools/model_check.py`), `rtl/dac8_logic.sv` with its clock gate `rtl/dac8_clkgate.sv` and
its d_cosim wrapper `rtl/dac8_cosim.sv`, the logic's Yosys and OpenROAD flow under `flow/`
(ORFS configuration, constraints, the clock gate on the kit's cell, timing and power
scripts), the INL/DNL extractor and calibration reference `python/dac8ref/`, benches under
`benches/`, the sign-off configuration `signoff/dac8.toml` (locked limits
`signoff/dac8.limits.toml`, block rows in `signoff/blocks/`), `signoff/array.toml` and
`signoff/loads.toml` (the drawn blocks: DRC, LVS, extraction) and `signoff/crossings.toml` (the six crossings of the
block benches, outside CI), design failures and their fixes under `notes/`, the
design review table `doc/design_review.rst` and the datasheet `doc/datasheet.md` (its plots
made by `doc/plots.py`).

## Results

**This commit.** The clean-clone `.ci/run` of 77a945a (CI-77a945a: 2026-12-25, from 03:45
UTC, empty HOME, 8 cores) took 104.6 minutes, over the 90 minutes a landing may take and far
over the specification's aim of 30. Its startup bench ran the power-up transients at ngspice's
trtol of 7, where the bench's XSPICE devices had held it at 1 (notes/sim-xspice-trtol.md), and
its nine runs took 67.4 to 79.3 minutes, against 95.6 to 108.1 in the run of 07a6134 (130.7
minutes in all) and the bench's 110-minute limit reached in the run of 0a6f39d
(notes/ci-time-startup-load.md). `signoff/array.toml` and `signoff/loads.toml` ended SIGNOFF
PASS and `signoff/dac8.toml` SIGNOFF OPEN: 97 of 98 items met, the one miss
`model_inl_own_mismatch` (0.1569 LSB against 0.15 on tt sample 5, listed in
`signoff/pending`), and all seven planted faults caught in 312 s. Among the rows met at every
corner (tt, ss_cold, ss_hot, ff_hot): INL 0.190, 0.205, 0.221 and 0.179 LSB with the startup
bench's three unit errors (below), READY 32.43 us (32.41 at ff_hot), READY 8.415 us after PD
fell with OUT 0.012, 0.019, 0.026 and 0.009 LSB from its final level, mute 228.8, 251.6, 267.2
and 202.7 ns on and 234.8, 254.6, 275.1 and 209.7 ns off; the power-down current of the analog
core 0.0019 uA with CLK running and 0.0015 uA stopped at tt.

This commit differs from 77a945a in the startup bench's sweep, whose captured MSB lines went to
the held level times VDD (3.24 V at tt) and now go to the held level, VDD
(notes/sim-sweep-line-level.md), and in documents. No clean-clone CI run of it was made;
`signoff sim signoff/dac8.toml startup --corner tt,ss_cold,ss_hot,ff_hot --samples 0` at
d279c6a (2026-12-25, 58.7 minutes on 4 cores) met every row of the bench at the four corners:
INL 0.190, 0.206, 0.221 and 0.179 LSB, inl_units 0.0069, 0.0057, 0.0133 and 0.0153 LSB (the
row's bound 0.05), sweep_settled 0.0041, 0.0035, 0.0061 and 0.0048 LSB. The mismatch samples
were not run with it.

The table below is from **CI-77a945a** (above; its `signoff run signoff/dac8.toml` ended
SIGNOFF OPEN, `model_inl_own_mismatch` its one miss), printed by `tools/results_table.py` on
that run's `values.csv`: the worst figure at each corner, '-' where
the row is not judged there; rows judged only on mismatch samples, as `model_agreement`, are in
the datasheet's table, whose figures are from CI-9c70f10 (the power-up transients at trtol 1). The last run that ended SIGNOFF PASS, before the modes, was
**CI-52cb945**: the clean-clone `.ci/run` of commit 52cb945 (2026-12-23, from 09:10 UTC, empty
HOME, 8 cores), SIGNOFF PASS for `signoff/array.toml` and for `signoff/dac8.toml` (85 of 85
rows, 5 of 5 planted faults caught), in 3964 s (66.1 min). The rows `inl`, `inl_typical` and
`inl_typ_stretch` include three unit errors that the startup bench adds as ideal current
sources (about +0.25, -0.15 and -0.1 LSB on MSB units 2, 7 and 12; `KNOWN_ERRORS` in
`benches/startup.py`); they are not part of the circuit. The rows `drift` and `drift_stretch`
are of the extracted array and loads beside the schematic reference, not the schematic figure
that the specification names: on the schematic the drift bench gives 27.7, 27.4 and 27.5 ppm/C
at tt, ss_cold and ff_hot (`signoff sim signoff/dac8.toml drift --corner CORNER --schematic`
at c8b479c, 2026-12-24; datasheet, Specification rows).

| Row | Bound | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| inl | <= 0.75 LSB | 0.1897 | 0.2054 | 0.221 | 0.1793 |
| mc_yield | >= 0.95  | - | 1 | - | - |
| ready_time | <= 40 us | 32.43 | 32.43 | 32.43 | 32.41 |
| ready_error | <= 0.5 LSB | 0.0097 | 0.0131 | 0.0223 | 0.0093 |
| settling | <= 300 ns | 236.3 | 255.7 | 276.3 | 210.8 |
| drift | <= 80 ppm/C | 22.82 | 22.85 | - | 22.25 |
| power | <= 0.3 mW | 0.1225 | - | - | - |
| model_agreement | <= 0.15 LSB | - | - | - | - |
| logic_failures | <= 0  | 0 | - | - | - |
| logic_setup_slack | >= 0 ns | 21.16 | - | - | - |
| logic_hold_slack | >= 0 ns | 0.099 | - | - | - |
| logic_violations | <= 0  | 0 | - | - | - |
| inl_typical | <= 0.75 LSB | 0.1897 | - | - | - |
| reference_loop_stability | >= 60 deg | 70.02 | 73 | 73 | 66.16 |
| reference_startup | <= 0.1 % | 6.327e-05 | 8.08e-05 | 7.663e-05 | 0.0003662 |
| inl_typ_stretch | <= 0.35 (stretch) LSB | 0.1897 | - | - | - |
| drift_stretch | <= 40 (stretch) ppm/C | 22.82 | 22.85 | 22.85 | 22.25 |
| cal_dk | <= 0.125 LSB | 0.027 | 0.0376 | 0.0475 | 0.0368 |
| cal_dk_mismatch | <= 0.125 LSB | - | - | - | - |
| order_match | >= 1  | 1 | 1 | 1 | 1 |
| order_match_mismatch | >= 1  | - | - | - | - |
| inl_units | <= 0.05 LSB | 0.0093 | 0.0048 | 0.0145 | 0.0103 |
| inl_units_mismatch | <= 0.05 LSB | - | - | - | - |
| sweep_settled | <= 0.01 LSB | 0.00409 | 0.00348 | 0.00718 | 0.00478 |
| wake_time | <= 10 us | 8.415 | 8.415 | 8.415 | 8.415 |
| wake_error | <= 0.5 LSB | 0.0119 | 0.0189 | 0.0264 | 0.0087 |
| model_dk_diff | <= 0.125 LSB | 0 | 0 | 0 | 0 |
| model_dk_diff_mismatch | <= 0.125 LSB | - | - | - | - |
| model_inl_own | <= 0.15 LSB | 0.0081 | 0.0049 | 0.0131 | 0.0102 |
| model_inl_own_mismatch | <= 0.15 LSB | - | - | - | - |
| model_draw | <= 0.05 LSB | 0.0015 | 0.0015 | 0.0028 | 0.0026 |
| model_draw_mismatch | <= 0.05 LSB | - | - | - | - |
| array_rout | >= 6 GOhm | 31.58 | 59 | 21.1 | 22.75 |
| array_headroom | <= 100 ppm | 11.21 | 9.071 | 20.69 | 12.68 |
| subdac_step | <= 0.03125 LSB | 0.00743 | 0.00431 | 0.01014 | 0.0082 |
| subdac_monotonic | >= 1  | 1 | 1 | 1 | 1 |
| subdac_conducts | >= 0 V | 0.0005 | 0.0011 | 0.0005 | 0.0004 |
| subdac_saturation | >= 0.05 V | 0.179 | 0.1686 | 0.1651 | 0.1795 |
| calnode_residue | <= 0.03125 LSB | 0.001658 | 0.003607 | 0.006515 | 0.0003185 |
| array_cout | <= 100 fF | 78.45 | 49.5 | 83.86 | 84.32 |
| array_knee | >= 50 mV | 604.6 | 460.9 | 404.7 | 746.6 |
| cmp_offset_sigma | <= 3.75 mV | 3.132 | 3.251 | - | - |
| cmp_offset_mean | >= -1.25 <= 1.25 mV | -0.495 | - | - | - |
| cmp_offset_nominal | >= -1.25 <= 1.25 mV | 0 | 0 | 0 | 0 |
| cmp_hysteresis | <= 0.5 mV | 0.2 | 0.2 | 0.2 | 0.2 |
| cmp_noise | <= 0.625 mV | 0.1266 | 0.1236 | 0.1628 | 0.133 |
| cmp_gain | >= 10  | 21.48 | 15.43 | 15.09 | 27 |
| cmp_gain_cm_low | >= 10  | 21.45 | 15.6 | 15.04 | 23.63 |
| cmp_gain_cm_high | >= 10  | 21.2 | 14.55 | 14.7 | 27.09 |
| cmp_delay | <= 20 ns | 1.228 | 2.036 | 1.86 | 0.8905 |
| cmp_input_cap | <= 30 fF | 26.26 | 25.21 | 27.33 | 28.67 |
| cmp_off_current | <= 10 nA | 2.177 | 1.43 | 2.897 | 3.893 |
| cmp_on_current | <= 74 uA | 14.7 | 9.742 | 11.6 | 20.43 |
| cmp_outp_en_low | <= 0.1 V | 3.517e-09 | 3.193e-09 | 9.642e-09 | 8.4e-08 |
| drv_move | <= 5 ns | 2.152 | 3.009 | 2.763 | 1.816 |
| drv_skew | <= 1 ns | 0.3795 | 0.748 | 0.6043 | 0.2593 |
| drv_overlap | >= 0.001 ns | 0.2356 | 0.4389 | 0.3778 | 0.1484 |
| drv_alloff | <= 0 ns | 0 | 0 | 0 | 0 |
| drv_leak | <= 0.01 V | 7.786e-05 | 0.0002328 | 0.0004185 | 9.737e-05 |
| drv_decode | <= 0  | 0 | 0 | 0 | 0 |
| drv_static_current | <= 50 nA | 2.691 | 2.59 | 3.497 | 8.032 |
| drv_clock_current | <= 2 uA | 1.896 | - | - | - |
| drv_pd_decode | <= 0  | 0 | 0 | 0 | 0 |
| drv_pd_clock_current | <= 50 nA | 5.095 | 3.01 | 6.558 | 14.63 |
| cmp_enable | <= 400 ns | 50 | 50 | 50 | 50 |
| logic_power | <= 15 uA | 3.14 | - | - | - |
| logic_gl_failures | <= 0  | 0 | - | - | - |
| logic_pd_power | <= 1.5 uA | 1.076 | - | - | - |
| logic_pd_leakage | <= 1.5 uA | 0.01 | - | - | - |
| mc_cell_sigma | >= 4.5 <= 5 % | - | 4.809 | - | - |
| mc_full_scale | >= 0.76 <= 0.84 V | - | - | - | - |
| mc_full_scale_short | >= 0.76 <= 0.84 V | - | - | - | - |
| model_ref_inl | <= 0.001 LSB | 0 | - | - | - |
| model_ref_order | >= 1  | 1 | - | - | - |
| model_ref_fs | <= 1 ppm | 0 | - | - | - |
| model_ref_settle | <= 0.1 ns | 0.085 | - | - | - |
| mute_on | <= 300 ns | 228.8 | 251.6 | 267.2 | 202.7 |
| mute_off | <= 300 ns | 234.8 | 254.6 | 275.1 | 209.7 |
| mute_overshoot | <= 0.5 LSB | 0.0007 | 0.0016 | 0.0027 | 0.0002 |
| mute_row | <= 0  | 0 | 0 | 0 | 0 |
| power_transistors | <= 0.273 mW | 0.1214 | - | - | - |
| pd_current_analog | <= 0.5 uA | 0.00189 | - | - | - |
| pd_current_analog_stopped | <= 0.5 uA | 0.00152 | - | - | - |
| ref_branch_current | >= 4 <= 8 uA | 5.586 | 5.082 | 4.78 | 6.275 |
| ref_state_error | <= 0.1 % | 6.327e-05 | 8.08e-05 | 7.663e-05 | 0.0003662 |
| ref_startup_off | <= 0.1 % | 1.636e-11 | 2.867e-16 | 6.231e-09 | 8.195e-09 |
| ref_settle | <= 5 us | - | 2.164 | - | - |
| ref_opamp_gain | >= 80 dB | 86.63 | 84.36 | 84.36 | 87.39 |
| ref_opamp_offset | <= 100 uV | 6.635 | 16.49 | 16.49 | 13.5 |
| ref_opamp_error_drift | <= 60 uV | 12.23 | 15.12 | 15.12 | 11.06 |
| ref_loop_phase_margin | >= 60 deg | 70.02 | 73 | 73 | 66.16 |
| ref_opamp_headroom | >= 100 mV | - | 170.4 | 452.4 | 393.3 |
| ref_unit_m1_headroom | >= 50 mV | 92.89 | 92.46 | 77.27 | 84.47 |
| ref_unit_m2_headroom | >= 50 mV | 503.8 | 329.8 | 318.8 | 663.7 |
| ref_unit_switch | >= 50 mV | 329.2 | 131 | 332.9 | 510.6 |
| ref_vbc_sink | >= 50 mV | 317.4 | 78.77 | 219 | 555.2 |
| ref_opamp_current | <= 10 uA | 6.313 | - | - | - |
| ref_branches_current | <= 16 uA | 13.98 | - | - | - |
| ref_startup_current | <= 0.5 uA | 0.3582 | - | - | - |
| ref_curvature | <= 30 ppm/C | 17.43 | 17.48 | - | 18.04 |

The startup bench over its nine runs (CI-52cb945, command logs; extracted array, every other block
schematic with its estimated wire loads, CLK and the logic's lines through the kit's cells,
the bench's three unit errors added):
INL after calibration 0.190, 0.206, 0.221, 0.179 LSB at tt, ss_cold, ss_hot and ff_hot, before
0.293, 0.314, 0.345, 0.274; READY 32.43, 32.43, 32.43, 32.41 us after VDD reached 1.62 V
(RST_N released as VDD crosses 1.62 V), output
error at READY 0.010, 0.012, 0.023, 0.009 LSB; cal_dk 0.029, 0.038, 0.048, 0.039 LSB, order_match 1; full
scale 0.7997, 0.7988, 0.7979, 0.7971 V. The five tt mismatch samples: INL 0.438, 0.528, 0.253, 0.323, 0.349 LSB after
calibration (0.934, 0.702, 0.328, 0.592, 0.463 before), order_match 1 in all, cal_dk 0.035 to 0.066 LSB,
full scale 0.787 to 0.809 V.

The model against the transistors (CI-52cb945). The model's inputs are a block operating point
of the same core and draw, read at the end of the startup bench's sweep (each unit's and
sub-DAC cell's current at its cascode, R_L, R_A and R_B), and the comparator's offset from
its block bench at the corner without mismatch, since its draw inside the core cannot be
repeated in a block. The model calibrates through the RTL and chooses its own order.
`model_diff_lsb` (`model_agreement`, the captured order) 0.0050 to 0.0139 LSB;
`model_dk_diff_lsb` 0.0000 to 0.0000 at the four corners and
0.0625 to 0.0625 on the samples (row <= 1/8 LSB); `model_inl_own_diff_lsb`
0.0043 to 0.0790 LSB (row <= 0.15); `model_draw_lsb`
0.0018 to 0.0057 LSB (row <= 0.05: the inputs are the core's draw). The
model's own order equals the captured one in 4 of the 9 runs (the four corners, where
only the bench's three known unit errors differ, and none of the five samples: the d_k
differ by one sixteenth of an LSB at a few units, where the core's comparator offset moves
the rounding; notes/model-order-match.md).

Mismatch, `mc` at ss_cold, 40 samples (CI-52cb945): INL after calibration median
0.49 LSB, worst 0.74; `mc_yield` 1.000
(40 of 40); full scale 0.775 to 0.826 V
(`mc_full_scale` met); one LSB cell's sigma(I)/I 4.80 % on the mean
(`mc_cell_sigma`, 4.5 to 5.0 %).

Power at tt (CI-52cb945): transistors 0.121 mW by block (`power_split`:
reference and op-amp 37.2 uW, array 80.2 uW, sub-DAC
0.6 uW, latch row 3.4 uW, comparator 0.0), logic
9.11 uA = 16.4 uW (`logic_flow`, code held, clock gated):
0.138 mW in all against 0.3 mW. The logic: setup slack
20.102 ns and hold slack 0.092 ns with the 5 % derate at the slow and fast
Liberty corners, no violations, 30,510 um2 of cells.

The commits after 52cb945 change notes and documents only. The crossings of the block
benches, outside CI, are tabled in `doc/design_review.rst`.

`signoff/pending` holds no row of the specification. It lists the layouts of the blocks other
than the array and the loads, not built yet, and one listed miss: the planted slip of the start-up's Y left
unforced in power-down moves no current and is caught by no row (notes/pd-fault-startup-y.md).
It also holds one unmet project row, `model_inl_own_mismatch` (0.157 LSB against 0.15 on tt
sample 5 in CI-9c70f10; notes/model-inl-own-tt-sample5.md). CI prints the list.

## Set up and run

The project needs `signoff`, the project's sign-off command, with ngspice, Verilator, Icarus
Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`, platform sky130hd), Magic,
Netgen and the SKY130 kit under `$PDK_ROOT` (all on this kind of machine), and gdstk, numpy
and pytest from PyPI (matplotlib too, for `doc/plots.py` alone). Only a run whose last line
says SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the
pending list (`signoff/pending`, which CI prints: every row not met and every part not built,
each with its reason).

    make test                                # the tests: pytest on the extractor, the order reference and the model

| Target | What it does | Time (the run it was taken from) |
|---|---|---|
| `make test` | pytest: extractor, order reference, the model against dac8ref, `tools/model_check.py` on synthetic runs | about 8 s (223 tests, 2026-12-25) |
| `make tables` | gm/ID, I_D/W, V_GS, V_DSsat, sigma(I)/I tables, then the latch row's and the comparator's delay tables against load at the four corners (`build/tables`) | about 1 min, then 11 min on 2 cores (`make tables`, 2026-12-22) |
| `make startup CORNER=tt VDD=1.8 TEMP=27 [SAMPLES=5]` | the power-up transient with the logic in d_cosim, read-back, per-code sweep and the model's agreement; one run unless SAMPLES is given | 67 to 79 min a run in CI-77a945a (see the bench times); the power-up transient of a 12 us tt cut took 289 s of analysis beside four other jobs (notes/sim-xspice-trtol.md) |
| `make inl` | the same run; it prints INL and DNL before and after calibration | as `make startup` |
| `make mc SEEDS=40` | 40 mismatch samples at ss_cold through the model and the RTL | about 23 s a sample on one core (46 s for 2 samples on 2 cores, 2026-12-22) |
| `make layout` | draws the array and the loads and runs their DRC and LVS | under 1 min |
| `make pex` | the array's C-only extraction (`build/extracted/dac8_array.spice`) | seconds |
| `make model-check [RUN=folder]` | the model against dac8ref, then against one startup run (default: the newest under `build/`) | a few seconds |
| `make logic` | the logic bench on the RTL (with the d_cosim build), then the Yosys and OpenROAD flow with the bench on its routed netlist | 1.2 min, then 21.2 min (CI-9c70f10) |
| `make power` | the supply power of each block after calibration at tt | 5.2 min (CI-9c70f10) |
| `make crossings [BENCHES=...]` | every block bench at the six crossings (`signoff/crossings.toml`), outside CI | not timed as one run: six runs of each block bench (their times below) |
| `make signoff` | the whole sign-off run of `signoff/dac8.toml` | see CI |

`.ci/run` is CI: it checks every tool it uses, installs numpy, pytest and gdstk, checks that
`spice/` is what its generator writes, runs `make test`, draws the array, runs
`signoff run signoff/array.toml` and `signoff run signoff/dac8.toml`, and prints
`signoff/pending`.

### Bench times

Per run, from CI-77a945a (`tools/bench_times.py`: wall time while sharing the 8 cores with
the rest of the run):

| Bench | Runs | Shortest run | Longest run |
|---|---|---|---|
| array_dc | 4 | 2.6 min | 4.8 min |
| calnode | 4 | 3.4 min | 4.1 min |
| cmp_noise | 4 | 0.0 min | 0.0 min |
| cmp_offset | 84 | 0.7 min | 1.7 min |
| cmp_timing | 4 | 0.5 min | 0.7 min |
| drift | 4 | 7.3 min | 8.7 min |
| drv_timing | 4 | 6.8 min | 7.1 min |
| logic_flow | 1 | 31.5 min | 31.5 min |
| logic_sim | 1 | 1.1 min | 1.1 min |
| mc | 40 | 0.8 min | 1.4 min |
| model_check | 1 | 0.0 min | 0.0 min |
| mute | 4 | 1.4 min | 1.7 min |
| pd_current | 1 | 5.0 min | 5.0 min |
| power_split | 1 | 5.2 min | 5.2 min |
| ref_opamp | 4 | 0.1 min | 0.2 min |
| ref_start | 4 | 0.1 min | 0.3 min |
| ref_tc | 3 | 0.1 min | 0.2 min |
| settle | 4 | 4.1 min | 4.7 min |
| startup | 9 | 67.4 min | 79.3 min |
| subdac | 4 | 1.7 min | 4.2 min |

The nine startup runs share the cores with everything else and with each other: in
CI-77a945a their power-up transients ended 37.5 to 48.8 minutes after they began (the mismatch samples,
with no wake, the sooner) and their sweeps took 26.7 to 30.8 more. Outside CI, the core's `wake` bench in `signoff/crossings.toml` takes 6 to 8
minutes a corner (ab66e28). The whole CI-77a945a took 104.6 minutes (the sign-off's rows 98.8,
its planted faults 5.2), over the 90 aimed at (review R24).
