#!/usr/bin/env python3
"""Area estimate of the blocks that are not drawn yet, from their devices (the datasheet's).

Reads each block's netlist under spice/ (not dac8_array, which is drawn: its area is the
layout's, from signoff/array.toml, and not dac8_core, which only instantiates) and sums its
devices' footprints, each counted m times (m = the copies; `mult` only scales mismatch):

  MOS        (W + 0.5) x (L + 1.0) um^2: the gate, a contacted diffusion on each side
             (0.29 + 0.17 + 0.29 um, as the netlists' ad/as assume) and half a spacing
  res_high_po (W + 0.5) x (L + 2.7) um^2: the body and its two contact heads
  pnp_05v5_W3p40L3p40  6.7 x 6.7 um^2, the kit's drawn cell (sky130_fd_pr.gds)
  cap_mim_m3_1 (W + 1) x (L + 1) um^2

and multiplies the sum by 2 for wells, taps, guard rings and wiring. The factor is an
assumption, not a measurement: each figure is an estimate until the block is drawn.
Prints one line a block and the total; usage: python3 tools/device_area.py
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["dac8_bgr", "dac8_opamp", "dac8_loads", "dac8_drv", "dac8_cmp", "dac8_subdac"]
LAYOUT_FACTOR = 2.0
PNP = 6.7 * 6.7


def params(line):
    return {k.lower(): float(v) for k, v in re.findall(r"\b(\w+)=([0-9.eE+-]+)", line)}


def joined(text):
    """The netlist's lines with continuations joined and comments dropped."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            out.append(line)
    return out


def footprint(line):
    """um^2 of one instance line (all its copies), or None if it is not a device."""
    model = next((w for w in line.split() if w.startswith("sky130_fd_pr__")), None)
    if model is None:
        return None
    p = params(line)
    copies = p.get("m", 1)
    if "fet" in model:
        return copies * (p["w"] + 0.5) * (p["l"] + 1.0)
    if "res_high_po" in model:
        return copies * (p["w"] + 0.5) * (p["l"] + 2.7)
    if "pnp_05v5_W3p40L3p40" in model:
        return copies * PNP
    if "cap_mim" in model:
        return copies * (p["w"] + 1) * (p["l"] + 1)
    sys.exit(f"device_area: no footprint rule for {model}")


def block_area(name):
    """Devices' footprint of one block, subcircuits of the same file counted where used."""
    lines = joined((ROOT / "spice" / f"{name}.spice").read_text())
    subckts, current = {}, None
    for line in lines:
        low = line.lower()
        if low.startswith(".subckt"):
            current = line.split()[1]
            subckts[current] = []
        elif low.startswith(".ends"):
            current = None
        elif current:
            subckts[current].append(line)

    def area(sub):
        total = 0.0
        for line in subckts[sub]:
            if not line.lower().startswith("x"):
                continue
            a = footprint(line)
            if a is None:                     # an instance of another subcircuit of the file
                a = area(line.split()[-1]) * params(line).get("m", 1)
            total += a
        return total

    return area(name)


def main():
    total = 0.0
    for name in BLOCKS:
        a = block_area(name) * LAYOUT_FACTOR
        total += a
        print(f"{name}: about {a:.0f} um^2 (devices {a / LAYOUT_FACTOR:.0f} um^2 x {LAYOUT_FACTOR:g})")
    print(f"total of the undrawn blocks: about {total:.0f} um^2")


if __name__ == "__main__":
    main()
