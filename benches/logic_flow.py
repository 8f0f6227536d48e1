#!/usr/bin/env python3
"""The `logic_flow` bench of dac8 (a signoff command bench with no_corners).

Run from the project's root:  python3 benches/logic_flow.py

1. Runs OpenROAD-flow-scripts ($FLOW_HOME, platform sky130hd) on rtl/dac8_logic.sv with
   flow/config.mk: Yosys with its built-in slang front end, flow/dac8_clkgate_hd.v (the
   kit's sky130_fd_sc_hd__dlclkp_1) in place of rtl/dac8_clkgate.sv, flow/constraint.sdc
   (10 MHz), the flow's slow and fast corners, through detailed routing and the final
   report. The flow works in build/flow (WORK_HOME), emptied of this design's earlier run
   first; its log is flow.log in the run folder.
2. Times the final layout (6_final.odb with the flow's OpenRCX extraction 6_final.spef),
   one openroad run a corner with one Liberty loaded (flow/sta_corner.tcl):
   slow ss_n40C_1v60 and fast ff_n40C_1v95 of $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib.
   flow/constraint.sdc derates every cell and net delay by 5 % (early 0.95, late 1.05), and
   the flow repairs against the same SDC; its final SDC (6_final.sdc) must still carry both
   derates. setup_slack_ns and hold_slack_ns are the worst over both corners and every path
   end, derated. The cells at the block's ports go to port_cells.rpt.
3. Reads the power at the typical corner (sky130_fd_sc_hd__tt_025C_1v80.lib, 1.8 V, 25 C)
   after READY with the clock gated (flow/power.tcl): clk at 10 MHz, rst_n and cmp_out
   held, the sequencer's clock gate's enable 0, so the gated clock tree and every register
   behind it hold; the route register's gate (u_routegate) opens only where the decoded
   route changes: never with the code held, and as OpenSTA propagates the code's activity
   otherwise. power_ua is the report's total over 1.8 V with the code held (CODE_ACTIVITY = 0):
   the state in which the transistors' power is read (the startup bench's power window and
   benches/power_split.py: code held, comparator off, clock running), so the two add up.
   Printed beside it: power_code_random_ua, a random code every cycle (each code bit 0.5
   transitions a clock period, duty 0.5), and power_code_toggle_ua, every code bit
   toggling every cycle (activity 1, the most that a register-driven code can do).
   In power-down (DAC8_PD = 1: pd high, every input held, the root clock gate closed and
   every register behind it holding): power_pd_ua, the report's total over 1.8 V with clk
   running at 10 MHz, and power_pd_stopped_ua, its leakage column over 1.8 V, the current
   with clk stopped as well.
4. Runs the logic bench on the flow's final netlist (6_final.v):
   python3 tools/logic_sim.py --netlist 6_final.v --no-cosim; gl_failures is its count.

violations counts, each from its report (all must exist and parse):
  - the detailed router's DRC markers, reports/.../5_route_drc.rpt ("violation type");
  - OpenROAD's antenna check (check_antennas) of the final layout, its violating nets and
    pins ("Found N net violations", "Found N pin violations" in sta_slow.log);
  - at each corner: setup and hold violating endpoints, max slew, max capacitance and max
    fanout violations (OpenSTA's counts), and every warning of check_setup (unconstrained
    ports or endpoints, unclocked registers, loops, missing clocks).

area_um2 is the standard-cell area of the core: the sum of the cells' areas in 6_final.odb,
fill, tap and decap cells aside (flow/sta_corner.tcl).

Prints setup_slack_ns, hold_slack_ns, violations, area_um2, power_ua, power_code_random_ua,
power_code_toggle_ua, power_pd_ua, power_pd_stopped_ua, code_activity, gated_registers,
gl_failures, flow_minutes. Any failed
step, missing report or unparsed figure exits non-zero with no figures printed. Details and every log go to the run folder
($SIGNOFF_DIR, or build/work/logic_flow).
"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STA_TCL = ROOT / "flow" / "sta_corner.tcl"
POWER_TCL = ROOT / "flow" / "power.tcl"
WORK_HOME = ROOT / "build" / "flow"
DESIGN = "dac8_logic"
PLATFORM = "sky130hd"
VARIANT = "base"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
TYPICAL = "sky130_fd_sc_hd__tt_025C_1v80.lib"
VDD = 1.8                  # the typical Liberty's supply
CODE_ACTIVITY = 0.0        # the code held: the power_ua figure
CODE_ACTIVITY_RANDOM = 0.5 # a random code every cycle
CODE_ACTIVITY_MAX = 1.0    # every code bit toggling every cycle
NUM_CORES = 2


class BenchError(Exception):
    pass


def run(cmd, log, env=None, cwd=ROOT):
    """Runs cmd with its output in log; raises BenchError on a non-zero exit."""
    with open(log, "w") as handle:
        proc = subprocess.run(cmd, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if proc.returncode != 0:
        raise BenchError(f"{' '.join(str(c) for c in cmd[:3])} ... exited {proc.returncode} (see {log})")
    return log.read_text()


def figures_of(text, log):
    """The 'dac8_fig NAME VALUE' lines of an openroad run; 'done' must be there."""
    figs = {}
    for m in re.finditer(r"^dac8_fig (\w+) (\S+)\s*$", text, re.M):
        try:
            figs[m.group(1)] = float(m.group(2))
        except ValueError:
            raise BenchError(f"{log}: figure {m.group(1)} = {m.group(2)} is not a number")
    if figs.get("done") != 1:
        raise BenchError(f"{log}: the run did not reach its end")
    return figs


def need(path):
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    return path


def run_flow(folder, env):
    for part in ("logs", "objects", "reports", "results"):
        old = WORK_HOME / part / PLATFORM / DESIGN / VARIANT
        if old.exists():
            shutil.rmtree(old)
    cmd = ["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={FLOW_CONFIG}",
           f"WORK_HOME={WORK_HOME}", f"NUM_CORES={NUM_CORES}"]
    start = time.monotonic()
    run(cmd, folder / "flow.log", env=env)
    return (time.monotonic() - start) / 60.0


def drc_markers(report):
    return len(re.findall(r"^\s*violation type", need(report).read_text(), re.M))


def antenna_violations(text, log):
    nets = re.findall(r"Found (\d+) net violations", text)
    pins = re.findall(r"Found (\d+) pin violations", text)
    if len(nets) != 1 or len(pins) != 1:
        raise BenchError(f"{log}: not one 'Found N net violations' and one 'Found N pin violations'")
    return int(nets[0]) + int(pins[0])


def check_derates(sdc):
    """The flow's final SDC must still hold the 5 % derate that flow/constraint.sdc sets."""
    text = need(sdc).read_text()
    for edge, factor in (("early", 0.95), ("late", 1.05)):
        found = re.findall(rf"^set_timing_derate -{edge} (\S+)\s*$", text, re.M)
        if len(found) != 1 or abs(float(found[0]) - factor) > 1e-6:
            raise BenchError(f"{sdc}: no set_timing_derate -{edge} {factor}")


