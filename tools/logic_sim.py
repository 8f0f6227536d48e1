#!/usr/bin/env python3
"""The `logic_sim` bench of dac8 (a signoff command bench with no_corners; also `make logic`).

Run from the project's root:
    python3 tools/logic_sim.py [--sets N] [--no-cosim] [--netlist FILE] [--work DIR]

1. Writes build/work/logic/vectors.txt: seeded random sets of unit currents (5 % per LSB
   cell), CAL loads and comparator offsets, plus directed sets (equal units, ties, clipped
   and exact thresholds), each with the s1, s2 and ranks that python/dac8ref/order.py finds
   with the same integer comparator the bench uses. Some sets also get a wrong first or
   second SAR decision near its threshold, or a second rst_n pulse during calibration.
   Each set also carries the reference SAR's trials, which the bench checks on `sub`.
2. Lints rtl/dac8_logic.sv and rtl/dac8_clkgate.sv with Verilator (-Wall) and reads them
   with Yosys (read_slang).
3. Builds rtl/tb/dac8_logic_tb.sv with Icarus and runs it (see the bench for its checks,
   the clock gate's among them).
4. Builds rtl/dac8_cosim.sv with `ngspice vlnggen` and runs a short ngspice deck with it:
   a calibration against an ideal comparator, then a power-down and its wake, with cmp_en,
   ready, sub and routes on both sides of the split output vectors checked at known edges
   (about 30 s; --no-cosim skips).

--netlist FILE runs step 3 alone on a gate-level netlist of sky130_fd_sc_hd cells (top
module dac8_logic) with the kit's functional cell models (-DFUNCTIONAL -DUNIT_DELAY=#1),
the same bench and the same vectors, in build/work/logic-gl (so it can run beside the RTL
run). Lint, read and cosim are RTL steps and are skipped there; the log says so. With
--sets N both levels run the directed sets and the first N random ones (the log gives the
count). The bench's checks through hierarchy (sar's s1 and 15 d) are skipped at gate
level; the gate check probes the GCLK net of the kit's clock gate cell
(sky130_fd_sc_hd__dlclkp) found in the netlist; a netlist without that cell cannot show
the gate, and counts one failure (review R9 asks for the cell). --work DIR puts the work
files in DIR instead.

Prints exactly one line on stdout, `failures = N`: the failed checks (each counted once a
set) plus failed lint, read or cosim steps. Exits non-zero, printing no count, only when
it could not run (a missing tool, a build error, a bench that stopped early).
Details go to build/work/logic/logic_sim.log (build/work/logic-gl/logic_sim.log).
"""

import argparse
import os
import random
import re
import shutil
import subprocess
import sys
import time
from fractions import Fraction
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from dac8ref.order import greedy_order, sar_round, sar_search  # noqa: E402

WORK = ROOT / "build" / "work" / "logic"
WORK_GL = ROOT / "build" / "work" / "logic-gl"
RTL = ROOT / "rtl" / "dac8_logic.sv"
CLKGATE = ROOT / "rtl" / "dac8_clkgate.sv"
COSIM = ROOT / "rtl" / "dac8_cosim.sv"
TB = ROOT / "rtl" / "tb" / "dac8_logic_tb.sv"
TICKS = 64            # currents in 1/64 LSB
R_NOM = 1000          # CAL loads, relative
NEAR = 22 * R_NOM     # the bench's "near the threshold": 2.75 eighths (rtl/tb NEAR)
SEED = 20240611
TIMEOUT = 110         # seconds for the Icarus run on the RTL
TIMEOUT_GL = 600      # seconds for the gate-level run
N_RANDOM = 240        # random sets besides the directed ones, at both levels by default
CELLS = Path("sky130A/libs.ref/sky130_fd_sc_hd/verilog")   # under $PDK_ROOT

LOG_LINES = []


def log(text):
    LOG_LINES.append(text)


def cannot_run(message):
    log(f"cannot run: {message}")
    write_log()
    print(f"logic_sim: cannot run: {message}", file=sys.stderr)
    sys.exit(2)


def write_log():
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "logic_sim.log").write_text("\n".join(LOG_LINES) + "\n")


# vectors
def comparator(on_a, on_b, ra, rb, off):
    """cmp_out of the bench's model: integer margin I_A R_A - I_B R_B + off > 0."""
    def margin(t):
        a = on_a + (-8 * t if t < 0 else 0)
        b = on_b + (8 * t if t > 0 else 0)
        return a * ra - b * rb + off
    return margin


