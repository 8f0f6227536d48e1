#!/usr/bin/env python3
"""Generates the datasheet's plots (doc/*.png, made by this script: edit the script, not the
pictures) from the run folders of one `signoff run signoff/dac8.toml`:

  doc/inl_dnl.png    INL and DNL before and after calibration: the startup bench at tt
                     (transistors, extracted array) and the mc sample of largest INL (model
                     on that sample's schematic unit currents)
  doc/startup.png    the power-up transient at tt: VDD, READY and OUT
  doc/settle.png     the full-scale step up and down into 2 pF at tt, with the +-0.5 LSB band
  doc/fs_temp.png    full scale against temperature at tt, ss_cold and ff_hot (drift bench)

Run: python3 doc/plots.py [SPEC_FOLDER] [--stamp TEXT]
SPEC_FOLDER is the run's bench folder (default build/signoff/dac8/spec); --stamp names the
run in each plot's title (for example "CI of 1234567"). A missing run file stops the script.
"""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))
from dac8ref.linearity import inl_dnl  # noqa: E402
from dac8ref.order import output_levels  # noqa: E402
from startup import Timeline, sweep_codes  # noqa: E402

DOC = ROOT / "doc"
VDD = {"tt": 1.8, "ss_cold": 1.62, "ss_hot": 1.62, "ff_hot": 1.98}
SIZE = (6.4, 3.6)
DPI = 90


def need(path):
    if not path.exists():
        sys.exit(f"plots: missing run file {path}")
    return path


def figure(log, name):
    """The last printed `name = value` of a bench's log."""
    found = re.findall(rf"^{name} = (\S+)", need(log).read_text(), re.M)
    if not found:
        sys.exit(f"plots: {log} prints no {name}")
    return float(found[-1])


def startup_codes(folder, corner):
    """The startup sweep's per-code points: captured order (256), natural order (256)
    (benches/startup.py's sweep_codes)."""
    tl = Timeline(VDD[corner])
    sweep = np.loadtxt(need(folder / "sweep.txt"))
    sw = sweep_codes(tl, sweep[:, 0], sweep[:, 1])
    return sw["v_cal"], sw["v_nat"]


def worst_mc(spec):
    """(folder, inl) of the mc sample with the largest INL."""
    runs = sorted((spec / "mc").glob("*_sample_*"))
    if not runs:
        sys.exit(f"plots: no mc samples under {spec / 'mc'}")
    inl = [figure(r / "command.log", "inl_lsb") for r in runs]
    k = int(np.argmax(inl))
    return runs[k], inl[k]


def mc_codes(folder):
    """The model's per-code output after calibration and the natural order's, of one sample."""
    after = np.loadtxt(need(folder / "model_out.txt"))[:, 1]
    units = {}
    for line in need(folder / "model_in.txt").read_text().splitlines():
        parts = line.split()
        if parts and parts[0] == "unit":
            units[int(parts[1])] = float(parts[2])
    r_l = next(float(p.split()[1]) for p in (folder / "model_in.txt").read_text().splitlines()
               if p.startswith("r_l "))
    cur = np.array([units[u] for u in range(20)])
    before = r_l * output_levels(cur[:15], cur[15:19], list(range(15)))
    return after, before


def plot_inl_dnl(spec, stamp):
    tt = spec / "startup" / "tt"
    cal, pre = startup_codes(tt, "tt")
    mc_dir, mc_inl = worst_mc(spec)
    mc_cal, mc_pre = mc_codes(mc_dir)
    fig, axes = plt.subplots(2, 2, figsize=(8.0, 5.2), sharex=True)
    for col, (title, after, before) in enumerate(
            (("tt, transistors (startup bench)", cal, pre),
             (f"ss_cold, mc {mc_dir.name} (model, largest INL)", mc_cal, mc_pre))):
        a, b = inl_dnl(after), inl_dnl(before)
        codes = np.arange(256)
        axes[0, col].plot(codes, b["inl"], color="0.6", lw=0.8,
                          label=f"before, max {b['inl_max']:.2f}")
        axes[0, col].plot(codes, a["inl"], color="C0", lw=1.0,
                          label=f"after, max {a['inl_max']:.2f}")
        axes[1, col].plot(codes[1:], b["dnl"][1:], color="0.6", lw=0.8,
                          label=f"before, max {b['dnl_max']:.2f}")
        axes[1, col].plot(codes[1:], a["dnl"][1:], color="C0", lw=1.0,
                          label=f"after, max {a['dnl_max']:.2f}")
        axes[0, col].set_title(title, fontsize=9)
        for row in (0, 1):
            axes[row, col].axhline(0.75 if row == 0 else 0, color="C3", lw=0.6, ls=":")
            axes[row, col].legend(fontsize=7, loc="lower right")
            axes[row, col].grid(alpha=0.3)
        axes[1, col].set_xlabel("code")
    axes[0, 0].set_ylabel("INL (LSB)")
    axes[1, 0].set_ylabel("DNL (LSB)")
    fig.suptitle(f"dac8 INL and DNL, endpoint fit ({stamp})", fontsize=10)
    fig.tight_layout()
    fig.savefig(DOC / "inl_dnl.png", dpi=DPI)
    return mc_dir.name, mc_inl


