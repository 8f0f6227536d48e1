Design review table
===================

Every finding of the reviews of the plan (R1 to R5 and case 1 of the second review), of
the first cut (R6 to R13) and of the landing that met the specification (R14 to R26), and the
modes (power-down and mute), each
with the test or run that covers it, its figure, the run that made the figure, and its
status. The findings are in the design review document of the plan; this table is the
project's answer.

Runs named below:

* **CI-586b3c4**: ``.ci/run`` on a clean clone of commit 586b3c4 (2026-12-21, schematic
  netlists, first cut).
* **block runs of 2026-12-22**: ``signoff sim signoff/dac8.toml BENCH --corner C``,
  schematic, the netlists of commit af34f1a and later.
* **CI-fede59d**, **CI-e461339**: ``.ci/run`` on clean clones of those commits (2026-12-22).
* **CI-6b64ff0**: ``.ci/run`` on a clean clone of commit 6b64ff0 (2026-12-22, from 18:09 UTC,
  empty HOME).
* **CI-57a9cc7**: ``.ci/run`` on a clean clone of commit 57a9cc7 (2026-12-23, from 01:42 UTC,
  empty HOME; SIGNOFF PASS for both configurations, 68.8 minutes). In it, at every corner:
  order_match 1, cal_dk 0.027 to 0.048 LSB, inl_units 0.005 to 0.014 LSB (R8); settling
  209.9 to 275.3 ns (R6); the array drawn at L 3.25 um, 7,911 um2 (R12); full scale 0.775 to
  0.828 V over the 40 mc samples (R13); power 0.121 mW plus the logic's 16.4 uW (R9).
* **CI-52cb945**: ``.ci/run`` on a clean clone of commit 52cb945 (2026-12-23, from 09:10 UTC,
  empty HOME; SIGNOFF PASS for both configurations, 85 of 85 rows and 5 of 5 planted faults
  of signoff/dac8.toml, 66.1 minutes), the run that the README and the datasheet now name.
* **the stopped clean-clone run of 2e9d848**: ``.ci/run`` on a clean clone of commit 2e9d848
  (2026-12-23, from 21:24 UTC, empty HOME), stopped after 78 minutes while the nine startup
  runs were in their sweeps; the benches that had finished are quoted from its run folders.

