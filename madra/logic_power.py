import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HERE = Path(__file__).resolve().parent
FLOW = ROOT / "build" / "flow"
POWER_SCRIPT = HERE / "logic_power.tcl"
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_MODELS = ("verilog/primitives.v", "verilog/sky130_fd_sc_hd.v")
CLOCK_NS = 400.0
INPUTS = ("clk", "rst_n", "cal_start", "avg_log2", "a_hi", "a_lo", "b_hi", "b_lo", "x_hi", "x_lo", "ready")
OUTPUTS = ("a_vin", "a_cal_off", "a_cal_err", "a_force_en", "a_force_val", "b_cal_off", "b_cal_err",
           "b_force_en", "b_force_val", "final_decision", "code", "valid", "cal_busy", "offset",
           "ratio_error_a", "ratio_error_b")
REPLAY_TOP = "madra_replay"


class PowerError(RuntimeError):
    pass


# REPORT
def parse_power_report(text):
    """Total power in watts from the table printed by OpenSTA's report_power."""
    return power_columns(text)["total"]


def power_columns(text):
    """Internal, switching, leakage and total power in watts from the Total row of report_power."""
    lines = text.splitlines()
    header = [n for n, line in enumerate(lines)
              if line.split()[:5] == ["Group", "Internal", "Switching", "Leakage", "Total"]]
    if len(header) != 1:
        raise PowerError("power report has no single table header")
    rows = [line.split() for line in lines[header[0]:] if line.split()[:1] == ["Total"]]
    if len(rows) != 1:
        raise PowerError("power report has no single Total row")
    row = rows[0]
    if len(row) != 6 or not row[5].endswith("%"):
        raise PowerError(f"power report Total row is garbled: {' '.join(row)}")
    try:
        internal, switching, leakage, total = (float(value) for value in row[1:5])
    except ValueError as error:
        raise PowerError(f"power report Total row is garbled: {' '.join(row)}") from error
    if min(internal, switching, leakage) < 0 or total <= 0:
        raise PowerError("power report Total row is not a power")
    # The table prints three digits, so the parts add up to the total within rounding only.
    if abs(internal + switching + leakage - total) > 0.01 * total:
        raise PowerError("power report Total row does not add up")
    return {"internal": internal, "switching": switching, "leakage": leakage, "total": total}


