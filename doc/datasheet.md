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
| RST_N | digital in | asynchronous reset, active low; its release (synchronised in two edges) starts a calibration; a new pulse recalibrates |
| CODE[7:0] | digital in | the output code; ignored before the apply edge, registered on every rising edge after it |
| READY | digital out | high from the 325th rising edge after the release of RST_N: calibration done, OUT follows CODE |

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

Run named: **CI-57a9cc7** is the clean-clone `.ci/run` of commit 57a9cc7 (2026-12-23, from
01:42 UTC; `signoff run signoff/dac8.toml -j 10` after `signoff run signoff/array.toml`); both
ended SIGNOFF PASS. Every figure below is from it unless a line says otherwise.

### Specification rows

| Parameter | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| INL after calibration | <= 0.75 LSB | 0.190 | 0.206 | 0.221 | 0.179 | startup command logs |
| INL before calibration (not bound) | - | 0.292 | 0.314 | 0.344 | 0.274 | as above |
| DNL after calibration | - | 0.202 | 0.225 | 0.240 | 0.194 | as above |
| READY after VDD = 1.62 V | <= 40 us | 32.43 | 32.43 | 32.43 | 32.41 | as above |
| Output error at READY | <= 0.5 LSB | 0.013 | 0.013 | 0.026 | 0.014 | as above |
| Full-scale step settling to 0.5 LSB, 2 pF | <= 300 ns | 235.4 | 255.5 | 275.3 | 209.9 | settle |
| Full-scale drift, box method | <= 80 ppm/C | 22.8 | 22.9 | (ss: 22.9) | 22.1 | drift |
| Full scale V(255) - V(0) | 0.8 V nominal | 0.7997 | 0.7989 | 0.7980 | 0.7972 | startup |
| Zero-code output V(0) | - | <= 1 uV | <= 1 uV | <= 1 uV | <= 1 uV | startup |
| Model agreement (model_diff_lsb) | <= 0.15 LSB | 0.0087 | 0.0050 | 0.0142 | 0.0122 | startup; the row is judged on the five tt samples: 0.0070 to 0.0106 |

Mismatch (`mc`, 40 samples at ss_cold, model and RTL on each sample's schematic unit
currents): INL after calibration median 0.47 LSB, worst 0.79 LSB; 39 of 40 within 0.75 LSB
(`mc_yield` 0.975, at least 0.95); full scale 0.775 to 0.828 V, median 0.798 V, so a
full-scale error within -3.1 % and +3.5 % of 0.8 V over the samples; one LSB cell's
sigma(I)/I 4.80 % (row 4.5 to 5.0 %). The five tt samples of the startup bench on the
transistors: INL 0.289 to 0.384 LSB after calibration (0.279 to 0.713 before), full scale
0.779 to 0.812 V.

### Every row of the sign-off run

Printed by `tools/results_table.py VALUES_CSV --datasheet CI-57a9cc7` from CI-57a9cc7's
values.csv: the least and largest figure over the corners and samples judged, and the typical
one.

