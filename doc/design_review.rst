Design review table
===================

Every finding of the reviews of the plan (R1 to R5 and case 1 of the second review), of
the first cut (R6 to R13) and of the landing that met the specification (R14 to R26), each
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
