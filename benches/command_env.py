"""What signoff hands a command bench (signoff help spec, "Scripts"): the run folder, the
models header, the cells' netlist and the corner's supply. Shared by benches/startup.py and
benches/mc.py."""
import os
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