def expected(cur, ra, rb, off, flip):
    """s1, s2 and ranks of a set, as dac8ref finds them with the bench's comparator."""
    ref = sum(cur[15:20])
    s1, s2, trials = [], [], []
    for k in range(15):
        for on_a, on_b, out in ((cur[k], ref, s1), (ref, cur[k], s2)):
            margin = comparator(on_a, on_b, ra, rb, off)
            s, tried = sar_search(lambda t: margin(t) > 0)
            # the bench's wrong decision must not change the result (redundancy)
            if flip >= 0:
                wrong, tried = sar_search(lambda t: margin(t) > 0,
                                          flip=lambda i, t: i == flip and abs(margin(t)) < NEAR)
                if wrong != s:
                    raise SystemExit(f"generator: flip {flip} not recovered by the reference SAR")
            trials.append(tried[1:6])                  # trial 0 is 0; 1..5 go onto sub
            # with an ideal comparator the SAR rounds the exact threshold up (clipped at +-8)
            a = on_a * ra - on_b * rb + off
            star = Fraction(a, 8 * rb) if a > 0 else Fraction(a, 8 * ra)   # eighths
            if s != sar_round(star):
                raise SystemExit("generator: SAR result is not the rounded threshold")
            out.append(s)
    d = [a - b for a, b in zip(s1, s2)]
    _, rank = greedy_order(d)
    return s1, s2, rank, trials


def random_set(rng, spread=1.0):
    """Unit currents from 5 % per LSB cell, loads with 0.5 % mismatch, offset 0.25 LSB_cal."""
    def unit(lsb):
        return round(TICKS * lsb * (1 + rng.gauss(0, 0.05 * spread) / lsb ** 0.5))
    cur = [unit(16) for _ in range(15)] + [unit(w) for w in (8, 4, 2, 1)] + [unit(1)]
    ra = R_NOM + round(rng.gauss(0, 5))
    rb = R_NOM + round(rng.gauss(0, 5))
    off = round(rng.gauss(0, 0.25) * TICKS * R_NOM)
    return cur, ra, rb, off


