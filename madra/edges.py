"""The edge-order bench: the whole converter for four clock cycles, with the logic's outputs from
the bench, timed against the phases that the strobes and the controls depend on.

Run by signoff once per corner, from the project root, with the SIGNOFF_* variables set.
"""

import os
import sys
from pathlib import Path

import numpy as np

from madra import ngspice

ROOT = Path(__file__).resolve().parent.parent
SEARCH_NS = 20.0        # a comparator that has not resolved this long after its strobe never will


def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, interpolated."""
    above = value >= level
    found = np.nonzero(above[1:] != above[:-1])[0]
    times = []
    for index in found:
        if bool(above[index + 1]) != rising:
            continue
        t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
        times.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return times


def first_after(times, moment):
    later = [t for t in times if t > moment]
    return later[0] if later else None


def resolution(time, outa, outb, strobe, vdd):
    """When a dynamic latch has resolved: its two outputs part by half the supply."""
    window = (time >= strobe) & (time <= strobe + SEARCH_NS * 1e-9)
    spread = np.abs(outa - outb)
    hits = np.nonzero(window & (spread >= vdd / 2))[0]
    if not len(hits):
        return None
    index = hits[0]
    if index == 0 or not window[index - 1]:
        return time[index]
    t0, t1, s0, s1 = time[index - 1], time[index], spread[index - 1], spread[index]
    return t0 + (vdd / 2 - s0) * (t1 - t0) / (s1 - s0)


def high_intervals(time, phase, vdd):
    """(rise, fall) of every interval where a phase is high; open ends stay at the run's ends."""
    rises = crossings(time, phase, vdd / 2, True)
    falls = crossings(time, phase, vdd / 2, False)
    edges = sorted([(t, True) for t in rises] + [(t, False) for t in falls])
    intervals = []
    start = time[0] if phase[0] >= vdd / 2 else None
    for moment, rising in edges:
        if rising:
            start = moment
        elif start is not None:
            intervals.append((start, moment))
            start = None
    if start is not None:
        intervals.append((start, time[-1]))
    return intervals


def control_margin(change, intervals):
    """Distance of a control's change from the phase that gates it: negative inside a high interval."""
    if not intervals:
        raise ValueError("the gating phase is never high in the run")
    margin = None
    for rise, fall in intervals:
        if rise <= change <= fall:
            distance = -min(change - rise, fall - change)
        else:
            distance = min(abs(change - rise), abs(change - fall))
        margin = distance if margin is None else min(margin, distance)
    return margin


class Waves:
    def __init__(self, path):
        with open(path) as stream:
            names = stream.readline().split()
        data = np.loadtxt(path, skiprows=1)
        if data.ndim != 2 or data.shape[1] != len(names):
            raise ValueError(f"{path}: {data.shape} does not match its {len(names)} names")
        self.columns = {name.lower(): data[:, index] for index, name in enumerate(names)}
        self.time = self.columns["time"]

    def __getitem__(self, node):
        key = f"v({node})".lower()
        if key not in self.columns:
            raise KeyError(f"the waveform file has no {key}")
        return self.columns[key]


# STAGE NODES
# Stage A samples in phase 1 and amplifies in phase 2; stage B the other way round.
STAGES = {
    "a": {"sampling": "xadc.p1", "amplify": "xadc.p2", "feedback": "xadc.xa.amp", "top_plate": "xadc.xa.rst",
          "sampling_controls": ["xadc.a_vin_d", "xadc.a_calo_d", "xadc.a_cale_d"],
          "amplify_controls": ["xadc.a_fen_d", "xadc.a_fval_d"]},
    "b": {"sampling": "xadc.p2", "amplify": "xadc.p1", "feedback": "xadc.xb.amp", "top_plate": "xadc.xb.rst",
          "sampling_controls": ["xadc.b_calo_d", "xadc.b_cale_d"],
          "amplify_controls": ["xadc.b_fen_d", "xadc.b_fval_d"]},
}


def stage_resolution(waves, stage, strobe, vdd):
    """The later of a stage's two comparators to resolve after a strobe."""
    times = []
    for comparator in ("xcomp_hi", "xcomp_lo"):
        prefix = f"xadc.x{stage}.{comparator}"
        times.append(resolution(waves.time, waves[f"{prefix}.outa"], waves[f"{prefix}.outb"], strobe, vdd))
    return None if None in times else max(times)