def check_setup_warnings(report):
    return len(re.findall(r"^Warning", need(report).read_text(), re.M))


def total_power(report):
    """(leakage, total) in W from the report's Total line."""
    m = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", need(report).read_text(), re.M)
    if not m:
        raise BenchError(f"{report}: no Total line")
    return float(m.group(3)), float(m.group(4))


def read_power(folder, name, env, paths, activity, power_down):
    """One run of flow/power.tcl: (leakage, total) in uA, and the gated register count."""
    out = folder / name
    out.mkdir(exist_ok=True)
    penv = dict(env, **paths, DAC8_OUT=str(out), DAC8_CODE_ACTIVITY=str(activity),
                DAC8_PD="1" if power_down else "0")
    log = out / "power.log"
    figs = figures_of(run(["openroad", "-no_splash", "-no_init", "-exit", str(POWER_TCL)], log, env=penv), log)
    if figs.get("gated_registers", 0) < 1:
        raise BenchError(f"{log}: no register found behind the clock gate")
    leakage, total = total_power(out / "power.rpt")
    return leakage / VDD * 1e6, total / VDD * 1e6, int(figs["gated_registers"])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "work" / "logic_flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)
    env["TMPDIR"] = "/tmp"          # Yosys's abc stalls with a long TMPDIR and no TERM
    for var in ("FLOW_HOME", "PDK_ROOT"):
        if not env.get(var):
            raise BenchError(f"{var} is not set")
    for tool in ("make", "openroad", "yosys", "iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not installed")
    lib_dir = Path(env["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    for path in (FLOW_CONFIG, SDC, STA_TCL, POWER_TCL, lib_dir / TYPICAL,
                 *(lib_dir / name for name in CORNERS.values())):
        need(path)

    flow_minutes = run_flow(folder, env)
    results = WORK_HOME / "results" / PLATFORM / DESIGN / VARIANT
    reports = WORK_HOME / "reports" / PLATFORM / DESIGN / VARIANT
    odb = need(results / "6_final.odb")
    spef = need(results / "6_final.spef")
    netlist = need(results / "6_final.v")
    check_derates(results / "6_final.sdc")

    violations = drc_markers(reports / "5_route_drc.rpt")
    setup, hold = [], []
    for corner, lib in CORNERS.items():
        senv = dict(env, DAC8_LIB=str(lib_dir / lib), DAC8_ODB=str(odb), DAC8_SPEF=str(spef),
                    DAC8_SDC=str(SDC), DAC8_OUT=str(folder), DAC8_CORNER=corner)
        log = folder / f"sta_{corner}.log"
        text = run(["openroad", "-no_splash", "-no_init", "-exit", str(STA_TCL)], log, env=senv)
        figs = figures_of(text, log)
        if corner == "slow":        # the layout's antenna check, once
            violations += antenna_violations(text, log)
        for name in ("setup_slack", "hold_slack", "setup_violations", "hold_violations",
                     "max_slew_violations", "max_cap_violations", "max_fanout_violations", "area"):
            if name not in figs:
                raise BenchError(f"{log}: no figure {name}")
        setup.append(figs["setup_slack"] * 1e9)
        hold.append(figs["hold_slack"] * 1e9)
        violations += int(figs["setup_violations"] + figs["hold_violations"] + figs["max_slew_violations"]
                          + figs["max_cap_violations"] + figs["max_fanout_violations"])
        violations += check_setup_warnings(folder / f"check_setup_{corner}.rpt")
        area = figs["area"]

    paths = dict(DAC8_LIB=str(lib_dir / TYPICAL), DAC8_ODB=str(odb), DAC8_SPEF=str(spef), DAC8_SDC=str(SDC))
    power = {}
    for activity in (CODE_ACTIVITY, CODE_ACTIVITY_RANDOM, CODE_ACTIVITY_MAX):
        _, power[activity], gated = read_power(folder, f"power_{activity:g}", env, paths, activity, False)
    pd_stopped, pd_running, _ = read_power(folder, "power_pd", env, paths, CODE_ACTIVITY, True)

    gl_log = folder / "logic_sim_gl.log"
    text = run(["python3", "tools/logic_sim.py", "--netlist", str(netlist), "--no-cosim",
                "--work", str(folder / "logic-gl")], gl_log, env=env)
    m = re.search(r"^failures = (\d+)\s*$", text, re.M)
    if not m:
        raise BenchError(f"{gl_log}: no 'failures = N' line")
    gl_failures = int(m.group(1))

    print(f"setup_slack_ns = {min(setup):.3f}")
    print(f"hold_slack_ns = {min(hold):.3f}")
    print(f"violations = {violations}")
    print(f"area_um2 = {area:.1f}")
    print(f"power_ua = {power[CODE_ACTIVITY]:.2f}")
    print(f"power_code_random_ua = {power[CODE_ACTIVITY_RANDOM]:.2f}")
    print(f"power_code_toggle_ua = {power[CODE_ACTIVITY_MAX]:.2f}")
    print(f"power_pd_ua = {pd_running:.3f}")
    print(f"power_pd_stopped_ua = {pd_stopped:.3f}")
    print(f"code_activity = {CODE_ACTIVITY:g}")
    print(f"gated_registers = {gated}")
    print(f"gl_failures = {gl_failures}")
    print(f"flow_minutes = {flow_minutes:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as err:
        print(f"logic_flow bench failed: {err}", file=sys.stderr)
        sys.exit(1)
