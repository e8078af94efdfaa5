import argparse
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from spectrum import amplitude_at  # noqa: E402
from waveforms import read_table  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot", "fast_cold"]
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$")


def figures(run_dir):
    # every "name = number" that a bench's deck or post printed
    found = {}
    for log in ("run.log", "post.log", "command.log"):
        path = os.path.join(run_dir, log)
        if os.path.exists(path):
            for line in open(path):
                match = FIGURE.match(line)
                if match:
                    found[match.group(1)] = float(match.group(2))
    if not found:
        raise ValueError(f"{run_dir}: no figures")
    return found


def one(pattern):
    paths = sorted(glob.glob(pattern))
    if len(paths) != 1:
        raise ValueError(f"{pattern}: {len(paths)} matches, one expected")
    return paths[0]


def small(title):
    fig, ax = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    ax.set_title(title, fontsize=9)
    ax.grid(True, linewidth=0.3)
    ax.tick_params(labelsize=8)
    return fig, ax


def save(fig, out, name):
    fig.tight_layout()
    fig.savefig(os.path.join(out, name))
    plt.close(fig)


def spectrum(run, out):
    wave = read_table(os.path.join(one(f"{run}/spec/tx/tt"), "tx.txt"), ["rfout"])
    t, v = wave["time"], wave["rfout"]
    start, stop = 600e-9, 1000e-9
    grid = np.arange(start, stop, 10e-12)
    samples = np.interp(grid, t, v)
    window = np.hanning(len(grid))
    amplitude = 2 * np.abs(np.fft.rfft(samples * window)) / window.sum()
    frequency = np.fft.rfftfreq(len(grid), 10e-12)
    dbm = 10 * np.log10(np.maximum(amplitude**2 / (2 * 50) / 1e-3, 1e-15))
    fig, ax = small("output spectrum into 50 ohm, tt, top power code")
    keep = frequency < 8e9
    ax.plot(frequency[keep] / 1e9, dbm[keep], linewidth=0.6)
    ax.set_xlabel("frequency (GHz)", fontsize=8)
    ax.set_ylabel("power (dBm, Hann window)", fontsize=8)
    ax.set_ylim(-110, 10)
    save(fig, out, "spectrum.png")


def startup(run, out):
    fig, ax = small("output amplitude from enable at 10 ns, tt")
    for pcode in (0, 3):
        wave = read_table(os.path.join(one(f"{run}/spec/settle/tt_pcode_{pcode}*"), "settle.txt"), ["rfout"])
        t, v = wave["time"], wave["rfout"]
        f = figures(one(f"{run}/spec/settle/tt_pcode_{pcode}*"))["fout_ghz"] * 1e9
        centers = np.arange(20e-9, 2000e-9, 5e-9)
        envelope = [abs(amplitude_at(t, v, f, center, 12)) for center in centers]
        ax.plot(centers * 1e9, envelope, linewidth=0.8, label=f"power code {pcode}")
    ax.axvline(510, color="gray", linewidth=0.5, linestyle="--")
    ax.set_xlabel("time (ns)", fontsize=8)
    ax.set_ylabel("amplitude at rfout (V)", fontsize=8)
    ax.legend(fontsize=7)
    save(fig, out, "startup.png")


def tuning(run, out):
    fig, ax = small("output frequency per bank code, both vtune ends, top power code")
    for corner in CORNERS:
        path = os.path.join(one(f"{run}/spec/tune/{corner}"), "tune_codes.txt")
        if not os.path.exists(path):
            continue
        table = np.loadtxt(path, skiprows=1)
        line, = ax.plot(table[:, 0], table[:, 1], linewidth=0.8, label=corner)
        ax.plot(table[:, 0], table[:, 2], linewidth=0.8, linestyle="--", color=line.get_color())
    ax.axhspan(2.39, 2.50, color="gray", alpha=0.2)
    ax.set_xlabel("bank code (solid vtune low, dashed vtune high)", fontsize=8)
    ax.set_ylabel("frequency (GHz)", fontsize=8)
    ax.legend(fontsize=7)
    save(fig, out, "tuning.png")