# VCD
@dataclass
class Dump:
    scope: str
    timescale: str
    start: int
    end: int
    widths: dict = field(default_factory=dict)
    changes: dict = field(default_factory=dict)

    def toggles(self, name, window=None):
        """Transitions between 0 and 1 of each bit of a signal, most significant bit first, inside
        the window (start, end] of dump times when one is given."""
        counts = [0] * self.widths[name]
        previous = None
        for time, bits in self.changes.get(name, []):
            counted = window is None or window[0] < time <= window[1]
            if previous is not None and counted:
                for k, (old, new) in enumerate(zip(previous, bits)):
                    if old != new and old in "01" and new in "01":
                        counts[k] += 1
            previous = bits
        return counts

    def units_per_ns(self):
        number, unit = re.fullmatch(r"(1|10|100)([munpf]?s)", self.timescale).groups()
        seconds = {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[unit] * int(number)
        return 1e-9 / seconds


def read_vcd(path, scope=None, names=None):
    """Value changes of the signals in one scope of a VCD file.

    The scope is the one holding the logic's ports when none is given.
    """
    text = Path(path).read_text()
    marker = text.find("$enddefinitions")
    if marker < 0:
        raise PowerError(f"{path} has no VCD header")
    tokens = text[:marker].split()
    body = text[marker:].partition("\n")[2]

    timescale = None
    path_now = []
    variables = {}
    n = 0
    while n < len(tokens):
        token = tokens[n]
        if token == "$timescale":
            end = tokens.index("$end", n)
            timescale = "".join(tokens[n + 1:end])
            if not re.fullmatch(r"(1|10|100)[munpf]?s", timescale):
                raise PowerError(f"{path} has an unreadable timescale {timescale}")
            n = end
        elif token == "$scope":
            path_now.append(tokens[n + 2])
            n += 3
        elif token == "$upscope":
            if not path_now:
                raise PowerError(f"{path} closes a scope it never opened")
            path_now.pop()
            n += 1
        elif token == "$var":
            end = tokens.index("$end", n)
            kind, width, code, name = tokens[n + 1:n + 5]
            if kind in ("wire", "reg", "logic"):
                variables.setdefault("/".join(path_now), []).append((code, name, int(width)))
            n = end
        n += 1
    if timescale is None:
        raise PowerError(f"{path} has no timescale")

    if scope is None:
        wanted = set(INPUTS) | set(OUTPUTS)
        found = [s for s, v in variables.items() if wanted <= {name for _, name, _ in v}]
        if len(found) != 1:
            raise PowerError(f"{path} has {len(found)} scopes with the logic's ports, not one")
        scope = found[0]
    scope = scope.replace(".", "/")
    if scope not in variables:
        raise PowerError(f"{path} has no scope {scope}")

    watched = {}
    dump = Dump(scope, timescale, 0, 0)
    for code, name, width in variables[scope]:
        if names is None or name in names:
            watched.setdefault(code, []).append(name)
            dump.widths[name] = width
            dump.changes[name] = []
    if names is not None and set(names) - set(dump.widths):
        raise PowerError(f"{path} lacks {', '.join(sorted(set(names) - set(dump.widths)))} in {scope}")

    def change(code, value, now):
        for name in watched[code]:
            width = dump.widths[name]
            pad = value[0] if value[0] in "xz" else "0"
            dump.changes[name].append((now, (pad * width + value)[-width:]))

    first = None
    now = 0
    for line in body.split("\n"):
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line[0] == "#":
            try:
                now = int(line[1:])
            except ValueError as error:
                raise PowerError(f"{path} has a garbled time stamp: {line}") from error
            if first is None:
                first = now
        elif line[0] in "01xzXZ":
            if line[1:] in watched:
                change(line[1:], line[0].lower(), now)
        elif line[0] in "bB":
            parts = line[1:].split()
            if len(parts) != 2 or not re.fullmatch(r"[01xzXZ]+", parts[0]):
                raise PowerError(f"{path} has a garbled vector change: {line}")
            if parts[1] in watched:
                change(parts[1], parts[0].lower(), now)
        elif line[0] not in "rR":
            raise PowerError(f"{path} has a garbled line: {line}")

    if first is None or now <= first:
        raise PowerError(f"{path} covers no time")
    dump.start = first
    dump.end = now
    return dump


# REPLAY
def replay_bench(dump, window=None):
    """Testbench that drives the routed logic with the input ports of a dump, and dumps the
    netlist's activity over the window (start, end) of dump times, or over the whole dump."""
    start, end = window if window is not None else (dump.start, dump.end)
    if not dump.start <= start < end <= dump.end:
        raise PowerError(f"the window {start} to {end} lies outside the dump ({dump.start} to {dump.end})")
    events = sorted((time, name, bits) for name in INPUTS for time, bits in dump.changes[name] if time <= end)
    lines = [f"`timescale {dump.timescale}/{dump.timescale}", "", f"module {REPLAY_TOP};", ""]
    for name in INPUTS:
        width = dump.widths[name]
        lines.append(f"  reg {f'[{width - 1}:0] ' if width > 1 else ''}{name};")
    for name in OUTPUTS:
        width = dump.widths.get(name, 1)
        lines.append(f"  wire {f'[{width - 1}:0] ' if width > 1 else ''}{name};")
    lines += ["", "  madra_logic dut (" + ", ".join(f".{n}({n})" for n in INPUTS + OUTPUTS) + ");",
              "", "  initial begin", '    $dumpfile("gate.vcd");']
    now = dump.start
    dumping = False
    for time, name, bits in events:
        if not dumping and time > start:
            lines.append(f"    {f'#{start - now} ' if start > now else ''}$dumpvars(0, dut);")
            now, dumping = max(now, start), True
        delay = f"#{time - now} " if time > now else ""
        lines.append(f"    {delay}{name} = {len(bits)}'b{bits};")
        now = max(now, time)
    if not dumping:
        lines.append(f"    {f'#{start - now} ' if start > now else ''}$dumpvars(0, dut);")
        now = max(now, start)
    lines += [f"    #{end - now} $finish;", "  end", "", "endmodule", ""]
    return "\n".join(lines)


def check_replay(rtl, gate, window=None):
    """The netlist must give every output the toggles that the logic gave it in the run."""
    for name in OUTPUTS:
        if rtl.toggles(name, window) != gate.toggles(name, window):
            raise PowerError(f"the netlist does not reproduce the run on {name}")


# TOOLS
def _run(command, env, log, cwd=None):
    result = subprocess.run(command, env=env, cwd=cwd, capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PowerError(f"{command[0]} failed, see {log}")
    return result.stdout


def _kit():
    if "PDK_ROOT" not in os.environ:
        raise PowerError("PDK_ROOT is not set")
    cells = Path(os.environ["PDK_ROOT"]) / CELLS
    needed = [cells / LIBERTY] + [cells / model for model in CELL_MODELS]
    for path in needed:
        if not path.is_file():
            raise PowerError(f"no kit file {path}")
    return needed[0], needed[1:]


def routed_views(flow=None):
    """The routed netlist and its parasitics from a finished run of the flow."""
    # madra.flow reads its power tables with this module, so it is imported only here.
    from madra.flow import FlowError, netlist_views
    try:
        return netlist_views(Path(flow or FLOW).resolve())
    except FlowError as error:
        raise PowerError(f"{error}; run make flow first") from error


def logic_power(vcd, scope=None, build=None, window_ns=None, flow=None):
    """Power in watts of the routed logic, replaying the input ports of a VCD dump, averaged over
    the window (start, end) in ns when one is given."""
    liberty, models = _kit()
    netlist, parasitics = routed_views(flow)
    rtl_dump = read_vcd(vcd, scope, set(INPUTS) | set(OUTPUTS))
    window = None
    if window_ns is not None:
        scale = rtl_dump.units_per_ns()
        window = (round(window_ns[0] * scale), round(window_ns[1] * scale))
    build = Path(build or ROOT / "build" / "logic").resolve()
    build.mkdir(parents=True, exist_ok=True)
    for stale in ("replay.vvp", "gate.vcd"):
        (build / stale).unlink(missing_ok=True)
    env = dict(os.environ, MADRA_LIBERTY=str(liberty), MADRA_NETLIST=str(netlist), MADRA_SPEF=str(parasitics),
               MADRA_VCD=str(build / "gate.vcd"), MADRA_SCOPE=f"{REPLAY_TOP}/dut",
               MADRA_CLOCK_NS=f"{CLOCK_NS:g}")

    bench = build / "replay.v"
    bench.write_text(replay_bench(rtl_dump, window))
    _run(["iverilog", "-g2012", "-Wno-timescale", "-DFUNCTIONAL", "-o", str(build / "replay.vvp"),
          str(bench), str(netlist)] + [str(m) for m in models], env, build / "replay_build.log")
    _run(["vvp", "-n", str(build / "replay.vvp")], env, build / "replay.log", cwd=build)
    gate_dump = read_vcd(build / "gate.vcd", f"{REPLAY_TOP}/dut", set(INPUTS) | set(OUTPUTS))
    check_replay(rtl_dump, gate_dump, window)

    report = _run(["sta", "-no_init", "-no_splash", "-exit", str(POWER_SCRIPT)], env, build / "power.log")
    annotated = re.search(r"^vcd\s+(\d+)\s*$", report, flags=re.MULTILINE)
    missing = re.search(r"^unannotated\s+(\d+)\s*$", report, flags=re.MULTILINE)
    if not annotated or int(annotated.group(1)) == 0:
        raise PowerError("the gate-level dump annotated no pin of the netlist")
    if missing and int(missing.group(1)) > 0:
        raise PowerError(f"{missing.group(1)} pins of the netlist have no activity from the dump")
    return parse_power_report(report)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m madra.logic_power",
                                     description="Power of the routed logic with a VCD's activity.")
    parser.add_argument("vcd", type=Path, help="dump of a run with the madra_logic instance")
    parser.add_argument("--scope", help="VCD scope of the madra_logic instance (found when omitted)")
    parser.add_argument("--build", type=Path, help="folder for the replay (default build/logic)")
    parser.add_argument("--flow", type=Path, help="work folder of a finished flow run (default build/flow)")
    parser.add_argument("--window-ns", type=float, nargs=2, metavar=("START", "END"),
                        help="average over this stretch of the dump only, in ns")
    args = parser.parse_args(argv)
    try:
        watts = logic_power(args.vcd, args.scope, args.build, args.window_ns, args.flow)
    except (PowerError, OSError) as error:
        print(f"logic_power: {error}", file=sys.stderr)
        return 1
    print(f"logic_mw = {watts * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