def directed_sets():
    nominal = [16 * TICKS] * 15 + [8 * TICKS, 4 * TICKS, 2 * TICKS, TICKS, TICKS]
    sets = []
    # equal units, no offset: every threshold at 0 exactly (cmp_out = 0 there), all d = 0,
    # so every D ties and the order is 0..14
    sets.append((list(nominal), R_NOM, R_NOM, 0))
    # equal units with an offset: still all ties
    sets.append((list(nominal), R_NOM, R_NOM, 5 * 8 * R_NOM + 3))
    # thresholds on every eighth from -10 to +10 (exact integers: cmp_out = 0 at equality),
    # and half-way between, with equal loads and no offset: s1* = 8 (I_k - I_R) / 64
    for half in (0, 4):
        cur = list(nominal)
        for k in range(15):
            cur[k] = 16 * TICKS + 8 * (k - 7) + half
        sets.append((cur, R_NOM, R_NOM, 0))
        cur = list(nominal)
        for k in range(15):
            cur[k] = 16 * TICKS + 8 * (k - 7) * 10 // 7 + half
        sets.append((cur, R_NOM, R_NOM, 0))
    # large errors: s clipped at +-8
    cur = list(nominal)
    for k in range(15):
        cur[k] = 16 * TICKS + (150 if k % 2 else -150) + k
    sets.append((cur, R_NOM, R_NOM, 0))
    # opposite ties: D = (15, -15, 0, ...) style pairs
    cur = list(nominal)
    cur[0] += 4
    cur[1] -= 4
    cur[7] += 8
    cur[13] -= 8
    sets.append((cur, R_NOM, R_NOM, R_NOM // 2))
    return sets


def write_vectors(path, n_random):
    """The directed sets, then n_random seeded random ones (a shorter run's are the first)."""
    rng = random.Random(SEED)
    rows = []
    sets = [(s, -1, 0) for s in directed_sets()]
    for i in range(n_random):
        spread = 3.0 if i % 10 == 9 else 1.0          # some with clipping
        flip = (-1, -1, -1, 0, 1)[i % 5]              # a wrong first or second decision
        reset_at = rng.randrange(5, 330) if i % 7 == 5 else 0
        sets.append((random_set(rng, spread), flip, reset_at))
    for (cur, ra, rb, off), flip, reset_at in sets:
        s1, s2, rank, trials = expected(cur, ra, rb, off, flip)
        flat = [t for config in trials for t in config]
        rows.append(" ".join(str(v) for v in [flip, reset_at, ra, rb, off, *cur, *s1, *s2, *rank, *flat]))
    path.write_text(f"{len(rows)}\n" + "\n".join(rows) + "\n")
    return len(rows)


# steps
def run(cmd, cwd, timeout=120):
    log("$ " + " ".join(str(c) for c in cmd))
    started = time.monotonic()
    try:
        done = subprocess.run([str(c) for c in cmd], cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        cannot_run(f"{Path(str(cmd[0])).name} timed out after {timeout} s")
    log(done.stdout + done.stderr)
    log(f"({time.monotonic() - started:.1f} s)")
    return done


def lint():
    """Verilator -Wall and Yosys read_slang: failed checks, not a failure to run."""
    failures = 0
    done = run(["verilator", "--lint-only", "-Wall", "--top-module", "dac8_cosim", RTL, CLKGATE, COSIM], WORK)
    if done.returncode:
        log("FAIL lint: verilator")
        failures += 1
    done = run(["yosys", "-q", "-p", f"read_slang {RTL} {CLKGATE} {COSIM} --top dac8_cosim; hierarchy -check; proc; check -assert"], WORK)
    if done.returncode:
        log("FAIL lint: yosys read_slang")
        failures += 1
    return failures


def simulate(vectors, n_sets, sources=(RTL, CLKGATE), options=(), timeout=TIMEOUT):
    done = run(["iverilog", "-g2012", *options, "-o", "tb.vvp", *sources, TB], WORK)
    if done.returncode:
        cannot_run("Icarus could not build the bench (see the log)")
    done = run(["vvp", "-n", "tb.vvp", f"+vectors={vectors}"], WORK, timeout=timeout)
    sets = re.search(r"^TB sets = (\d+)", done.stdout, re.M)
    count = re.search(r"^TB failures = (\d+)", done.stdout, re.M)
    if done.returncode or not sets or not count:
        cannot_run("the bench stopped before its count (see the log)")
    if int(sets.group(1)) != n_sets:
        cannot_run(f"the bench ran {sets.group(1)} of {n_sets} sets")
    return int(count.group(1))


COSIM_DECK = """dac8_cosim smoke test: the logic in d_cosim against an ideal comparator
* The comparator's threshold is s* = +2.5 eighths while unit 0 is on CALA (route[1:0] = 10),
* else -3.5, so unit 0 measures s1 = 3, s2 = -3 (d = 6) and every other unit d = 0:
* D_0 = 84, D_j = -6, and the order is 1..7, 0, 8..14. Code 0x5A is held until 33.6 us, so
* after ready units 1..5 (ranks 0..4) and binary units 15 and 17 are on. Then code 0x42,
* between edges 326 and 327 (clock gated since 326): on edge 327 units 5 (rank 4) and 15
* turn off, units 1..4 stay on. Then pd from 34.08 us to 35.03 us: everything clears at once,
* and the kept order is applied on edge 81 after the release (43.05 us), ready on edge 85.
vclk clk 0 pulse(0 1.8 50n 0.1n 0.1n 49.9n 100n)
vrst rst 0 pwl(0 0 1.025u 0 1.026u 1.8)
vpd pd 0 pwl(0 0 34.08u 0 34.081u 1.8 35.03u 1.8 35.031u 0)
vc7 c7 0 0
vc6 c6 0 1.8
vc5 c5 0 0
vc4 c4 0 pwl(0 1.8 33.6u 1.8 33.601u 0)
vc3 c3 0 pwl(0 1.8 33.6u 1.8 33.601u 0)
vc2 c2 0 0
vc1 c1 0 1.8
vc0 c0 0 0
.model adcb adc_bridge(in_low=0.9 in_high=0.9)
.model dacb dac_bridge(out_low=0 out_high=1.8)
.model dut d_cosim simulation="./dac8_cosim.so"
abin [clk rst pd cmp c7 c6 c5 c4 c3 c2 c1 c0] [dclk drst dpd dcmp dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] adcb
adut [dclk drst dpd dcmp dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] [dready dcmpen ds4 ds3 ds2 ds1 ds0
+ dr39 dr38 dr37 dr36 dr35 dr34 dr33 dr32 dr31 dr30 dr29 dr28 dr27 dr26 dr25 dr24 dr23 dr22 dr21 dr20
+ dr19 dr18 dr17 dr16 dr15 dr14 dr13 dr12 dr11 dr10 dr9 dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0] dut
aout [dready dcmpen ds4 ds3 ds2 ds1 ds0 dr1 dr0 dr9 dr8 dr31 dr30 dr33 dr32 dr34 dr39 dr38 dr25 dr24 dr23 dr22 dr10 dr12]
+ [ready cmpen s4 s3 s2 s1 s0 r1 r0 r9 r8 r31 r30 r33 r32 r34 r39 r38 r25 r24 r23 r22 r10 r12] dacb
* signed sub-DAC value in eighths, and the comparator: configuration 1 while r1 high, r0 low
bsval sval 0 v = (v(s4) > 0.9 ? 1 : -1) * ((v(s3) > 0.9 ? 8 : 0) + (v(s2) > 0.9 ? 4 : 0) + (v(s1) > 0.9 ? 2 : 0) + (v(s0) > 0.9 ? 1 : 0))
bthr thr 0 v = (v(r1) > 0.9 && v(r0) < 0.9) ? 2.5 : -3.5
bcmp cmp 0 v = (v(cmpen) > 0.9 && v(sval) < v(thr)) ? 1.8 : 0
.control
set num_threads=1
tran 10n 43.8u
meas tran t_ready when v(ready) = 0.9 rise = 1
meas tran t_pd when v(ready) = 0.9 fall = 1
meas tran t_wake when v(ready) = 0.9 rise = 2
meas tran t_cmpen when v(cmpen) = 0.9 rise = 1
meas tran cal_a find v(r1) at=7.62u
meas tran side_a find v(r0) at=7.62u
meas tran smax max v(sval) from=7.5u to=8.2u
meas tran smin min v(sval) from=8.3u to=9.0u
meas tran spare_cal find v(r39) at=7.62u
meas tran spare_side find v(r38) at=7.62u
meas tran u12_cal find v(r25) at=26.7u
meas tran u12_side find v(r24) at=26.7u
meas tran u11_cal find v(r23) at=25.9u
meas tran u11_side find v(r22) at=25.9u
meas tran u0_on find v(r0) at=33.5u
meas tran u5_on find v(r10) at=33.5u
meas tran u6_on find v(r12) at=33.5u
meas tran u4_on find v(r8) at=33.5u
meas tran u4_cal find v(r9) at=33.5u
meas tran b15 find v(r30) at=33.5u
meas tran b16 find v(r32) at=33.5u
meas tran u5_new find v(r10) at=33.9u
meas tran u4_new find v(r8) at=33.9u
meas tran b15_new find v(r30) at=33.9u
meas tran pd_u4 find v(r8) at=34.2u
meas tran pd_b17 find v(r34) at=34.2u
meas tran wait_u4 find v(r8) at=42.9u
meas tran wake_u4 find v(r8) at=43.2u
meas tran wake_u5 find v(r10) at=43.2u
meas tran wake_b17 find v(r34) at=43.2u
meas tran wake_cmpen max v(cmpen) from=35.1u to=43.8u
.endc
.end
"""


def cosim():
    """Build the d_cosim library and run the smoke deck: failed checks (build errors fail)."""
    if not shutil.which("ngspice"):
        cannot_run("ngspice is not installed")
    folder = WORK / "cosim"
    folder.mkdir(parents=True, exist_ok=True)
    for old in (folder / ".so", folder / "dac8_cosim.so"):
        old.unlink(missing_ok=True)
    done = run(["ngspice", "vlnggen", RTL, CLKGATE, COSIM], folder, timeout=300)
    # vlnggen names the library after the first argument ending in ".v"; with only .sv
    # sources it writes ".so" (notes/logic-vlnggen-library-name.md)
    if (folder / ".so").exists():
        (folder / ".so").rename(folder / "dac8_cosim.so")
    if done.returncode or not (folder / "dac8_cosim.so").exists():
        cannot_run("ngspice vlnggen did not build dac8_cosim.so (see the log)")
    (folder / "smoke.sp").write_text(COSIM_DECK)
    done = run(["ngspice", "-b", "smoke.sp"], folder, timeout=120)
    values = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout, re.M))
    failures = 0

    def check(name, ok):
        nonlocal failures
        if not ok:
            log(f"FAIL cosim {name}: {values.get(name)}")
            failures += 1

    if done.returncode or "t_ready" not in values:
        log("FAIL cosim: the deck did not run to its measures")
        return 1
    f = {k: float(v) for k, v in values.items()}
    # release at 1.026 us; edge n at 50 ns + (n + 9) * 100 ns, so edge 325 at 33.45 us
    check("t_ready", abs(f["t_ready"] - 33.45e-6) < 5e-9)
    check("t_cmpen", abs(f["t_cmpen"] - 7.45e-6) < 5e-9)       # edge 65
    check("cal_a", f["cal_a"] > 0.9)                            # unit 0 cal = 1
    check("side_a", f["side_a"] < 0.9)                          # on CALA
    check("smax", abs(f["smax"] - 4) < 0.1)                     # trials 0 4 2 4 3 2 -> s1 = 3
    check("smin", abs(f["smin"] + 4) < 0.1)                     # trials 0 -4 -2 -4 -3 -4 -> s2 = -3
    check("spare_cal", f["spare_cal"] > 0.9)                    # spare on CALB in conf. 1
    check("spare_side", f["spare_side"] > 0.9)
    check("u12_cal", f["u12_cal"] > 0.9)                        # unit 12, conf. 1: CALA
    check("u12_side", f["u12_side"] < 0.9)
    check("u11_cal", f["u11_cal"] > 0.9)                        # unit 11, conf. 2: CALB
    check("u11_side", f["u11_side"] > 0.9)
    check("u0_on", f["u0_on"] < 0.9)                            # unit 0 has rank 7: off
    check("u5_on", f["u5_on"] > 0.9)                            # rank 4 < 5: on
    check("u6_on", f["u6_on"] < 0.9)                            # rank 5: off
    check("u4_on", f["u4_on"] > 0.9)                            # rank 3 < 5: on
    check("u4_cal", f["u4_cal"] < 0.9)
    check("b15", f["b15"] > 0.9)                                # code[3] = 1
    check("b16", f["b16"] < 0.9)                                # code[2] = 0
    check("u5_new", f["u5_new"] < 0.9)                          # code 0x42: rank 4 off
    check("u4_new", f["u4_new"] > 0.9)                          # rank 3 < 4: on
    check("b15_new", f["b15_new"] < 0.9)                        # code[3] = 0
    check("t_pd", abs(f["t_pd"] - 34.08e-6) < 5e-9)             # pd clears ready at once
    check("pd_u4", f["pd_u4"] < 0.9)                            # every route DUMP in pd
    check("pd_b17", f["pd_b17"] < 0.9)                          # code[1] = 1, DUMP in pd
    check("wait_u4", f["wait_u4"] < 0.9)                        # still DUMP in the wake wait
    check("wake_u4", f["wake_u4"] > 0.9)                        # kept order: rank 3 < 4, on
    check("wake_u5", f["wake_u5"] < 0.9)                        # rank 4: off
    check("wake_b17", f["wake_b17"] > 0.9)                      # code 0x42: code[1] = 1
    check("wake_cmpen", f["wake_cmpen"] < 0.9)                  # no calibration
    # release at 35.03 us: edge n at 34.95 us + n * 100 ns, so edge 85 at 43.45 us
    check("t_wake", abs(f["t_wake"] - 43.45e-6) < 5e-9)
    return failures


# gate level
def verilog_modules(text):
    """{module name: body} of a netlist (comments removed)."""
    text = re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", "", text, flags=re.S))
    return {m.group(1): m.group(2) for m in
            re.finditer(r"\bmodule\s+(\\\S+|\w+)(.*?)\bendmodule\b", text, re.S)}


def spaced(name):
    """A Verilog name as a hierarchical reference takes it: an escaped name ends in a space."""
    return name + " " if name.startswith("\\") else name


def gclk_probe(netlist_text):
    """Hierarchical name (below the bench's `dut`) of the GCLK net of the sequencer's clock
    gate (instance u_clkgate of the RTL; the route register's gate u_routegate is not the one
    the gate check probes), or None if the netlist has no sky130_fd_sc_hd__dlclkp. One level
    of hierarchy between dac8_logic and the cell is followed (a kept dac8_clkgate)."""
    cell = re.compile(r"\bsky130_fd_sc_hd__dlclkp_\d+\s+(\\\S+\s|\w+)\s*\((.*?)\)\s*;", re.S)
    modules = verilog_modules(netlist_text)
    found = []
    for name, body in modules.items():
        for m in cell.finditer(body):
            pin = re.search(r"\.GCLK\s*\(\s*(\\\S+\s|[\w\[\]]+)\s*\)", m.group(2))
            if pin:
                found.append((name, m.group(1).strip(), pin.group(1).strip()))
    if not found:
        return None
    flat = [f for f in found if f[0] == "dac8_logic"]
    if flat:
        # flattened: the cell's own name keeps the RTL instance's (e.g. "\\u_clkgate.u_icg")
        mine = [f for f in flat if "u_clkgate" in f[1]]
        if len(mine) != 1:
            cannot_run(f"{len(mine)} clock gate cells named after u_clkgate in dac8_logic; one expected")
        return spaced(mine[0][2])
    modules_with_gate = {f[0] for f in found}
    insts = []
    for module in modules_with_gate:
        for m in re.finditer(rf"(?<![\w\\]){re.escape(module)}\s+(\\\S+\s|\w+)\s*\(", modules.get("dac8_logic", "")):
            insts.append((module, m.group(1).strip()))
    mine = [i for i in insts if "u_clkgate" in i[1]]
    if len(mine) != 1:
        cannot_run(f"{len(mine)} instances named u_clkgate of a clock gate module in dac8_logic; one expected")
    module, name = mine[0]
    cells = [f for f in found if f[0] == module]
    if len(cells) != 1:
        cannot_run(f"module {module} holds {len(cells)} clock gate cells; one expected")
    return f"{spaced(name)}.{spaced(cells[0][2])}"


def gate_level(netlist, n_random):
    """Step 3 on a netlist: the failed checks."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        cannot_run("PDK_ROOT is not set (the cell models are under it)")
    models = [Path(pdk) / CELLS / "primitives.v", Path(pdk) / CELLS / "sky130_fd_sc_hd.v"]
    for path in [netlist, *models]:
        if not path.is_file():
            cannot_run(f"{path} does not exist")
    text = netlist.read_text()
    modules = verilog_modules(text)
    if "dac8_logic" not in modules:
        cannot_run(f"{netlist} has no module dac8_logic")
    if re.search(r"\b(input|inout)\b[^;]*\bVPWR\b", modules["dac8_logic"]):
        cannot_run(f"{netlist}: dac8_logic has power pins; the bench needs the netlist without them")
    log("gate level: lint, read and cosim are RTL steps, skipped")
    log(f"gate level: {netlist}, cells from {models[1]} (-DFUNCTIONAL -DUNIT_DELAY=#1)")
    vectors = WORK / "vectors.txt"
    n_sets = write_vectors(vectors, n_random)
    log(f"{n_sets} sets ({n_random} random) in {vectors}")
    options = ["-DGL", "-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
    probe = gclk_probe(text)
    failures = 0
    if probe is None:
        log("FAIL gate: no sky130_fd_sc_hd__dlclkp in the netlist, so no gated clock to check")
        failures += 1
        options.append("-DNO_GCLK")
    else:
        log(f"gate level: gate check on dut.{probe}")
        (WORK / "gclk_probe.svh").write_text(f"wire gclk_probe = dut.{probe};\n")
        options += ['-DGCLK_PROBE_FILE="gclk_probe.svh"', "-I", WORK]
    log("gate level: sar's checks through hierarchy (s1, 15 d) skipped; sar checks the trials on sub")
    return failures + simulate(vectors, n_sets, sources=(*models, netlist), options=options, timeout=TIMEOUT_GL)


def main():
    global WORK
    parser = argparse.ArgumentParser(description="dac8 logic bench")
    parser.add_argument("--sets", type=int, default=N_RANDOM, help="random sets (besides the directed ones)")
    parser.add_argument("--no-cosim", action="store_true", help="skip the d_cosim build and deck")
    parser.add_argument("--netlist", type=Path, help="run the bench on this gate-level netlist")
    parser.add_argument("--work", type=Path, help="work folder (build/work/logic, or logic-gl with --netlist)")
    args = parser.parse_args()
    if args.netlist:
        WORK = WORK_GL
    if args.work:
        WORK = args.work.resolve()
    if args.netlist:
        for tool in ("iverilog", "vvp"):
            if not shutil.which(tool):
                cannot_run(f"{tool} is not installed")
        WORK.mkdir(parents=True, exist_ok=True)
        failures = gate_level(args.netlist.resolve(), args.sets)
        write_log()
        print(f"failures = {failures}")
        return 0
    for tool in ("iverilog", "vvp", "verilator", "yosys", "ngspice", "g++"):
        if not shutil.which(tool):
            cannot_run(f"{tool} is not installed")
    WORK.mkdir(parents=True, exist_ok=True)
    vectors = WORK / "vectors.txt"
    n_sets = write_vectors(vectors, args.sets)
    log(f"{n_sets} sets in {vectors}")
    failures = lint()
    failures += simulate(vectors, n_sets)
    if not args.no_cosim:
        failures += cosim()
    write_log()
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
