"""What signoff hands a command bench (signoff help spec, "Scripts"): the run folder, the
models header, the cells' netlist and the corner's supply; and the one way the command
benches run an ngspice deck. Shared by benches/startup.py, benches/mc.py and
benches/power_split.py."""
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
