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
   │  Q1:Q2 pnp_05v5 1:8      │             │ 15 MSB (16 LSB)  ├─┼─OUT──┤ R_L 18k  ├─VSS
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
`dac8_array` and the analog top `dac8_core` are written by `tools/gen_netlists.py`),
`rtl/dac8_logic.sv` with its d_cosim wrapper `rtl/dac8_cosim.sv`, the INL/DNL extractor and
calibration reference `python/dac8ref/`, benches under `benches/`, the sign-off configuration
`signoff/dac8.toml` (locked limits `signoff/dac8.limits.toml`, block rows in
`signoff/blocks/`), design failures and their fixes under `notes/`, the design review table
`doc/design_review.rst`.

## Results

Figures of the in-session clean-clone CI run of commit 586b3c4 (2026-12-21, `.ci/run`,
`signoff run signoff/dac8.toml`, schematic netlists: the array is not drawn yet), before the
startup bench's per-code sweep step went from 20 ns to 60 ns. In that run the sweep had not
settled (`sweep_settle_lsb` 0.08 to 0.30 LSB, notes/sim-op-sweep.md), so its INL and DNL
figures carry up to about 0.3 LSB of that error; CI after this commit re-measures them.

| Specification row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| INL after calibration (`inl`) | <= 0.75 LSB | 0.114 | 0.046 | 0.264 | 0.102 | met (nominal corners, schematic) |
| READY time (`ready_time`) | <= 40 us | 32.43 | 32.43 | 32.43 | 32.41 | met |
| Output error at READY (`ready_error`) | <= 0.5 LSB | 0.071 | 0.065 | 0.121 | 0.051 | met |
| Full-scale settling, up / down (`settling`) | <= 300 ns | 264 / 228 | 278 / 251 | **310** / 267 | 236 / 203 | missed at ss_hot, pending |
| Full-scale drift, box (`drift`) | <= 80 ppm/C | 17.9 | 18.2 | - | 17.0 | met (also the 40 ppm/C stretch) |
| Power at typical (`power`) | <= 0.3 mW | 0.121 | - | - | - | met |
| Mismatch yield (`mc_yield`) | >= 0.95 | - | - | - | - | not built (pending) |
| Model agreement (`model_agreement`) | <= 0.15 LSB | - | - | - | - | model not built (pending) |
| Logic bench (`logic_failures`) | 0 | 0 | - | - | - | met |
| Logic flow slack and violations | >= 0 ns, 0 | - | - | - | - | flow not built (pending) |
| Stretch: INL at typical, extracted | <= 0.35 LSB | 0.114 (schematic) | - | - | - | met on the schematic |
| Pre-calibration INL (printed, not bound) | - | 0.121 | 0.039 | 0.273 | 0.099 | nominal corners have no mismatch |
| Full scale V(255) - V(0) | 0.8 V | 0.8000 | 0.7993 | 0.7982 | 0.7980 | |

The project's own rows (block budgets of the plan, review findings) are in
`signoff/dac8.toml` and `signoff/blocks/*.toml`; `doc/design_review.rst` gives the review's
figures. `tools/results_table.py build/signoff/dac8/spec/values.csv` prints every row at
every corner from a run.

Everything not met yet, and every part not built yet, is listed with its reason in
`signoff/pending`, which CI prints.

## Set up and run

The project needs `signoff`, the project's sign-off command, with ngspice, Verilator and the
SKY130 kit under `$PDK_ROOT` (all on this kind of machine). Only a run whose last line says
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending
list.

    make startup CORNER=tt VDD=1.8 TEMP=27   # power-up transient at typical: t_ready_us, INL, ...
    make test                                # the tests: pytest on the extractor and the order reference

`make tables` writes the gm/ID tables the devices were sized from (`build/tables`),
`make logic` runs the logic's own bench, `make signoff` the whole sign-off run, and
`.ci/run` is CI: it installs what it uses, runs `make test`, `signoff run signoff/dac8.toml`
and prints `signoff/pending`.
