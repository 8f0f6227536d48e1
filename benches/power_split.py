#!/usr/bin/env python3
"""The `power_split` bench of dac8: where the supply current goes after calibration.

The analog top spice/dac8_core.spice with each block on its own supply source (the core's
text is read and each instance's VDD renamed; nothing else changes), the cells from
$SIGNOFF_NETLIST (the drawn array's extraction where signoff has it), the models from
$SIGNOFF_HEADER. The state is the one the startup bench's `power_mw` is measured in: a code
held (0xA5, natural order: MSB units 0..9 and binary units 4 and 1 on OUT, every other unit
on DUMP, no unit on a CAL node, sub-DAC word 0), the 10 MHz clock running into the latch
row, the comparator off (CMP_EN low), 2 pF on OUT. CLK comes through a clkbuf_2 and every
logic line through a buf_2, on a supply of their own that is not summed. VDD ramps from 0
in 1 us; the mean of each source's current over 6 to 8 us (the reference is up within 4 us
at every corner)
times VDD gives:

  p_ref_uw     reference core and its op-amp (dac8_bgr, dac8_opamp)
  p_array_uw   the unit array (256 LSB cells and the spare, cascodes, switches)
  p_subdac_uw  the sub-DAC (its cells go to DUMP when off)
  p_drv_uw     the latch row and switch drivers, clocked at 10 MHz
  p_cmp_uw     the comparator, disabled
  power_mw     their sum: the transistors' power. The logic's own power is the logic_flow
               bench's power_ua (standard cells, from OpenROAD), not simulated here.

Reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST; works in $SIGNOFF_DIR; exits non-zero on a
failed simulation or a figure it cannot read.
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from command_env import command_env, route_levels, run_ngspice, split_core  # noqa: E402

CODE = 0xA5
MSB = 15
# The supply each instance of dac8_core goes on.
SUPPLY = {"xbgr": "VDDREF", "xop": "VDDREF", "xarr": "VDDARR", "xsub": "VDDSUB", "xdrv": "VDDDRV",
          "xcmp": "VDDCMP"}
FIGURE = {"VDDREF": "p_ref_uw", "VDDARR": "p_array_uw", "VDDSUB": "p_subdac_uw", "VDDDRV": "p_drv_uw",
          "VDDCMP": "p_cmp_uw"}
T_FROM, T_TO = 6e-6, 8e-6


def fail(message):
    print(f"power_split bench failed: {message}", file=sys.stderr)
    sys.exit(1)






def main():
    folder, header, netlist, vdd = command_env("power_split")
    supplies = list(dict.fromkeys(SUPPLY.values()))
    lines = ["* dac8 power_split (benches/power_split.py)", f".include {header}", f".include {netlist}",
             *split_core(ROOT, SUPPLY, fail), ".option klu",
             f"vvdd vdd 0 pwl(0 0 1u {vdd})"]
    for s in supplies:
        lines.append(f"v{s.lower()} {s.lower()} 0 pwl(0 0 1u {vdd})")
    # CLK through a clock buffer and every logic line through a buf_2, as on the chip; the
    # cells sit on VDD_LOGIC, which is not summed (their power is the logic's)
    lines.append(f"vvddl vdd_logic 0 pwl(0 0 1u {vdd})")
    lines.append(f"vclk clk_in 0 pulse(0 {vdd} 1.025u 0.5n 0.5n 49.5n 100n)")
    lines.append("xck clk_in 0 0 vdd_logic vdd_logic clk sky130_fd_sc_hd__clkbuf_2")
    lines.append("vcmpen cmp_en_in 0 0")
    lines.append("xcmpen cmp_en_in 0 0 vdd_logic vdd_logic cmp_en sky130_fd_sc_hd__buf_2")
    bits = route_levels(CODE, MSB)
    for name, level in bits.items():
        lines.append(f"b{name.lower()} {name.lower()}_in 0 v = {level} * v(vdd_logic)")
        lines.append(f"xb{name.lower()} {name.lower()}_in 0 0 vdd_logic vdd_logic {name.lower()} sky130_fd_sc_hd__buf_2")
    ports = [s.lower() for s in supplies] + ["vdd", "0", "out", "clk", "cmp_en", "cmp_out"] + [n.lower() for n in bits] + ["0", "0"]
    lines.append("xdac " + " ".join(ports[:10]))
    lines += ["+ " + " ".join(ports[i:i + 10]) for i in range(10, len(ports), 10)]
    lines.append("+ dac8_core_split")
    lines += ["cload out 0 2p", ".control", "set num_threads=1", "tran 2n 8u"]
    for s in supplies:
        lines.append(f"meas tran i_{s.lower()} avg i(v{s.lower()}) from={T_FROM} to={T_TO}")
    lines += [".endc", ".end"]
    (folder / "power_split.sp").write_text("\n".join(lines) + "\n")
    log = run_ngspice(folder, "power_split.sp", fail)
    total = 0.0
    for s in supplies:
        m = re.search(rf"^i_{s.lower()}\s*=\s*(\S+)", log, re.M)
        if not m:
            fail(f"no measurement i_{s.lower()} in {folder}/ngspice.log")
        # the source's current flows into its + node: the block draws -I
        p = -float(m.group(1)) * vdd
        total += p
        print(f"{FIGURE[s]} = {p * 1e6:.3f}")
    print(f"power_mw = {total * 1e3:.5f}")


if __name__ == "__main__":
    main()
