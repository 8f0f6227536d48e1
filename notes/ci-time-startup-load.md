# CI takes about two hours: the nine startup runs slow each other down

**Seen.** The clean-clone CI run of 1a75706 (2026-12-23) passed in 6,558 s. The one of
9c70f10 (2026-12-24, from 04:16 UTC), with the startup bench's idle breakpoints removed
(notes/sim-idle-breakpoints.md), ended its startup power-up transients 57 to 72 minutes
after it began, about as late as before, and took 7,538 s in all: 105 minutes of rows and 20
of planted faults, most of them the load fault's 40 mc runs one at a time (that fault now
names a row of two samples). Beside four to six other jobs the same transients
took 30 minutes (the mismatch samples) and 35 minutes (the nominal runs with the wake),
in `signoff sim signoff/dac8.toml startup --corner tt,ss_cold --samples 2` on 3c516b5.

**Cause (inferred, not measured directly).** Ten jobs on eight cores should stretch a run by
a quarter, not by the 60 to 90 % seen. Each startup run holds 1.7 GB: the kit's continuous
models give every one of the core's 1,478 transistors and the bench's buffer cells a model
of its own (a one-transistor deck takes 26 MB), so every Newton iteration reads tens of MB,
far more than the 16 MB cache, and nine such runs share one memory bus. The CPU time that
the runs report grows with the load as well (about 42 minutes of CPU after 64 minutes of
wall time in the CI run of 9c70f10), which fits a wait on memory rather than on cores.

**Left.** The bench's own trims are done: fewer points (the breakpoints), a read-back
1.5 us sooner after READY. What remains would change what the bench simulates: fewer time
points per clock edge (a smooth clock misread the comparator: notes/sim-sweep-points.md),
fewer evaluated devices, or fewer runs at once. CI's time stays over the 90 minutes aimed at
(review R24, open).

**Seen again: the time-out reached.** The clean-clone CI run of 0a6f39d (2026-12-24, from
20:12 UTC, empty HOME, 8 cores; benches, netlists and layouts as at 9c70f10) took 8,127 s
(135.5 min). `signoff/array.toml` and `signoff/loads.toml` ended SIGNOFF PASS;
`signoff/dac8.toml` ended SIGNOFF FAIL because the nominal startup runs at tt, ss_cold and
ff_hot had not finished at the bench's 110 minutes, so 14 rows lacked their values;
`model_inl_own_mismatch` read 0.157 LSB at tt sample 5 again (pending). Those runs' power-up
transients ended 79 to 82 minutes after they started, and the sweeps at tt and ss_cold were
still running at 110; ss_hot finished in 102. Every other bench was slower than in the run of
9c70f10 too (`tools/bench_times.py`: logic_flow 32.4 against 21.2 minutes, drv_timing 7.7 to
7.9 against 5.4 to 5.9, drift 8.5 to 9.8 against 6.9 to 8.3), with no memory pressure
recorded (/proc/pressure/memory: total 0), so the machine ran the same benches slower. The
planted faults took 5.1 minutes (7 of 7 caught). The 110-minute time-out now lies within the
spread from one run to the next.
The clean-clone CI run of 07a6134 (2026-12-24, from 22:29 UTC; the same benches) finished in
130.7 minutes with every startup run inside the limit, the slowest (ss_cold) in 108.1 minutes:
the nominal runs' power-up transients ended 67 to 74 minutes after they started and their
sweeps took 30 to 35 more.

**Found and cut: the startup bench's trtol.** The bench is the only one with XSPICE devices,
and ngspice had held its trtol at 1 where every other bench runs at 7
(notes/sim-xspice-trtol.md). With the power-up transient at 7, the clean-clone CI run of
77a945a (2026-12-25, from 03:45 UTC, empty HOME, 8 cores) took 104.6 minutes: the rows 98.8,
the planted faults 5.2; its nine startup runs 67.4 to 79.3 minutes (power-up transients 37.5
to 48.8, sweeps 26.7 to 30.8), and 766 minutes of CPU in all against 967 in the run of
07a6134. The other benches shared the one slot of ten that the startup runs left, so some
(drv_timing, array_dc, subdac) started only as the startup runs ended. Still over
the 90 minutes aimed at; the sweep, still at trtol 1, is now about 40 % of a startup run.
