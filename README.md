# solid-steps: dac8, an 8-bit self-calibrating voltage-output DAC on SKY130

dac8 sets the laser driver's bias and modulation reference levels of a SKY130 optical
transceiver. It is a current-steering DAC superimposed on a Banba sub-bandgap reference: its
256 unit PMOS current cells are extra branches of the reference's own mirror, and the output
develops across an 18 kOhm res_high_po load ratioed to the reference's resistors, so the
0.8 V full scale into 2 pF is a fixed fraction of V_BG, with no V-to-I converter and no
separate reference. At power-up, synthesisable logic measures each of the 15 MSB units
against the binary segment plus a spare LSB with its own comparator and a 1/8-LSB sub-DAC,
swaps the loads and repeats to cancel offset, and reorders the thermometer sequence so that
the running sum of unit errors stays near zero. Supply 1.62 to 1.98 V, -40 to 85 C.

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
array's layout `layout/array.py` (gdstk; its picture `doc/array_layout.png`, made by
`layout/plot.py`), the real-number model `model/dac8_model.sv` (its checks
`tools/model_check.py`), `rtl/dac8_logic.sv` with its clock gate `rtl/dac8_clkgate.sv` and
its d_cosim wrapper `rtl/dac8_cosim.sv`, the logic's Yosys and OpenROAD flow under `flow/`
(ORFS configuration, constraints, the clock gate on the kit's cell, timing and power
scripts), the INL/DNL extractor and calibration reference `python/dac8ref/`, benches under
`benches/`, the sign-off configuration `signoff/dac8.toml` (locked limits
`signoff/dac8.limits.toml`, block rows in `signoff/blocks/`), `signoff/array.toml` (the
drawn array: DRC, LVS, extraction) and `signoff/crossings.toml` (the six crossings of the
block benches, outside CI), design failures and their fixes under `notes/`, the
design review table `doc/design_review.rst` and the datasheet `doc/datasheet.md` (its plots
made by `doc/plots.py`).

## Results

