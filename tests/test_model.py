"""model/dac8_model.sv against dac8ref: known unit currents give dac8ref's d_k, order and INL.

The model runs rtl/dac8_logic.sv in Icarus Verilog on a sample file; with no comparator
noise and the sub-DAC cells given as exact eighths of I_LSB, its comparator is dac8ref's
(offset in LSB_cal = I_LSB R, loads R (1 +- m/2)), so the SAR results, the order and the
per-code output must be the reference's. Icarus missing is a failure, not a skip.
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
from dac8ref.linearity import inl_dnl  # noqa: E402
from dac8ref.order import calibrate, order_inl  # noqa: E402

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
    build = subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", str(ROOT / "model" / "dac8_model.sv"),
                            str(ROOT / "rtl" / "dac8_logic.sv")], cwd=folder, capture_output=True, text=True)
    assert build.returncode == 0, build.stderr

    def run(units, offset_cal=0.0, load_mismatch=0.0, name="set"):
        def num(x):
            return f"{float(x):.17g}"
        lines = ["# test set", f"r_l {num(R_L)}", f"r_d {num(R_L)}",
                 f"r_a {num(R_CAL * (1 + load_mismatch / 2))}", f"r_b {num(R_CAL * (1 - load_mismatch / 2))}",
                 f"offset {num(offset_cal * I_LSB * R_CAL)}", "noise 0", "seed 1"]
        lines += [f"unit {u} {num(i)}" for u, i in enumerate(units)]
        lines += [f"sub {c} {num(I_LSB * 2 ** c / 8)}" for c in range(4)]
        (folder / f"{name}.in").write_text("\n".join(lines) + "\n")
        sim = subprocess.run(["vvp", "-n", "model.vvp", f"+in={name}.in", f"+out={name}.out"], cwd=folder,
                             capture_output=True, text=True, timeout=60)
        assert sim.returncode == 0 and "model_done = 1" in sim.stdout, sim.stdout + sim.stderr
        out = np.loadtxt(folder / f"{name}.out")
        rank = [int(r) for _, r in sorted((int(j), int(r)) for j, r in re.findall(r"^rank (\d+) (\d+)$", sim.stdout, re.M))]
        d = [int(v) for _, v in sorted((int(k), int(v)) for k, v in re.findall(r"^d (\d+) (-?\d+)$", sim.stdout, re.M))]
        return out, rank, d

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
    out, rank, d = model(units, offset, mismatch, name=f"set{seed}")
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
    out, rank, _ = model(units, name="bow")
    natural = order_inl(units[:15], units[15:19], list(range(15)))["inl_max"]
    after = inl_dnl(out[:, 1])["inl_max"]
    assert after < natural / 2
