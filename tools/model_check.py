#!/usr/bin/env python3
"""The real-number model (model/dac8_model.sv) against a startup run, and against dac8ref.

    python3 tools/model_check.py RUN_FOLDER | --newest DIR | --reference

The model's inputs for a run are the block figures that the startup bench writes into the
run folder (model_in.txt), never the sweep that the model is compared with. INL is
dac8ref.linearity's endpoint definition, each curve on its own endpoints.
"""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from dac8ref.linearity import inl_dnl  # noqa: E402
from dac8ref.order import calibrate, order_inl  # noqa: E402

MSB = 15
CELLS = [16] * MSB + [8, 4, 2, 1, 1]     # LSB cells of units 0..19 (tools/gen_netlists.py)
R_L = 18e3                               # ohms, the model's output load (nominal)
R_CAL = 72e3                             # ohms, R_A = R_B (nominal)
# the model's stated reference and output values (model/dac8_model.sv, its header)
V_EB, N_PTAT, R1, K_MIRROR, TEMP = 0.710, 20.0, 220e3, 32.0, 27.0
C_LOAD, C_OUT = 2e-12, 88.9e-15
K_B, Q_E = 1.380649e-23, 1.602176634e-19


class ModelCheckError(Exception):
    """A check that cannot run: its figures are not printed."""


def sources():
    """The model and the logic; rtl/dac8_clkgate.sv when the logic's clock gate exists."""
    names = [ROOT / "model" / "dac8_model.sv", ROOT / "rtl" / "dac8_logic.sv"]
    gate = ROOT / "rtl" / "dac8_clkgate.sv"
    if gate.exists():
        names.append(gate)
    return [str(p) for p in names]


def build(folder):
    """Compile the model in FOLDER (Icarus Verilog); returns the vvp file."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelCheckError(f"{tool} is not on PATH: the model cannot run")
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", *sources()], cwd=folder,
                          capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode or not (folder / "model.vvp").exists():
        raise ModelCheckError(f"iverilog failed; see {folder}/iverilog.log")
    return folder / "model.vvp"


def num(x):
    return f"{float(x):.17g}"


def sample_text(units=None, offset=0.0, r_a=R_CAL, r_b=R_CAL, sub=None, title="sample"):
    """The model's input: loads, comparator, and unit (and sub-DAC) currents when given."""
    lines = [f"# {title}", f"r_l {num(R_L)}", f"r_d {num(R_L)}", f"r_a {num(r_a)}", f"r_b {num(r_b)}",
             f"offset {num(offset)}", "noise 0", "seed 1"]
    if units is not None:
        lines += [f"unit {u} {num(i)}" for u, i in enumerate(units)]
    if sub is not None:
        lines += [f"sub {c} {num(i)}" for c, i in enumerate(sub)]
    return "\n".join(lines) + "\n"