| Row | Limit | Min | Typ (tt) | Max | Figures | Run |
|---|---|---|---|---|---|---|
| inl | <= 0.75 LSB | 0.1786 | 0.1897 | 0.2206 | 4 | CI-57a9cc7 |
| mc_yield | >= 0.95  | 0.975 | - | 0.975 | 1 | CI-57a9cc7 |
| ready_time | <= 40 us | 32.41 | 32.43 | 32.43 | 4 | CI-57a9cc7 |
| ready_error | <= 0.5 LSB | 0.0133 | 0.0134 | 0.0255 | 4 | CI-57a9cc7 |
| settling | <= 300 ns | 203.4 | 235.4 | 275.3 | 8 | CI-57a9cc7 |
| drift | <= 80 ppm/C | 22.05 | 22.82 | 22.92 | 3 | CI-57a9cc7 |
| power | <= 0.3 mW | 0.121 | 0.121 | 0.121 | 1 | CI-57a9cc7 |
| model_agreement | <= 0.15 LSB | 0.007 | - | 0.0106 | 5 | CI-57a9cc7 |
| logic_failures | <= 0  | 0 | 0 | 0 | 1 | CI-57a9cc7 |
| logic_setup_slack | >= 0 ns | 20.11 | 20.11 | 20.11 | 1 | CI-57a9cc7 |
| logic_hold_slack | >= 0 ns | 0.112 | 0.112 | 0.112 | 1 | CI-57a9cc7 |
| logic_violations | <= 0  | 0 | 0 | 0 | 1 | CI-57a9cc7 |
| inl_typ_stretch | <= 0.35 (stretch) LSB | 0.1897 | 0.1897 | 0.1897 | 1 | CI-57a9cc7 |
| drift_stretch | <= 40 (stretch) ppm/C | 22.05 | 22.82 | 22.92 | 4 | CI-57a9cc7 |
| cal_dk | <= 0.125 LSB | 0.0272 | 0.0272 | 0.0478 | 4 | CI-57a9cc7 |
| cal_dk_mismatch | <= 0.125 LSB | 0.0245 | - | 0.0613 | 5 | CI-57a9cc7 |
| order_match | >= 1  | 1 | 1 | 1 | 4 | CI-57a9cc7 |
| order_match_mismatch | >= 1  | 1 | - | 1 | 5 | CI-57a9cc7 |
| inl_units | <= 0.05 LSB | 0.005 | 0.0087 | 0.0142 | 4 | CI-57a9cc7 |
| inl_units_mismatch | <= 0.05 LSB | 0.007 | - | 0.0106 | 5 | CI-57a9cc7 |
| sweep_settled | <= 0.01 LSB | 0.00282 | 0.00369 | 0.00705 | 4 | CI-57a9cc7 |
| array_rout | >= 6 GOhm | 21.12 | 31.59 | 59.08 | 4 | CI-57a9cc7 |
| array_headroom | <= 100 ppm | 9.059 | 11.21 | 20.67 | 4 | CI-57a9cc7 |
| subdac_step | <= 0.03125 LSB | 0.00431 | 0.00743 | 0.01014 | 4 | CI-57a9cc7 |
| subdac_monotonic | >= 1  | 1 | 1 | 1 | 4 | CI-57a9cc7 |
| subdac_conducts | >= 0 V | 0.0004 | 0.0005 | 0.0011 | 4 | CI-57a9cc7 |
| calnode_residue | <= 0.03125 LSB | 0.0001313 | 0.0009496 | 0.003719 | 4 | CI-57a9cc7 |
| array_cout | <= 100 fF | 52 | 82.21 | 88.89 | 4 | CI-57a9cc7 |
| array_knee | >= 50 mV | 404.7 | 604.6 | 746.6 | 4 | CI-57a9cc7 |
| cmp_offset_sigma | <= 3.75 mV | 2.805 | - | 3.009 | 2 | CI-57a9cc7 |
| cmp_offset_mean | >= -1.25 <= 1.25 mV | -0.4725 | - | -0.4725 | 1 | CI-57a9cc7 |
| cmp_offset_nominal | >= -1.25 <= 1.25 mV | 0 | 0 | 0 | 4 | CI-57a9cc7 |
| cmp_hysteresis | <= 0.5 mV | 0.2 | 0.2 | 0.2 | 4 | CI-57a9cc7 |
| cmp_noise | <= 0.625 mV | 0.1143 | 0.123 | 0.1485 | 4 | CI-57a9cc7 |
| cmp_gain | >= 10  | 13.78 | 17.61 | 17.61 | 4 | CI-57a9cc7 |
| cmp_gain_cm_low | >= 10  | 11.41 | 17.52 | 17.52 | 4 | CI-57a9cc7 |
| cmp_gain_cm_high | >= 10  | 13.07 | 17.35 | 17.35 | 4 | CI-57a9cc7 |
| cmp_delay | <= 20 ns | 0.8853 | 1.196 | 1.971 | 4 | CI-57a9cc7 |
| cmp_input_cap | <= 30 fF | 23.35 | 24.45 | 26.97 | 4 | CI-57a9cc7 |
| cmp_off_current | <= 10 nA | 1.273 | 2.33 | 3.912 | 4 | CI-57a9cc7 |
| cmp_on_current | <= 74 uA | 9.855 | 14.84 | 20.62 | 4 | CI-57a9cc7 |
| cmp_outp_en_low | <= 0.1 V | 7.168e-09 | 8.855e-09 | 8.831e-08 | 4 | CI-57a9cc7 |
| drv_move | <= 5 ns | 1.985 | 2.397 | 3.273 | 4 | CI-57a9cc7 |
| drv_skew | <= 1 ns | 0.3167 | 0.4854 | 0.8446 | 4 | CI-57a9cc7 |
| drv_overlap | >= 0.001 ns | 0.1691 | 0.2669 | 0.4645 | 4 | CI-57a9cc7 |
| drv_alloff | <= 0 ns | 0 | 0 | 0 | 4 | CI-57a9cc7 |
| drv_leak | <= 0.01 V | 0.0001272 | 0.0002473 | 0.0002473 | 4 | CI-57a9cc7 |
| drv_decode | <= 0  | 0 | 0 | 0 | 4 | CI-57a9cc7 |
| drv_static_current | <= 50 nA | 1.866 | 1.866 | 10.4 | 4 | CI-57a9cc7 |
| drv_clock_current | <= 2 uA | 1.72 | 1.72 | 1.72 | 1 | CI-57a9cc7 |
| cmp_enable | <= 400 ns | 50 | 50 | 50 | 4 | CI-57a9cc7 |
| logic_power | <= 15 uA | 9.09 | 9.09 | 9.09 | 1 | CI-57a9cc7 |
| logic_gl_failures | <= 0  | 0 | 0 | 0 | 1 | CI-57a9cc7 |
| mc_cell_sigma | >= 4.5 <= 5 % | 4.797 | - | 4.797 | 1 | CI-57a9cc7 |
| mc_full_scale | >= 0.76 <= 0.84 V | 0.7748 | - | 0.8277 | 40 | CI-57a9cc7 |
| model_ref_inl | <= 0.001 LSB | 0 | 0 | 0 | 1 | CI-57a9cc7 |
| model_ref_order | >= 1  | 1 | 1 | 1 | 1 | CI-57a9cc7 |
| model_ref_fs | <= 1 ppm | 0 | 0 | 0 | 1 | CI-57a9cc7 |
| model_ref_settle | <= 0.1 ns | 0.085 | 0.085 | 0.085 | 1 | CI-57a9cc7 |
| power_transistors | <= 0.273 mW | 0.121 | 0.121 | 0.121 | 1 | CI-57a9cc7 |
| ref_branch_current | >= 4 <= 8 uA | 4.78 | 5.586 | 6.275 | 4 | CI-57a9cc7 |
| ref_state_error | <= 0.1 % | 4.831e-05 | 7.43e-05 | 7.43e-05 | 4 | CI-57a9cc7 |
| ref_startup_off | <= 0.1 % | 2.867e-16 | 1.636e-11 | 8.194e-09 | 4 | CI-57a9cc7 |
| ref_settle | <= 5 us | 3.94 | - | 3.94 | 1 | CI-57a9cc7 |
| ref_opamp_gain | >= 80 dB | 82.84 | 86.91 | 86.91 | 4 | CI-57a9cc7 |
| ref_opamp_offset | <= 100 uV | 9.115 | 9.115 | 18.51 | 4 | CI-57a9cc7 |
| ref_opamp_error_drift | <= 60 uV | 11.35 | 11.35 | 13.71 | 4 | CI-57a9cc7 |
| ref_loop_phase_margin | >= 60 deg | 68.41 | 71.94 | 74.78 | 4 | CI-57a9cc7 |
| ref_opamp_headroom | >= 100 mV | 146.1 | - | 356.8 | 3 | CI-57a9cc7 |
| ref_unit_m1_headroom | >= 50 mV | 77.32 | 92.92 | 92.92 | 4 | CI-57a9cc7 |
| ref_unit_m2_headroom | >= 50 mV | 318.8 | 503.7 | 663.7 | 4 | CI-57a9cc7 |
| ref_unit_switch | >= 50 mV | 131 | 329.2 | 510.6 | 4 | CI-57a9cc7 |
| ref_vbc_sink | >= 50 mV | 78.64 | 317.4 | 555.2 | 4 | CI-57a9cc7 |
| ref_opamp_current | <= 10 uA | 6.279 | 6.279 | 6.279 | 1 | CI-57a9cc7 |
| ref_branches_current | <= 16 uA | 13.98 | 13.98 | 13.98 | 1 | CI-57a9cc7 |
| ref_startup_current | <= 0.5 uA | 0.3582 | 0.3582 | 0.3582 | 1 | CI-57a9cc7 |
| ref_curvature | <= 30 ppm/C | 17.37 | 17.37 | 18.02 | 3 | CI-57a9cc7 |

