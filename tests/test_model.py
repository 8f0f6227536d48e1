"""model/dac8_model.sv against dac8ref: known unit currents give dac8ref's d_k, order and INL.

The model runs rtl/dac8_logic.sv in Icarus Verilog on a sample file; with no comparator
noise and the sub-DAC cells given as exact eighths of I_LSB, its comparator is dac8ref's
(offset in LSB_cal = I_LSB R, loads R (1 +- m/2)), so the SAR results, the order and the
per-code output must be the reference's. The model's other equations: the reference's
I_LSB = (V_EB + n V_T) / R1 / K when the file gives no unit currents, the output's settling
tau = R_L (2 pF + C_out), and +ranks (a given order decoded by the logic). Then
tools/model_check.py on a synthetic startup run folder (the files benches/startup.py leaves)
with a planted bow of known size in its captured-order sweep, a SAR read-back off by a known
step, and block inputs of another draw. Icarus missing is a failure, not a skip.
"""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "tools"))
from dac8ref.linearity import inl_dnl  # noqa: E402
from dac8ref.order import calibrate, order_inl, output_levels  # noqa: E402
import model_check  # noqa: E402

I_LSB = 174e-9
R_CAL = 72e3
R_L = 18e3
CELLS = [16] * 15 + [8, 4, 2, 1, 1]


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH: the model cannot be tested")
    folder = tmp_path_factory.mktemp("model")
    # the logic's clock gate (rtl/dac8_clkgate.sv) is built with it when present
    build = subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", *model_check.sources()], cwd=folder,
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr

    def num(x):
        return f"{float(x):.17g}"

    def sim(name, lines, ranks=None):
        (folder / f"{name}.in").write_text("\n".join(lines) + "\n")
        args = ["vvp", "-n", "model.vvp", f"+in={name}.in", f"+out={name}.out"]
        if ranks is not None:
            (folder / f"{name}.ranks").write_text(" ".join(str(r) for r in ranks) + "\n")
            args.append(f"+ranks={name}.ranks")
        done = subprocess.run(args, cwd=folder, capture_output=True, text=True, timeout=60)
        return done

    def run(units, offset_cal=0.0, load_mismatch=0.0, name="set", ranks=None, extra=()):
        lines = ["# test set", f"r_l {num(R_L)}", f"r_d {num(R_L)}",
                 f"r_a {num(R_CAL * (1 + load_mismatch / 2))}", f"r_b {num(R_CAL * (1 - load_mismatch / 2))}",
                 f"offset {num(offset_cal * I_LSB * R_CAL)}", "noise 0", "seed 1", *extra]
        if units is not None:
            lines += [f"unit {u} {num(i)}" for u, i in enumerate(units)]
            lines += [f"sub {c} {num(I_LSB * 2 ** c / 8)}" for c in range(4)]
        done = sim(name, lines, ranks)
        assert done.returncode == 0 and "model_done = 1" in done.stdout, done.stdout + done.stderr
        out = np.loadtxt(folder / f"{name}.out")
        rank = [int(r) for _, r in sorted((int(j), int(r)) for j, r in re.findall(r"^rank (\d+) (\d+)$", done.stdout, re.M))]
        d = [int(v) for _, v in sorted((int(k), int(v)) for k, v in re.findall(r"^d (\d+) (-?\d+)$", done.stdout, re.M))]
        figures = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
        return out, rank, d, figures

    run.sim = sim
    return run


def unit_currents(seed, sigma=0.05):
    rng = np.random.default_rng(seed)
    return np.array([I_LSB * np.sum(1 + rng.normal(0, sigma, n)) for n in CELLS])


CASES = [  # (seed, offset in LSB_cal, load mismatch)
    (1, 0.0, 0.0),
    (2, 0.25, 0.0),
    (3, -0.4, 0.01),
    (4, 0.1, -0.02),
    (5, 0.0, 0.0),
]


@pytest.mark.parametrize("seed,offset,mismatch", CASES)
def test_model_matches_reference(model, seed, offset, mismatch):
    units = unit_currents(seed)
    out, rank, d, _ = model(units, offset, mismatch, name=f"set{seed}")
    assert out.shape == (256, 2) and np.array_equal(out[:, 0], np.arange(256))

    msb_err = units[:15] / I_LSB - 16
    ref_err = units[15:].sum() / I_LSB - 16
    ref = calibrate(msb_err, ref_err, offset=offset, load_mismatch=mismatch)
    assert d == ref["d"]
    assert rank == ref["rank"]

    # V_OUT = R_L times the units the logic's order puts on OUT; INL as dac8ref finds it
    expected = order_inl(units[:15], units[15:19], ref["order"])
    got = inl_dnl(out[:, 1])
    assert np.allclose(got["inl"], expected["inl"], atol=1e-9)
    assert got["inl_max"] == pytest.approx(expected["inl_max"], abs=1e-9)
    assert out[-1, 1] == pytest.approx(R_L * units[:19].sum(), rel=1e-9)
    assert out[0, 1] == 0.0                       # the spare never reaches OUT


