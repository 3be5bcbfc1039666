"""Records too long for CI: every bench at the crossings of the specification's ranges, and a
longer mismatch record at ss_cold. Each writes its own signoff configuration under build/records
and runs `signoff sim` on it; the results land in that folder's spec/table.md and spec/values.csv.

    python3 -m madra.records crossings [-j CORES]
    python3 -m madra.records mismatch [-j CORES]   (settling and conversion; the comparator has its own target)
    python3 -m madra.records slow-ramp [-j CORES]  (calibration on a 10 us supply ramp against a 1 us one)
"""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "records"
PARAMS = {"vrefp": 1.3, "vrefn": 0.5, "vcm": 0.9, "fclk": 2.5e6}

# CROSSINGS
# The four sign-off corners join slow transistors with slow passives at the low supply and fast
# with fast at the high supply. These cross them.
CROSSINGS = [
    {"name": "ss_cold_high_supply", "process": "ss", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
    {"name": "ff_hot_low_supply", "process": "ff", "vdd": 1.71, "temp": 85, "res": "low", "cap": "low"},
    {"name": "ff_cold", "process": "ff", "vdd": 1.89, "temp": -40, "res": "low", "cap": "low"},
    {"name": "ss_cold_low_passives", "process": "ss", "vdd": 1.71, "temp": -40, "res": "low", "cap": "low"},
    {"name": "ss_hot_low_passives", "process": "ss", "vdd": 1.71, "temp": 85, "res": "low", "cap": "low"},
    {"name": "ff_hot_high_passives", "process": "ff", "vdd": 1.89, "temp": 85, "res": "high", "cap": "high"},
    # The process skews weigh most on the comparator (NMOS pair, LVT PMOS latch) and the
    # common-mode loop (NMOS pair, PMOS mirror).
    {"name": "sf_cold", "process": "sf", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"},
    {"name": "fs_hot", "process": "fs", "vdd": 1.71, "temp": 85, "res": "low", "cap": "low"},
]
CROSSING_BENCHES = ["settling", "loop", "noise", "startup", "edges", "comparator", "residue", "conversion",
                    "conversion_overrange"]

# Inputs of +-0.85 to +-0.95 V, each followed by an in-range input, on transistors
OVERRANGE_BENCH = {"name": "conversion_overrange", "command": "python3 -m madra.conversion --inputs overrange"}

# SLOW SUPPLY RAMP
# The clock runs from the start, rst_n is released at 1 us and cal_start is high from 0.5 us, so the
# calibration waits for the bias generator's ready on either ramp.
RAMP_CORNER = "ss_cold"
RAMP_RUNS = [
    {"name": "conversion_ramp_10us",
     "command": "python3 -m madra.conversion --ramp 10e-6 --release 1e-6 --cal-start 0.5e-6 --clock-start 1"},
    {"name": "conversion_ramp_1us",
     "command": "python3 -m madra.conversion --ramp 1e-6 --release 1e-6 --cal-start 0.5e-6 --clock-start 1"},
]
RAMP_FIGURES = ["calibration_edge", "ratio_error_a", "ratio_error_b", "offset_lsb", "error_lsb",
                "unquantized_error_lsb", "ready_us", "d11_errors"]

# MISMATCH RECORD
MISMATCH_CORNER = "ss_cold"
MISMATCH_RUNS = [("settling", 20), ("conversion", 3)]


def value(item):
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, (int, float)):
        return repr(item)
    if isinstance(item, str):
        return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(item, list):
        return "[" + ", ".join(value(entry) for entry in item) + "]"
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {value(entry)}" for key, entry in item.items()) + "}"
    raise TypeError(f"no TOML form for {item!r}")


def table(name, entries, array=True):
    lines = [f"[[{name}]]" if array else f"[{name}]"]
    lines += [f"{key} = {value(entry)}" for key, entry in entries.items()]
    return "\n".join(lines) + "\n"


def load(path):
    with open(ROOT / path, "rb") as stream:
        return tomllib.load(stream)


def configuration(corners, samples):
    """The converter's configuration with its own rows and the core's, at the corners given. Rows
    bound to other corners, the typical-corner mismatch rows and the rows that signoff/pending
    lists are left out; with samples, every row left is run on mismatch samples."""
    project = load("signoff/madra.toml")
    locked = load(project["include"])
    core = load("signoff/madra_mdac.toml")
    parts = [f'kind = "models"\nkit = "{locked["kit"]}"\n', table("models", locked["models"], array=False)]
    if "vars" in project:
        parts.append(table("vars", project["vars"], array=False))
    parts += [table("corner", dict(corner, params=PARAMS)) for corner in corners]
    parts.append(table("library", project["library"], array=False))
    parts += [table("cell", cell) for cell in project.get("cell", [])]
    conversion = next(bench for bench in project["bench"] if bench["name"] == "conversion")
    parts += [table("bench", bench) for bench in project["bench"] + [dict(conversion, **OVERRANGE_BENCH)] + core["bench"]]
    names = {corner["name"] for corner in corners}
    pending = {line.split()[0].split(":")[-1] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
               if line.startswith("madra:spec:")}
    for spec in locked["spec"] + project["spec"] + core["spec"]:
        if spec["name"] in pending:
            continue
        if "corners" in spec and not names <= set(spec["corners"]):
            continue
        if "samples" in spec and "corners" not in spec:
            continue
        row = {key: entry for key, entry in spec.items() if key not in ("corners", "reason", "samples", "statistic")}
        if samples:
            row["samples"] = 2
            if "statistic" in spec:
                row["statistic"] = spec["statistic"]
        parts.append(table("spec", row))
    return "\n".join(parts)