## Power

At tt, 1.8 V, 27 C, after calibration, comparator off, code held, 10 MHz clock running
(CI-57a9cc7):

| Part | Power | Source |
|---|---|---|
| Reference core and op-amp | 37.1 uW | power_split |
| Unit array | 80.2 uW | power_split |
| Sub-DAC | 0.6 uW | power_split |
| Latch row and switch drivers | 3.0 uW | power_split |
| Comparator (off) | 0.0 uW | power_split |
| Logic (standard cells, clock gated) | 16.4 uW (9.09 uA) | logic_flow (OpenROAD report_power, typical Liberty) |
| **Total** | **0.137 mW** (limit 0.3 mW) | sum of the two benches |

The startup bench's own power figure (transistors, its power window after READY) is
0.121 mW at tt. With a random code every cycle the logic draws 32.5 uA, with every code bit
toggling every cycle 42.7 uA (logic_flow).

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

So READY rises 32.5 us after the release of RST_N at 10 MHz. After READY a clock gate stops
every register of the logic but the route register, which has a gate of its own that passes
only the edges where the decoded route changes; a new code set up before a rising edge
reaches the switches on that edge. A new RST_N pulse recalibrates.

## Area

| Part | Area | Source |
|---|---|---|
| Unit array with dummies (drawn) | 7,911 um2 (73.5 x 107.7 um) | layout/array.py, signoff/array.toml (CI-57a9cc7: drc, lvs, pex passed) |
| Reference core (estimate) | about 16,500 um2 | tools/device_area.py |
| Op-amp (estimate) | about 7,700 um2 | tools/device_area.py |
| Loads (estimate) | about 3,000 um2 | tools/device_area.py |
| Latch row (estimate) | about 2,100 um2 | tools/device_area.py |
| Comparator (estimate) | about 3,600 um2 | tools/device_area.py |
| Sub-DAC (estimate) | about 400 um2 | tools/device_area.py |
| Logic, placed and routed | 30,718 um2 of cells in a 73,165 um2 die (40 % utilisation) | logic_flow (CI-57a9cc7; die area from its flow report, finish__design__die__area) |

The estimates are device footprints times 2 for wells, taps and wiring (an assumption, stated
in tools/device_area.py), until those blocks are drawn. In all about 114,000 um2, of which the
logic is two thirds.

## Plots

Made by `doc/plots.py` from CI-57a9cc7's run folder (`python3 doc/plots.py SPEC --stamp
CI-57a9cc7`), each stamped with the run:

- `doc/inl_dnl.png`: INL and DNL before and after calibration, tt (transistors, extracted
  array) and the mc sample of largest INL (ss_cold sample 37, 0.786 LSB; model);
- `doc/startup.png`: the power-up transient at tt (VDD, READY, OUT);
- `doc/settle.png`: the full-scale step into 2 pF at tt with the +-0.5 LSB band;
- `doc/fs_temp.png`: full scale against temperature at tt, ss_cold and ff_hot;
- `doc/array_layout.png`: the drawn array (layout/plot.py).