.. list-table::
   :header-rows: 1
   :widths: 14 30 36 20

   * - Finding
     - Test or run
     - Figure (corner, run)
     - Status
   * - R1: READY rose before the code reached the output
     - ``startup`` holds code 0xA5 (ten MSB units) and prints ``ready_err_lsb`` at every
       corner; ``logic_sim`` checks that the routes equal the decoded code on the four edges
       before READY
     - ready_err_lsb 0.071 (tt), 0.065 (ss_cold), 0.121 (ss_hot), 0.051 (ff_hot), limit 0.5
       (CI-586b3c4); logic_sim failures 0
     - met; re-measured where CI-fede59d finished (README)
   * - R2: the CAL nodes could not settle with the comparator attached
     - ``calnode`` (a 1-LSB sub-DAC step with the comparator clocked and enabled, residue at
       the deciding edge, limit 1/32 LSB); ``cmp_offset`` (40 mismatch samples, sigma <=
       3.75 mV) and ``cmp_noise`` (<= 0.625 mV)
     - residue 0.0031 LSB at ss_hot (first cut, block run of 2026-12-22); offset sigma 3.33 mV
       (tt), 3.47 mV (ss_cold); noise <= 0.19 mV (first cut's block run)
     - met on the schematic; extracted array: see R7
   * - R3: the sub-DAC had no DUMP and no driver
     - ``subdac`` (17 codes, step error <= 1/32 LSB, monotonic, every cell's drain above the
       node it is switched to) and ``drv_timing`` (decode, make-before-break, no all-off state)
     - step error 0.008 LSB at tt, monotonic; drv all-off 0 ns, decode errors 0 at every
       corner (first cut's block runs)
     - met; re-measured where CI-fede59d finished (README)
   * - R4: the reference could stay at zero current
     - ``ref_start``: +-3 sigma offset source, VDD ramps of 1 us and 100 us, ``.op`` without
       nodesets, at every corner
     - state error <= 5e-4 %, start-up leakage <= 8e-9 %, VBP settled 3.88 us after VDD =
       1.62 V at ss_cold (first cut's block run)
     - met; re-measured where CI-fede59d finished (README)
   * - R5: the op-amp's error is multiplied thirteen times into full scale
     - ``drift`` (box method, -40 to 85 C, code 255 minus code 0) at tt, ss_cold, ff_hot;
       ``ref_opamp`` (gain, input error over temperature)
     - fs_drift_ppm 17.9 (tt), 18.2 (ss_cold), 17.0 (ff_hot), limit 80, stretch 40
       (CI-586b3c4); op-amp gain 84.8 dB, input-error change 13.0 uV at ss_cold
       (block run of 2026-12-22)
     - met
   * - Second review, case 1: no row showed that the transistor calibration finds a correct
       order
     - CMP_OUT = 1 defined as V(CALA) > V(CALB); ``startup`` reads back every SAR's s1, s2;
       rows ``cal_dk`` (every corner) and ``cal_dk_mismatch`` (five samples at tt), limit
       1/8 LSB
     - see R8
     - built; met where run (see R8)
   * - R6: the OUT node carried 370 fF, so settling failed at ss_hot
     - ``dac8_array`` rebuilt (tools/gen_netlists.py): one cascode per unit at 4 LSB currents
       a um, switches W 0.55 (MSB) and 0.42 um; ``array_dc`` prints ``array_cout_ff`` (every
       unit on, row ``array_cout`` <= 100 fF) and ``array_knee_mv`` (row ``array_knee`` >= 50
       mV); ``ref_opamp`` prints the unit's M1, M2 and switch margins; ``settling``
     - extracted array: OUT 52.0 to 88.9 fF over the corners with 2 pF on VBC (104 fF at
       ss_hot without it; block runs of 2026-12-22), knee 405 mV at ss_hot; M1 margin 76 mV
       (ss_hot) to 92 mV (ss_cold, CI-fede59d); settling 267.3 ns at ss_hot, 228.5 at tt
       (CI-fede59d; 310 ns before)
     - met on the extracted array
   * - R7: the CAL nodes would not settle once the array was drawn
     - the switch row unloads the CAL nodes (switches of 0.55 and 0.42 um); ``calnode`` at
       ss_hot on the extracted array; CALA/CALB drawn as a pair
     - CALA and CALB 20.7 to 21.4 fF of the extracted array (signoff/array.toml,
       array_nodes); comparator input 23 to 27 fF (notes/cmp-input-cap.md); residue 0.0037
       LSB at ss_hot on the extracted array (block runs of 2026-12-22)
     - met
   * - R8: nothing showed that the transistor calibration chose the right order
     - ``startup`` adds known errors to three units at every corner (bench stimulus) and
       prints ``order_match`` (rows ``order_match``, ``order_match_mismatch``),
       ``inl_units_lsb`` (rows ``inl_units``, ``inl_units_mismatch``, <= 0.05 LSB) and the
       clamp-aware ``dk_err_lsb`` with ``sar_clipped``; a transient that ends early fails the
       bench; notes/cal-order-unsettled-sweep.md (sample 5 of CI-586b3c4)
     - tt: order_match 1, cal_dk 0.027 LSB, inl_units 0.008 LSB, INL 0.295 -> 0.192 LSB
       (``make startup`` at tt, 2026-12-22); ss_cold and two tt samples alike (CI-e461339)
     - met where run; every corner in the next whole CI run
   * - R9: the power row leaves out the logic
     - ``rtl/dac8_logic.sv``: after READY a clock gate (``dac8_clkgate``, the kit's
       sky130_fd_sc_hd__dlclkp_1 in the flow) stops 270 of its 308 registers, and the route
       register's own gate passes only the edges where the route changes; ``logic_sim``
       checks that the gated clock stops and that a new code still reaches the routes on the
       next edge; ``logic_flow`` (Yosys and OpenROAD) reads the power at 10 MHz after READY,
       row ``logic_power`` <= 15 uA; ``power_split`` bounds the transistors at 0.273 mW
       (row ``power_transistors``), so that the sum stays within 0.3 mW; planted fault: the
       route register on the gated clock
     - logic 9.09 uA with the code held (32.49 uA with a random code every cycle), setup
       slack 20.1 ns, hold slack 0.112 ns, no violations, 0 failures on the routed netlist
       (CI-6b64ff0); transistors 0.121 mW (power_split, CI-6b64ff0): 0.137 mW in all
       (notes/flow-power-clock-tree.md: 17.47 uA before the route register's gate)
     - met
   * - R10: the poly resistors do make noise (finding wrong as stated); the CAL nodes' kT/C
     - ``mc`` adds 2kT/C of 100 fF per CAL node to the comparator's ``.noise``
     - 0.254 mV of kT/C at -40 C, 0.276 to 0.280 mV in all (mc run at ss_cold,
       ``make mc SEEDS=40``, 2026-12-22)
     - met
   * - R11: CI would run past its limit
     - sweep back at 20 ns a code; ``mc`` on the model, not transients (23 s a sample); the
       README keeps each bench's time
     - the startup bench's sweep from its operating point with PWL lines and 20 natural codes
       held 500 ns (notes/sim-sweep-points.md), the array's nets numbered in the schematic's
       order (notes/sim-klu-numbering.md): startup runs of 51 to 55 min under CI load, and
       CI-57a9cc7 (the clean-clone run of commit 57a9cc7, 2026-12-23, empty HOME) took 68.8
       minutes in all, SIGNOFF PASS (README, bench times)
     - met
   * - R12: the rows on the extracted array passed on the schematic
     - ``layout/array.py`` draws the array; ``signoff/array.toml`` (kind analog) runs drc,
       lvs and pex; ``dac8_array`` has its layout key in ``signoff/dac8.toml``
     - signoff/array.toml: SIGNOFF PASS (drc, lvs, pex, a planted open gate caught), area
       7,580 um2; every bench of signoff/dac8.toml but mc simulates the extraction
     - met
   * - R13: full scale moved by -20 % to +16 % over five mismatch samples
     - ``m=N mult=N`` on every matched parallel device (dac8_bgr, dac8_opamp); ``mc`` prints
       ``fs_v`` per sample, row ``mc_full_scale`` (0.76 to 0.84 V, every one of 40 samples at
       ss_cold)
     - 1.7 % sigma, 0.773 to 0.828 V over 40 samples at ss_cold with the reference's 1:24
       core (CI-fede59d; 2.5 % and two samples out with 1:8: notes/ref-full-scale-mismatch.md)
     - met

   * - R14: ``model_agreement`` compared the transistors with themselves
     - ``startup``: the model's inputs from a block operating point of the same core and
       draw, run last in the bench's ngspice run (unit and sub-DAC currents at their
       cascodes, R_L, R_A, R_B from test currents), and the comparator's offset from its
       block benches at the corner without mismatch; the model calibrates through the RTL
       and chooses its own order. Rows ``model_dk_diff`` (<= 1/8 LSB), ``model_inl_own``
       (<= 0.15 LSB), ``model_draw`` (<= 0.05 LSB), each at every corner and on the five tt
       samples; ``model_order_match`` printed (notes/model-order-match.md)
     - model_diff_lsb 0.0050 to 0.0139 LSB; model_dk_diff 0 at the four corners, 1/16 LSB on
       each tt sample; model_inl_own 0.0043 to 0.0790 LSB; model_draw 0.0018 to 0.0057 LSB;
       the model's own order equals the captured one at the four corners, on none of the
       five samples (CI-52cb945)
     - met
   * - R15: the logic's slack had no derate
     - ``flow/constraint.sdc`` sets ``set_timing_derate -early 0.95 -late 1.05``, which every
       step of the flow and both timing corners read; ``logic_flow`` stops where the final
       SDC lacks it; a buf_2 at every port (notes/flow-derate-removal.md,
       notes/flow-port-cells.md)
     - setup slack 20.10 ns, hold slack 0.092 ns with the derate, no violations, 0
       gate-level failures (CI-52cb945); without repair the old layout had a hold slack of
       -0.166 ns at the slow corner, 50 reset removal checks
     - met
   * - R16: no planted fault in a circuit
     - ``tests/cases/fault_opamp_pair_length.patch`` (one op-amp input device at L 8 instead
       of 6, caught by ``ref_opamp_offset``) and ``tests/cases/fault_load_rl_length.patch``
       (R_L drawn and netlisted 70 um long, caught by ``mc_full_scale_short``, the first two
       mc samples, through the model's block inputs on the extracted loads)
     - both caught, with the logic's two, the model's one and the layout's one: faults 5 of 5
       (CI-52cb945) and 1 of 1 (signoff/array.toml)
     - met
   * - R17: the crossings were not run
     - ``make crossings`` (``signoff/crossings.toml``): every block bench at the six
       crossings; the comparator's second stage on a regular-V_th pair
       (notes/cmp-stage2-headroom.md), the op-amp's pair well at VDD and its sources at W/L 4
       (notes/ref-opamp-crossings.md), the latch row's pull-ups (notes/drv-skew-wire-load.md),
       ``array_dc``'s knee search up to VDD (notes/array-dc-knee-range.md)
     - every bounded block row met at the six crossings; see the crossings table below
     - met, with the rows bound at tt alone listed below
   * - R18: project files spoke of people and runs outside the project
     - runs named by command, commit and date; no ruled comment lines; the opening summaries
       of the startup and mc benches, the model and the RTL cut
     - no project file names them (the before-stop check of the tree)
     - met
   * - R19: the sub-DAC's cascode saturation was bound by no row
     - ``subdac`` prints each cell's source and cascode margin in every one of the 17 states;
       row ``subdac_saturation`` (>= 50 mV)
     - least margin 165 mV (ss_hot) to 180 mV (ff_hot); 159 mV at ss_cold_rlow (CI-52cb945, crossings)
     - met
   * - R20: a wake with VBP railed takes about 10 us at ss_cold
     - the reference is parked with the mirror cut at its cascodes (VBC to VDD) and both
       plates of the Miller capacitor at VSS, and two coupling capacitors restart the
       op-amp's bias on PD's fall (notes/pd-wake-parking.md); ``wake`` (the core, outside CI)
       sized the logic's wait at 80 edges; rows ``wake_time`` (<= 10 us) and ``wake_error``
       (<= 0.5 LSB) on the startup bench's nominal runs, the whole circuit with the logic
     - core wake, VBP within 0.1 %: 4.32 (tt), 5.54 (ss_cold), 4.11 (ss_hot), 3.61 (ff_hot),
       6.21 us (sf_cold) (wake bench, block runs at ab66e28 and 9403bec); whole circuit:
       READY 8.41 us after PD fell at every corner, OUT 0.012 / 0.019 / 0.026 / 0.009 LSB
       from its final level at READY (tt / ss_cold / ss_hot / ff_hot, CI-9c70f10)
     - met
   * - R21: the start-up would inject and the op-amp's bias keep itself running in
       power-down
     - Y forced high, X low, the injector's source cut, the always-on sources off; PB to VDD,
       N1 to VSS; the VBC sink and XMCF cut; ``pd_current`` (the core from the running state,
       by block, CLK running and stopped), rows ``pd_current_analog`` and
       ``pd_current_analog_stopped`` (<= 0.5 uA at tt); planted fault ``pd_xmcf_uncut``
     - 0.0019 uA with CLK running, 0.0015 uA stopped, at tt (CI-9c70f10); at most 0.011 uA
       at the other corners (``signoff sim`` at 1a02c22); the fault reads 54.7 uA at tt. The planted slip
       of an unforced Y moves no current, because the injector's source is cut as well
       (notes/pd-fault-startup-y.md); it is a listed miss in ``signoff/pending``
     - built; one planted case a listed miss
   * - R22: ``model_order_match`` bound as an equality would fail
     - printed, not bound; ``model_dk_diff`` and ``model_inl_own`` bound (R14)
     - see R14
     - met
   * - R23: the power-down current left out the logic
     - a root clock gate in front of every register but the four synchronisers; clock
       trees on the gates' outputs only, without latency balance
       (notes/flow-power-down-clock-running.md); rows ``logic_pd_power`` and
       ``logic_pd_leakage`` (<= 1.5 uA at tt, the logic's share of the 2 uA in all)
     - 1.076 uA with CLK running, 0.010 uA with it stopped (logic_flow in the stopped
       clean-clone run of 2e9d848); the synchronisers' clock pins are 0.91 uA of it
     - met in that run
   * - R24: the natural sweep is needed and the wake costs CI time
     - the natural sweep stays; the wake is appended to the four nominal startup runs
       only; the bench's limit rose to 110 minutes a run
     - CI-77a945a took 104.6 minutes (rows 98.8, planted faults 5.2) with the startup bench's
       power-up transients at ngspice's trtol of 7, which its XSPICE devices had held at 1;
       its nine startup runs took 67.4 to 79.3 minutes, against 95.6 to 108.1 in the run of
       07a6134 (notes/ci-time-startup-load.md, notes/sim-xspice-trtol.md)
     - open: CI's time over the 90 minutes aimed at
   * - Mute (architecture, Modes)
     - MUTE after the latches sends every OUT unit to DUMP, DUMP first; ``mute`` (the core,
       extracted array, 2 pF) and ``drv_timing``'s MUTE edges at every clock phase; rows
       ``mute_on``, ``mute_off`` (<= 300 ns), ``mute_overshoot`` (<= 0.5 LSB), ``mute_row``
     - on 228.8 / 251.6 / 267.2 / 202.7 ns, off 234.8 / 254.6 / 275.1 / 209.7 ns, overshoot
       at most 0.0027 LSB (tt / ss_cold / ss_hot / ff_hot, CI-9c70f10, as in the block runs at 3777279 and 1a02c22); drv_alloff
       0, mute errors 0 at the four corners and fs_hot (0312821)
     - met
   * - R25: clocks and logic outputs came from ideal sources
     - CLK through a sky130_fd_sc_hd__clkbuf_2 and every route, SUB and CMP_EN line through
       the buf_2 that the flow puts at the logic's ports, as transistors, in ``startup``,
       ``cmp_offset``, ``cmp_timing``, ``drv_timing``, ``calnode``, ``settle``,
       ``power_split`` and the comparator of ``mc``; a bench holding one block loads the
       clock buffer with the other blocks' share of the net
     - drv_move 3.00 ns, drv_skew 0.79 ns at ss_cold (latch row's pull-ups at L 0.8,
       notes/drv-skew-wire-load.md); cmp_delay at most 2.04 ns; ready_error at most 0.023 LSB
       (CI-52cb945)
     - met
   * - R26: the undrawn blocks carried no estimated wire loads
     - each undrawn block's schematic carries its share of the planned floorplan's wires at
       0.1 fF/um, the length beside each (notes/wire-loads-floorplan.md): CALA and CALB
       10.5 fF a node, VBP and VBC, the taps, CLK, the route and switch lines, OUT and DUMP
     - calnode residue at most 0.0061 LSB (ss_hot); settling at most 275.4 ns; loop phase
       margin at least 66.2 deg; drv_clock_current 1.88 uA at tt (CI-52cb945)
     - met on the schematic blocks
   * - Documents: INL without the bench's unit errors named, drift without its view,
       RST_N's release unstated
     - words beside the figures and in the RST_N and READY rows
     - schematic drift 27.4 to 27.7 ppm/C (``signoff sim ... drift --schematic``, c8b479c)
     - met


Second review of the plan, case 1: no row showed that the transistor calibration finds a correct order
-----------------------------------------------------------------------------------------------------

Held for the plan. The comparator's output polarity was not stated, and no row compared what
the transistor calibration measured with the truth: the ``inl`` row runs without mismatch
(any order passes), ``model_agreement`` gives the model the order the transistors chose, and
``mc`` uses the model and the RTL, not the transistor comparator, sub-DAC and routing. An
inverted comparator or a swapped sub-DAC sign would run every SAR to one end, give s1 = s2
and d_k = 0 for every unit, keep the natural order, and pass every row while shipping an
uncalibrated chip.

What the project does:

* The polarity is defined at the interface: ``CMP_OUT = 1`` means V(CALA) > V(CALB)
  (``spice/dac8_cmp.spice``, ``rtl/dac8_logic.sv``); the SAR raises the sub-DAC value, whose
  positive sign puts current on CALB.
* The ``startup`` bench reads back, from the transient, the last trial and the last decision
  of each of the 30 SARs (s1 and s2 of every MSB unit), forms d_k = s1 - s2, and compares
  each with what a correct SAR returns for the unit currents that the same run's
  natural-order sweep measures, the sub-DAC's clamp included (``dac8ref.ideal_d``; review
  R8): ``dk_err_lsb``. The project rows ``cal_dk`` (every corner, three units with the
  bench's known errors) and ``cal_dk_mismatch`` (the five samples at typical) bound it at
  1/8 LSB; ``order_match`` compares the captured order with ``dac8ref``'s greedy order of
  the d_k read back.


Crossings
---------

Each block's benches once at the six crossings that the ranges allow (``make crossings``,
``signoff/crossings.toml``): ss_cold_rlow (ss, 1.62 V, -40 C, resistors and capacitors low),
ff_hot_lowv (ff, 1.62 V, 85 C, low), ff_hot_rhigh (ff, 1.62 V, 85 C, high), sf_cold (sf,
1.62 V, -40 C, high), fs_hot (fs, 1.62 V, 85 C, high) and ff_cold_hiv (ff, 1.98 V, -40 C,
low). Runs: ``signoff sim signoff/crossings.toml BENCH --corner CROSSINGS --samples 0`` on
2026-12-23, the comparator and sub-DAC benches at 4a719ad, the latch row, CAL-node and
settling benches at 76d58c7, the reference, op-amp, array and drift benches at 96fb179
(schematic blocks, extracted array). The first run of the same benches (at f716d9d) missed
the comparator's gain (7.1 at fs_hot; 3.9 at its low input common mode there, 8.9 and 9.4 at
fast-hot low supply), the op-amp's gain (76.7 dB at fs_hot) and headroom (99.0 mV at
sf_cold), and could not find the array's knee at ff_cold_hiv. The least figure over each
row's items, at each crossing:

.. list-table::
   :header-rows: 1

   * - Row (bound)
     - ss_cold_rlow
     - ff_hot_lowv
     - ff_hot_rhigh
     - sf_cold
     - fs_hot
     - ff_cold_hiv
   * - cmp_gain (>= 10)
     - 14.6
     - 17.2
     - 18.6
     - 13.7
     - 19.8
     - 35.9
   * - cmp_gain_cm_low (>= 10)
     - 14.8
     - 15.7
     - 16.6
     - 13.8
     - 13.9
     - 36.1
   * - cmp_gain_cm_high (>= 10)
     - 13.6
     - 16.9
     - 18.5
     - 12.8
     - 19.8
     - 35.5
   * - cmp_noise (<= 0.625 mV)
     - 0.130
     - 0.161
     - 0.151
     - 0.130
     - 0.149
     - 0.090
   * - cmp_delay (<= 20 ns)
     - 2.03
     - 1.34
     - 1.34
     - 1.97
     - 1.53
     - 0.79
   * - cmp_input_cap (<= 30 fF)
     - 25.4
     - 28.8
     - 28.1
     - 25.3
     - 28.6
     - 25.2
   * - cmp_enable (<= 400 ns)
     - 50
     - 50
     - 150
     - 50
     - 50
     - 150
   * - drv_move (<= 5 ns)
     - 3.00
     - 2.20
     - 2.20
     - 2.88
     - 2.35
     - 1.81
   * - drv_skew (<= 1 ns)
     - 0.79
     - 0.46
     - 0.46
     - 0.76
     - 0.51
     - 0.29
   * - drv_overlap (>= 0.001 ns)
     - 0.44
     - 0.254
     - 0.254
     - 0.46
     - 0.254
     - 0.154
   * - calnode_residue (<= 0.03125 LSB)
     - 0.00016
     - 0.00094
     - 0.0057
     - 0.0024
     - 0.0091
     - 0.0014
   * - subdac_step (<= 0.03125 LSB)
     - 0.0057
     - 0.0082
     - 0.0115
     - 0.0048
     - 0.0109
     - 0.0054
   * - subdac_saturation (>= 50 mV)
     - 159
     - 166
     - 174
     - 163
     - 176
     - 193
   * - settling (<= 300 ns)
     - 192.7
     - 213.4
     - 283.5
     - 256.3
     - 281.8
     - 196.5
   * - array_cout (<= 100 fF)
     - 49.5
     - 97.1
     - 94.1
     - 38.3
     - 94.0
     - 72.9
   * - array_knee (>= 50 mV)
     - 420.6
     - 383.8
     - 423.2
     - 464.9
     - 409.5
     - 804.6
   * - array_rout (>= 6 GOhm)
     - 28.8
     - 10.8
     - 21.0
     - 78.6
     - 19.9
     - 41.5
   * - drift (<= 80 ppm/C)
     - 24.0
     - 23.1
     - 22.2
     - 20.7
     - 23.3
     - 22.2
   * - ref_curvature (<= 30 ppm/C)
     - 18.0
     - 18.1
     - 17.5
     - 19.3
     - 18.1
     - 18.1
   * - ref_opamp_gain (>= 80 dB)
     - 84.8
     - 86.1
     - 85.5
     - 83.1
     - 85.2
     - 87.4
   * - ref_opamp_headroom (>= 100 mV)
     - 153.4
     - 338.5
     - 346.5
     - 130.6
     - 253.5
     - 542.4
   * - ref_loop_phase_margin (>= 60 deg)
     - 65.5
     - 65.1
     - 73.0
     - 73.0
     - 73.0
     - 66.2
   * - ref_opamp_offset (<= 100 uV)
     - 17.1
     - 12.2
     - 11.4
     - 18.1
     - 10.7
     - 13.8
   * - ref_unit_m1_headroom (>= 50 mV)
     - 74.8
     - 70.1
     - 87.9
     - 93.6
     - 83.2
     - 110
   * - ref_vbc_sink (>= 50 mV)
     - 54.6
     - 211.8
     - 245.5
     - 51.1
     - 276.5
     - 411.2
   * - ref_settle (<= 5 us)
     - 3.09
     - 2.09
     - 2.98
     - 3.78
     - 2.92
     - 1.95

Every other bounded block row (comparator offset and hysteresis at no mismatch, off and on
current, the latch row's decode, all-off time, leakage and static current, the sub-DAC's
monotonicity, the array's headroom, the reference's state error, branch current and
start-up leakage, the op-amp's error drift, the unit's cascode and switch margins) held at
all six crossings. Three rows that the architecture bounds at tt alone (its power budget
at 1.8 V, 27 C) are over their tt figures at some crossings, for information and not
mended: ``ref_branches_current`` 16.85 uA at ss_cold_rlow and 16.70 at ff_cold_hiv (16 at
tt), ``ref_startup_current`` 0.622 uA at ff_cold_hiv (0.5), ``drv_clock_current`` 2.11 uA at
ff_cold_hiv (2). The whole circuit (``startup``) is not run at the crossings: its rows are
judged at the four corners in CI.
