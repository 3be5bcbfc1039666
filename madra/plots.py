"""Datasheet plots from finished bench runs (needs matplotlib).

    python3 -m madra.plots conversion OUT.png CORNER=CONVERSION_RUN ...
    python3 -m madra.plots linearity OUT.png CORNER=LINEARITY_RUN ...
    python3 -m madra.plots spectrum OUT.png CORNER=LINEARITY_RUN
"""

import csv
import sys
from pathlib import Path

import numpy as np

from madra import linearity, linearity_bench


def read_codes(folder):
    with open(Path(folder) / "codes.csv") as table:
        rows = list(csv.DictReader(table))
    if not rows:
        raise ValueError(f"{folder}: no codes")
    return [float(row["input_v"]) for row in rows], [int(row["code"]) for row in rows]


def read_density(path):
    with open(path) as table:
        rows = list(csv.DictReader(table))
    if not rows:
        raise ValueError(f"{path}: no codes")
    dnl = [(int(row["code"]), float(row["dnl_lsb"])) for row in rows if row["dnl_lsb"]]
    inl = [(int(row["code"]), float(row["inl_lsb"])) for row in rows]
    return dnl, inl


def worst_runs(folder):
    """The runs of a linearity bench folder that gave its largest INL and DNL."""
    names = dict(line.split() for line in (Path(folder) / "worst.txt").read_text().splitlines())
    if set(names) != {"inl", "dnl"}:
        raise ValueError(f"{folder}/worst.txt names {sorted(names)}, not inl and dnl")
    return names


def conversion(plt, output, runs):
    figure, (transfer, error) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for corner, folder in runs:
        inputs, codes = read_codes(folder)
        gain, offset = linearity.best_line(inputs, codes)
        transfer.plot(inputs, codes, "o-", markersize=4, label=corner)
        error.plot(inputs, [code - (gain * x + offset) for x, code in zip(inputs, codes)], "o-", markersize=4, label=corner)
    transfer.set_ylabel("code")
    transfer.grid(True, alpha=0.3)
    transfer.legend()
    error.set_xlabel("differential input (V)")
    error.set_ylabel("code - best line (LSB)")
    error.axhline(2, color="gray", linestyle="--", linewidth=0.8)
    error.axhline(-2, color="gray", linestyle="--", linewidth=0.8)
    error.grid(True, alpha=0.3)
    figure.suptitle("Twelve DC inputs after calibration, transistors, extracted core")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def density(plt, output, runs):
    """The largest DNL and INL over the corners given, each from its own worst run."""
    worst = {}
    for corner, folder in runs:
        names = worst_runs(folder)
        dnl, _ = read_density(Path(folder) / f"{names['dnl']}.csv")
        _, inl = read_density(Path(folder) / f"{names['inl']}.csv")
        for kind, curve in (("dnl", dnl), ("inl", inl)):
            peak = max(abs(value) for _, value in curve)
            if kind not in worst or peak > worst[kind][0]:
                worst[kind] = (peak, curve, f"{corner}, {names[kind]} run")
    _, dnl, dnl_title = worst["dnl"]
    _, inl, inl_title = worst["inl"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot(*zip(*dnl), linewidth=0.6)
    top.set_ylabel("DNL (LSB)")
    top.set_title(dnl_title, fontsize=9)
    top.axhline(0.5, color="gray", linestyle="--", linewidth=0.8)
    top.axhline(-0.5, color="gray", linestyle="--", linewidth=0.8)
    bottom.plot(*zip(*inl), linewidth=0.6)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_title(inl_title, fontsize=9)
    bottom.axhline(1, color="gray", linestyle="--", linewidth=0.8)
    bottom.axhline(-1, color="gray", linestyle="--", linewidth=0.8)
    bottom.set_xlabel("code")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    figure.suptitle("Calibrated DNL and INL, worst corner, model, noise off", fontsize=11)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def spectrum(plt, output, runs):
    (corner, folder), = runs
    with open(Path(folder) / "sine.csv") as table:
        codes = [int(row["code"]) for row in csv.DictReader(table)]
    sndr = linearity.sndr_db(codes, linearity_bench.SINE_CYCLES)
    values = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    power_db = 10 * np.log10(np.maximum(power / power.max(), 1e-16))
    frequency = np.arange(len(power)) / len(values)
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.plot(frequency, power_db, linewidth=0.6)
    axis.set_xlabel("frequency / sample rate")
    axis.set_ylabel("dB from the signal")
    axis.set_ylim(-140, 5)
    axis.grid(True, alpha=0.3)
    axis.set_title(f"Model with noise at {corner}, {len(values)} codes, SNDR {sndr:.1f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


KINDS = {"conversion": conversion, "linearity": density, "spectrum": spectrum}


def main(argv):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if len(argv) < 3 or argv[0] not in KINDS:
        raise SystemExit(f"usage: python3 -m madra.plots {'|'.join(KINDS)} OUT.png CORNER=RUN_FOLDER ...")
    runs = [item.split("=", 1) for item in argv[2:]]
    KINDS[argv[0]](plt, Path(argv[1]), runs)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