def test_model_calibration_improves_large_errors(model):
    """Units with planted errors of +-0.6 LSB in a bow: the order cuts the INL as dac8ref's."""
    units = np.array([I_LSB * c for c in CELLS], dtype=float)
    units[:15] += I_LSB * 0.6 * np.sin(np.arange(15) / 14 * np.pi) * np.where(np.arange(15) < 8, 1, -1)
    out, rank, _, _ = model(units, name="bow")
    natural = order_inl(units[:15], units[15:19], list(range(15)))["inl_max"]
    after = inl_dnl(out[:, 1])["inl_max"]
    assert after < natural / 2


# the model's other equations
K_B, Q_E = 1.380649e-23, 1.602176634e-19


def test_model_reference_equation(model):
    """No unit currents: I_LSB = (V_EB + n V_T) / R1 / K, every unit its cells times I_LSB."""
    v_eb, n, r1, k, temp = 0.65, 21.0, 230e3, 32, 85.0
    out, rank, d, fig = model(None, name="nominal",
                              extra=[f"v_eb {v_eb}", f"n {n}", f"r1 {r1}", f"k {k}", f"temp {temp}"])
    i_lsb = (v_eb + n * K_B * (temp + 273.15) / Q_E) / r1 / k
    assert fig["i_lsb_na"] == pytest.approx(i_lsb * 1e9, rel=1e-6)
    assert np.allclose(out[:, 1], R_L * i_lsb * np.arange(256), rtol=1e-12, atol=1e-15)
    assert fig["fs_v"] == pytest.approx(255 * R_L * i_lsb, rel=1e-6)
    # equal units: each measures alike (V_A = V_B at s = 0 exactly, so rounding picks d), every
    # D_k is 0 and the order is the natural one
    assert d == [d[0]] * 15 and abs(d[0]) <= 1 and rank == list(range(15))


def test_model_default_reference_is_tt():
    """The stated defaults give the reference's 174 nA at tt (spice/dac8_bgr.spice: 5.58 uA a
    branch of 32 cells) and 0.8 V full scale into 18 kOhm."""
    i_lsb = (model_check.V_EB + model_check.N_PTAT * K_B * (model_check.TEMP + 273.15) / Q_E) \
        / model_check.R1 / model_check.K_MIRROR
    assert i_lsb == pytest.approx(5.58e-6 / 32, rel=2e-3)
    assert 255 * R_L * i_lsb == pytest.approx(0.8, rel=2e-3)


@pytest.mark.parametrize("c_out,c_load", [(88.9e-15, 2e-12), (0.0, 1e-12), (150e-15, 3e-12)])
def test_model_settling(model, c_out, c_load):
    """settle_ns of a full-scale step: tau ln(2 x 255), tau = R_L (C_L + C_out), in 0.1 ns steps."""
    _, _, _, fig = model(None, name=f"settle{c_load:g}", extra=[f"c_out {c_out!r}", f"c_load {c_load!r}"])
    tau = R_L * (c_load + c_out) * 1e9
    assert fig["tau_ns"] == pytest.approx(tau, abs=1e-4)
    assert 0 <= fig["settle_ns"] - tau * np.log(510) <= 0.1 + 1e-6


def test_model_given_ranks(model):
    """+ranks: the logic decodes every code in the given order; model_order_match says whether
    the logic's own order was that one."""
    units = unit_currents(3)
    _, own_rank, _, own_fig = model(units, 0.1, 0.0, name="own")
    assert "model_order_match" not in own_fig
    given = [(r * 4) % 15 for r in range(15)]               # a permutation of 0..14
    assert given != own_rank
    out, rank, _, fig = model(units, 0.1, 0.0, name="given", ranks=given)
    assert rank == own_rank and fig["model_order_match"] == 0
    order = sorted(range(15), key=lambda j: given[j])
    expected = order_inl(units[:15], units[15:19], order)
    assert np.allclose(inl_dnl(out[:, 1])["inl"], expected["inl"], atol=1e-9)
    out_same, _, _, fig_same = model(units, 0.1, 0.0, name="same", ranks=own_rank)
    assert fig_same["model_order_match"] == 1
    own_order = sorted(range(15), key=lambda j: own_rank[j])
    assert np.allclose(inl_dnl(out_same[:, 1])["inl"],
                       order_inl(units[:15], units[15:19], own_order)["inl"], atol=1e-9)


