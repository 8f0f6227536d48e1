# The per-code operating points could not be ngspice .op or .dc points

Seen: the first `startup` bench took its 2 x 256 per-code operating points as `.dc` sweeps of
a code source after the transient (in the same ngspice run, for the mismatch draw). Every point
fell back to gmin stepping (10 to 30 s a point: 1.5 to 4 hours a run). `alter` and a fresh
`.op` per code did the same, since ngspice starts each `.op` from its initial junction
guess, not from the last solution.

Tried, on the `subdac` bench's 17-point `.dc` sweep and the full core, none of which gave
plain Newton convergence at each point: `itl2` 200 and 1000; `pivrel` 1e-2, 0.1, 0.5 and
`pivtol` 1e-15 under KLU; `abstol` 1e-11; switching back from KLU to the sparse solver with
`option sparse` (with and without `reset`); `gmin` 1e-10 and 1e-11; `rshunt` 1e10 and 1e12;
a decoder whose route lines move smoothly over half a code with 0.1-code steps. With VBP and
VBC forced by sources the sweep still fell back at 11 of 18 points, so it is not the
reference loop alone: a switch flipping between two steps of a sweep is a larger jump than
Newton's method recovers from here. (`pivrel=1e-2` does help a sweep in which no switch
moves: `notes/sim-pivot-threshold.md`.)

Fix: the sweep is the end of the same transient. Multiplexers hand the route lines from the
logic to a decoder in the bench, the clock stops high (the latch row transparent), the
comparator and sub-DAC are held off, the 2 pF load is switched out (the output's time
constant falls to R_L C_out, about 7 ns at ss_hot), and a staircase of 60 ns a code visits all 256 codes in the
order the calibration chose (captured on track-and-holds during a read-back after READY),
then in the natural order. Each code is read at the end of its step; the bench prints
`sweep_settle_lsb`, the largest change over a step's last 4 ns, to show the points have
settled. Open: ngspice's `.dc`/`.op` convergence on this circuit.

Second failure of the same bench: with 20 ns a code, the CI run of the first cut printed
`sweep_settle_lsb` = 0.296 LSB at ss_hot: near full scale each code change dips the output by
about 4.5 LSB, and it recovers with R_L C_out, about 8 ns there (C_out is near 330 fF, see
notes/settle-ss-hot.md), not the 1 ns assumed. 60 ns a code leaves about 0.002 LSB.