def ramp_configuration():
    """The converter's configuration at one corner with the two ramp benches and no rows: the
    record is their figures and codes side by side."""
    project = load("signoff/madra.toml")
    locked = load(project["include"])
    corner = next(c for c in locked["corner"] if c["name"] == RAMP_CORNER)
    conversion = next(bench for bench in project["bench"] if bench["name"] == "conversion")
    parts = [f'kind = "models"\nkit = "{locked["kit"]}"\n', table("models", locked["models"], array=False)]
    if "vars" in project:
        parts.append(table("vars", project["vars"], array=False))
    parts += [table("corner", corner), table("library", project["library"], array=False)]
    parts += [table("cell", cell) for cell in project.get("cell", [])]
    parts += [table("bench", dict(conversion, minutes=150, **bench)) for bench in RAMP_RUNS]
    return "\n".join(parts)


def ramp_summary(folder):
    """Figures and codes of the two ramp runs, one column each; a missing figure or code file fails."""
    columns = []
    for bench in RAMP_RUNS:
        place = folder / "spec" / bench["name"] / RAMP_CORNER
        log = (place / "command.log").read_text() if (place / "command.log").exists() else ""
        figures = dict(re.findall(r"^(\w+) = (\S+)$", log, flags=re.MULTILINE))
        missing = [name for name in RAMP_FIGURES if name not in figures]
        codes = place / "codes.csv"
        if missing or not codes.exists():
            raise SystemExit(f"{bench['name']}: no {', '.join(missing) or 'codes.csv'} in {place}")
        rows = [line.split(",")[:3] for line in codes.read_text().splitlines()[1:]]
        columns.append((bench["name"], figures, rows))
    lines = ["| figure | " + " | ".join(name for name, _, _ in columns) + " |", "|---|---|---|"]
    lines += [f"| {name} | " + " | ".join(figures[name] for _, figures, _ in columns) + " |" for name in RAMP_FIGURES]
    lines += ["", "| input (V) | " + " | ".join(f"{name} code (unquantized)" for name, _, _ in columns) + " |",
              "|---|---|---|"]
    for index, row in enumerate(columns[0][2]):
        lines.append(f"| {row[0]} | " + " | ".join(f"{rows[index][1]} ({float(rows[index][2]):.3f})"
                                                for _, _, rows in columns) + " |")
    return "\n".join(lines) + "\n"


def run(kind, cores):
    OUT.mkdir(parents=True, exist_ok=True)
    config = OUT / f"{kind}.toml"
    if kind == "slow-ramp":
        config.write_text(ramp_configuration())
        folder = OUT / kind
        command = ["signoff", "sim", str(config.relative_to(ROOT)), *(bench["name"] for bench in RAMP_RUNS),
                   "--corner", RAMP_CORNER, "--samples", "0", "-j", str(cores), "--out", str(folder.relative_to(ROOT))]
        print("$ " + " ".join(command), flush=True)
        failed = subprocess.run(command, cwd=ROOT).returncode
        summary = ramp_summary(folder)
        (OUT / f"{kind}.md").write_text(summary)
        print(summary)
        return failed
    if kind == "crossings":
        config.write_text(configuration(CROSSINGS, samples=False))
        commands = [["signoff", "sim", str(config.relative_to(ROOT)), *CROSSING_BENCHES,
                     "--corner", ",".join(c["name"] for c in CROSSINGS), "--samples", "0",
                     "-j", str(cores), "--out", str((OUT / kind).relative_to(ROOT))]]
    else:
        corner = next(c for c in load("signoff/madra.limits.toml")["corner"] if c["name"] == MISMATCH_CORNER)
        config.write_text(configuration([corner], samples=True))
        commands = [["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", MISMATCH_CORNER,
                     "--samples", str(samples), "-j", str(cores),
                     "--out", str((OUT / f"{kind}_{bench}").relative_to(ROOT))]
                    for bench, samples in MISMATCH_RUNS]
    failed = 0
    for command in commands:
        print("$ " + " ".join(command), flush=True)
        failed |= subprocess.run(command, cwd=ROOT).returncode
    if kind == "crossings":
        failed |= residue_at_crossings(config)
    return failed


def bias_current(log):
    """The bias generator's final output current from its start-up bench's log."""
    match = re.search(r"output slow_a ends at (\S+) A", log.read_text()) if log.exists() else None
    if not match:
        raise SystemExit(f"no start-up current in {log}")
    return float(match.group(1))


def residue_at_crossings(config):
    """The core's residue bench takes its bias current as a parameter: at each crossing, the
    current that the bias generator's start-up bench settled to at that same crossing."""
    failed = 0
    for corner in CROSSINGS:
        current = bias_current(OUT / "crossings" / "spec" / "startup" / corner["name"] / "run.log")
        command = ["signoff", "sim", str(config.relative_to(ROOT)), "residue", "--corner", corner["name"],
                   "--at", f"ibias={current:.4g}", "--out",
                   str((OUT / "crossings_residue" / corner["name"]).relative_to(ROOT))]
        print("$ " + " ".join(command), flush=True)
        failed |= subprocess.run(command, cwd=ROOT).returncode
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m madra.records")
    parser.add_argument("kind", choices=["crossings", "mismatch", "slow-ramp"])
    parser.add_argument("-j", type=int, default=4, help="cores to use")
    args = parser.parse_args(argv)
    return run(args.kind, args.j)


if __name__ == "__main__":
    sys.exit(main())
