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
`layout/plot.py`), the real-number model's calibration part `model/dac8_model.sv`,
`rtl/dac8_logic.sv` with its d_cosim wrapper `rtl/dac8_cosim.sv`, the INL/DNL extractor and
calibration reference `python/dac8ref/`, benches under `benches/`, the sign-off configuration
`signoff/dac8.toml` (locked limits `signoff/dac8.limits.toml`, block rows in
`signoff/blocks/`) and `signoff/array.toml` (the drawn array: DRC, LVS, extraction), design failures and their fixes under `notes/`, the design review table
`doc/design_review.rst`.

## Results

Figures of three runs, named in each row (2026-12-22, all on the extracted array but `mc`,
which uses the schematic array as the specification asks):

* **CI-fede59d**: the in-session clean-clone `.ci/run` of commit fede59d (the final design),
  started 05:48 UTC. It was still running when the session had to stop: `make test` (203
  passed), the array's `signoff run signoff/array.toml` (SIGNOFF PASS: drc, lvs, pex,
  `array_nodes`, the planted open gate caught) and every bench but the array's block benches
  had finished, of `startup` only ff_hot (the others were in their sweep transient at 06:47
  UTC); its verdict line was not reached.
* **CI-e461339**: the clean-clone run of commit e461339 (LSB source at L 3.25 um, otherwise
  the final design), stopped after 80 minutes because its startup transients ran three times
  slower (notes/sim-source-l325.md); its finished startup runs are quoted where marked.
* **tt3**: `signoff sim signoff/dac8.toml startup --corner tt --samples 0` on commit aa8490c
  (L 3 um, the reference's former 1:8 core; build/work/lead-startup-tt3), 46.5 minutes.

| Specification row | Limit | tt | ss_cold | ss_hot | ff_hot | Run |
|---|---|---|---|---|---|---|
| INL after calibration (`inl`) | <= 0.75 LSB | 0.192 | 0.206 | - | 0.181 | tt3; ss_cold CI-e461339; ff_hot CI-fede59d |
| Mismatch yield (`mc_yield`) | >= 0.95 | - | 0.975 (39 of 40) | - | - | CI-fede59d |
| READY time (`ready_time`) | <= 40 us | 32.43 | 32.43 | - | 32.41 | tt3; CI-e461339; CI-fede59d |
| Output error at READY (`ready_error`) | <= 0.5 LSB | 0.013 | 0.013 | - | 0.013 | tt3; CI-e461339; CI-fede59d |
| Full-scale settling (`settling`) | <= 300 ns | 228.5 | 250.8 | 267.3 | 203.4 | CI-fede59d |
| Full-scale drift, box (`drift`) | <= 80 ppm/C (stretch 40) | 23.3 | 23.4 | - | 22.5 | CI-fede59d |
| Power at typical (`power`) | <= 0.3 mW | 0.121 (transistors; the logic is not counted yet) | - | - | - | tt3 |
| Model agreement (`model_agreement`) | <= 0.15 LSB | - | - | - | - | not built (pending) |
| Logic bench (`logic_failures`) | 0 | 0 | - | - | - | CI-fede59d |
| Logic flow slack and violations | >= 0 ns, 0 | - | - | - | - | not built (pending) |
| Stretch: INL at typical, extracted | <= 0.35 LSB | 0.192 | - | - | - | tt3 |

The tt and ss_cold startup figures carry the bench's known unit errors (+0.25, -0.15 and
-0.1 LSB on three MSB units): pre-calibration INL 0.295 (tt), 0.314 (ss_cold), with
`order_match` 1, `cal_dk` 0.027 and 0.038 LSB, `inl_units` 0.008 and 0.006 LSB and
`sweep_settled` 0.0038 and 0.0026 LSB. At ff_hot (CI-fede59d): INL 0.279 -> 0.181 LSB, order_match 1, cal_dk 0.038, inl_units
0.015, sweep_settled 0.0038 LSB. Two tt mismatch samples of CI-e461339: INL 0.29 and
0.32 LSB after calibration (0.42 and 0.64 before), order_match 1.

