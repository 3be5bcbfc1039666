import argparse
import itertools
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from madra.logic_power import PowerError, parse_power_report, power_columns

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "sky130hd"
DESIGN = "madra_logic"
CORNERS = ("slow", "fast")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
LEAKAGE_SCRIPT = Path(__file__).resolve().parent / "logic_leakage.tcl"
LEAKAGE_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib"


class FlowError(RuntimeError):
    pass


def stage_folder(work, kind):
    return Path(work) / kind / PLATFORM / DESIGN / "base"


def netlist_views(work):
    """The routed netlist and its parasitics, as the final report wrote them."""
    results = stage_folder(work, "results")
    views = (results / "6_final.v", results / "6_final.spef")
    for path in views:
        if not path.is_file() or path.stat().st_size == 0:
            raise FlowError(f"the flow left no {path}")
    return views


# ROUTING
def route_violations(log):
    """Violations left by the last detailed routing that the route log completes."""
    end = log.rfind("[INFO DRT-0198] Complete detail routing.")
    if end < 0:
        raise FlowError("the route log completes no detailed routing")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log[:end], flags=re.MULTILINE)
    if not counts:
        raise FlowError("the route log gives no violation count before its last completion")
    return int(counts[-1])


# FINAL REPORT
def report_sections(text):
    """Body of each section of a report_metrics file, by its title line."""
    lines = text.splitlines()
    starts = [n for n, line in enumerate(lines) if re.fullmatch(r"=+", line.strip()) and len(line.strip()) > 20]
    sections = {}
    for number, start in enumerate(starts):
        stop = starts[number + 1] if number + 1 < len(starts) else len(lines)
        if start + 2 >= stop or not re.fullmatch(r"-{20,}", lines[start + 2].strip()):
            raise FlowError(f"the report's section at line {start + 1} has no title")
        title = lines[start + 1].strip()
        if title in sections:
            raise FlowError(f"the report has two sections '{title}'")
        sections[title] = "\n".join(lines[start + 3:stop])
    return sections


def section(sections, title):
    if title not in sections:
        raise FlowError(f"the report has no section '{title}'")
    return sections[title]


def worst_path_slack(body):
    """Least slack of the paths of a report_checks section, one path for each path group."""
    slacks = re.findall(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$", body, flags=re.MULTILINE)
    paths = re.findall(r"^Startpoint:", body, flags=re.MULTILINE)
    if not slacks or len(slacks) != len(paths):
        raise FlowError("a report_checks section has a path without its slack, or no path")
    return min(float(value) for value in slacks)


def corner_power(body):
    """Total power in watts at each timing corner of the report_power section."""
    parts = re.split(r"^Corner: (\S+)\s*$", body, flags=re.MULTILINE)
    tables = dict(zip(parts[1::2], parts[2::2]))
    if sorted(tables) != sorted(CORNERS) or len(parts[1::2]) != len(CORNERS):
        raise FlowError(f"the power section has corners {parts[1::2]}, not {list(CORNERS)}")
    try:
        return {corner: parse_power_report(tables[corner]) for corner in CORNERS}
    except PowerError as error:
        raise FlowError(f"the power section: {error}") from error


def final_figures(text):
    sections = report_sections(text)
    return {
        "setup_slack_ns": worst_path_slack(section(sections, "finish report_checks -path_delay max")),
        "hold_slack_ns": worst_path_slack(section(sections, "finish report_checks -path_delay min")),
        "power_w": corner_power(section(sections, "finish report_power")),
    }


def design_area(log):
    """Standard-cell area in um2 that report_design_area printed in the final report's log."""
    found = re.findall(r"^Design area (\d+(?:\.\d+)?) um\^2 \d+(?:\.\d+)?% utilization\.\s*$", log, flags=re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"the final log gives {len(found)} design areas, not one")
    return float(found[0])


# DERATE
def derate_percent(sdc):
    """Least global timing derate, in percent, over every early and late delay it must cover.

    Derates on named cells or instances are left out. A delay sort that no global derate covers
    is an error."""
    factors = {}
    for line in sdc.splitlines():
        words = line.split()
        if words[:1] != ["set_timing_derate"] or any(word.startswith("[") for word in words):
            continue
        flags = {word[1:] for word in words[1:] if word.startswith("-")}
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(values) != 1 or not flags <= {"early", "late", "cell_delay", "net_delay", "cell_check",
                                              "data", "clock", "rise", "fall"}:
            raise FlowError(f"unreadable derate: {line.strip()}")
        try:
            factor = float(values[0])
        except ValueError:
            raise FlowError(f"unreadable derate: {line.strip()}") from None
        senses = flags & {"early", "late"} or {"early", "late"}
        kinds = flags & {"cell_delay", "net_delay"} or ({"cell_delay", "net_delay"} if "cell_check" not in flags else set())
        paths = flags & {"data", "clock"} or {"data", "clock"}
        edges = flags & {"rise", "fall"} or {"rise", "fall"}
        for key in itertools.product(senses, kinds, paths, edges):
            factors[key] = factor
    needed = list(itertools.product(("early", "late"), ("cell_delay", "net_delay"), ("data", "clock"), ("rise", "fall")))
    missing = [key for key in needed if key not in factors]
    if missing:
        raise FlowError(f"no global derate covers {len(missing)} sorts of delay, for example {' '.join(missing[0])}")
    return min((1 - factors[key]) * 100 if key[0] == "early" else (factors[key] - 1) * 100 for key in needed)


def read_figures(work):
    logs, reports, results = (stage_folder(work, kind) for kind in ("logs", "reports", "results"))
    texts = {}
    for path in (logs / "5_2_route.log", logs / "6_report.log", reports / "6_finish.rpt", results / "6_1_fill.sdc"):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")
        texts[path.name] = path.read_text(errors="replace")
    final = final_figures(texts["6_finish.rpt"])
    figures = {
        "route_violations": route_violations(texts["5_2_route.log"]),
        "setup_slack_ns": final["setup_slack_ns"],
        "hold_slack_ns": final["hold_slack_ns"],
        "derate_percent": derate_percent(texts["6_1_fill.sdc"]),
        "area_um2": design_area(texts["6_report.log"]),
    }
    for corner in CORNERS:
        figures[f"logic_power_{corner}_mw"] = final["power_w"][corner] * 1e3
    return figures


# STANDBY LEAKAGE
def supply_voltage(liberty):
    """The VPWR level of a Liberty file, in volts."""
    found = re.findall(r'^\s*voltage_map\s*\(\s*"VPWR"\s*,\s*(\S+?)\s*\)\s*;', liberty, flags=re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"the Liberty file gives {len(found)} VPWR levels, not one")
    try:
        volts = float(found[0])
    except ValueError:
        raise FlowError(f"unreadable VPWR level {found[0]}") from None
    if not 0 < volts < 5:
        raise FlowError(f"VPWR level {volts} V is not a supply")
    return volts


def leakage_current_ua(report, volts):
    """Supply current in uA of the leakage in a report_power table taken with every pin still."""
    try:
        columns = power_columns(report)
    except PowerError as error:
        raise FlowError(f"the leakage report: {error}") from error
    if columns["internal"] > 0 or columns["switching"] > 0:
        raise FlowError("the leakage report shows switching power, so its pins were not still")
    if columns["leakage"] <= 0:
        raise FlowError("the leakage report shows no leakage")
    return columns["leakage"] / volts * 1e6


def standby_leakage_ua(work):
    """Leakage current of the routed logic with the clock stopped, at the kit's ff 1.95 V 100 C."""
    if "PDK_ROOT" not in os.environ:
        raise FlowError("PDK_ROOT is not set")
    liberty = Path(os.environ["PDK_ROOT"]) / LEAKAGE_LIBERTY
    if not liberty.is_file():
        raise FlowError(f"no kit file {liberty}")
    netlist, _ = netlist_views(work)
    env = dict(os.environ, MADRA_LIBERTY=str(liberty), MADRA_NETLIST=str(netlist))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(LEAKAGE_SCRIPT)], env=env,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise FlowError(f"sta failed on the leakage script: {(done.stdout + done.stderr)[-500:]}")
    return leakage_current_ua(done.stdout, supply_voltage(liberty.read_text()))


