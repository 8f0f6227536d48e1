"""What signoff hands a command bench (signoff help spec, "Scripts"): the run folder, the
models header, the cells' netlist and the corner's supply; the one way the command
benches run an ngspice deck; and the analog top with a supply a block, as the power benches
build it. Shared by benches/startup.py, benches/mc.py, benches/power_split.py and
benches/pd_current.py."""
import os
import re
import subprocess
import sys
from pathlib import Path


def command_env(name):
    """(folder, header, netlist, vdd) of this run; exits non-zero where signoff gave none."""
    folder = Path(os.environ.get("SIGNOFF_DIR", f"build/work/{name}")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print(f"{name} bench failed: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the models and the cells "
              "(run it through signoff)", file=sys.stderr)
        sys.exit(1)
    return folder, header, netlist, float(os.environ["SIGNOFF_VDD"])


def mismatch_on(header_text):
    """True where a models header turns the kit's mismatch on (a mismatch sample)."""
    return bool(re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*1\b", header_text, re.M | re.I))


def run_ngspice(folder, deck, fail, log="ngspice.log"):
    """ngspice -b DECK in FOLDER, its output in FOLDER/LOG; returns the log's text.
    Calls fail(message) on a non-zero exit or an ngspice error in the log."""
    with open(folder / log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = (folder / log).read_text(errors="replace")
    if done.returncode:
        fail(f"ngspice exited {done.returncode}; see {folder}/{log}")
    for bad in ("Timestep too small", "simulation(s) aborted", "no such vector", "failed!", "Error"):
        if bad in text:
            fail(f"ngspice: '{bad}'; see {folder}/{log}")
    return text


def split_core(root, supply, fail):
    """dac8_core's lines with each instance's VDD on the supply SUPPLY names for it, as the
    subcircuit dac8_core_split, whose ports are those supplies followed by dac8_core's own."""
    text = (root / "spice" / "dac8_core.spice").read_text()
    out, inst = [], None
    for line in text.splitlines():
        if line.startswith(".subckt dac8_core"):
            line = ".subckt dac8_core_split " + " ".join(dict.fromkeys(supply.values()))
        elif line.startswith(".ends"):
            line = ".ends dac8_core_split"
        elif line.startswith("x"):
            inst = line.split()[0]
        elif not line.startswith("+"):
            inst = None
        if inst and not line.startswith("*"):
            if inst not in supply:
                if re.search(r"\bVDD\b", line):
                    fail(f"instance {inst} of dac8_core has a VDD port and no supply of its own here")
            else:
                line = re.sub(r"\bVDD\b", supply[inst], line)
        out.append(line)
    missing = set(supply) - {l.split()[0] for l in out if l.startswith("x")}
    if missing:
        fail(f"dac8_core has no instance {sorted(missing)}")
    return out


def route_levels(code, msb=15):
    """Route and sub bits of CODE in the natural order (rank j = j): 1 or 0."""
    bits = {f"R{i}": 0 for i in range(40)} | {f"S{i}": 0 for i in range(5)}
    for j in range(msb):
        bits[f"R{2 * j}"] = int(j < code >> 4)
    for b in range(4):
        bits[f"R{2 * (msb + b)}"] = (code >> (3 - b)) & 1
    return bits