def test_model_refuses_bad_input(model):
    """Some but not all unit currents, or ranks that are no permutation: the model stops."""
    units = unit_currents(1)
    lines = [f"unit {u} {i!r}" for u, i in enumerate(units[:19])]
    done = model.sim("partial", lines)
    assert done.returncode != 0 or "model_done = 1" not in done.stdout
    full = [f"unit {u} {i!r}" for u, i in enumerate(units)]
    done = model.sim("badranks", full, ranks=[0] * 15)
    assert done.returncode != 0 or "model_done = 1" not in done.stdout
    done = model.sim("badkey", full + ["c_total 1e-12"])
    assert done.returncode != 0 or "model_done = 1" not in done.stdout


# tools/model_check.py on a synthetic startup run
def synthetic_run(folder, units, rank, s1, s2, bow_lsb=0.0, vdd=1.8, v_zero=2e-4, block_units=None):
    """A startup run folder as benches/startup.py leaves it, from unit currents (A, into
    R_L): startup.sp's VDD line, ngspice.log's order_bits block (captured ranks) and
    sar_bits block (the SAR results S1, S2, each as its last trial with a decision of 0),
    sweep.txt (the captured-order sweep plus a planted bow of BOW_LSB at mid-scale, then the
    natural order's codes as the bench holds them, each code flat over its step) and
    model_in.txt (BLOCK_UNITS, default UNITS, as the block operating point gives them).
    Returns the captured sweep and the natural order's 256 levels (volts)."""
    folder.mkdir(parents=True, exist_ok=True)
    tl = model_check.startup_bench().Timeline(vdd)
    (folder / "startup.sp").write_text(f"* synthetic\nvvdd vdd 0 pwl(0 {{vdd_start}} 1e-06 {vdd:g})\n")
    bits = [[vdd if m > rank[u] else 0.0 for u in range(15)] for m in range(16)]
    sar = []
    for s in np.ravel(np.column_stack([s1, s2])):
        sign, magnitude = int(s > 0), abs(int(s))
        sar.append([sign] + [(magnitude >> b) & 1 for b in (3, 2, 1, 0)] + [0])
    (folder / "ngspice.log").write_text(
        "order_bits_begin\n" + "\n".join(" ".join(f"{b:g}" for b in row) for row in bits) + "\norder_bits_end\n"
        + "sar_bits_begin\n" + "\n".join(" ".join(f"{b * vdd:g}" for b in row) for row in sar) + "\nsar_bits_end\n")
    order = sorted(range(15), key=lambda u: rank[u])
    lsb = R_L * units[:19].sum() / 255
    codes = np.arange(256)
    v_cal = v_zero + R_L * output_levels(units[:15], units[15:19], order) \
        + bow_lsb * lsb * np.sin(np.pi * codes / 255)
    v_nat = v_zero + R_L * output_levels(units[:15], units[15:19], list(range(15)))
    bench = model_check.startup_bench()
    volts = np.concatenate([v_cal, [v_nat[c] for c in bench.STEP_CODES[256:]]])
    points = [(0.0, v_cal[0])]
    for k in range(bench.STEPS):
        start = tl.step_end(k) - bench.SWEEP_STEP
        points += [(start + 1e-9, volts[k]), (tl.step_end(k) - 0.05e-9, volts[k])]
    points.append((tl.sweep_stop, volts[-1]))
    np.savetxt(folder / "sweep.txt", np.array(points), fmt="%.12e")
    given = units if block_units is None else block_units
    (folder / "model_in.txt").write_text(model_check.sample_text(
        given, sub=[given[:19].sum() / 255 * 2 ** c / 8 for c in range(4)], title="synthetic block inputs"))
    return v_cal, v_nat


def calibrated(seed):
    units = unit_currents(seed)
    i_lsb = units.sum() / 256
    return units, calibrate(units[:15] / i_lsb - 16, units[15:].sum() / i_lsb - 16)


