#!/usr/bin/env python3
"""The `startup` bench of dac8 (a signoff command bench; also `make startup` and `make inl`).

One ngspice session per corner or mismatch sample:
1. the power-up transient: VDD ramps from 0 to the corner's VDD in 1 us, the bench releases
   rst_n when VDD crosses 1.62 V, a 10 MHz clock runs, CODE holds 0xA5 (ten MSB units and two
   binary units: review R1), and the calibration logic runs in d_cosim through Verilator;
2. after READY the code steps through 16*m, m = 0..15, one clock each, so that the transient
   shows which MSB units each m turns on: the order the calibration chose;
3. in the same session (the mismatch draw is kept), the per-code operating points: a .dc
   sweep of a code source over 0..255, whose B-source decoder replaces the logic's outputs
   through multiplexers (select 0 in the transient, 1 in the sweep), with CLK high (the latch
   row transparent): first in the order read in step 2, then in the natural order 0..14
   (pre-calibration INL).
Prints t_ready_us, ready_err_lsb, power_mw, inl_lsb, dnl_lsb, inl_pre_lsb and the order.
Reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST; works in $SIGNOFF_DIR; exits non-zero on any
failed simulation or unreadable result.
"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from dac8ref.linearity import inl_dnl  # noqa: E402

PERIOD = 100e-9          # 10 MHz bench clock
CLK_DELAY = 25e-9        # first rising edge; keeps clock edges away from the reset edge
RAMP = 1e-6              # VDD from 0 to the corner's VDD
V_RELEASE = 1.62         # rst_n is released when VDD crosses this
HOLD_CODE = 0xA5         # a code with several MSB units on (review R1)
HOLD_US = 36.5           # code steps for the order start this long after the release
STEP = PERIOD            # one code per clock while the order is read
POWER_FROM, POWER_LEN = 0.5e-6, 2.0e-6   # power window after READY (comparator off)
MSB, BINARY = 15, 4
COSIM_IN = ["dclk", "drst", "dcmp"] + [f"dcode{b}" for b in range(7, -1, -1)]


def fail(message):
    print(f"startup bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def cosim_library(folder):
    """Build the logic into a d_cosim library in the run folder (about 20 s)."""
    sources = [str(ROOT / "rtl" / name) for name in ("dac8_logic.sv", "dac8_cosim.sv")]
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


def deck(vdd, header, netlist, library):
    t_release = RAMP * V_RELEASE / vdd
    t_steps = t_release + HOLD_US * 1e-6
    t_stop = t_steps + 16 * STEP + 50e-9
    lines = [
        "* dac8 startup: power-up transient, order read-back and per-code operating points",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/dac8_core.spice",
        # Supply: the operating points use the dc value, the transient the ramp.
        f"vvdd vdd 0 dc {vdd} pwl(0 0 {RAMP} {vdd})",
        f"vclk clk 0 dc {vdd} pulse(0 {vdd} {CLK_DELAY} 0.5n 0.5n {PERIOD / 2 - 0.5e-9} {PERIOD})",
        f"vrst rst_a 0 dc {vdd} pwl(0 0 {t_release} 0 {t_release + 1e-9} {vdd})",
        # The multiplexers' select: 0 in the transient (time-zero value), 1 in a plain .op.
        "vsel sel 0 dc 1 pwl(0 0 1 0)",
    ]
    # CODE: HOLD_CODE until t_steps, then 16*m for m = 0..15, one clock each, changing at
    # mid-low of the clock so that the logic registers each at the next rising edge.
    for bit in range(8):
        points = [(0.0, (HOLD_CODE >> bit) & 1)]
        for m in range(16):
            t = t_steps + m * STEP
            points.append((t, points[-1][1]))
            points.append((t + 1e-9, ((16 * m) >> bit) & 1))
        pwl = " ".join(f"{t:.6e} {level * vdd:g}" for t, level in points)
        lines.append(f"vcode{bit} code_a{bit} 0 pwl({pwl})")
    analog_in = ["clk", "rst_a", "cmp_out"] + [f"code_a{b}" for b in range(7, -1, -1)]
    out_names = ["rdy_b", "en_b"] + [f"s_b{i}" for i in range(4, -1, -1)] + [f"r_b{i}" for i in range(39, -1, -1)]
    digital_out = ["dready", "dcmpen"] + [f"ds{i}" for i in range(4, -1, -1)] + [f"dr{i}" for i in range(39, -1, -1)]
    lines += [
        f".model adcb adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2 + 0.01:g})",
        f".model dacb dac_bridge(out_low=0 out_high={vdd:g} t_rise=0.2n t_fall=0.2n)",
        f'.model dut d_cosim simulation="{library}"',
        f"abin [{' '.join(analog_in)}] [{' '.join(COSIM_IN)}] adcb",
        f"adut [{' '.join(COSIM_IN)}] [{' '.join(digital_out)}] dut",
        f"about [{' '.join(digital_out)}] [{' '.join(out_names)}] dacb",
    ]
    # Multiplexers: the logic's outputs in the transient, the code decoder below in the sweep.
    bridged = {f"r{i}": f"r_b{i}" for i in range(40)} | {f"s{i}": f"s_b{i}" for i in range(5)} | {"en": "en_b"}
    for name, node in bridged.items():
        lines.append(f"bm_{name} m_{name} 0 v = v(sel) > 0.5 ? v(f_{name}) : v({node})")
    # The sweep's decoder: MSB unit u goes to OUT when code >= 16 (rank(u) + 1), rank(u) a
    # source that the control part sets from the transient's read-back; binary unit 15 + k
    # follows code bit 3 - k; every other line (cal bits, spare, SUB, CMP_EN) is held at 0.
    lines.append("vcode code 0 dc 0")
    for name in bridged:
        side = name[0] == "r" and int(name[1:]) % 2 == 0 and int(name[1:]) // 2 < MSB + BINARY
        if not side:
            lines.append(f"vf_{name} f_{name} 0 dc 0")
            continue
        u = int(name[1:]) // 2
        if u < MSB:
            lines.append(f"vrank{u} rank{u} 0 dc {u}")
            lines.append(f"bf_{name} f_{name} 0 v = v(code) > 16 * v(rank{u}) + 15.5 ? v(vdd) : 0")
        else:
            bit = 3 - (u - MSB)
            lines.append(f"bf_{name} f_{name} 0 v = v(vdd) * (floor(v(code) / {2 ** bit} + 0.01) "
                         f"- 2 * floor(v(code) / {2 ** (bit + 1)} + 0.005))")
    ports = ["vdd", "0", "out", "clk", "m_en", "cmp_out"] + [f"m_r{i}" for i in range(40)] + [f"m_s{i}" for i in range(5)]
    lines.append("xdac " + " ".join(ports[:6]))
    for i in range(6, len(ports), 10):
        lines.append("+ " + " ".join(ports[i:i + 10]))
    lines.append("+ dac8_core")
    lines.append("cload out 0 2p")
    lines.append("rready rdy_b 0 1meg")
    return lines, t_release, t_steps, t_stop


def control(vdd, t_steps, t_stop):
    """The .control part: transient, read-back of the order, the two per-code sweeps."""
    c = [".control", "set num_threads=1", "save v(out) v(vdd) v(rdy_b) i(vvdd) v(en_b) "
         + " ".join(f"v(m_r{2 * u})" for u in range(MSB)),
         f"tran 1n {t_stop:.6e}",
         "wrdata tran.txt v(out) v(vdd) v(rdy_b) i(vvdd) v(en_b)"]
    # After READY, code 16*m is registered at the first rising edge after t_steps + m*STEP;
    # read the MSB routes late in that clock's high phase.
    first_edge = CLK_DELAY + np.ceil((t_steps - CLK_DELAY) / PERIOD) * PERIOD
    for m in range(16):
        t = first_edge + m * STEP + 40e-9
        for u in range(MSB):
            c.append(f"meas tran o{m}_{u} find v(m_r{2 * u}) at={t:.6e}")
    c.append("echo order_bits_begin")
    for m in range(16):
        c.append("echo " + " ".join(f"$&o{m}_{u}" for u in range(MSB)))
    c.append("echo order_bits_end")
    # rank(u) = 15 - (the number of steps m at which unit u was on); the calibrated sweep.
    for u in range(MSB):
        c.append(f"let rk{u} = 15 - " + " - ".join(f"(o{m}_{u} gt {vdd / 2:g})" for m in range(16)))
        c.append(f"alter vrank{u} dc = $&rk{u}")
    c += ["save v(out)", "dc vcode 0 255 1", "wrdata op_cal.txt v(out)"]
    # The natural order 0..14: the pre-calibration sweep.
    c += [f"alter vrank{u} dc = {u}" for u in range(MSB)]
    c += ["dc vcode 0 255 1", "wrdata op_pre.txt v(out)", ".endc", ".end"]
    return c


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/work/startup")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        fail("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the models and the cells (run it through signoff)")
    vdd = float(os.environ["SIGNOFF_VDD"])
    library = cosim_library(folder)
    lines, t_release, t_steps, t_stop = deck(vdd, header, netlist, library)
    (folder / "startup.sp").write_text("\n".join(lines + control(vdd, t_steps, t_stop)) + "\n")
    for name in ("tran.txt", "op_cal.txt", "op_pre.txt"):
        (folder / name).unlink(missing_ok=True)
    with open(folder / "ngspice.log", "w") as out:
        done = subprocess.run(["ngspice", "-b", "startup.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    log = (folder / "ngspice.log").read_text(errors="replace")
    if done.returncode:
        fail(f"ngspice exited {done.returncode}; see {folder}/ngspice.log")
    for bad in ("Timestep too small", "simulation(s) aborted", "no such vector", "failed!"):
        if bad in log:
            fail(f"ngspice: '{bad}'; see {folder}/ngspice.log")
    figures(folder, log, vdd, t_release, t_steps)


def figures(folder, log, vdd, t_release, t_steps):
    tran = np.loadtxt(folder / "tran.txt")
    t, vout, vsup, rdy, isup = tran[:, 0], tran[:, 1], tran[:, 3], tran[:, 5], tran[:, 7]
    up = np.nonzero((rdy[1:] > vdd / 2) & (rdy[:-1] <= vdd / 2))[0]
    if len(up) == 0:
        fail("READY never rose")
    k = up[0] + 1
    t_ready = t[k - 1] + (vdd / 2 - rdy[k - 1]) / (rdy[k] - rdy[k - 1]) * (t[k] - t[k - 1])
    cross = np.nonzero(vsup >= V_RELEASE)[0]
    t_vdd = t[cross[0]] if len(cross) else t_release
    if t_ready + POWER_FROM + POWER_LEN > t_steps:
        fail(f"READY at {t_ready * 1e6:.2f} us leaves no power window before the code steps at {t_steps * 1e6:.2f} us")
    v_at_ready = np.interp(t_ready, t, vout)
    v_settled = np.interp(t_steps - 10e-9, t, vout)
    window = (t >= t_ready + POWER_FROM) & (t <= t_ready + POWER_FROM + POWER_LEN)
    i_mean = getattr(np, 'trapezoid', getattr(np, 'trapz', None))(-isup[window], t[window]) / (t[window][-1] - t[window][0])
    rows = log.split("order_bits_begin")[-1].split("order_bits_end")[0].strip().splitlines()
    bits = np.array([[float(x) > vdd / 2 for x in row.split()] for row in rows])
    if bits.shape != (16, MSB):
        fail(f"the order read-back has shape {bits.shape}, not (16, {MSB})")
    rank = 15 - bits.sum(axis=0)             # unit u is on at code 16*m for m > rank(u)
    if sorted(rank) != list(range(MSB)):
        fail(f"the routes after READY are no thermometer order: ranks {list(rank)}")
    order = sorted(range(MSB), key=lambda u: rank[u])
    sweeps = {}
    for sweep in ("cal", "pre"):
        data = np.loadtxt(folder / f"op_{sweep}.txt", ndmin=2)
        sweeps[sweep] = inl_dnl(data[:, -1])
    inl, dnl = sweeps["cal"]["inl_max"], sweeps["cal"]["dnl_max"]
    v = np.loadtxt(folder / "op_cal.txt", ndmin=2)[:, -1]
    lsb = (v[255] - v[0]) / 255
    print(f"t_ready_us = {(t_ready - t_vdd) * 1e6:.4f}")
    print(f"ready_err_lsb = {abs(v_at_ready - v_settled) / lsb:.4f}")
    print(f"power_mw = {i_mean * vdd * 1e3:.5f}")
    print(f"inl_lsb = {inl:.4f}")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"inl_pre_lsb = {sweeps['pre']['inl_max']:.4f}")
    print(f"fs_v = {v[255] - v[0]:.5f}")
    print(f"v_hold_v = {v_settled:.5f}")
    print("order: " + " ".join(str(u) for u in order))


if __name__ == "__main__":
    main()
