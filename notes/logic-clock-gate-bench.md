# logic_sim and the clock gate (review R9): a bench build error, and the faults it catches

**Seen.** With the SAR trials added to the vector file, the first build of
`rtl/tb/dac8_logic_tb.sv` stopped in vvp: `$fscanf argument 3 (a vpiConstant) is not
assignable`, on `$fscanf(fd, "%d", exp_trial[p][i])`.

**Cause.** Icarus 13 does not take an element of a two-dimensional unpacked array, indexed
by loop variables, as a `$fscanf` target.

**Fix.** The bench reads each trial into a plain `int` and copies it into the array.

Each change below was applied to a copy of the tree and the logic bench run on it; each one was caught:

| Change | Failures (RTL, directed sets and 10 random) | Checks |
|---|---|---|
| the route register on gclk (`tests/cases/fault_clock_gate_code_path.patch`) | 18; 18 on its Yosys netlist | decode; also cosim `u5_new`, `b15_new` |
| enable tied to 1 (never gated) | 18; 18 on its Yosys netlist | gate |
| enable `!ready && state != S_RUN` (ready never set) | 36 | gate, ready |