**CI-57a9cc7**: the clean-clone `.ci/run` of commit 57a9cc7 (2026-12-23, from
01:42 UTC, empty HOME, 8 cores): **SIGNOFF PASS** for `signoff/array.toml` (drc, lvs, pex,
the array's rows, its planted fault) and **SIGNOFF PASS** for `signoff/dac8.toml` (75 of 75
rows, 3 of 3 planted faults caught), in 4128 s (68.8 min) in all. The commits after it change
docs, plots and notes only. The table is `tools/results_table.py` on its `values.csv` (the
worst figure at each corner; '-' where the row is not judged there; rows judged only on
mismatch samples, as `model_agreement`, are in the datasheet's table and below):

| Row | Bound | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| inl | <= 0.75 LSB | 0.1897 | 0.2057 | 0.2206 | 0.1786 |
| mc_yield | >= 0.95  | - | 0.975 | - | - |
| ready_time | <= 40 us | 32.43 | 32.43 | 32.43 | 32.41 |
| ready_error | <= 0.5 LSB | 0.0134 | 0.0133 | 0.0255 | 0.0142 |
| settling | <= 300 ns | 235.4 | 255.5 | 275.3 | 209.9 |
| drift | <= 80 ppm/C | 22.82 | 22.92 | - | 22.05 |
| power | <= 0.3 mW | 0.121 | - | - | - |
| model_agreement | <= 0.15 LSB | - | - | - | - |
| logic_failures | <= 0  | 0 | - | - | - |
| logic_setup_slack | >= 0 ns | 20.11 | - | - | - |
| logic_hold_slack | >= 0 ns | 0.112 | - | - | - |
| logic_violations | <= 0  | 0 | - | - | - |
| inl_typ_stretch | <= 0.35 (stretch) LSB | 0.1897 | - | - | - |
| drift_stretch | <= 40 (stretch) ppm/C | 22.82 | 22.92 | 22.92 | 22.05 |
| cal_dk | <= 0.125 LSB | 0.0272 | 0.0383 | 0.0478 | 0.0373 |
| cal_dk_mismatch | <= 0.125 LSB | - | - | - | - |
| order_match | >= 1  | 1 | 1 | 1 | 1 |
| order_match_mismatch | >= 1  | - | - | - | - |
| inl_units | <= 0.05 LSB | 0.0087 | 0.005 | 0.0142 | 0.0122 |
| inl_units_mismatch | <= 0.05 LSB | - | - | - | - |
| sweep_settled | <= 0.01 LSB | 0.00369 | 0.00282 | 0.00705 | 0.00487 |
| array_rout | >= 6 GOhm | 31.59 | 59.08 | 21.12 | 22.76 |
| array_headroom | <= 100 ppm | 11.21 | 9.059 | 20.67 | 12.68 |
| subdac_step | <= 0.03125 LSB | 0.00743 | 0.00431 | 0.01014 | 0.0082 |
| subdac_monotonic | >= 1  | 1 | 1 | 1 | 1 |
| subdac_conducts | >= 0 V | 0.0005 | 0.0011 | 0.0005 | 0.0004 |
| calnode_residue | <= 0.03125 LSB | 0.0009496 | 0.003549 | 0.003719 | 0.0001313 |
| array_cout | <= 100 fF | 82.21 | 52 | 87.84 | 88.89 |
| array_knee | >= 50 mV | 604.6 | 460.9 | 404.7 | 746.6 |
| cmp_offset_sigma | <= 3.75 mV | 2.805 | 3.009 | - | - |
| cmp_offset_mean | >= -1.25 <= 1.25 mV | -0.4725 | - | - | - |
| cmp_offset_nominal | >= -1.25 <= 1.25 mV | 0 | 0 | 0 | 0 |
| cmp_hysteresis | <= 0.5 mV | 0.2 | 0.2 | 0.2 | 0.2 |
| cmp_noise | <= 0.625 mV | 0.123 | 0.1143 | 0.1485 | 0.1409 |
| cmp_gain | >= 10  | 17.61 | 13.89 | 13.78 | 14.76 |
| cmp_gain_cm_low | >= 10  | 17.52 | 14.04 | 13.67 | 11.41 |
| cmp_gain_cm_high | >= 10  | 17.35 | 13.07 | 13.38 | 14.62 |
| cmp_delay | <= 20 ns | 1.196 | 1.971 | 1.764 | 0.8853 |
| cmp_input_cap | <= 30 fF | 24.45 | 23.35 | 25.5 | 26.97 |
| cmp_off_current | <= 10 nA | 2.33 | 1.273 | 3.298 | 3.912 |
| cmp_on_current | <= 74 uA | 14.84 | 9.855 | 11.68 | 20.62 |
| cmp_outp_en_low | <= 0.1 V | 8.855e-09 | 7.168e-09 | 1.589e-08 | 8.831e-08 |
| drv_move | <= 5 ns | 2.397 | 3.273 | 3.195 | 1.985 |
| drv_skew | <= 1 ns | 0.4854 | 0.8446 | 0.7802 | 0.3167 |
| drv_overlap | >= 0.001 ns | 0.2669 | 0.4645 | 0.4422 | 0.1691 |
| drv_alloff | <= 0 ns | 0 | 0 | 0 | 0 |
| drv_leak | <= 0.01 V | 0.0002473 | 0.0001437 | 0.0002294 | 0.0001272 |
| drv_decode | <= 0  | 0 | 0 | 0 | 0 |
| drv_static_current | <= 50 nA | 1.866 | 2.25 | 2.821 | 10.4 |
| drv_clock_current | <= 2 uA | 1.72 | - | - | - |
| cmp_enable | <= 400 ns | 50 | 50 | 50 | 50 |
| logic_power | <= 15 uA | 9.09 | - | - | - |
| logic_gl_failures | <= 0  | 0 | - | - | - |
| mc_cell_sigma | >= 4.5 <= 5 % | - | 4.797 | - | - |
| mc_full_scale | >= 0.76 <= 0.84 V | - | - | - | - |
| model_ref_inl | <= 0.001 LSB | 0 | - | - | - |
| model_ref_order | >= 1  | 1 | - | - | - |
| model_ref_fs | <= 1 ppm | 0 | - | - | - |
| model_ref_settle | <= 0.1 ns | 0.085 | - | - | - |
| power_transistors | <= 0.273 mW | 0.121 | - | - | - |
| ref_branch_current | >= 4 <= 8 uA | 5.586 | 5.082 | 4.78 | 6.275 |
| ref_state_error | <= 0.1 % | 7.43e-05 | 4.831e-05 | 5.29e-05 | 6.54e-05 |
| ref_startup_off | <= 0.1 % | 1.636e-11 | 2.867e-16 | 6.231e-09 | 8.194e-09 |
| ref_settle | <= 5 us | - | 3.94 | - | - |
| ref_opamp_gain | >= 80 dB | 86.91 | 85.11 | 85.11 | 82.84 |
| ref_opamp_offset | <= 100 uV | 9.115 | 11.62 | 11.62 | 18.51 |
| ref_opamp_error_drift | <= 60 uV | 11.35 | 13.01 | 13.01 | 13.71 |
| ref_loop_phase_margin | >= 60 deg | 71.94 | 74.78 | 74.78 | 68.41 |
| ref_opamp_headroom | >= 100 mV | - | 146.1 | 356.8 | 211 |
| ref_unit_m1_headroom | >= 50 mV | 92.92 | 92.56 | 77.32 | 84.5 |
| ref_unit_m2_headroom | >= 50 mV | 503.7 | 329.7 | 318.8 | 663.7 |
| ref_unit_switch | >= 50 mV | 329.2 | 131 | 332.9 | 510.6 |
| ref_vbc_sink | >= 50 mV | 317.4 | 78.64 | 219 | 555.2 |
| ref_opamp_current | <= 10 uA | 6.279 | - | - | - |
| ref_branches_current | <= 16 uA | 13.98 | - | - | - |
| ref_startup_current | <= 0.5 uA | 0.3582 | - | - | - |
| ref_curvature | <= 30 ppm/C | 17.37 | 17.54 | - | 18.02 |

The startup bench over its nine runs (CI-57a9cc7, command logs; extracted array): INL after
calibration 0.190 (tt), 0.206 (ss_cold), 0.221 (ss_hot), 0.179 LSB (ff_hot), before 0.292,
0.314, 0.344, 0.274; READY 32.43, 32.43, 32.43, 32.41 us after VDD reached 1.62 V, output
error at READY 0.013, 0.013, 0.026, 0.014 LSB; cal_dk 0.027, 0.038, 0.048, 0.037 LSB, no SAR
clipped, order_match 1; full scale 0.7997, 0.7989, 0.7980, 0.7972 V, zero code 1 uV. The five
tt mismatch samples: INL 0.303, 0.343, 0.384, 0.289, 0.322 LSB after calibration (0.514,
0.713, 0.279, 0.422, 0.642 before), order_match 1 in all, cal_dk 0.025 to 0.061 LSB,
model_diff_lsb (`model_agreement`, <= 0.15) 0.0070 to 0.0106 LSB, full scale 0.779 to
0.812 V.

Mismatch, `mc` at ss_cold, 40 samples (CI-57a9cc7): INL after calibration median 0.47 LSB,
worst 0.79 (before calibration up to 1.02), `mc_yield` 0.975 (39 of 40); full scale 0.775 to
0.828 V (`mc_full_scale` met); one LSB cell's sigma(I)/I 4.80 % on the mean (`mc_cell_sigma`,
4.5 to 5.0 %: met at L 3.25 um, notes/sim-klu-numbering.md).