@pytest.mark.parametrize("bow", [0.0, 0.08])
def test_model_check_on_a_run(tmp_path, bow):
    """With the model right and its inputs the run's own, model_diff is the bow planted in
    the captured sweep, the d_k agree exactly, the draws agree, and the model's own INL is
    the unbowed sweep's."""
    units, ref = calibrated(11)
    v_cal, _ = synthetic_run(tmp_path / "run", units, ref["rank"], ref["s1"], ref["s2"], bow_lsb=bow)
    straight = v_cal - bow * (v_cal[-1] - v_cal[0]) / 255 * np.sin(np.pi * np.arange(256) / 255)
    expected = np.max(np.abs(inl_dnl(v_cal)["inl"] - inl_dnl(straight)["inl"]))
    got = model_check.model_diff(tmp_path / "run")
    assert got["model_diff_lsb"] == pytest.approx(expected, abs=1e-6)
    assert got["rank"] == ref["rank"] and got["model_rank"] == ref["rank"]
    assert got["model_order_match"] == 1
    assert got["model_dk_diff_lsb"] == 0
    assert got["model_draw_lsb"] < 1e-6
    assert got["inl_transistors_lsb"] == pytest.approx(inl_dnl(v_cal)["inl_max"], abs=1e-9)
    assert got["model_inl_own_diff_lsb"] == pytest.approx(
        abs(inl_dnl(straight)["inl_max"] - inl_dnl(v_cal)["inl_max"]), abs=1e-6)


@pytest.mark.parametrize("unit,delta", [(3, 3), (9, -5)])
def test_model_check_dk_difference(tmp_path, unit, delta):
    """A read-back d_k off by DELTA sixteenths at one unit: model_dk_diff_lsb = |DELTA| / 16."""
    units, ref = calibrated(14)
    s1 = list(ref["s1"])
    s1[unit] = int(np.clip(s1[unit] + delta, -8, 8))
    moved = abs(s1[unit] - ref["s1"][unit])
    synthetic_run(tmp_path / "run", units, ref["rank"], s1, ref["s2"])
    got = model_check.model_diff(tmp_path / "run")
    assert moved > 0
    assert got["model_dk_diff_lsb"] == pytest.approx(moved / 16)


@pytest.mark.parametrize("unit,delta_lsb", [(4, 0.5), (16, -0.25)])
def test_model_check_other_draw(tmp_path, unit, delta_lsb):
    """Block inputs that differ from the sweep's unit by DELTA_LSB: model_draw_lsb shows it."""
    units, ref = calibrated(15)
    lsb = units[:19].sum() / 255
    other = units.copy()
    other[unit] += delta_lsb * lsb
    synthetic_run(tmp_path / "run", units, ref["rank"], ref["s1"], ref["s2"], block_units=other)
    got = model_check.model_diff(tmp_path / "run")
    assert got["model_draw_lsb"] == pytest.approx(abs(delta_lsb), rel=0.01)


def test_model_check_order_mismatch(tmp_path):
    """A captured order that the model's logic would not choose: model_order_match = 0, and
    the model still decodes in the captured order (model_diff_lsb stays 0)."""
    units, ref = calibrated(12)
    rank = [(r + 1) % 15 for r in ref["rank"]]
    synthetic_run(tmp_path / "run", units, rank, ref["s1"], ref["s2"])
    got = model_check.model_diff(tmp_path / "run")
    assert got["model_order_match"] == 0
    assert got["model_diff_lsb"] < 1e-6


@pytest.mark.parametrize("cut", ["sweep", "half_sweep", "model_in", "sar_bits", "one_unit"])
def test_model_check_unfinished_run(tmp_path, cut):
    """A run folder without its sweep, with a cut sweep, without its block inputs or its SAR
    read-back, or with a unit missing from its inputs, gives no figure."""
    units, ref = calibrated(13)
    folder = tmp_path / "run"
    synthetic_run(folder, units, list(range(15)), ref["s1"], ref["s2"])
    if cut == "sweep":
        (folder / "sweep.txt").unlink()
    elif cut == "half_sweep":
        lines = (folder / "sweep.txt").read_text().splitlines()
        (folder / "sweep.txt").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    elif cut == "model_in":
        (folder / "model_in.txt").unlink()
    elif cut == "sar_bits":
        log = (folder / "ngspice.log").read_text()
        (folder / "ngspice.log").write_text(log[:log.index("sar_bits_begin")])
    else:
        text = (folder / "model_in.txt").read_text()
        (folder / "model_in.txt").write_text(re.sub(r"^unit 7 .*\n", "", text, flags=re.M))
    with pytest.raises(model_check.ModelCheckError):
        model_check.model_diff(folder)


def test_reference_check(tmp_path):
    """The bench's figures on the repository's model: all within signoff/blocks/model.toml."""
    r = model_check.reference_check(tmp_path)
    assert r["ref_inl_diff_lsb"] < 1e-6
    assert r["ref_order_match"] == 1
    assert r["ref_fs_err_ppm"] < 1
    assert r["ref_settle_err_ns"] <= 0.1
