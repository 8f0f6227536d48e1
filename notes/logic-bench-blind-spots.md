# logic_sim: two blind spots found by planted faults

Each change below was planted in `rtl/dac8_logic.sv` by hand and the bench run on 68 sets.

**1. A race at the end of each set.** The first run counted 207 failures on a correct
design, all "decode" on the set's last edge. Cause: the monitor checks 1 ns after each
rising edge, but the main loop read the next set (new expected ranks) at the edge itself.
Fix: the main loop waits 5 ns after the last checked edge and stops the monitor before it
reads the next set.

**2. The redundant SAR step was not tested.** With the step 4, 2, **2**, 1, 1 changed to
4, 2, 1, 1, 1 the bench still passed. Cause: the bench made its wrong early decisions only
within 2 eighths of the threshold, and 4, 2, 1, 1, 1 also recovers those (its margin is
just under 2 eighths; 4, 2, 2, 1, 1 has just under 3). Fix: wrong decisions within 2.75
eighths (the generator checks that the reference still recovers them); the bench now
counts failures for that change.

Caught as they should be: ties to the highest index, ready one cycle early, decoding code
during ordering, 14 d in place of 15 d, rounding down, a 65-cycle wait, inverted
comparator sense, a reset synchroniser without asynchronous clear, binary bits swapped,
the reference segment on the wrong CAL node. The first of these is the signoff fault
`ties_to_highest_index` (tests/cases/fault_ties_to_highest.patch).