Power at tt (CI-57a9cc7): transistors 0.121 mW by block (`power_split`: reference and op-amp
37.1 uW, array 80.2 uW, sub-DAC 0.6 uW, latch row 3.0 uW, comparator 0), logic 9.09 uA =
16.4 uW (`logic_flow`, code held, clock gated): 0.137 mW in all against 0.3 mW.

`signoff/pending` holds no row of the specification; what it still lists, CI prints.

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
| `make startup CORNER=tt VDD=1.8 TEMP=27 [SAMPLES=5]` | the power-up transient with the logic in d_cosim, read-back, per-code sweep and the model's agreement; one run unless SAMPLES is given | about 30 min a run alone; 51 to 55 min a run in CI-57a9cc7 (see the bench times) |
| `make inl` | the same run; it prints INL and DNL before and after calibration | as `make startup` |
| `make mc SEEDS=40` | 40 mismatch samples at ss_cold through the model and the RTL | about 23 s a sample on one core (46 s for 2 samples on 2 cores, 2026-12-22) |
| `make layout` | draws the array and runs its DRC and LVS | under 1 min |
| `make pex` | the array's C-only extraction (`build/extracted/dac8_array.spice`) | seconds |
| `make model-check [RUN=folder]` | the model against dac8ref, then against one startup run (default: the newest under `build/`) | a few seconds |
| `make logic` | the logic bench on the RTL (with the d_cosim build), then the Yosys and OpenROAD flow with the bench on its routed netlist | 47 s, then 16 min (`make logic`, 2026-12-22) |
| `make power` | the supply power of each block after calibration at tt | 2.2 min (`make power`, 2026-12-22) |
| `make crossings [BENCHES=...]` | every block bench at the six crossings (`signoff/crossings.toml`), outside CI | not timed as one run: six runs of each block bench (their times below) |
| `make signoff` | the whole sign-off run of `signoff/dac8.toml` | see CI |