def power_codes(sweep, out):
    codes, pout, eff = [], [], []
    for pcode in range(4):
        found = figures(one(f"{sweep}/spec/tx/tt_pcode_{pcode}*"))
        codes.append(pcode)
        pout.append(found["pout_dbm"])
        eff.append(found["eff_pct"])
    fig, ax = small("output power and efficiency per power code, tt")
    ax.plot(codes, pout, marker="o", linewidth=0.8, label="pout (dBm)")
    ax.set_xlabel("power code", fontsize=8)
    ax.set_ylabel("output power (dBm)", fontsize=8)
    twin = ax.twinx()
    twin.plot(codes, eff, marker="s", linewidth=0.8, color="tab:red", label="efficiency (%)")
    twin.set_ylabel("efficiency (%)", fontsize=8)
    twin.tick_params(labelsize=8)
    handles = ax.get_lines() + twin.get_lines()
    ax.legend(handles, [line.get_label() for line in handles], fontsize=7, loc="lower right")
    ax.set_xticks(codes)
    save(fig, out, "power_codes.png")


def isf(model, out):
    # the model's figures come from its own log, the ISF from the table it wrote
    run_dir = one(f"{model}/spec/model/tt")
    found = figures(run_dir)
    table = np.loadtxt(os.path.join(run_dir, "isf.txt"), skiprows=1)
    fig, ax = small(f"tank ISF by charge injection, tt; phase noise estimate {found['pn_dbc']:.1f} dBc/Hz")
    ax.plot(table[:, 0], table[:, 1], marker="o", markersize=3, linewidth=0.8)
    ax.axhline(0, color="gray", linewidth=0.5)
    ax.set_xlabel("injection phase of the tank voltage (rad)", fontsize=8)
    ax.set_ylabel("ISF (model estimate)", fontsize=8)
    save(fig, out, "isf.png")


LABELS = {
    "reference": "nb reference",
    "mirror": "tail mirror units",
    "bias_loop": "bias loop",
    "headroom_loop": "headroom loop",
    "tail_2f": "tail node near 2f",
    "pair": "pair",
    "coil": "tank coil",
    "varactor_bias": "varactor bias resistors",
    "control_pins": "vtune and vmod pins",
    "other": "other",
}


def phase_noise(model, out):
    # the estimate against offset with its shares, from the table that the model wrote
    run_dir = one(f"{model}/spec/model/tt")
    found = figures(run_dir)
    with open(os.path.join(run_dir, "pn_offsets.txt")) as handle:
        names = handle.readline().split()
    table = np.loadtxt(os.path.join(run_dir, "pn_offsets.txt"), skiprows=1)
    if table.ndim != 2 or table.shape[1] != len(names):
        raise ValueError(f"{run_dir}/pn_offsets.txt does not hold {len(names)} columns")
    fig, ax = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    ax.set_title(f"phase noise of the 2.44 GHz output at tt, model estimate; {found['pn_dbc']:.1f} dBc/Hz at 2.5 MHz",
                 fontsize=9)
    ax.grid(True, which="both", linewidth=0.3)
    ax.tick_params(labelsize=8)
    offsets = table[:, 0]
    ax.semilogx(offsets, table[:, 1], color="black", linewidth=1.6, label="estimate")
    for k, name in enumerate(names[2:], start=2):
        if np.max(table[:, k]) > -200:
            ax.semilogx(offsets, table[:, k], linewidth=0.8, label=LABELS.get(name, name))
    ax.axhline(-120, color="gray", linestyle="--", linewidth=0.8)
    ax.axvline(2.5e6, color="gray", linestyle=":", linewidth=0.8)
    ax.set_ylim(-180, max(-60, np.max(table[:, 1]) + 10))
    ax.set_xlabel("offset from the carrier (Hz)", fontsize=8)
    ax.set_ylabel("dBc/Hz", fontsize=8)
    ax.legend(fontsize=6, loc="upper right", ncol=2)
    save(fig, out, "phase_noise.png")


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from the run folders of signoff")
    parser.add_argument("run", nargs="?", help="folder of a whole signoff run of signoff/stiltstack.toml")
    parser.add_argument("--sweep", help="folder of make sweep-power")
    parser.add_argument("--model", help="folder of a signoff run that holds the model bench")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args()
    if args.run:
        spectrum(args.run, args.out)
        startup(args.run, args.out)
        tuning(args.run, args.out)
    if args.sweep:
        power_codes(args.sweep, args.out)
    if args.model:
        isf(args.model, args.out)
        phase_noise(args.model, args.out)


if __name__ == "__main__":
    main()
