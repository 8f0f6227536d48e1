# CI: the startup bench's tt runs ran past their 100 minutes

**Seen.** The clean-clone `.ci/run` of commit 6b64ff0 (CI-6b64ff0, 2026-12-22,
18:09 UTC, empty HOME) ended SIGNOFF FAIL after 6873 s: the six startup runs at tt (the
nominal one and the five mismatch samples) had not finished after the bench's 100 minutes,
so `inl`, `ready_time`, `ready_error`, `power` and `model_agreement` had no tt figure. Every
other run finished and met its rows (the array's sign-off, the corners ss_cold, ss_hot and
ff_hot of startup, mc, settle, drift, the block benches, logic_sim, logic_flow, model_check,
power_split, the three planted faults).

**Cause.** CPU share. Each startup run is about 23 min of power-up and 23 min of sweep alone
(tt3 of the README). In this run the power-up transients ended 47 to 62 minutes in and the
sweeps took about 50 minutes (the ss and ff runs' sweep.txt at 19:43 to 19:46): about twice
their time alone. With `-j 10` the nine startup runs held nine slots; beside them ran the new
logic_flow bench (OpenROAD, 18:26 to 18:58, more than one thread) and every other bench in the
remaining slot. The run of commit 1d6c051, without the flow, passed in 67 minutes.

**Fix, for now.** The startup bench's `minutes` is 140 (signoff/dac8.toml), so its runs end;
CI then takes about two hours, over its 90-minute aim (review R11, open).

**Left.** Make the startup bench cheaper: run the power-up transient and the per-code sweep
as separate runs so that they spread over the cores, or shorten the sweep's 512 steps at
reltol 1e-4; and keep the flow's threads to one while the startup runs hold the machine.