def plot_startup(spec, stamp):
    tran = np.loadtxt(need(spec / "startup" / "tt" / "tran.txt"))
    t, vout, vdd, rdy = tran[:, 0] * 1e6, tran[:, 1], tran[:, 3], tran[:, 5]
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(t, vdd, color="0.5", lw=0.8, label="VDD")
    ax.plot(t, rdy, color="C2", lw=0.8, label="READY")
    ax.plot(t, vout, color="C0", lw=0.9, label="OUT")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.set_title(f"dac8 power-up at tt, 1.8 V, 27 C, hold code 0xA5 ({stamp})", fontsize=9)
    ax.legend(fontsize=8, loc="center right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(DOC / "startup.png", dpi=DPI)


def plot_settle(spec, stamp):
    data = np.loadtxt(need(spec / "settle" / "tt" / "settle.txt"))
    t, v = data[:, 0], data[:, 1]
    edges = (1.025e-6, 2.025e-6)
    low, high = np.interp(edges[0] - 5e-9, t, v), np.interp(edges[1] - 5e-9, t, v)
    lsb = (high - low) / 255
    fig, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for ax, edge, final, name in ((axes[0], edges[0], high, "up"), (axes[1], edges[1], low, "down")):
        span = (t > edge - 50e-9) & (t < edge + 450e-9)
        ax.plot((t[span] - edge) * 1e9, v[span], color="C0", lw=1.0)
        ax.axhspan(final - 0.5 * lsb, final + 0.5 * lsb, color="C2", alpha=0.3, label="+-0.5 LSB")
        ax.axvline(300, color="C3", lw=0.6, ls=":", label="300 ns")
        ax.set_xlabel("time from the update edge (ns)")
        ax.set_title(f"step {name}", fontsize=9)
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("OUT (V)")
    axes[1].legend(fontsize=8)
    fig.suptitle(f"dac8 full-scale step into 2 pF at tt ({stamp})", fontsize=10)
    fig.tight_layout()
    fig.savefig(DOC / "settle.png", dpi=DPI)


def plot_fs_temp(spec, stamp):
    fig, ax = plt.subplots(figsize=SIZE)
    for corner in ("tt", "ss_cold", "ff_hot"):
        data = np.loadtxt(need(spec / "drift" / corner / "drift_fs.txt"))
        drift = figure(spec / "drift" / corner / "run.log", "fs_drift_ppm")
        ax.plot(data[:, 0], data[:, 1], marker="o", ms=3, lw=1.0,
                label=f"{corner} process and supply, {drift:.1f} ppm/C")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("full scale V(255) - V(0) (V)")
    ax.set_title(f"dac8 full scale against temperature, schematic ({stamp})", fontsize=9)
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(DOC / "fs_temp.png", dpi=DPI)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("spec", nargs="?", default=str(ROOT / "build" / "signoff" / "dac8" / "spec"))
    ap.add_argument("--stamp", default="local run")
    args = ap.parse_args()
    spec = Path(args.spec)
    name, inl = plot_inl_dnl(spec, args.stamp)
    plot_startup(spec, args.stamp)
    plot_settle(spec, args.stamp)
    plot_fs_temp(spec, args.stamp)
    print(f"plots: doc/inl_dnl.png (worst mc sample {name}, INL {inl:.3f} LSB), doc/startup.png, "
          f"doc/settle.png, doc/fs_temp.png from {spec}")


if __name__ == "__main__":
    main()
