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

**This commit.** The clean-clone `.ci/run` of 9c70f10 (CI-9c70f10: 2026-12-24, from 04:16
UTC, empty HOME, 8 cores) took 125.6 minutes (7538 s), over the 90 minutes a landing may take and far over
the specification's aim of 30 (notes/ci-time-startup-load.md): its nine startup runs took 80
to 95 minutes each. `signoff/array.toml` and `signoff/loads.toml` ended SIGNOFF PASS;
`signoff/dac8.toml` ended SIGNOFF FAIL on one row of 97 items: `model_inl_own_mismatch`
read 0.157 LSB against its 0.15 on tt sample 5 (the model's own order, its d_k 1/16 LSB off
the transistors' at seven units), so the row is now listed unmet in `signoff/pending` and
the next run ends OPEN. All seven planted faults were caught, in 20 minutes, most of them the load fault's 40 mc runs one at a time; that fault now names `mc_full_scale_short`, the first two samples. Every other row met its bound; among them the modes
at every corner (tt, ss_cold, ss_hot, ff_hot): READY 8.41 us after PD fell with OUT 0.012,
0.019, 0.026 and 0.009 LSB from its final level there, mute 228.8, 251.6, 267.2 and 202.7 ns
on and 234.8, 254.6, 275.1 and 209.7 ns off, overshoot at most 0.0027 LSB; power-down current
of the analog core 0.0019 uA with CLK running and 0.0015 uA stopped at tt; INL 0.190,
0.206, 0.221, 0.179 LSB with the startup bench's three unit errors (below); READY 32.43 us
(32.41 at ff_hot). The loads are now drawn
(`layout/loads.py`) and every bench simulates their extraction.

The clean-clone `.ci/run` of 07a6134 (CI-07a6134: 2026-12-24, from 22:29 UTC, empty HOME, 8
cores; it differs from 9c70f10 in `signoff/pending`, the load fault's row
`mc_full_scale_short`, notes and documents) took 130.7 minutes. `signoff/array.toml` and
`signoff/loads.toml` ended SIGNOFF PASS and `signoff/dac8.toml` SIGNOFF OPEN: 97 of 98 items
met, the one miss `model_inl_own_mismatch` (0.157 LSB on tt sample 5, listed in
`signoff/pending`), and all seven planted faults caught in 344 s. Its slowest startup run
(ss_cold) took 108.1 of the bench's 110 minutes; in the run of 0a6f39d just before it, with the
same benches, three of them ran out of those minutes (notes/ci-time-startup-load.md). This
commit differs from 07a6134 in this README and that note alone.

The table below is from **CI-07a6134** (above; its `signoff run signoff/dac8.toml` ended
SIGNOFF OPEN, `model_inl_own_mismatch` its one miss), printed by `tools/results_table.py` on
that run's `values.csv`, which prints the same table as CI-9c70f10's: the worst figure at each corner, '-' where
the row is not judged there; rows judged only on mismatch samples, as `model_agreement`, are in
the datasheet's table. The last run that ended SIGNOFF PASS, before the modes, was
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
| inl | <= 0.75 LSB | 0.1899 | 0.2055 | 0.221 | 0.1794 |
| mc_yield | >= 0.95  | - | 1 | - | - |
| ready_time | <= 40 us | 32.43 | 32.43 | 32.43 | 32.41 |
| ready_error | <= 0.5 LSB | 0.0095 | 0.0118 | 0.0223 | 0.0089 |
| settling | <= 300 ns | 236.3 | 255.7 | 276.3 | 210.8 |
| drift | <= 80 ppm/C | 22.82 | 22.85 | - | 22.25 |
| power | <= 0.3 mW | 0.1225 | - | - | - |
| model_agreement | <= 0.15 LSB | - | - | - | - |
| logic_failures | <= 0  | 0 | - | - | - |
| logic_setup_slack | >= 0 ns | 21.16 | - | - | - |
| logic_hold_slack | >= 0 ns | 0.099 | - | - | - |
| logic_violations | <= 0  | 0 | - | - | - |
| inl_typical | <= 0.75 LSB | 0.1899 | - | - | - |
| reference_loop_stability | >= 60 deg | 70.02 | 73 | 73 | 66.16 |
| reference_startup | <= 0.1 % | 6.327e-05 | 8.08e-05 | 7.663e-05 | 0.0003662 |
| inl_typ_stretch | <= 0.35 (stretch) LSB | 0.1899 | - | - | - |
| drift_stretch | <= 40 (stretch) ppm/C | 22.82 | 22.85 | 22.85 | 22.25 |
| cal_dk | <= 0.125 LSB | 0.0273 | 0.0387 | 0.0477 | 0.0375 |
| cal_dk_mismatch | <= 0.125 LSB | - | - | - | - |
| order_match | >= 1  | 1 | 1 | 1 | 1 |
| order_match_mismatch | >= 1  | - | - | - | - |
| inl_units | <= 0.05 LSB | 0.0081 | 0.0038 | 0.0144 | 0.0117 |
| inl_units_mismatch | <= 0.05 LSB | - | - | - | - |
| sweep_settled | <= 0.01 LSB | 0.00409 | 0.0035 | 0.00638 | 0.00478 |
| wake_time | <= 10 us | 8.415 | 8.415 | 8.415 | 8.415 |
| wake_error | <= 0.5 LSB | 0.0118 | 0.0189 | 0.0264 | 0.0089 |
| model_dk_diff | <= 0.125 LSB | 0 | 0 | 0 | 0 |
| model_dk_diff_mismatch | <= 0.125 LSB | - | - | - | - |
| model_inl_own | <= 0.15 LSB | 0.0079 | 0.0048 | 0.0132 | 0.0102 |
| model_inl_own_mismatch | <= 0.15 LSB | - | - | - | - |
| model_draw | <= 0.05 LSB | 0.0019 | 0.0012 | 0.0029 | 0.002 |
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
| `make test` | pytest: extractor, order reference, the model against dac8ref, `tools/model_check.py` on synthetic runs | about 5 s (215 tests) |
| `make tables` | gm/ID, I_D/W, V_GS, V_DSsat, sigma(I)/I tables, then the latch row's and the comparator's delay tables against load at the four corners (`build/tables`) | about 1 min, then 11 min on 2 cores (`make tables`, 2026-12-22) |
| `make startup CORNER=tt VDD=1.8 TEMP=27 [SAMPLES=5]` | the power-up transient with the logic in d_cosim, read-back, per-code sweep and the model's agreement; one run unless SAMPLES is given | 35 min of power-up and about 12 of sweep beside four to six other jobs (3c516b5, 2026-12-24); 80 to 95 min a run in CI-9c70f10 (see the bench times) |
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

Per run, from CI-9c70f10 (`tools/bench_times.py`: wall time while sharing the 8 cores with
the rest of the run):

| Bench | Runs | Shortest run | Longest run |
|---|---|---|---|
| array_dc | 4 | 1.5 min | 3.1 min |
| calnode | 4 | 3.8 min | 4.3 min |
| cmp_noise | 4 | 0.0 min | 0.0 min |
| cmp_offset | 84 | 0.6 min | 1.3 min |
| cmp_timing | 4 | 0.4 min | 0.5 min |
| drift | 4 | 6.9 min | 8.3 min |
| drv_timing | 4 | 5.4 min | 5.9 min |
| logic_flow | 1 | 21.2 min | 21.2 min |
| logic_sim | 1 | 1.2 min | 1.2 min |
| mc | 40 | 0.8 min | 1.3 min |
| model_check | 1 | 0.0 min | 0.0 min |
| mute | 4 | 1.4 min | 1.7 min |
| pd_current | 1 | 5.9 min | 5.9 min |
| power_split | 1 | 5.2 min | 5.2 min |
| ref_opamp | 4 | 0.1 min | 0.1 min |
| ref_start | 4 | 0.2 min | 0.3 min |
| ref_tc | 3 | 0.1 min | 0.2 min |
| settle | 4 | 3.8 min | 4.3 min |
| startup | 9 | 79.9 min | 94.8 min |
| subdac | 4 | 1.8 min | 2.9 min |

The nine startup runs share the cores with everything else and with each other; beside four
to six other jobs a nominal run's power-up transient took 35 minutes and a sample's 30
(`signoff sim signoff/dac8.toml startup --corner tt,ss_cold --samples 2` at 3c516b5,
2026-12-24). Outside CI, the core's `wake` bench in `signoff/crossings.toml` takes 6 to 8
minutes a corner (ab66e28). The whole CI-9c70f10 took 125.6 minutes (the sign-off's rows 105, its planted faults 20), over the 90 aimed at
(review R24).