Mismatch, `mc` at ss_cold, 40 samples (CI-fede59d): INL after calibration median 0.50 LSB,
worst 0.88 (sample 26, 1.06 before calibration); full scale 0.773 to 0.828 V, 1.7 % sigma
(`mc_full_scale` met); one LSB cell's sigma(I)/I 5.13 % on the mean (`mc_cell_sigma`,
4.5 to 5.0 %: pending, notes/sim-source-l325.md).

Block rows of CI-fede59d: op-amp gain >= 82.7 dB, loop phase margin >= 68.2 deg, the unit's M1
76 mV beyond V_DSsat at ss_hot (at least 50), reference start-up 3.88 us at ss_cold,
comparator offset sigma 2.79 mV over 31 tt samples (the run was stopped before the rest).
Block rows measured this issue on the same design before the run (build/work/lead-blocks):
OUT-node capacitance 88.9 fF at most (ff_hot, extracted, row <= 100), knee 405 mV, CAL-node
residue 0.0037 LSB at ss_hot (1/32), sub-DAC step error 0.010 LSB.

`tools/results_table.py build/signoff/dac8/spec/values.csv` prints every row at every corner
from a whole run, and `tools/bench_times.py build/signoff/dac8/spec` the bench times.
Everything not met yet, and every part not built yet, is in `signoff/pending` with its
reason, which CI prints.

## Set up and run

The project needs `signoff`, the project's sign-off command, with ngspice, Verilator, Icarus
Verilog, Magic, Netgen and the SKY130 kit under `$PDK_ROOT` (all on this kind of machine), and
gdstk and numpy from PyPI. Only a run whose last line says SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list (`signoff/pending`,
which CI prints: every row not met and every part not built, each with its reason).

    make test                                # the tests: pytest on the extractor, the order reference and the model

| Target | What it does | Time (8 cores, the last CI run's load) |
|---|---|---|
| `make test` | pytest: extractor, order reference, the model against dac8ref | about 1 s |
| `make tables` | gm/ID, I_D/W, V_GS, V_DSsat, sigma(I)/I tables (`build/tables`) | about 1 min |
| `make startup CORNER=tt VDD=1.8 TEMP=27 [SAMPLES=5]` | the power-up transient with the logic in d_cosim, read-back and per-code sweep; one run unless SAMPLES is given | 46.5 min alone (tt3); 60 to 80 min with nine at once a run |
| `make inl` | the same run; it prints INL and DNL before and after calibration | as `make startup` |
| `make mc SEEDS=40` | 40 mismatch samples at ss_cold through the model and the RTL | about 23 s a sample on one core; 40 samples in about 8 min on 2 cores |
| `make layout` | draws the array and runs its DRC and LVS | under 1 min |
| `make pex` | the array's C-only extraction (`build/extracted/dac8_array.spice`) | seconds |
| `make logic` | the logic's own bench | a few minutes |
| `make signoff` | the whole sign-off run of `signoff/dac8.toml` | see CI |
| `make model-check` | not built yet (`signoff/pending`) | - |

`.ci/run` is CI: it checks every tool it uses, installs numpy, pytest and gdstk, checks that
`spice/` is what its generator writes, runs `make test`, draws the array, runs
`signoff run signoff/array.toml` and `signoff run signoff/dac8.toml`, and prints
`signoff/pending`.

### Bench times

Per run, from this issue's runs (wall time; runs shared the 8 cores with others):

| Bench | Time a run | Runs in CI |
|---|---|---|
| startup | 46.5 min alone at tt (23 min power-up, 23 min sweep at reltol 1e-4); 60 to 80 min with nine at once | 9 (four corners, five tt samples) |
| mc | 23 s (18 s of it the comparator's transient) | 40 |
| cmp_offset | about 20 s | 82 (40 samples at tt and ss_cold, and the corners) |
| settle | about 1 min | 4 |
| array_dc | about 1 min | 4 |
| calnode | about 1 min | 4 |
| ref_opamp, ref_start, ref_tc, drift, subdac | seconds to 1 min | 4 each |
| signoff/array.toml (drc, lvs, pex, array_nodes, fault) | 9 s in all | 1 |

CI's time: the whole `.ci/run` takes longer than the 90 minutes aimed at (the startup bench's
nine runs at once are the long pole: about 60 to 80 minutes); the in-session run of the final
commit was in the startup sweeps, its last part, at 06:47 UTC, 59 minutes in, when the
session had to stop; about 75 minutes in all are expected.
