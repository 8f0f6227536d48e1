# Design review table

The findings of the plan's review (`design-review.md` in the lead's shared folder, R1 to R5)
and of the second review (issue 4), each with the test or run that shows it, its figure, the
run that made the figure, and its status. Figures without a named folder are from the in-session clean-clone CI
run of commit 586b3c4 (2026-12-21, `signoff run signoff/dac8.toml`), before the startup
bench's sweep step went from 20 ns to 60 ns; block-run figures name their run folder.

| Finding | Test or run | Figure (corner) | Status |
|---|---|---|---|
| R1: READY rose before the code reached the output | `startup` holds code 0xA5 (ten MSB units) and prints `ready_err_lsb` at every corner; `logic_sim` checks the routes equal the decoded code on the four edges before READY | ready_err_lsb 0.071 (tt), 0.065 (ss_cold), 0.121 (ss_hot), 0.051 (ff_hot), limit 0.5; logic_sim failures 0 | met |
| R2: CAL nodes could not settle with the comparator attached | `calnode` (a 1-LSB sub-DAC step with the comparator clocked and enabled, residue at the deciding edge, limit 1/32 LSB); `cmp_offset` (40 mismatch samples, sigma <= 3.75 mV) and `cmp_noise` (<= 0.625 mV) | offset sigma 3.33 mV (tt), 3.47 mV (ss_cold); noise <= 0.19 mV (block run, build/work/cmp); calnode residue 0.0031 LSB at ss_hot, 0.00004 at tt (lead's run after the bench was mended, build/work/lead-cal; notes/calnode-meas.md) | residue, offset and noise met; input capacitance 43 to 45 fF per input against the 30 fF share asked of the comparator (pending) |
| R3: the sub-DAC had no DUMP and no driver | `subdac` (17 codes, step error <= 1/32 LSB, monotonic, every cell's drain above the node it is switched to) and `drv_timing` (decode, make-before-break, no all-off state) | tt: step error 0.008 LSB, monotonic, range 0.997 LSB (lead's run, build/work/lead2); drv: all-off 0 ns, decode errors 0 at every corner (block run) | met at tt; other corners in the results table |
| R4: the reference could stay at zero current | `ref_start`: +-3 sigma offset source, VDD ramps of 1 us and 100 us, .op without nodesets, at every corner | state error <= 5e-4 %, start-up leakage <= 8e-9 %, VBP settled 3.88 us after VDD = 1.62 V at ss_cold (block run, build/work/ref) | met |
| R5: the op-amp's error is multiplied thirteen times into full scale | `drift` (box method, -40 to 85 C, code 255 minus code 0) at tt, ss_cold, ff_hot; `ref_opamp` (gain, input error over temperature) | fs_drift_ppm 17.9 (tt), 18.2 (ss_cold), 17.0 (ff_hot), limit 80 (stretch 40); op-amp gain >= 82.7 dB, input-error change <= 13.8 uV | met |
| Second review, case 1: no row showed the transistor calibration finds a correct order | CMP_OUT = 1 defined as V(CALA) > V(CALB); `startup` reads back every SAR's s1, s2 and prints `dk_err_lsb` (mean-removed d_k against the same run's unit currents); project row `cal_dk` on the five mismatch samples at tt, limit 1/8 LSB | nominal corners: 0.049 (tt), 0.048 (ss_cold), 0.096 (ss_hot), 0.031 (ff_hot); samples: see the results table | row built; judged on the samples |
