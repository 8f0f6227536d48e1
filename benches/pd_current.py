#!/usr/bin/env python3
"""The `pd_current` bench of dac8: the analog core's supply current while PD is high, with the
clock running and then stopped low, each block on a supply of its own as in
benches/power_split.py. The kit's cells on CLK, PD and the logic's lines sit on a supply that
is not summed."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from command_env import command_env, route_levels, run_ngspice, split_core  # noqa: E402

CODE = 0xA5
MSB = 15
SUPPLY = {"xbgr": "bgr", "xop": "opamp", "xarr": "array", "xsub": "subdac", "xdrv": "drv", "xcmp": "cmp"}
PERIOD = 100e-9
T_PD = 1.026e-6
T_STOP = 6.0e-6
WINDOW_RUN = (0.5e-6, 1.0e-6)
# after the entry: VBP is down and VBC up within about 1 us of PD's rise
WINDOW_CLOCK = (4.0e-6, 6.0e-6)
WINDOW_STOP = (7.0e-6, 9.0e-6)


def fail(message):
    print(f"pd_current bench failed: {message}", file=sys.stderr)
    sys.exit(1)






def clock_pwl(vdd):
    """10 MHz, rising edges at 25 ns + k*PERIOD, held low from T_STOP."""
    points = ["0 0"]
    k = 0
    while 25e-9 + k * PERIOD + 50e-9 < T_STOP:
        rise = 25e-9 + k * PERIOD
        points += [f"{rise:.4e} 0", f"{rise + 0.5e-9:.4e} {vdd}", f"{rise + 50e-9:.4e} {vdd}",
                   f"{rise + 50.5e-9:.4e} 0"]
        k += 1
    return "pwl(" + " ".join(points) + ")"


def main():
    folder, header, netlist, vdd = command_env("pd_current")
    lines = ["* dac8 pd_current (benches/pd_current.py)", f".include {header}", f".include {netlist}",
             *split_core(ROOT, {inst: f"vdd_{name}" for inst, name in SUPPLY.items()}, fail), ".option klu"]
    for s in SUPPLY.values():
        lines.append(f"vs_{s} vdd_{s} 0 {vdd}")
    lines.append("vvddl vdd_logic 0 {vdd}".format(vdd=vdd))
    lines.append(f"vclk clk_in 0 {clock_pwl(vdd)}")
    lines.append("xck clk_in 0 0 vdd_logic vdd_logic clk sky130_fd_sc_hd__clkbuf_2")
    lines.append("vcmpen cmp_en_in 0 0")
    lines.append("xcmpen cmp_en_in 0 0 vdd_logic vdd_logic cmp_en sky130_fd_sc_hd__buf_2")
    lines.append(f"vpd pd_in 0 pwl(0 0 {T_PD} 0 {T_PD + 0.2e-9:.5e} {vdd})")
    lines.append("xpd pd_in 0 0 vdd_logic vdd_logic pd sky130_fd_sc_hd__buf_2")
    bits = route_levels(CODE, MSB)
    for name, level in bits.items():
        source = f"pwl(0 {vdd} {T_PD} {vdd} {T_PD + 0.2e-9:.5e} 0)" if level else "0"
        lines.append(f"v{name.lower()} {name.lower()}_in 0 {source}")
        lines.append(f"xb{name.lower()} {name.lower()}_in 0 0 vdd_logic vdd_logic {name.lower()} sky130_fd_sc_hd__buf_2")
    ports = [f"vdd_{s}" for s in SUPPLY.values()] + ["vdd_bgr", "0", "out", "clk", "cmp_en", "cmp_out"]
    ports += [n.lower() for n in bits] + ["pd", "0"]
    lines.append("xdac " + " ".join(ports[:10]))
    lines += ["+ " + " ".join(ports[i:i + 10]) for i in range(10, len(ports), 10)]
    lines.append("+ dac8_core_split")
    lines += ["cload out 0 2p", ".control", "set num_threads=1",
              "save " + " ".join(f"i(vs_{s})" for s in SUPPLY.values()),
              f"tran 1n {WINDOW_STOP[1]:.4e}"]
    for s in SUPPLY.values():
        for tag, (t0, t1) in (("run", WINDOW_RUN), ("clock", WINDOW_CLOCK), ("stop", WINDOW_STOP)):
            lines.append(f"meas tran i_{tag}_{s} avg i(vs_{s}) from={t0:.4e} to={t1:.4e}")
    lines += [".endc", ".end"]
    (folder / "pd_current.sp").write_text("\n".join(lines) + "\n")
    log = run_ngspice(folder, "pd_current.sp", fail)

    def current(tag, s):
        m = re.search(rf"^i_{tag}_{s}\s*=\s*(\S+)", log, re.M)
        if not m:
            fail(f"no measurement i_{tag}_{s} in {folder}/ngspice.log")
        # the source's current flows into its + node: the block draws -I
        return -float(m.group(1))

    for tag in ("run", "clock", "stop"):
        total = 0.0
        for s in SUPPLY.values():
            i = current(tag, s)
            total += i
            if tag != "run":
                print(f"i_pd_{tag}_{s}_ua = {i * 1e6:.5f}")
        print(f"i_run_ua = {total * 1e6:.4f}" if tag == "run" else f"i_pd_{tag}_ua = {total * 1e6:.5f}")


if __name__ == "__main__":
    main()
