#!/usr/bin/env python3
"""The `mc` bench of dac8 (a signoff command bench; also `make mc SEEDS=40`).

One mismatch sample a run. The comparator is a second circuit of the same ngspice run, and
its header copy drops only the seed, so its devices draw the next numbers of the sample's
one random sequence (with the seed again they would repeat the reference's draws); a
circuit of its own keeps its 42 us transient off the 600 array devices. The array is the
schematic one, as the yield is computed from each sample's schematic unit currents (the
extraction renumbers the sources, so their currents could not be read by name). The CAL
nodes' own kT/C is added to the comparator's noise, since the 72 kOhm sources of its
offset ramp are noiseless here.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from command_env import command_env, mismatch_on  # noqa: E402
from dac8ref.linearity import inl_dnl  # noqa: E402
from dac8ref.order import order_inl  # noqa: E402
sys.path.insert(0, str(ROOT / "tools"))
from gen_netlists import UNITS as UNIT_CELLS  # noqa: E402  (LSB cells of units 0..19)
from model_check import sources as model_sources  # noqa: E402  (the model, the logic, its clock gate)

INL_LIMIT = 0.75                          # LSB, the specification's
C_CAL = 100e-15      # F per CAL node: comparator input (43 to 45 fF) + 60 fF of the rest on
                     # the schematic; the extracted budget is <= 120 fF, so 100 fF overstates
                     # kT/C a little (review R10: 0.29 mV differential at 300 K)
K_B = 1.380649e-23
VCM = 0.22           # CAL-node common mode of the comparator's ramp (benches/cmp_offset.sp)
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]
BAD_LOG = ("Timestep too small", "simulation(s) aborted", "no such vector", "failed!", "Error",
           "error:", "singular matrix")


def fail(message):
    print(f"mc bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def array_netlist(netlist):
    """Ports of dac8_array and its M1 instances (u, c), read from the schematic netlist."""
    text = Path(netlist).read_text()
    m = re.search(r"^\.subckt\s+dac8_array\b(.*?)^(?!\+)", text, re.M | re.S | re.I)
    if not m:
        fail(f"no .subckt dac8_array in {netlist}")
    ports = m.group(1).replace("\n+", " ").split()
    body = text[m.start():]
    end = re.search(r"^\.ends\b", body, re.M | re.I)
    body = body[:end.start()] if end else body
    cells = sorted({(int(a), int(b)) for a, b in re.findall(r"^xM1_(\d+)_(\d+)\s", body, re.M | re.I)})
    counts = [sum(1 for u, _ in cells if u == k) for k in range(len(UNIT_CELLS))]
    if counts != UNIT_CELLS or len(cells) != sum(UNIT_CELLS):
        fail(f"dac8_array has M1 cells per unit {counts}, expected {UNIT_CELLS}")
    return ports, cells


def array_line(ports):
    """The array with units 0..18 on OUT and the spare on DUMP (switches active low)."""
    nets = {"VDD": "vdd", "VBP": "vbp", "VBC": "vbc", "OUT": "out_a", "DUMP": "dump_a",
            "CALA": "cala", "CALB": "calb"}
    conn = []
    for p in ports:
        name = p.upper()
        if name in nets:
            conn.append(nets[name])
        elif re.fullmatch(r"SWO\d+", name) or name == "SWD19":
            conn.append("0")
        elif re.fullmatch(r"SW[ODAB]\d+", name):
            conn.append("vdd")
        else:
            fail(f"dac8_array port {p} is not one the bench knows")
    lines, row = [], []
    for net in conn:
        row.append(net)
        if len(row) == 10:
            lines.append("+ " + " ".join(row))
            row = []
    if row:
        lines.append("+ " + " ".join(row))
    return ["xarr"] + lines + ["+ dac8_array"]


def m1(u, c):
    return f"@m.xarr.xm1_{u}_{c}.msky130_fd_pr__pfet_01v8[id]"


SCHEMATIC_ARRAY = ROOT / "spice" / "dac8_array.spice"


def decks(folder, header, netlist, vdd, ports, cells, i_test):
    """Circuit 1 (reference, array, loads; runs the control part) and circuit 2 (comparator)."""
    head2 = folder / "header_continued.spice"
    text = Path(header).read_text()
    mismatch = mismatch_on(text)
    if mismatch and not re.search(r"^\.option.*\bseed=", text, re.M | re.I):
        fail(f"{header} switches mismatch on but sets no seed: the draw would not repeat")
    head2.write_text(re.sub(r"(^\.option.*?)\s*\bseed=\S+", r"\1", text, flags=re.M | re.I))

    cmp_deck = [
        "* mc, circuit 2: dac8_cmp at the same sample (benches/cmp_offset.sp, cmp_noise.sp)",
        f".include {head2}",
        f".include {netlist}",
        f"vvdd vdd 0 {vdd}",
        f".param vcm={VCM} vspan=0.04 t0=1u tr=20u",
        # the clock through the kit's clock buffer, as benches/cmp_offset.sp drives it
        f"vck ckin 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)",
        f"vddl vddl 0 {vdd}",
        "xck ckin 0 0 vddl vddl ck sky130_fd_sc_hd__clkbuf_2",
        "cck ck 0 12.5f",
        "vdif dif1 0 pwl(0 {-vspan/2} {t0} {-vspan/2} {t0+tr} {vspan/2} {t0+tr+0.5u} {vspan/2}",
        "+ {t0+2*tr+0.5u} {-vspan/2})",
        # vac: 0 V in the ramp; in the noise run it moves the input to the balance point
        "vac dif dif1 dc 0 ac 1",
        "bp srcp 0 v = {vcm} + v(dif)/2",
        "bn srcn 0 v = {vcm} - v(dif)/2",
        "rp srcp inp 72k noisy=0",
        "rn srcn inn 72k noisy=0",
        "cp inp 0 60f",
        "cn inn 0 60f",
        "xcmp vdd 0 inp inn ck vdd outp dac8_cmp",
        "cl outp 0 10f",
        ".end",
    ]
    (folder / "mc_cmp.sp").write_text("\n".join(cmp_deck) + "\n")

    deck = [
        "* mc, circuit 1: reference, array (units 0..18 on OUT, spare on DUMP) and loads",
        f".include {header}",
        f".include {netlist}",
        f".include {SCHEMATIC_ARRAY}",
        f"vvdd vdd 0 {vdd}",
        "xbgr vdd 0 vbp vbc tapp tapn 0 dac8_bgr",
        "xop vdd 0 tapp tapn vbp 0 dac8_opamp",
        "xld 0 out dump cala calb dac8_loads",
        "vmo out_a out 0",
        "vmd dump_a dump 0",
        # bench stimulus: 16 nominal LSB into each CAL load, so R_A and R_B are read at the
        # calibration's own level (about 0.2 V)
        f"ita 0 cala dc {i_test:.6e}",
        f"itb 0 calb dc {i_test:.6e}",
    ] + array_line(ports) + [
        ".control",
        "set num_threads=1",
        "save v(out) v(dump) v(cala) v(calb) i(vmo) i(vmd) " + " ".join(m1(u, c) for u, c in cells),
        "op",
        "echo mc_op_begin",
        "print v(out) v(dump) v(cala) v(calb) i(vmo) i(vmd)",
    ] + [f"print {m1(u, c)}" for u, c in cells] + [
        "echo mc_op_end",
        f"source {folder / 'mc_cmp.sp'}",
        # the latch resolves a few mV in 0.3 ns (notes/cmp-sim-accuracy.md)
        "option reltol=1e-4",
        "save v(outp) v(dif) v(vdd)",
        "tran 2n 42u",
        "let half = v(vdd)[0]/2",
        'set halfv = "$&half"',
        "meas tran tup when v(outp)=$halfv rise=1 from=0.9u",
        "meas tran tdn when v(outp)=$halfv fall=1 from=21.2u",
        "let kup = floor((tup - 50n)/100n)",
        "let kdn = floor((tdn - 50n)/100n)",
        "let tdup = kup*100n + 50n",
        "let tddn = kdn*100n + 50n",
        "meas tran vup find v(dif) at=tdup",
        "meas tran vdn find v(dif) at=tddn",
        "let vos = (vup + vdn)/2",
        'echo "mc_offset_v = $&vos"',
        # noise at the balance point (vdif sits at -vspan/2 in DC, vac adds the rest), with
        # ngspice's default reltol and every vector saved, as benches/cmp_noise.sp
        "delete all",
        "option reltol=1e-3",
        "let vbal = vos + 0.02",
        "alter vac dc = $&vbal",
        "ac dec 10 1e3 1e4",
        "let g2 = mag(v(xcmp.d2p)-v(xcmp.d2n))",
        "meas ac gain_dc find g2 at=1e3",
        'echo "mc_gain = $&gain_dc"',
        "let gdc = gain_dc",
        "set gdcv = $&gdc",
        "noise v(xcmp.d2p,xcmp.d2n) vac dec 20 1e4 1e10",
        "setplot noise2",
        "let vn = onoise_total/$gdcv",
        'echo "mc_noise_v = $&vn"',
        ".endc",
        ".end",
    ]
    (folder / "mc.sp").write_text("\n".join(deck) + "\n")


def value(log, name):
    m = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    if not m:
        fail(f"ngspice printed no {name}")
    try:
        v = float(m[-1])
    except ValueError:
        fail(f"{name} = {m[-1]} is not a number")
    if not math.isfinite(v):
        fail(f"{name} = {v}")
    return v


def run_spice(folder):
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    # stdout and stderr apart: interleaved, ngspice's notes split the printed values
    with open(folder / "ngspice.log", "w") as out, open(folder / "ngspice.err", "w") as err:
        done = subprocess.run(["ngspice", "-b", "mc.sp"], cwd=folder, stdout=out, stderr=err)
    log = (folder / "ngspice.log").read_text(errors="replace")
    errors = (folder / "ngspice.err").read_text(errors="replace")
    if done.returncode:
        fail(f"ngspice exited {done.returncode}; see {folder}/ngspice.log")
    for bad in BAD_LOG:
        if bad in log or bad in errors:
            fail(f"ngspice: '{bad}'; see {folder}/ngspice.log and ngspice.err")
    if "mc_op_begin" not in log or "mc_op_end" not in log:
        fail("ngspice printed no operating point")
    return log


def run_model(folder, sample):
    (folder / "model_in.txt").write_text(sample)
    build = subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", *model_sources()], cwd=folder,
                           capture_output=True, text=True)
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode:
        fail(f"iverilog failed; see {folder}/iverilog.log")
    (folder / "model_out.txt").unlink(missing_ok=True)
    sim = subprocess.run(["vvp", "-n", "model.vvp", "+in=model_in.txt", "+out=model_out.txt"], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    (folder / "model.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode or "model_done = 1" not in sim.stdout:
        fail(f"the model did not finish; see {folder}/model.log")
    out = np.loadtxt(folder / "model_out.txt", ndmin=2)
    if out.shape != (256, 2) or not np.array_equal(out[:, 0], np.arange(256)):
        fail(f"model_out.txt holds {out.shape[0]} codes, not 0..255")
    rank = dict((int(j), int(r)) for j, r in re.findall(r"^rank (\d+) (\d+)$", sim.stdout, re.M))
    if sorted(rank.values()) != list(range(15)):
        fail(f"the model read back no order: {rank}")
    order = sorted(rank, key=rank.get)
    return out[:, 1], order


def main():
    folder, header, netlist, vdd = command_env("mc")
    temp = float(os.environ["SIGNOFF_TEMP"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)

    ports, cells = array_netlist(SCHEMATIC_ARRAY)
    i_test = 16 * 0.8 / 255 / 18e3          # 16 nominal LSB (0.8 V over 255 codes into 18 kOhm)
    decks(folder, header, netlist, vdd, ports, cells, i_test)
    log = run_spice(folder)

    # circuit 1: cell and unit currents, loads
    cell_i = np.array([value(log, m1(u, c)) for u, c in cells])
    if not np.all(cell_i > 0):
        fail("an LSB cell conducts no current (reference not started?)")
    unit_i = np.array([sum(i for (u, _), i in zip(cells, cell_i) if u == k) for k in range(len(UNIT_CELLS))])
    r_l = value(log, "v(out)") / value(log, "i(vmo)")
    r_d = value(log, "v(dump)") / value(log, "i(vmd)")
    r_a = value(log, "v(cala)") / i_test
    r_b = value(log, "v(calb)") / i_test
    for name, r in (("R_L", r_l), ("R_D", r_d), ("R_A", r_a), ("R_B", r_b)):
        if not 1e3 < r < 1e6:
            fail(f"{name} = {r:g} Ohm is not a load")

    # circuit 2: comparator
    trip = value(log, "mc_offset_v")        # V(INP) - V(INN) at which OUTP turns
    gain = value(log, "mc_gain")
    noise_cmp = value(log, "mc_noise_v")
    if gain < 1:
        fail(f"comparator preamp gain {gain:g}: not biased")
    noise_ktc = math.sqrt(2 * K_B * (temp + 273.15) / C_CAL)
    noise = math.hypot(noise_cmp, noise_ktc)

    # the model
    lines = [f"# mc sample: corner {os.environ.get('SIGNOFF_CORNER', '?')}, seed {seed}",
             f"r_l {r_l:.9e}", f"r_d {r_d:.9e}", f"r_a {r_a:.9e}", f"r_b {r_b:.9e}",
             # the model's comparator: cmp_out = (V_A - V_B + offset + noise > 0)
             f"offset {-trip:.9e}", f"noise {noise:.9e}", f"seed {1000 + seed}"]
    lines += [f"unit {k} {i:.9e}" for k, i in enumerate(unit_i)]
    v_out, order = run_model(folder, "\n".join(lines) + "\n")

    try:
        inl = inl_dnl(v_out)["inl_max"]
        inl_pre = order_inl(unit_i[:15], unit_i[15:19], list(range(15)))["inl_max"]
    except ValueError as err:
        fail(f"INL: {err}")
    fs = v_out[-1] - v_out[0]
    sigma_pct = float(np.std(cell_i, ddof=1) / np.mean(cell_i) * 100)

    print("order: " + " ".join(str(j) for j in order))
    print(f"r_l_kohm = {r_l / 1e3:.4f}")
    print(f"cmp_offset_mv = {trip * 1e3:.3f}")
    print(f"cmp_noise_mv = {noise * 1e3:.4f}")
    print(f"inl_lsb = {inl:.4f}")
    print(f"inl_pre_lsb = {inl_pre:.4f}")
    print(f"fs_v = {fs:.5f}")
    print(f"cell_sigma_pct = {sigma_pct:.4f}")
    print(f"inl_pass = {1 if inl <= INL_LIMIT else 0}")


if __name__ == "__main__":
    main()
