# The calnode bench measured nothing in the first CI run

Seen: in the first clean-clone CI run every `calnode` run printed "no such vector as
par(v(xdac.calb)-v(xdac.cala))" and its measures failed, so review R2's CAL-node residue had
no figure; each run also took about 15 minutes (a 0.2 ns step cap over 3.1 us of the whole
core).

Cause: `par('...')` expressions belong to `.meas` lines of the netlist; a `meas` command in
the `.control` part takes vectors only. The step cap came from `tran 0.2n`.

Fix: `let dcal = v(xdac.calb) - v(xdac.cala)` after the transient and `meas ... find dcal`;
`tran 1n` with KLU, as the startup bench.
