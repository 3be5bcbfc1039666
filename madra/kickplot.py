"""Generates doc/plots/d11_kick_ss_cold.png, stage B's final decision at ss_cold for +0.71 V.

python3 -m madra.kickplot wave RUN_FOLDER WAVE_FOLDER, then plot WAVE_FOLDER/d11_kick.raw OUT.png.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

from madra import conversion

INPUT_V = 0.71
BEFORE_S = 10e-9
AFTER_S = 10e-9
PLOT_NS = (-0.2, 8.0)
SAVED = ["clk", "xadc.outp_b", "xadc.outn_b", "xadc.xb.cinp", "xadc.xb.cinn", "xadc.th_hi", "xadc.th_lo",
         "xadc.strb", "xadc.p1", "xadc.xb.xcomp_hi.outa", "xadc.xb.xcomp_hi.outb", "xadc.xb.xcomp_lo.outa",
         "xadc.xb.xcomp_lo.outb", "xadc.xb.qhi", "xadc.xb.qlo"]


def falling_edge_s(period):
    """Start of the falling clock edge that ends h1 and takes d11 of the conversion of INPUT_V."""
    index = conversion.INPUTS_V.index(INPUT_V)
    schedule = conversion.Schedule(period)
    return schedule.start(index + 1) + period / 2


def read_raw(path):
    """{vector name in lower case: values} of the last plot of an ngspice raw file, binary or ascii."""
    data = Path(path).read_bytes()
    position, header, names = 0, {}, []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise ValueError(f"{path}: the header never reaches its values")
        line = data[position:end].decode(errors="replace")
        position = end + 1
        if line.startswith("Variables:"):
            for _ in range(int(header["No. Variables"])):
                end = data.index(b"\n", position)
                names.append(data[position:end].decode().split()[1].lower())
                position = end + 1
        elif line.startswith(("Binary:", "Values:")):
            break
        elif ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
    points, count = int(header["No. Points"]), len(names)
    if "complex" in header.get("Flags", ""):
        raise ValueError(f"{path}: a complex plot is no transient")
    if line.startswith("Binary:"):
        table = numpy.frombuffer(data, dtype="<f8", count=points * count, offset=position).reshape(points, count)
    else:
        words = data[position:].decode().split()
        table = numpy.array([float(word) for index, word in enumerate(words) if index % (count + 1)]).reshape(points, count)
    if points < 2:
        raise ValueError(f"{path}: {points} points")
    return {name: table[:, column] for column, name in enumerate(names)}


def wave(run_folder, wave_folder):
    """Copy a finished conversion run's deck, save stage B's comparator nodes near d11, and rerun it."""
    run_folder, wave_folder = Path(run_folder), Path(wave_folder)
    deck = (run_folder / "conversion.sp").read_text()
    wave_folder.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", "cells.spice", "madra_cosim.vvp"):
        shutil.copy(run_folder / name, wave_folder / name)
        deck = deck.replace(str(run_folder.resolve() / name), name)

    # Period from the deck's own clock, so the window follows the run's fclk.
    pulse = re.search(r"(?m)^Vclk .*PULSE\(([^)]*)\)", deck)
    if not pulse:
        raise SystemExit(f"{run_folder}: no clock source in the deck")
    period = float(pulse[1].split()[6])
    edge = falling_edge_s(period)
    saves = ".save " + " ".join(f"v({name})" for name in SAVED)
    deck, found = re.subn(r"(?m)^\.save .*$", saves, deck)
    deck, timed = re.subn(r"(?m)^\.tran 0\.5n \S+ 0 5n uic",
                          f".tran 0.5n {edge + AFTER_S:.6g} {edge - BEFORE_S:.6g} 5n uic", deck)
    if found != 1 or timed != 1:
        raise SystemExit(f"{run_folder}: the deck's .save or .tran line is not the conversion bench's")
    (wave_folder / "conversion.sp").write_text(deck)
    (wave_folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (wave_folder / "edge_s").write_text(f"{edge:.9g}\n")

    done = subprocess.run(["ngspice", "-b", "-r", "d11_kick.raw", "conversion.sp", "-o", "conversion.log"],
                          cwd=wave_folder, env=dict(os.environ, SPICE_USERINIT_DIR=str(wave_folder.resolve())))
    if done.returncode != 0 or not (wave_folder / "d11_kick.raw").exists():
        raise SystemExit(f"ngspice failed; see {wave_folder / 'conversion.log'}")
    return 0


def first_after(flags, start, what):
    """Index of the first true flag from start on; a waveform without one fails."""
    found = numpy.flatnonzero(flags[start:])
    if not found.size:
        raise SystemExit(f"no {what} in the waveform")
    return start + found[0]


def plot(raw, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    vectors = read_raw(raw)
    edge = float((Path(raw).parent / "edge_s").read_text())
    time_ns = (vectors["time"] - edge) * 1e9
    shown = (time_ns >= PLOT_NS[0]) & (time_ns <= PLOT_NS[1])
    if shown.sum() < 10:
        raise SystemExit(f"{raw}: the waveform does not cover the final decision")

    def node(name):
        return vectors[f"v({name})"]

    residue = node("xadc.outp_b") - node("xadc.outn_b")
    mux = node("xadc.xb.cinp") - node("xadc.xb.cinn")
    common_mode = (node("xadc.xb.cinp") + node("xadc.xb.cinn")) / 2
    supply = node("xadc.strb").max()

    # Decision from stage B's SR latches after the strobe: qhi for above +Vref/4, qlo for above -Vref/4
    last = numpy.searchsorted(time_ns, PLOT_NS[1])
    above_hi, above_lo = node("xadc.xb.qhi")[last] > supply / 2, node("xadc.xb.qlo")[last] > supply / 2
    decision = 1 if above_hi else 0 if above_lo else -1
    # r10 as the conversion bench reads it, 1 ns before the edge; the comparator shown is the one
    # whose threshold lies nearer
    r10 = numpy.interp(-1.0, time_ns, residue)
    upper = r10 >= 0
    threshold = (node("xadc.th_hi") - node("xadc.th_lo")) * (1 if upper else -1)
    latch = "xadc.xb.xcomp_hi" if upper else "xadc.xb.xcomp_lo"
    side = "hi" if upper else "lo"
    strobe = first_after(node("xadc.strb") > supply / 2, numpy.searchsorted(time_ns, 0.0), "strobe B")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.5, 5.5), sharex=True)
    top.plot(time_ns[shown], residue[shown], label="stage B output (r10)")
    top.plot(time_ns[shown], mux[shown], label="comparator input, after the mux")
    top.plot(time_ns[shown], threshold[shown], "--", label=f"threshold {'+' if upper else '-'}Vref/4")
    top.plot(time_ns[shown], common_mode[shown] - 0.6, ":", label="comparator input CM - 0.6 V")
    top.set_ylabel("V (differential)")
    top.grid(True, alpha=0.3)
    top.legend(fontsize=7)
    for name, label in (("clk", "clk"), ("xadc.strb", "strobe B"), ("xadc.p1", "phase 1 (B amplify)"),
                        (f"{latch}.outa", f"latch outa ({side})"), (f"{latch}.outb", f"latch outb ({side})")):
        bottom.plot(time_ns[shown], node(name)[shown], label=label)
    bottom.set_ylabel("V")
    bottom.set_xlabel("ns after the falling clock edge that ends h1")
    bottom.grid(True, alpha=0.3)
    bottom.legend(fontsize=7)
    figure.suptitle(f"d11 at ss_cold, input +{INPUT_V:.2f} V: r10 = {r10:+.3f} V decided as {decision}")
    figure.tight_layout()
    figure.savefig(output, dpi=90, metadata={"Software": "python3 -m madra.kickplot plot",
                                             "Description": "generated from a conversion run at ss_cold"})
    print(f"r10_v = {r10:.4f}")
    print(f"d11 = {decision}")

    # Departures from the values 0.5 ns before the strobe's midpoint, until the comparator has decided
    split = numpy.abs(node(f"{latch}.outa") - node(f"{latch}.outb"))
    decided = first_after(split > supply / 2, strobe, f"comp_{side}'s decision")
    window = (time_ns >= time_ns[strobe] - 0.5) & (time_ns <= time_ns[decided])
    still = numpy.interp(time_ns[strobe] - 0.5, time_ns, mux)
    still_output = numpy.interp(time_ns[strobe] - 0.5, time_ns, residue)
    print(f"decided_ns = {time_ns[decided]:.3f}")
    print(f"mux_rise_mv = {(mux[window].max() - still) * 1e3:.2f}")
    print(f"mux_dip_mv = {(still - mux[window].min()) * 1e3:.2f}")
    print(f"output_departure_mv = {numpy.abs(residue[window] - still_output).max() * 1e3:.2f}")
    return 0


def main(argv):
    if len(argv) == 3 and argv[0] == "wave":
        return wave(argv[1], argv[2])
    if len(argv) == 3 and argv[0] == "plot":
        return plot(argv[1], argv[2])
    raise SystemExit("usage: python3 -m madra.kickplot wave RUN_FOLDER WAVE_FOLDER | plot WAVE.raw OUT.png")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