def strobe_margins(waves, vdd):
    """Margins in s of every strobe: after the top plate that samples the node it reads has opened,
    resolution before the feedback it reads opens, the decision at the DAC selects before its stage
    amplifies, and the comparator mux select around the extra decision. Each entry is (name, margin)."""
    results = []
    half = vdd / 2
    amp_falls = {stage: crossings(waves.time, waves[STAGES[stage]["feedback"]], half, False) for stage in STAGES}
    top_falls = {stage: crossings(waves.time, waves[STAGES[stage]["top_plate"]], half, False) for stage in STAGES}
    amplify_rises = {stage: crossings(waves.time, waves[STAGES[stage]["amplify"]], half, True) for stage in STAGES}
    extra = waves["xadc.strx"]
    select = waves["xadc.selb"]
    select_rises = crossings(waves.time, select, half, True)
    select_falls = crossings(waves.time, select, half, False)

    strobes = [("a", t) for t in crossings(waves.time, waves["xadc.stra"], half, True)]
    strobes += [("b", t) for t in crossings(waves.time, waves["xadc.strb"], half, True)]
    for stage, strobe in sorted(strobes, key=lambda item: item[1]):
        is_extra = stage == "b" and np.interp(strobe + 0.3e-9, waves.time, extra) > half
        name = "x" if is_extra else stage

        # the stage that samples the node read must have opened its top plate before the kick
        sampler = "b" if name == "b" else "a"
        near = [fall for fall in top_falls[sampler] if abs(fall - strobe) < SEARCH_NS * 1e-9]
        if near:
            results.append((f"{name}_top_plate", strobe - min(near, key=lambda fall: abs(fall - strobe))))
        resolved = stage_resolution(waves, stage, strobe, vdd)
        if resolved is None:
            results.append((f"{name}_unresolved", -1.0))
            continue

        # the stage read: A reads stage B's output, B its input (stage A's output) or its own
        read = "a" if name == "b" else "b"
        opens = first_after(amp_falls[read], strobe)
        if opens is not None:
            results.append((f"{name}_feedback", opens - resolved))

        # decision at the DAC selects before this stage's amplify phase
        if not is_extra:
            starts = first_after(amplify_rises[stage], strobe)
            if starts is not None:
                last = resolved
                for select_node in ("dsel_p", "dsel_n", "dsel_z"):
                    node = waves[f"xadc.x{stage}.{select_node}"]
                    changes = [t for t in crossings(waves.time, node, half, True) + crossings(waves.time, node, half, False)
                               if strobe < t < starts]
                    if changes:
                        last = max(last, max(changes))
                results.append((f"{name}_decision", starts - last))

        # the mux select turns to stage B's output only after a normal strobe has resolved,
        # and back only after the extra decision
        if name == "b":
            turn = first_after(select_rises, strobe)
            if turn is not None and turn - strobe < 50e-9:
                results.append(("select_rise", turn - resolved))
        if is_extra:
            back = first_after(select_falls, strobe)
            if back is not None:
                results.append(("select_fall", back - resolved))
    return results


def control_margins(waves, vdd):
    """Margin in s of every change of every logic control against the phase that gates it."""
    results = []
    for stage, nodes in STAGES.items():
        for group, phase in (("sampling_controls", "sampling"), ("amplify_controls", "amplify")):
            intervals = high_intervals(waves.time, waves[nodes[phase]], vdd)
            for node in nodes[group]:
                value = waves[node]
                changes = crossings(waves.time, value, vdd / 2, True) + crossings(waves.time, value, vdd / 2, False)
                for change in changes:
                    results.append((node.split(".")[-1], control_margin(change, intervals)))
    return results


def deck(header, netlist):
    text = (ROOT / "benches" / "edges.sp").read_text()
    title, body = text.split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', body])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    path = folder / "edges.sp"
    path.write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    ngspice.run(path, folder, "edges.log")
    waves = Waves(folder / "edges.txt")

    strobes = strobe_margins(waves, vdd)
    controls = control_margins(waves, vdd)
    expected = {"a_feedback", "b_feedback", "x_feedback", "a_top_plate", "b_top_plate", "x_top_plate",
                "a_decision", "b_decision", "select_rise", "select_fall"}
    missing = expected - {name for name, _ in strobes}
    if missing:
        raise ngspice.SimulationError(f"the run showed no {', '.join(sorted(missing))} edge")
    if len(controls) < 14:
        raise ngspice.SimulationError(f"only {len(controls)} control changes were seen")

    for name in sorted({name for name, _ in strobes}):
        print(f"{name}_ns = {min(m for n, m in strobes if n == name) * 1e9:.3f}")
    for name in sorted({name for name, _ in controls}):
        print(f"{name}_ns = {min(m for n, m in controls if n == name) * 1e9:.3f}")
    print(f"strobe_margin_ns = {min(m for _, m in strobes) * 1e9:.3f}")
    print(f"control_margin_ns = {min(m for _, m in controls) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
