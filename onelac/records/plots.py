"""Datasheet plots"""

import argparse
import csv
from pathlib import Path

import numpy as np

from onelac.lib import model

from onelac.posts import clocked_model as modelbench


def threshold_error(table, out):
    rows = list(csv.DictReader(open(table)))
    if not rows:
        raise ValueError(f"{table} holds no thresholds")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # plot each corner's mean and worst against the threshold's level
    figure, axes = plt.subplots(figsize=(8, 4), dpi=100)
    for corner, colour in (("tt", "tab:blue"), ("slow_cold", "tab:green"), ("fast_hot", "tab:red")):
        for direction, marker in (("up", "^"), ("down", "v")):
            chosen = [row for row in rows if row["corner"] == corner and row["direction"] == direction]
            if not chosen:
                continue
            level = [int(row["level"]) for row in chosen]
            mean = [float(row["mean_mv"]) for row in chosen]
            sigma = [float(row["sigma_mv"]) for row in chosen]
            axes.errorbar(level, mean, yerr=sigma, fmt=marker, color=colour, markersize=3, linewidth=0.6,
                          label=f"{corner} {direction}, mean and sigma")
    worst = max(abs(float(row["worst_mv"])) for row in rows)
    axes.axhline(6.25, color="0.3", linestyle="--", linewidth=0.8)
    axes.axhline(-6.25, color="0.3", linestyle="--", linewidth=0.8)
    axes.set_xlabel("level j of threshold T(j)")
    axes.set_ylabel("threshold error (mV)")
    axes.set_title(f"Threshold error on the slow ramp, worst {worst:.2f} mV, limit 6.25 mV")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3, loc="lower center")
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def spectrum(parameters, out):
    params = model.Parameters.load(parameters)
    db, samples = modelbench.sndr(params, samples=True)
    rate = 1e6
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # power spectrum of the whole periods, full scale at 0 dB
    window = np.fft.rfft(samples - samples.mean())
    power = np.abs(window) ** 2
    power_db = 10 * np.log10(np.maximum(power / power.max(), 1e-16))
    frequency = np.fft.rfftfreq(len(samples), 1 / rate)
    figure, axes = plt.subplots(figsize=(8, 4), dpi=100)
    axes.plot(frequency / 1e3, power_db, color="tab:blue", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_xlim(0.25, rate / 2e3)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dB, carrier at 0)")
    axes.set_title(f"Model, {params.corner}: 1 kHz full-scale sine reconstructed from its events, SNDR {db:.1f} dB")
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m onelac.records.plots", description="Draw the datasheet plots.")
    commands = parser.add_subparsers(dest="command", required=True)
    thresholds = commands.add_parser("thresholds", help="threshold error against level over the mismatch run")
    thresholds.add_argument("table")
    thresholds.add_argument("--out", required=True)
    reconstructed = commands.add_parser("spectrum", help="spectrum of the model's reconstructed 1 kHz sine")
    reconstructed.add_argument("parameters")
    reconstructed.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if args.command == "thresholds":
        threshold_error(args.table, args.out)
    else:
        spectrum(args.parameters, args.out)


if __name__ == "__main__":
    main()