`.ci/run` is CI: it checks every tool it uses, installs numpy, pytest and gdstk, checks that
`spice/` is what its generator writes, runs `make test`, draws the array, runs
`signoff run signoff/array.toml` and `signoff run signoff/dac8.toml`, and prints
`signoff/pending`.

### Bench times

Per run, from CI-57a9cc7 (`tools/bench_times.py`: wall time while sharing the 8 cores with
the rest of the run):

| Bench | Runs | Shortest run | Longest run |
|---|---|---|---|
| array_dc | 4 | 2.6 min | 7.0 min |
| calnode | 4 | 2.4 min | 2.9 min |
| cmp_noise | 4 | 0.0 min | 0.0 min |
| cmp_offset | 84 | 0.5 min | 0.6 min |
| cmp_timing | 4 | 0.3 min | 0.4 min |
| drift | 4 | 6.9 min | 8.0 min |
| drv_timing | 4 | 1.4 min | 1.6 min |
| logic_flow | 1 | 27.0 min | 27.0 min |
| logic_sim | 1 | 0.9 min | 0.9 min |
| mc | 40 | 0.6 min | 1.2 min |
| model_check | 1 | 0.0 min | 0.0 min |
| power_split | 1 | 3.2 min | 3.2 min |
| ref_opamp | 4 | 0.0 min | 0.1 min |
| ref_start | 4 | 0.1 min | 0.2 min |
| ref_tc | 3 | 0.1 min | 0.1 min |
| settle | 4 | 2.7 min | 3.0 min |
| startup | 9 | 50.9 min | 54.9 min |
| subdac | 4 | 2.0 min | 3.6 min |

A startup run is estimated at about 30 minutes alone (the power-up transient took 22 alone in a tt run of 2026-12-22; the sweep is estimated at about 8 from its time points;
notes/sim-sweep-points.md); in CI its nine runs share the cores with everything else. The
whole CI-57a9cc7 took 68.8 minutes, within the 90 aimed at (review R11).