# RUN
def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")
    return Path(home).resolve()


def check_work_folder(work, home):
    build = ROOT / "build"
    if work == home or home in work.parents:
        raise FlowError(f"{work} lies inside the flow's own tree")
    if (work == ROOT or ROOT in work.parents) and build not in work.parents:
        raise FlowError(f"{work} lies inside the repository but not under build/")


def run_flow(work, threads):
    """The whole flow from the RTL, into a work folder emptied of any earlier run first."""
    home = flow_home()
    work = Path(work).resolve()
    check_work_folder(work, home)
    for kind in FLOW_FOLDERS:
        shutil.rmtree(work / kind, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    command = ["make", "-C", str(home), f"DESIGN_CONFIG={CONFIG}", f"FLOW_HOME={home}", f"WORK_HOME={work}",
               f"NUM_CORES={threads}"]
    log = work / "flow.log"
    before, started = os.times(), time.monotonic()
    with open(log, "w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    after = os.times()
    if done.returncode != 0:
        raise FlowError(f"the flow failed with exit code {done.returncode}, see {log}")
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    return time.monotonic() - started, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m madra.flow",
                                     description="Run the logic through the OpenROAD flow and print its figures.")
    parser.add_argument("work", type=Path, help="folder for the flow's logs, objects, reports and results")
    parser.add_argument("--threads", type=int, default=1, help="threads of each tool (default 1)")
    parser.add_argument("--read-only", action="store_true", help="read the figures of a finished run")
    args = parser.parse_args(argv)
    try:
        if not args.read_only:
            wall, cpu = run_flow(args.work, args.threads)
        figures = read_figures(args.work)
        netlist_views(args.work)
        leakage = standby_leakage_ua(args.work)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {figures['route_violations']}")
    for name in ("setup_slack_ns", "hold_slack_ns", "derate_percent"):
        print(f"{name} = {figures[name]:.2f}")
    print(f"area_um2 = {figures['area_um2']:.0f}")
    for corner in CORNERS:
        name = f"logic_power_{corner}_mw"
        print(f"{name} = {figures[name]:.4f}")
    print(f"leakage_ua = {leakage:.4f}")
    if not args.read_only:
        print(f"flow_wall_s = {wall:.0f}")
        print(f"flow_cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