def run(folder, name, text, ranks=None):
    """Run the built model on TEXT; returns V_OUT by code, the logic's rank and d_k, and
    the figures it printed (name = number)."""
    (folder / f"{name}.in").write_text(text)
    args = ["vvp", "-n", "model.vvp", f"+in={name}.in", f"+out={name}.out"]
    if ranks is not None:
        (folder / f"{name}.ranks").write_text(" ".join(str(int(r)) for r in ranks) + "\n")
        args.append(f"+ranks={name}.ranks")
    (folder / f"{name}.out").unlink(missing_ok=True)
    try:
        sim = subprocess.run(args, cwd=folder, capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        raise ModelCheckError(f"the model ran past 120 s on {folder}/{name}.in") from None
    (folder / f"{name}.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode or "model_done = 1" not in sim.stdout:
        raise ModelCheckError(f"the model did not finish; see {folder}/{name}.log")
    out = np.loadtxt(folder / f"{name}.out", ndmin=2)
    if out.shape != (256, 2) or not np.array_equal(out[:, 0], np.arange(256)):
        raise ModelCheckError(f"{folder}/{name}.out holds {out.shape[0]} codes, not 0..255")
    rank = dict((int(j), int(r)) for j, r in re.findall(r"^rank (\d+) (\d+)$", sim.stdout, re.M))
    if sorted(rank) != list(range(MSB)) or sorted(rank.values()) != list(range(MSB)):
        raise ModelCheckError(f"the model printed no order of the 15 units: {rank}")
    d = dict((int(k), int(v)) for k, v in re.findall(r"^d (\d+) (-?\d+)$", sim.stdout, re.M))
    if sorted(d) != list(range(MSB)):
        raise ModelCheckError(f"the model printed d_k of {sorted(d)}, not of the 15 units")
    figures = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", sim.stdout, re.M)}
    if ranks is not None and "model_order_match" not in figures:
        raise ModelCheckError("the model was given ranks but printed no model_order_match")
    return {"v_out": out[:, 1], "rank": [rank[j] for j in range(MSB)], "d": [d[k] for k in range(MSB)],
            "figures": figures}


# the transistors' run
def startup_bench():
    """benches/startup.py as a module, for its sweep timing (imported when used, so that the
    bench itself may import this file)."""
    sys.path.insert(0, str(ROOT / "benches"))
    import startup
    return startup


def transistor_run(run_folder):
    """The startup run's sweeps (v_cal: captured order, v_nat: natural order, 256 codes
    each, and the natural part's unit steps), its captured ranks and the d_k its SAR found."""
    folder = Path(run_folder)
    st = startup_bench()
    for name in ("startup.sp", "ngspice.log", "sweep.txt"):
        if not (folder / name).is_file():
            raise ModelCheckError(f"{folder} holds no {name}: not a finished startup run")
    m = re.search(r"^vvdd vdd 0 pwl\(0 \{vdd_start\} \S+ (\S+)\)", (folder / "startup.sp").read_text(), re.M)
    if not m:
        raise ModelCheckError(f"{folder}/startup.sp has no VDD source line")
    vdd = float(m.group(1))
    tl = st.Timeline(vdd)

    log = (folder / "ngspice.log").read_text(errors="replace")
    if "order_bits_begin" not in log or "order_bits_end" not in log:
        raise ModelCheckError(f"{folder}/ngspice.log holds no order_bits block")
    rows = log.split("order_bits_begin")[-1].split("order_bits_end")[0].strip().splitlines()
    try:
        bits = np.array([[float(x) > vdd / 2 for x in row.split()] for row in rows])
    except ValueError as err:
        raise ModelCheckError(f"the order_bits block does not parse: {err}") from None
    if bits.shape != (16, MSB):
        raise ModelCheckError(f"the order read-back has shape {bits.shape}, not (16, {MSB})")
    rank = [int(r) for r in 15 - bits.sum(axis=0)]
    if sorted(rank) != list(range(MSB)) or not np.all(bits[1:] >= bits[:-1]):
        raise ModelCheckError(f"the captured routes are no thermometer order: ranks {rank}")
    if "sar_bits_begin" not in log or "sar_bits_end" not in log:
        raise ModelCheckError(f"{folder}/ngspice.log holds no sar_bits block")
    s1, s2 = st.sar_read_back(log, vdd)

    try:
        sweep = np.loadtxt(folder / "sweep.txt", ndmin=2)
    except ValueError as err:
        raise ModelCheckError(f"{folder}/sweep.txt does not parse: {err}") from None
    if sweep.shape[1] < 2 or sweep[-1, 0] < tl.sweep_stop - 1e-9:
        raise ModelCheckError(f"{folder}/sweep.txt ends before the sweep's end at {tl.sweep_stop * 1e6:.3f} us")
    # each code where benches/startup.py reads it: 0.2 ns before the end of its step
    sw = st.sweep_codes(tl, sweep[:, 0], sweep[:, 1])
    return {"v_cal": sw["v_cal"], "v_nat": sw["v_nat"], "steps": np.concatenate([sw["unit_v"], sw["binary_v"]]),
            "rank": rank, "d": [int(x) for x in s1 - s2], "vdd": vdd}


def sample_units(text):
    """The unit currents and R_L of a model sample file's text."""
    units = {int(u): float(i) for u, i in re.findall(r"^unit (\d+) (\S+)$", text, re.M)}
    r_l = re.findall(r"^r_l (\S+)$", text, re.M)
    if sorted(units) != list(range(len(CELLS))) or len(r_l) != 1:
        raise ModelCheckError("the model's inputs hold no R_L or not the 20 unit currents")
    return np.array([units[u] for u in range(len(CELLS))]), float(r_l[0])


def model_diff(run_folder, work=None):
    """The model against one startup run. Its inputs are RUN_FOLDER/model_in.txt, which the
    startup bench writes from the block operating point of the same core after the sweep and
    from the comparator's block benches; the model calibrates on them through the logic and
    chooses its own order. WORK: where the model runs (default RUN_FOLDER/model_check).
    Returns
        model_diff_lsb          per-code INL, model in the captured order against the sweep
        model_dk_diff_lsb       largest |d_k| difference, the model's SAR against the read-back
        model_inl_own_diff_lsb  the model's INL in its own order against the sweep's INL
        model_draw_lsb          largest difference between a unit's block current times R_L
                                and its step in the natural sweep (the same draw gives a few
                                thousandths; another draw, tenths)
        model_order_match       1 where the model's own order is the captured one
    and inl_model_own_lsb, inl_transistors_lsb, rank, model_rank, model_order, model_d, d."""
    folder = Path(run_folder).resolve()
    work = Path(work) if work else folder / "model_check"
    tr = transistor_run(folder)
    if not (folder / "model_in.txt").is_file():
        raise ModelCheckError(f"{folder} holds no model_in.txt: the run wrote no block inputs")
    sample = (folder / "model_in.txt").read_text()
    units, r_l = sample_units(sample)
    build(work)
    own = run(work, "own", sample)
    given = run(work, "captured", sample, ranks=tr["rank"])
    try:
        transistors = inl_dnl(tr["v_cal"])
        model_given, model_own = inl_dnl(given["v_out"]), inl_dnl(own["v_out"])
    except ValueError as err:
        raise ModelCheckError(f"INL: {err}") from None
    lsb = transistors["lsb"]
    return {"model_diff_lsb": float(np.max(np.abs(model_given["inl"] - transistors["inl"]))),
            "model_dk_diff_lsb": max(abs(a - b) for a, b in zip(own["d"], tr["d"])) / 16,
            "model_inl_own_diff_lsb": abs(model_own["inl_max"] - transistors["inl_max"]),
            "model_draw_lsb": float(np.max(np.abs(units[:MSB + 4] * r_l - tr["steps"]))) / lsb,
            "model_order_match": int(given["figures"]["model_order_match"]),
            "inl_model_own_lsb": model_own["inl_max"], "inl_transistors_lsb": transistors["inl_max"],
            "rank": tr["rank"], "model_rank": own["rank"], "d": tr["d"], "model_d": own["d"],
            "model_order": sorted(range(MSB), key=lambda j: own["rank"][j])}


# the model against dac8ref
REF_SEED, REF_SIGMA, REF_OFFSET, REF_MISMATCH = 7, 0.05, 0.25, 0.01
REF_RANKS = [14 - j for j in range(MSB)]  # a fixed order given by +ranks: units 14 down to 0


def reference_check(work):
    """The model's equations against dac8ref and its header's equations (see the top)."""
    work = Path(work)
    build(work)
    i_lsb = (V_EB + N_PTAT * K_B * (TEMP + 273.15) / Q_E) / R1 / K_MIRROR
    rng = np.random.default_rng(REF_SEED)
    units = np.array([i_lsb * np.sum(1 + rng.normal(0, REF_SIGMA, n)) for n in CELLS])
    i_cal = units.sum() / 256                              # the model's I_LSB with given units
    text = sample_text(units, offset=REF_OFFSET * i_cal * R_CAL, r_a=R_CAL * (1 + REF_MISMATCH / 2),
                       r_b=R_CAL * (1 - REF_MISMATCH / 2), title=f"reference sample, seed {REF_SEED}")
    own = run(work, "ref_own", text)
    given = run(work, "ref_ranks", text, ranks=REF_RANKS)
    nominal = run(work, "ref_nominal", sample_text(title="no unit currents: the reference's equation"))

    ref = calibrate(units[:MSB] / i_cal - 16, units[MSB:].sum() / i_cal - 16, offset=REF_OFFSET,
                    load_mismatch=REF_MISMATCH)
    order_given = sorted(range(MSB), key=lambda j: REF_RANKS[j])
    diff = 0.0
    for res, order in ((own, ref["order"]), (given, order_given)):
        expected = order_inl(units[:MSB], units[MSB:MSB + 4], order)["inl"]
        diff = max(diff, float(np.max(np.abs(inl_dnl(res["v_out"])["inl"] - expected))))
    match = int(own["rank"] == ref["rank"] and own["d"] == ref["d"]
                and given["figures"]["model_order_match"] == int(ref["rank"] == REF_RANKS))

    fs_eq = 255 * R_L * i_lsb
    fs = nominal["v_out"][255] - nominal["v_out"][0]
    settle_eq = R_L * (C_LOAD + C_OUT) * math.log(2 * 255) * 1e9
    for name in ("settle_ns", "fs_v"):
        if name not in nominal["figures"]:
            raise ModelCheckError(f"the model printed no {name}")
    return {"ref_inl_diff_lsb": diff, "ref_order_match": match,
            "ref_fs_err_ppm": abs(fs / fs_eq - 1) * 1e6,
            "ref_settle_err_ns": abs(nominal["figures"]["settle_ns"] - settle_eq),
            "settle_ns": nominal["figures"]["settle_ns"], "fs_v": fs}


def newest_run(under):
    """The newest startup run folder (one holding startup.sp and sweep.txt) under UNDER."""
    runs = [p.parent for p in Path(under).rglob("sweep.txt") if (p.parent / "startup.sp").is_file()]
    if not runs:
        raise ModelCheckError(f"no startup run folder (startup.sp and sweep.txt) under {under}")
    return max(runs, key=lambda p: (p / "sweep.txt").stat().st_mtime)


def main(argv):
    try:
        if argv[1:] == ["--reference"]:
            work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model_check"))
            r = reference_check(work)
            print(f"ref_inl_diff_lsb = {r['ref_inl_diff_lsb']:.6f}")
            print(f"ref_order_match = {r['ref_order_match']}")
            print(f"ref_fs_err_ppm = {r['ref_fs_err_ppm']:.3f}")
            print(f"ref_settle_err_ns = {r['ref_settle_err_ns']:.3f}")
            print(f"settle_ns = {r['settle_ns']:.1f}")
            print(f"fs_v = {r['fs_v']:.6f}")
            return 0
        if len(argv) == 3 and argv[1] == "--newest":
            folder = newest_run(argv[2])
        elif len(argv) == 2 and not argv[1].startswith("-"):
            folder = Path(argv[1])
        else:
            print("usage: model_check.py RUN_FOLDER | --newest FOLDER | --reference", file=sys.stderr)
            return 2
        r = model_diff(folder)
        print(f"run = {folder}")
        for name in ("model_diff_lsb", "model_dk_diff_lsb", "model_inl_own_diff_lsb", "model_draw_lsb",
                     "inl_model_own_lsb", "inl_transistors_lsb"):
            print(f"{name} = {r[name]:.4f}")
        print(f"model_order_match = {r['model_order_match']}")
        print("captured order: " + " ".join(str(u) for u in sorted(range(MSB), key=lambda j: r["rank"][j])))
        print("model's own order: " + " ".join(str(u) for u in r["model_order"]))
        print("transistors' d_k (1/16 LSB): " + " ".join(str(x) for x in r["d"]))
        print("model's d_k (1/16 LSB): " + " ".join(str(x) for x in r["model_d"]))
        return 0
    except ModelCheckError as err:
        print(f"model check failed: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
