Second review of the plan: cases
================================

Cases found by reading the plan and the specification (issue 4), entered here where they
held for the plan, in the project's own words. The review table with every finding's test,
figure and run is ``docs/review.md``.

Case 1: no row showed that the transistor calibration finds a correct order
---------------------------------------------------------------------------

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
  the mean-removed d_k with the mean-removed unit currents that the same run's natural-order
  sweep measures: ``dk_err_lsb``. The project row ``cal_dk`` bounds it at 1/8 LSB on the
  mismatch samples at typical, where the unit errors are large enough for an inverted
  comparator or sign to fail it.
