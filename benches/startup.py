#!/usr/bin/env python3
"""The `startup` bench of dac8 (a signoff command bench; also `make startup` and `make inl`).

Everything of a corner or mismatch sample runs in one ngspice process, so every analysis
sees the same mismatch draw: the power-up transient with the logic in d_cosim, then the
per-code sweep as a second transient from an operating point, then the block operating
point that the model takes its inputs from.

The sweep drives the route lines from the bench's own PWL sources, not from the logic:
the natural order that the unit currents need is one the product never applies, and the
logic takes one code a 100 ns clock. The read-back of the captured routes, order_match and
inl_units tie those lines to the logic's. The three known unit errors (KNOWN_ERRORS) are
ideal current sources of the bench, so that the calibration has something to find at the
nominal corners; they are no part of the product. In a nominal run (no mismatch) the power-up
transient goes on after the read-back with a power-down and a wake (pin PD), which READY ends
with the kept order; a mismatch sample leaves them out.
"""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from command_env import command_env, mismatch_on, run_ngspice  # noqa: E402
from dac8ref.linearity import inl_dnl  # noqa: E402
from dac8ref.order import greedy_order, ideal_d, output_levels, sub_value  # noqa: E402

PERIOD = 100e-9          # 10 MHz bench clock
CLK_DELAY = 25e-9        # first rising edge; keeps clock edges away from the reset edge
RAMP = 1e-6              # VDD from 0 to the corner's VDD
V_RELEASE = 1.62         # rst_n is released when VDD crosses this
HOLD_CODE = 0xA5         # a code with several MSB units on (review R1)
HOLD_US = 34.5           # the read-back steps start this long after the release: READY comes
                         # 32.43 us after it at every corner (the logic's count of edges), and
                         # the power window ends 1.5 us later (the bench fails if it overlaps)
POWER_FROM, POWER_LEN = 0.5e-6, 1.0e-6   # power window after READY (comparator off), ten periods
SWEEP_FROM = 1e-6        # the sweep transient's first step starts here: code 0 held from the
                         # operating point, so this only shows that OUT sits still
SWEEP_STEP = 20e-9       # one code of the sweep: about 9 output time constants (R_L C_out,
                         # 21 kOhm x 100 fF at ss_hot; review R6)
EDGE = 1e-9              # a sweep line's ramp from one code to the next
SETTLED = 4e-9           # the sweep's settling check: the last 4 ns of each step
MSB, BINARY = 15, 4
# The sweep's steps: the 256 codes in the captured order, one step each, then the natural
# order's codes that give every unit's current (MSB unit k: code 16 k to 16 (k + 1); binary
# unit of weight w: code 0 to w), each held NAT_HOLD steps and read at the end of the last:
# those steps move OUT by up to 16 LSB, and the bias lines take hundreds of ns to recover
# from that (read after one step, they were up to 0.07 LSB off; after 500 ns, within
# 0.003 LSB of a sweep of one LSB a step: notes/sim-sweep-points.md).
NATURAL = [0, 1, 2, 4, 8] + [16 * k for k in range(1, MSB + 1)]
NAT_HOLD = 25
STEP_CODES = list(range(256)) + [c for c in NATURAL for _ in range(NAT_HOLD)]
STEPS = len(STEP_CODES)
READ_STEPS = list(range(256)) + [256 + NAT_HOLD * (i + 1) - 1 for i in range(len(NATURAL))]
# Known unit errors (MSB unit: A into its cascode source; negative draws current out):
# about +0.25, -0.15 and -0.1 LSB at tt (I_LSB 174 nA). They change the order and leave
# the greedy a residue it can reach (about 0.15 LSB from 0.25 in the natural order), so the
# typical INL still says what the array does.
KNOWN_ERRORS = {2: 44e-9, 7: -26e-9, 12: -17e-9}
# power-down after the read-back: PD rises PD_AFTER after it (between clock edges) and is
# held PD_HOLD; the transient ends WAKE_RUN after PD falls, past the wake's READY (row: 10 us)
PD_AFTER, PD_HOLD, WAKE_RUN = 0.437e-6, 2.0e-6, 9.5e-6
PD_WINDOW = 1.0e-6       # the power-down current: mean from this long after PD rises to its fall
COSIM_IN = ["dclk", "drst", "dpd", "dcmp"] + [f"dcode{b}" for b in range(7, -1, -1)]
CLOCK_CELL = "sky130_fd_sc_hd__clkbuf_2"     # as the block benches: the CLK net is about 30 fF
LINE_CELL = "sky130_fd_sc_hd__buf_2"     # the flow's cell at the logic's ports (flow/config.mk)
I_TEST_CAL = 16 * 0.8 / 255 / 18e3       # A, a nominal 16-LSB unit (0.2 V on R_A)
BLOCK_HOLD = 3e-6        # the block operating point is read this long after the sweep
LOAD_NODES = {"out": "out", "dump": "xdac.dump", "cala": "xdac.cala", "calb": "xdac.calb"}


def fail(message):
    print(f"startup bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def cosim_library(folder):
    """Build the logic into a d_cosim library in the run folder (about 20 s)."""
    sources = [str(ROOT / "rtl" / name) for name in ("dac8_logic.sv", "dac8_clkgate.sv", "dac8_cosim.sv")]
    log = folder / "vlnggen.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "vlnggen", *sources], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    # vlnggen names the library after its first argument ending in ".v"; with .sv sources
    # it writes ".so" (notes/logic-vlnggen-library-name.md).
    if (folder / ".so").exists():
        (folder / ".so").rename(folder / "dac8_cosim.so")
    library = folder / "dac8_cosim.so"
    if done.returncode or not library.exists():
        fail(f"vlnggen did not build dac8_cosim.so; see {log}")
    return library


def first_edge_after(t):
    """The first rising clock edge at or after time t."""
    return CLK_DELAY + np.ceil((t - CLK_DELAY) / PERIOD) * PERIOD


class Timeline:
    """The bench's times, from the corner's VDD."""

    def __init__(self, vdd, wake=True):
        self.wake = wake
        self.release = RAMP * V_RELEASE / vdd
        self.steps = self.release + HOLD_US * 1e-6
        # Code 16 m is registered at the first rising edge after steps + m PERIOD; its route
        # is captured late in that clock's high phase.
        first = first_edge_after(self.steps)
        self.capture = [first + m * PERIOD + 20e-9 for m in range(16)]
        self.readback = first + 16 * PERIOD + 50e-9       # the read-back ends here
        self.pd_on = self.readback + PD_AFTER
        self.pd_off = self.pd_on + PD_HOLD
        # the power-up transient ends here
        self.stop = self.pd_off + WAKE_RUN if wake else self.readback
        # the sweep, a second transient from an operating point at the corner's VDD:
        self.sweep = SWEEP_FROM                           # step 0 starts here
        self.sweep_stop = self.sweep + STEPS * SWEEP_STEP + SWEEP_STEP
        # the block operating point: the last natural code held, the CAL test currents on
        self.block_end = self.sweep_stop + BLOCK_HOLD

    def edge(self, n):
        """Time of the n-th rising clock edge after the release of rst_n (n = 1 the first)."""
        return first_edge_after(self.release) + (n - 1) * PERIOD

    def step_end(self, k):
        """End of step k of the sweep (k = 0..STEPS - 1), in the sweep's transient: where
        code STEP_CODES[k] is read."""
        return self.sweep + (k + 1) * SWEEP_STEP


def pwl(points):
    """A PWL source's text; a level is a number or a brace expression of parameters."""
    return "pwl(" + " ".join(f"{t:.9e} {v if isinstance(v, str) else f'{v:g}'}" for t, v in points) + ")"


def step_points(tl, levels):
    """PWL points of a sweep line holding levels[k] in step k, each change ramping in EDGE
    from the step's start."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = tl.sweep + k * SWEEP_STEP
            points += [(t, levels[k - 1]), (t + EDGE, levels[k])]
    return points


def subckt_devices(text, name):
    """(ports, devices) of subcircuit NAME in a netlist's text, lower case: each device as
    (instance, nets), its nets the fields between the instance name and the first model or
    parameter field."""
    lines, devices, ports = [], None, None
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            ports, devices = [w.lower() for w in words[2:]], []
        elif devices is not None and words[0].lower().startswith(".ends"):
            break
        elif devices is not None and words[0][0].lower() in "xmcrd":
            nets = []
            for w in words[1:]:
                if "=" in w or w.startswith("sky130_") or (w[0].lower() == "x" and w == words[-1]):
                    break
                nets.append(w.lower())
            devices.append((words[0].lower(), nets))
    if devices is None:
        fail(f"no subcircuit {name} in the netlist")
    return ports, devices


def subckt_nets(text, name):
    """(ports, inner nets in the order of their first use) of subcircuit NAME."""
    ports, devices = subckt_devices(text, name)
    body = []
    for _, nets in devices:
        body += [net for net in nets if net not in ports and net not in body]
    return ports, body


def cascodes(text, name, count):
    """The cascode devices (gate VBC) that carry each source's current out of its net
    ns<k>, k = 0..count - 1, in subcircuit NAME: {k: [instances]}."""
    found = {k: [] for k in range(count)}
    for instance, nets in subckt_devices(text, name)[1]:
        if len(nets) != 4 or nets[1] != "vbc":
            continue
        for k in range(count):
            if f"ns{k}" in (nets[0], nets[2]):
                found[k].append(instance)
    missing = [k for k, devices in found.items() if not devices]
    if missing:
        fail(f"{name}: no cascode (gate VBC) at ns{missing[0]}")
    return found


def device_current(path, instance):
    return f"@m.{path}.{instance}.msky130_fd_pr__pfet_01v8[id]"


def array_nets(netlist):
    """The inner nets of dac8_array in the schematic's order (spice/dac8_array.spice), those
    that the simulated netlist (schematic or extracted) has."""
    _, schematic = subckt_nets((ROOT / "spice" / "dac8_array.spice").read_text(), "dac8_array")
    _, simulated = subckt_nets(Path(netlist).read_text(), "dac8_array")
    return [net for net in schematic if net in set(simulated)]


def deck(vdd, header, netlist, library, tl):
    lines = [
        "* dac8 startup: power-up transient, order read-back and per-code sweep",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/dac8_core.spice",
        # KLU: about twice as fast as the default sparse solver on this size of circuit.
        ".option klu",
        # sweep_mode: 0 in the power-up transient, where the logic drives the core; 1 in the
        # sweep transient, where the sweep's lines drive it from its operating point on (the
        # clock held high, the 2 pF load out). vdd_start: VDD at time 0 (0 in the power-up,
        # the corner's in the sweep).
        ".param sweep_mode=0 vdd_start=0",
        f"vvdd vdd 0 pwl(0 {{vdd_start}} {RAMP} {vdd})",
        f"vrst rst_a 0 pwl(0 0 {tl.release} 0 {tl.release + 1e-9} {vdd})",
        "vsel sel 0 {sweep_mode}",
        # The 10 MHz bench clock: a pulse, whose corners make ngspice restart its time step at
        # every edge; a smooth clock of the same edges took 32 % fewer time points but misread the
        # comparator's regeneration (notes/sim-sweep-points.md). In the sweep its first edge is
        # put 1 s out, so that its edges set no breakpoints there (notes/sim-idle-breakpoints.md).
        f"vclks clks 0 pulse(0 {vdd} {{{CLK_DELAY:g} + sweep_mode}} 0.5n 0.5n {PERIOD / 2 - 0.5e-9} {PERIOD})",
        "bclk clk 0 v = v(sel) > 0.5 ? v(vdd) : v(clks)",
    ]
    # CODE: HOLD_CODE until the read-back, then 16 m for m = 0..15, one clock each, changing
    # mid-low of the clock so that the logic registers each at the next rising edge; HOLD_CODE
    # again through the power-down and the wake.
    for bit in range(8):
        points = [(0.0, (HOLD_CODE >> bit) & 1)]
        for m in range(16):
            t = tl.steps + m * PERIOD
            points += [(t, points[-1][1]), (t + 1e-9, ((16 * m) >> bit) & 1)]
        t = tl.steps + 16 * PERIOD
        points += [(t, points[-1][1]), (t + 1e-9, (HOLD_CODE >> bit) & 1)]
        lines.append(f"vcode{bit} code_a{bit} 0 {pwl([(t, level * vdd) for t, level in points])}")
    # PD from the pin through a kit cell to the core and the logic; held low in the sweep
    pd_pulse = [(0, 0), (tl.pd_on, 0), (tl.pd_on + 1e-9, vdd), (tl.pd_off, vdd), (tl.pd_off + 1e-9, 0)]
    lines += [f"vpds pds 0 {pwl(pd_pulse) if tl.wake else 0}",
              "bpd pd_a 0 v = v(sel) > 0.5 ? 0 : v(pds)",
              f"xbpd pd_a 0 0 vdd vdd l_pd {LINE_CELL}"]
    analog_in = ["clk", "rst_a", "l_pd", "cmp_out"] + [f"code_a{b}" for b in range(7, -1, -1)]
    out_names = ["rdy_b", "en_b"] + [f"s_b{i}" for i in range(4, -1, -1)] + [f"r_b{i}" for i in range(39, -1, -1)]
    digital_out = ["dready", "dcmpen"] + [f"ds{i}" for i in range(4, -1, -1)] + [f"dr{i}" for i in range(39, -1, -1)]
    lines += [
        f".model adcb adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2 + 0.01:g})",
        f".model dacb dac_bridge(out_low=0 out_high={vdd:g} t_rise=0.2n t_fall=0.2n)",
        f'.model dut d_cosim simulation="{library}"',
        f"abin [{' '.join(analog_in)}] [{' '.join(COSIM_IN)}] adcb",
        f"adut [{' '.join(COSIM_IN)}] [{' '.join(digital_out)}] dut",
        f"about [{' '.join(digital_out)}] [{' '.join(out_names)}] dacb",
        "rready rdy_b 0 1meg",
    ]
    # Track-and-hold of the MSB routes at each read-back step: h<m>_<u> holds route u
    # (its side bit) as the logic drove it while code 16 m was applied.
    lines.append(".model track sw(vt=0.5 vh=0.1 ron=100 roff=1e14)")
    for m, t in enumerate(tl.capture):
        lines.append(f"vcap{m} cap{m} 0 {pwl([(0, 0), (t, 0), (t + 0.1e-9, 1), (t + 20e-9, 1), (t + 20.1e-9, 0)])}")
        for u in range(MSB):
            lines.append(f"s{m}_{u} r_b{2 * u} h{m}_{u} cap{m} 0 track")
            lines.append(f"ch{m}_{u} h{m}_{u} 0 0.1p")
    # The captured routes as the sweep transient sees them: og<m>_<u>, which the control part
    # sets to the level that h<m>_<u> holds at the end of the power-up transient (0 or VDD,
    # the bridge's levels).
    lines.append(".param " + " ".join(f"og{m}_{u}=0" for m in range(16) for u in range(MSB)))
    # The sweep's decoder, as the logic's: MSB unit u goes to OUT at code c when it did at
    # 16 (c >> 4) in the read-back (captured order), or when c >> 4 > u (natural order);
    # binary unit 15 + k follows code bit 3 - k; every other line is held at 0. Each line is
    # a PWL source whose steps ramp in EDGE (the captured routes enter as the parameters
    # og<m>_<u>): a decoder of behavioural sources switched within 0.1 ns and cost the sweep
    # about 100 time points a step (notes/sim-sweep-points.md).
    bridged = {f"r{i}": f"r_b{i}" for i in range(40)} | {f"s{i}": f"s_b{i}" for i in range(5)} | {"en": "en_b"}
    for name, node in bridged.items():
        lines.append(f"bm_{name} m_{name} 0 v = v(sel) > 0.5 ? v(f_{name}) : v({node})")
        index = int(name[1:]) if name[0] == "r" else -1
        u = index // 2
        if index < 0 or index % 2 or u >= MSB + BINARY:
            lines.append(f"vf_{name} f_{name} 0 0")
            continue
        if u < MSB:
            levels = [f"{{og{k // 16}_{u}}}" for k in range(256)]
            levels += [vdd if c >= 16 * (u + 1) else 0 for c in STEP_CODES[256:]]
        else:
            bit = 3 - (u - MSB)
            levels = [vdd * (c >> bit & 1) for c in STEP_CODES]
        # delayed by 1 s in the power-up transient, where the lines are idle: their corners
        # then set no breakpoints there (notes/sim-idle-breakpoints.md)
        lines.append(f"vf_{name} f_{name} 0 {pwl(step_points(tl, levels))} td={{1 - sweep_mode}}")
    # The array's inner nets numbered before the core is expanded, in the schematic's order:
    # the numbering fixes how KLU orders the matrix, and the order that the extraction
    # happened to give took 2.7 times the Newton iterations at L 3.25 (notes/sim-klu-numbering.md).
    lines += [f"inum{k} xdac.xarr.{net} 0 0" for k, net in enumerate(array_nets(netlist))]
    # CLK and the logic's lines reach the core through the kit's cells, as on the chip: the
    # clock through a clock buffer, each line through the buffer at the logic's output.
    lines.append(f"xbclk clk 0 0 vdd vdd l_clk {CLOCK_CELL}")
    for name in bridged:
        lines.append(f"xb_{name} m_{name} 0 0 vdd vdd l_{name} {LINE_CELL}")
    # the comparator's output into the logic: one cell input
    lines.append(f"xbcmp cmp_out 0 0 vdd vdd cmp_seen {LINE_CELL}")
    ports = ["vdd", "0", "out", "l_clk", "l_en", "cmp_out"] + [f"l_r{i}" for i in range(40)] + [f"l_s{i}" for i in range(5)] + ["l_pd", "0"]
    lines.append("xdac " + " ".join(ports[:6]))
    lines += ["+ " + " ".join(ports[i:i + 10]) for i in range(6, len(ports), 10)]
    lines.append("+ dac8_core")
    # The known unit errors: ideal sources into the units' cascode sources NS<u>.
    for u, amps in KNOWN_ERRORS.items():
        lines.append(f"iknown{u} 0 xdac.xarr.ns{u} {amps:g}")
    # The 2 pF load, switched out for the sweep so that each code settles in a few ns.
    lines += ["cload out nload 2p", "bnsel nsel 0 v = 1 - v(sel)", "sload nload 0 nsel 0 track"]
    # Test currents of the block operating point after the sweep: R_A and R_B are read at
    # the level a 16-LSB unit puts on them in calibration.
    ramp = pwl([(0, 0), (tl.sweep_stop, 0), (tl.sweep_stop + 10e-9, f"{{sweep_mode*{I_TEST_CAL:.6e}}}")])
    lines += [f"itest_a 0 xdac.cala {ramp}", f"itest_b 0 xdac.calb {ramp}"]
    return lines


def control(tl, vdd, netlist):
    """The .control part: the power-up transient with the read-back of the order and of the
    SAR's results; then, in the same ngspice run (so the same mismatch draw), the sweep as a second
    transient from an operating point at the corner's VDD, the captured order held by sources.
    The sweep runs at reltol 1e-4: at the default 1e-3 the settled output of a code wandered
    by 0.03 LSB (0.1 mV) from time point to time point (notes/sim-sweep-reltol.md); the
    power-up transient keeps the default, which its figures do not need tighter."""
    sources = block_sources(netlist)
    probes = "v(out) v(vdd) v(rdy_b) i(vvdd) v(cmp_out) " + " ".join(f"v(m_s{i})" for i in range(5))
    # xtrtol: ngspice lowers the truncation-error tolerance trtol from 7 to 1 wherever XSPICE
    # devices are (the bridges and d_cosim here), and `.option trtol` does not undo that; the
    # power-up transient keeps the 7 that every other bench runs at. On a 12 us cut of the tt
    # power-up it took 42 % less time, with the same SAR decisions and the CAL nodes within
    # 0.5 uV of trtol 1 at each decision (notes/sim-xspice-trtol.md).
    c = [".control", "set num_threads=1", "set xtrtol=7",
         f"save {probes} " + " ".join(f"v(h{m}_{u})" for m in range(16) for u in range(MSB)),
         # tstep 5 ns caps the step (at 1 ns every clock took 100 points); edges still get
         # as many points as the truncation error asks for.
         f"tran 5n {tl.stop:.9e}",
         "wrdata tran.txt v(out) v(vdd) v(rdy_b) i(vvdd)"]
    for m in range(16):
        for u in range(MSB):
            c.append(f"meas tran o{m}_{u} find v(h{m}_{u}) at={tl.readback - 1e-9:.9e}")
    c.append("echo order_bits_begin")
    for m in range(16):
        c.append("echo " + " ".join(f"$&o{m}_{u}" for u in range(MSB)))
    c.append("echo order_bits_end")
    # The SAR's last decision of configuration p (unit p // 2, loads swapped when p is odd) is
    # registered at edge 73 + 8p (rtl/dac8_logic.sv, timeline); just before it SUB holds the
    # last trial x and CMP_OUT the decision, so s = clamp(x + CMP_OUT) (the second review's
    # case 1: the transistors' d_k against the sample's unit currents).
    for p in range(2 * MSB):
        t = tl.edge(73 + 8 * p) - 5e-9
        c.append(f"meas tran q{p}_c find v(cmp_out) at={t:.9e}")
        for i in range(5):
            c.append(f"meas tran q{p}_{i} find v(m_s{i}) at={t:.9e}")
    c.append("echo sar_bits_begin")
    for p in range(2 * MSB):
        c.append("echo " + " ".join(f"$&q{p}_{i}" for i in (4, 3, 2, 1, 0, "c")))
    c.append("echo sar_bits_end")
    # The sweep transient.
    for m in range(16):
        for u in range(MSB):
            c.append(f"alterparam og{m}_{u} = $&o{m}_{u}")
    # The sweep keeps ngspice's trtol of 1: at 7 a tt sweep read its codes up to 7 uV and
    # its unit steps up to 9 uV off (notes/sim-xspice-trtol.md).
    c += ["alterparam sweep_mode = 1", f"alterparam vdd_start = {vdd:g}", "reset",
          "unset xtrtol", "option reltol=1e-4",
          # a 20 ns cap on the time step: the natural codes' 500 ns holds take 25 points
          *block_saves(sources),
          f"tran 5n {tl.block_end:.9e} 0 20n",
          "wrdata sweep.txt v(out)"]
    c += block_op(sources, tl)
    c += [".endc", ".end"]
    return c


def block_sources(netlist):
    """(kind, path, {k: cascode instances}) of the array's units and the sub-DAC's cells."""
    text = Path(netlist).read_text()
    return [("unit", "xdac.xarr", cascodes(text, "dac8_array", MSB + BINARY + 1)),
            ("sub", "xdac.xsub", cascodes(text, "dac8_subdac", 4))]


def block_saves(sources):
    names = [f"v({n})" for n in LOAD_NODES.values()]
    names += [device_current(path, d) for _, path, devices in sources for ds in devices.values() for d in ds]
    return ["save " + " ".join(names)]


def block_op(sources, tl):
    """The block operating point, at the end of the sweep transient so that every device
    keeps its draw: the core held in DC by the sweep's lines at the last natural code (MSB
    units on OUT, binary units, spare and sub-DAC cells on DUMP) and the CAL test currents
    on. (A separate .op with test currents fell back to a transient operating point at
    ss_cold and ran past the bench's limit.) Prints each source's current at its cascode
    and the load nodes, between block_op_begin and block_op_end."""
    at = f"at={tl.block_end - 1e-9:.9e}"
    c = ["echo block_op_begin"]
    for kind, path, devices in sources:
        for k, ds in devices.items():
            for j, d in enumerate(ds):
                c += [f"let b_{kind}{k}_{j} = {device_current(path, d)}", f"meas tran {kind}_{k}_{j} find b_{kind}{k}_{j} {at}"]
    for name, node in LOAD_NODES.items():
        c += [f"let b_{name} = v({node})", f"meas tran node_{name} find b_{name} {at}"]
    c.append("echo block_op_end")
    return c


def comparator(folder, header, netlist):
    """The comparator's offset, hysteresis and noise as its block benches give them
    (benches/cmp_offset.sp, benches/cmp_noise.sp) at this corner with no mismatch: the draw
    of its devices inside the core cannot be repeated in a block, so the model takes the
    block's nominal figures."""
    nominal = folder / "header_nominal.spice"
    nominal.write_text(re.sub(r"^(\.param\s+MC_MM_SWITCH\s*=\s*)\S+", r"\g<1>0",
                              Path(header).read_text(), flags=re.M | re.I))
    found = {}
    for bench, names in (("cmp_offset", ("offset_mv", "hysteresis_mv")), ("cmp_noise", ("noise_mv",))):
        body = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
        text = [body[0], f".include {nominal}", f".include {netlist}"] + body[1:]
        (folder / f"{bench}.sp").write_text("\n".join(text) + "\n")
        log = run_ngspice(folder, f"{bench}.sp", fail, log=f"{bench}.log")
        for name in names:
            m = re.findall(rf"^{name} = (\S+)", log, re.M)
            try:
                found[name] = float(m[-1]) * 1e-3
            except (IndexError, ValueError):
                fail(f"the comparator's block bench {bench} printed no {name}")
    return found


def model_inputs(log, comparator_figures):
    """The model's sample (model/dac8_model.sv, +in) from the block operating point and the
    comparator's block offset. The model's comparator noise is 0 here: ngspice's devices
    are silent in a transient, so the transistors it is compared with decide without noise
    (the mc bench, which computes the yield, adds the block's noise and the CAL nodes' kT/C)."""
    units, cells, nodes = np.zeros(MSB + BINARY + 1), np.zeros(4), {}
    for row in block(log, "block_op"):
        m = re.match(r"^(unit|sub|node)_(\w+?)(?:_\d+)?\s*=\s*(\S+)", row)
        if not m:
            continue
        kind, key, value = m.groups()
        try:
            if kind == "node":
                nodes[key] = float(value)
            else:
                (units if kind == "unit" else cells)[int(key)] += abs(float(value))
        except ValueError:
            fail(f"the block operating point does not parse: {row}")
    if not np.all(units > 0) or not np.all(cells > 0) or sorted(nodes) != sorted(LOAD_NODES):
        fail("the block operating point lacks a source's current or a load's voltage")
    loads = {"r_l": nodes["out"] / units[:MSB].sum(), "r_d": nodes["dump"] / (units[MSB:].sum() + cells.sum()),
             "r_a": nodes["cala"] / I_TEST_CAL, "r_b": nodes["calb"] / I_TEST_CAL}
    for key, value in loads.items():
        if not 1e3 < value < 1e6:
            fail(f"the block operating point gives {key} = {value:g} Ohm: no load")
    lines = ["# block operating point of this run's core, the comparator's nominal block offset"]
    lines += [f"{key} {value:.9e}" for key, value in loads.items()]
    lines += [f"offset {-comparator_figures['offset_mv']:.9e}", "noise 0", "seed 1"]
    lines += [f"unit {u} {i:.9e}" for u, i in enumerate(units)]
    lines += [f"sub {c} {i:.9e}" for c, i in enumerate(cells)]
    return "\n".join(lines) + "\n"


def main():
    folder, header, netlist, vdd = command_env("startup")
    library = cosim_library(folder)
    tl = Timeline(vdd, wake=not mismatch_on(Path(header).read_text()))
    (folder / "startup.sp").write_text("\n".join(deck(vdd, header, netlist, library, tl) + control(tl, vdd, netlist)) + "\n")
    (folder / "tran.txt").unlink(missing_ok=True)
    (folder / "sweep.txt").unlink(missing_ok=True)
    log = run_ngspice(folder, "startup.sp", fail)
    found = comparator(folder, header, netlist)
    (folder / "model_in.txt").write_text(model_inputs(log, found))
    figures(folder, log, vdd, tl)
    print(f"model_cmp_offset_mv = {found['offset_mv'] * 1e3:.3f}")
    print(f"model_cmp_noise_mv = {found['noise_mv'] * 1e3:.4f}")


def sweep_codes(tl, t_sw, v_sw):
    """The sweep read (t_sw, v_sw: its V_OUT): each code at 0.2 ns before the end of its
    step (READ_STEPS), where it has settled. Returns v_cal (the 256 codes in the captured
    order), unit_v and binary_v (the natural part's unit steps across R_L: MSB unit k from
    code 16 k to 16 (k + 1), binary unit of weight w from 0 to w), v_nat (the 256
    natural-order levels that those steps give from the natural code 0) and moved (the
    largest change of any code read over its last SETTLED, V)."""
    ends = np.array([tl.step_end(k) - 0.2e-9 for k in READ_STEPS])
    v_end = np.interp(ends, t_sw, v_sw)
    moved = float(np.max(np.abs(v_end - np.interp(ends - SETTLED, t_sw, v_sw))))
    nat = dict(zip(NATURAL, v_end[256:]))
    unit_v = np.array([nat[16 * (k + 1)] - nat[16 * k] for k in range(MSB)])
    binary_v = np.array([nat[w] - nat[0] for w in (8, 4, 2, 1)])
    v_nat = nat[0] + output_levels(unit_v, binary_v, list(range(MSB)))
    return {"v_cal": v_end[:256], "v_nat": v_nat, "unit_v": unit_v, "binary_v": binary_v, "moved": moved}


def sar_read_back(log, vdd):
    """The SAR's results read back: s = clamp(last trial + decision) of every configuration
    p (unit p // 2, loads swapped when p is odd), in eighths of an LSB; returns (s1, s2)."""
    try:
        sar = np.array([[float(x) > vdd / 2 for x in row.split()] for row in block(log, "sar_bits")], dtype=int)
    except ValueError:
        fail("the SAR read-back does not parse")
    if sar.shape != (2 * MSB, 6):
        fail(f"the SAR read-back has shape {sar.shape}, not ({2 * MSB}, 6)")
    trial = np.array([sub_value(row[0], 8 * row[1] + 4 * row[2] + 2 * row[3] + row[4]) for row in sar])
    found = np.clip(trial + sar[:, 5], -8, 8)
    return found[0::2], found[1::2]


def block(log, name):
    """The lines the control part printed between NAME_begin and NAME_end."""
    if f"{name}_begin" not in log or f"{name}_end" not in log:
        fail(f"ngspice printed no {name} block")
    return log.split(f"{name}_begin")[-1].split(f"{name}_end")[0].strip().splitlines()


def figures(folder, log, vdd, tl):
    tran = np.loadtxt(folder / "tran.txt")
    t, vout, vsup, rdy, isup = tran[:, 0], tran[:, 1], tran[:, 3], tran[:, 5], tran[:, 7]
    if t[-1] < tl.stop - 1e-9:
        fail(f"the power-up transient ended at {t[-1] * 1e6:.3f} us, before its end at {tl.stop * 1e6:.3f} us")
    sweep = np.loadtxt(folder / "sweep.txt")
    t_sw, v_sw = sweep[:, 0], sweep[:, 1]
    if t_sw[-1] < tl.sweep_stop - 1e-9:
        fail(f"the sweep transient ended at {t_sw[-1] * 1e6:.3f} us, before its end at {tl.sweep_stop * 1e6:.3f} us")

    def ready_rise(after, what):
        up = np.nonzero((rdy[1:] > vdd / 2) & (rdy[:-1] <= vdd / 2) & (t[1:] > after))[0]
        if len(up) == 0:
            fail(f"READY never rose {what}")
        k = up[0] + 1
        return t[k - 1] + (vdd / 2 - rdy[k - 1]) / (rdy[k] - rdy[k - 1]) * (t[k] - t[k - 1])

    t_ready = ready_rise(0.0, "after the power-up")
    t_vdd = t[np.nonzero(vsup >= V_RELEASE - 1e-6)[0][0]]
    if t_ready + POWER_FROM + POWER_LEN > tl.steps:
        fail(f"READY at {t_ready * 1e6:.2f} us leaves no power window before the read-back at {tl.steps * 1e6:.2f} us")
    v_at_ready = np.interp(t_ready, t, vout)
    v_settled = np.interp(tl.steps - 10e-9, t, vout)
    window = (t >= t_ready + POWER_FROM) & (t <= t_ready + POWER_FROM + POWER_LEN)
    integrate = getattr(np, "trapezoid", None) or np.trapz
    i_mean = integrate(-isup[window], t[window]) / (t[window][-1] - t[window][0])

    # power-down and wake: READY low in power-down, then READY after PD falls and OUT at it
    # against its level at the end of the run and before the power-down
    if tl.wake:
        if np.interp(tl.pd_on + PERIOD, t, rdy) > vdd / 2 or np.interp(tl.pd_off, t, rdy) > vdd / 2:
            fail("READY stayed high with PD high")
        t_wake = ready_rise(tl.pd_off, "after PD fell")
        pd_span = (t >= tl.pd_on + PD_WINDOW) & (t <= tl.pd_off)
        i_pd = integrate(-isup[pd_span], t[pd_span]) / (t[pd_span][-1] - t[pd_span][0])
        v_wake, v_end = np.interp(t_wake, t, vout), np.interp(tl.stop - 1e-9, t, vout)
        v_before_pd = np.interp(tl.pd_on - 10e-9, t, vout)
        v_in_pd = np.interp(tl.pd_off, t, vout)

    # The order: unit u is on at 16 m for m > rank(u).
    bits = np.array([[float(x) > vdd / 2 for x in row.split()] for row in block(log, "order_bits")])
    if bits.shape != (16, MSB):
        fail(f"the order read-back has shape {bits.shape}, not (16, {MSB})")
    rank = 15 - bits.sum(axis=0)
    if sorted(rank) != list(range(MSB)) or not np.all(bits[1:] >= bits[:-1]):
        fail(f"the routes after READY are no thermometer order: ranks {list(rank)}")
    order = sorted(range(MSB), key=lambda u: rank[u])

    sw = sweep_codes(tl, t_sw, v_sw)
    cal, pre = inl_dnl(sw["v_cal"]), inl_dnl(sw["v_nat"])
    settle_lsb = sw["moved"] / cal["lsb"]
    unit_v, binary_v = sw["unit_v"], sw["binary_v"]
    unit = unit_v / pre["lsb"]                                    # LSB
    # Review R8: the captured-order sweep against what those currents give in that order.
    predicted = inl_dnl(sw["v_nat"][0] + output_levels(unit_v, binary_v, order))
    inl_units = np.max(np.abs(predicted["inl"] - cal["inl"]))

    s1, s2 = sar_read_back(log, vdd)
    d = s1 - s2
    order_ref, _ = greedy_order(d)
    # cal_dk (second review, case 1; review R8): each d_k against what a correct SAR returns
    # for this sample's units, the sub-DAC's clamp included. The reference (binary units and
    # spare) and the common offset of s1 and s2 are not swept; they come from the units
    # that did not clip: e_R from the mean of d against the units, the offset from s1 + s2.
    free = (np.abs(s1) < 8) & (np.abs(s2) < 8)
    if free.sum() < 3:
        fail(f"only {free.sum()} of {MSB} units measured without clipping: no reference to compare with")
    e_ref = np.mean(unit[free] - 16) - np.mean(d[free]) / 16
    offset = np.mean((s1[free] + s2[free]) / 2)
    dk_err = np.max(np.abs(d - ideal_d(unit - 16 - e_ref, offset))) / 16

    print(f"t_ready_us = {(t_ready - t_vdd) * 1e6:.4f}")
    print(f"ready_err_lsb = {abs(v_at_ready - v_settled) / cal['lsb']:.4f}")
    print(f"power_mw = {i_mean * vdd * 1e3:.5f}")
    if tl.wake:
        print(f"wake_us = {(t_wake - tl.pd_off - 0.5e-9) * 1e6:.4f}")
        print(f"wake_err_lsb = {abs(v_wake - v_end) / cal['lsb']:.4f}")
        print(f"wake_return_lsb = {abs(v_end - v_before_pd) / cal['lsb']:.4f}")
        print(f"pd_out_v = {v_in_pd:.6f}")
        print(f"pd_supply_ua = {i_pd * 1e6:.4f}")
    print(f"inl_lsb = {cal['inl_max']:.4f}")
    print(f"dnl_lsb = {cal['dnl_max']:.4f}")
    print(f"inl_pre_lsb = {pre['inl_max']:.4f}")
    print(f"dnl_pre_lsb = {pre['dnl_max']:.4f}")
    print(f"dk_err_lsb = {dk_err:.4f}")
    print(f"sar_clipped = {int(np.sum(np.abs(s1) == 8) + np.sum(np.abs(s2) == 8))}")
    print(f"order_match = {int(list(order) == list(order_ref))}")
    print(f"inl_units_lsb = {inl_units:.4f}")
    print(f"sweep_settle_lsb = {settle_lsb:.5f}")
    print(f"fs_v = {sw['v_cal'][255] - sw['v_cal'][0]:.5f}")
    print(f"zero_v = {sw['v_cal'][0]:.6f}")
    print(f"v_hold_v = {v_settled:.5f}")
    print("order: " + " ".join(str(u) for u in order))
    print("reference order of the d_k read back: " + " ".join(str(u) for u in order_ref))
    print("d_k (1/16 LSB): " + " ".join(str(int(x)) for x in d))
    print("unit error (1/16 LSB): " + " ".join(f"{16 * (x - unit.mean()):.1f}" for x in unit))
    # the model on this run's block operating point, calibrating on its own
    sys.path.insert(0, str(ROOT / "tools"))
    from model_check import ModelCheckError, model_diff
    try:
        agreement = model_diff(folder)
    except ModelCheckError as err:
        fail(f"the model's agreement could not be computed: {err}")
    for name in ("model_diff_lsb", "model_dk_diff_lsb", "model_inl_own_diff_lsb", "model_draw_lsb",
                 "inl_model_own_lsb"):
        print(f"{name} = {agreement[name]:.4f}")
    print(f"model_order_match = {agreement['model_order_match']}")
    print("model's own order: " + " ".join(str(u) for u in agreement["model_order"]))
    print("model's d_k (1/16 LSB): " + " ".join(str(x) for x in agreement["model_d"]))


if __name__ == "__main__":
    main()
