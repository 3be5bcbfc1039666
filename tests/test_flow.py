import re
from pathlib import Path

import pytest

from madra import flow
from madra.flow import (FlowError, derate_percent, design_area, final_figures, leakage_current_ua, main,
                        read_figures, report_sections, route_violations, standby_leakage_ua, supply_voltage)

CASES = Path(__file__).parent / "cases" / "flow"
ROOT = Path(__file__).parent.parent


def case(name):
    return (CASES / name).read_text()


def finished_run(folder, **replaced):
    """A work folder laid out as the flow leaves it, from the typed-in excerpts."""
    files = {("logs", "5_2_route.log"): "route.log", ("logs", "6_report.log"): "report.log",
             ("reports", "6_finish.rpt"): "finish.rpt", ("results", "6_1_fill.sdc"): "final.sdc"}
    for (kind, name), source in files.items():
        target = flow.stage_folder(folder, kind) / name
        target.parent.mkdir(parents=True, exist_ok=True)
        text = replaced.get(name, case(source))
        if text is not None:
            target.write_text(text)
    return folder


# ROUTING
def test_violations_of_the_last_routing():
    assert route_violations(case("route.log")) == 3


def test_clean_routing():
    text = case("route.log").replace("Number of violations = 3.", "Number of violations = 0.")
    assert route_violations(text) == 0


@pytest.mark.parametrize("damage", [
    lambda t: t.replace("[INFO DRT-0198] Complete detail routing.", "[INFO DRT-0198] Stopped."),
    lambda t: t.split("[INFO DRT-0198]")[0],
    lambda t: "\n".join(line for line in t.splitlines() if "DRT-0199" not in line),
    lambda t: "",
])
def test_unfinished_routing_fails(damage):
    with pytest.raises(FlowError):
        route_violations(damage(case("route.log")))


def test_routing_that_stopped_after_completion_reads_the_completed_run():
    text = case("route.log") + "[INFO DRT-0195] Start 0th optimization iteration.\n" \
                               "[INFO DRT-0199]   Number of violations = 40.\n"
    assert route_violations(text) == 3


# FINAL REPORT
def test_final_figures():
    figures = final_figures(case("finish.rpt"))
    assert figures["setup_slack_ns"] == pytest.approx(-0.42)
    assert figures["hold_slack_ns"] == pytest.approx(0.17)
    assert figures["power_w"] == pytest.approx({"slow": 4.65e-4, "fast": 6.42e-4})


def test_sections_by_title():
    sections = report_sections(case("finish.rpt"))
    assert list(sections) == ["finish report_worst_slack", "finish report_checks -path_delay min",
                              "finish report_checks -path_delay max", "finish report_power"]
    assert sections["finish report_worst_slack"].strip() == "worst slack max -0.42"


def without_section(text, title):
    blocks = re.split(r"(?m)^(?==+\n)", text)
    return "".join(block for block in blocks if f"\n{title}\n" not in block)


@pytest.mark.parametrize("title", ["finish report_checks -path_delay min", "finish report_checks -path_delay max",
                                   "finish report_power"])
def test_missing_section_fails(title):
    text = without_section(case("finish.rpt"), title)
    assert title not in text
    with pytest.raises(FlowError):
        final_figures(text)


@pytest.mark.parametrize("damage", [
    lambda t: t.replace("  0.17   slack (MET)", "  0.17   slack"),
    lambda t: t.replace("-0.42   slack (VIOLATED)", "n/a   slack (VIOLATED)"),
    lambda t: t.replace("Corner: fast\nGroup", "Corner: typical\nGroup"),
    lambda t: t.replace("Corner: fast\nGroup", "Group"),
    lambda t: t.replace("2.32e-04   4.10e-04   1.09e-06   6.42e-04", "2.32e-04   4.10e-04   1.09e-06   6.4x-04"),
    lambda t: re.sub(r"finish report_power\n-+\n", "finish report_power\n", t),
    lambda t: t + "\n==========================================================================\n"
                  "finish report_power\n--------------------------------------------------------------------------\n",
])
def test_damaged_report_fails(damage):
    with pytest.raises(FlowError):
        final_figures(damage(case("finish.rpt")))


def test_design_area():
    assert design_area(case("report.log")) == 41343
    with pytest.raises(FlowError):
        design_area(case("report.log").replace("Design area", "Design"))
    with pytest.raises(FlowError):
        design_area(case("report.log") * 2)


# DERATE
def test_global_derate():
    assert derate_percent(case("final.sdc")) == pytest.approx(5.0)


@pytest.mark.parametrize("lines, percent", [
    (["set_timing_derate -early 0.9700", "set_timing_derate -late 1.0500"], 3.0),
    (["set_timing_derate -early 0.95 -late 1.05"], None),
    (["set_timing_derate -cell_delay -early 0.95", "set_timing_derate -cell_delay -late 1.05",
      "set_timing_derate -net_delay -early 0.93", "set_timing_derate -net_delay -late 1.08"], 5.0),
    (["set_timing_derate -early 0.95", "set_timing_derate -late 1.05",
      "set_timing_derate -late -clock 1.02"], 2.0),
    (["set_timing_derate -early 0.95", "set_timing_derate -late 1.05",
      "set_timing_derate -late 1.01 [get_cells {u1}]"], 5.0),
])
def test_derate_combinations(lines, percent):
    text = "\n".join(lines) + "\n"
    if percent is None:
        with pytest.raises(FlowError):
            derate_percent(text)
    else:
        assert derate_percent(text) == pytest.approx(percent)


@pytest.mark.parametrize("lines", [
    [],
    ["set_timing_derate -late 1.0500"],
    ["set_timing_derate -cell_delay -early 0.95", "set_timing_derate -late 1.05"],
    ["set_timing_derate -early 0.95 [get_cells {u1}]", "set_timing_derate -late 1.05"],
    ["set_timing_derate -early 0.95", "set_timing_derate -late 1.05 -rise"],
    ["set_timing_derate -early 0.95", "set_timing_derate -late 1.o5"],
])
def test_derate_left_uncovered_fails(lines):
    with pytest.raises(FlowError):
        derate_percent("\n".join(lines) + "\n")


# STANDBY LEAKAGE
LIBERTY = """library (sky130_fd_sc_hd__ff_100C_1v95) {
    nom_voltage : 1.9500000000;
    voltage_map("KAPWR", 1.9500000000);
    voltage_map("VPWR", 1.9500000000);
    voltage_map("VSS", 0.0000000000);
"""


def test_leakage_current_from_the_supply():
    # 50.3 uW at 1.95 V; the same power at 1.8 V would read 27.94 uA
    assert leakage_current_ua(case("leakage.rpt"), 1.95) == pytest.approx(25.795, abs=0.001)
    assert leakage_current_ua(case("leakage.rpt"), 1.8) == pytest.approx(27.944, abs=0.001)


def test_supply_voltage_of_the_liberty():
    assert supply_voltage(LIBERTY) == pytest.approx(1.95)
    assert supply_voltage(LIBERTY.replace('"VPWR", 1.95', '"VPWR", 1.60')) == pytest.approx(1.60)


@pytest.mark.parametrize("damage", [
    lambda t: t.replace('voltage_map("VPWR", 1.9500000000);\n', ""),
    lambda t: t + '    voltage_map("VPWR", 1.6000000000);\n',
    lambda t: t.replace('"VPWR", 1.9500000000', '"VPWR", 1.95v'),
    lambda t: t.replace('"VPWR", 1.9500000000', '"VPWR", 0.0'),
])
def test_damaged_liberty_fails(damage):
    with pytest.raises(FlowError):
        supply_voltage(damage(LIBERTY))


@pytest.mark.parametrize("damage", [
    lambda t: t.replace("Total                  0.00e+00   0.00e+00   5.03e-05   5.03e-05",
                        "Total                  1.00e-06   0.00e+00   5.03e-05   5.13e-05"),
    lambda t: t.replace("Total                  0.00e+00   0.00e+00   5.03e-05   5.03e-05",
                        "Total                  0.00e+00   2.00e-06   5.03e-05   5.23e-05"),
    lambda t: t.replace("Total                  0.00e+00   0.00e+00   5.03e-05   5.03e-05",
                        "Total                  0.00e+00   0.00e+00   5.0x-05   5.03e-05"),
    lambda t: "\n".join(line for line in t.splitlines() if not line.startswith("Total")),
    lambda t: "",
])
def test_leakage_report_with_switching_or_damage_fails(damage):
    with pytest.raises(FlowError):
        leakage_current_ua(damage(case("leakage.rpt")), 1.95)


def test_leakage_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FlowError):
        standby_leakage_ua(ROOT / "build" / "flow")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(FlowError):
        standby_leakage_ua(ROOT / "build" / "flow")


# Slow: OpenSTA on the routed netlist that make flow left in build/flow, about two seconds.
def test_leakage_of_the_routed_logic():
    assert 1.0 < standby_leakage_ua(ROOT / "build" / "flow") < 1000.0


# FOLDERS
def test_read_figures_of_a_run(tmp_path):
    figures = read_figures(finished_run(tmp_path))
    assert figures == pytest.approx({"route_violations": 3, "setup_slack_ns": -0.42, "hold_slack_ns": 0.17,
                                     "derate_percent": 5.0, "area_um2": 41343,
                                     "logic_power_slow_mw": 0.465, "logic_power_fast_mw": 0.642})


@pytest.mark.parametrize("name", ["5_2_route.log", "6_report.log", "6_finish.rpt", "6_1_fill.sdc"])
def test_missing_file_fails(tmp_path, name, capsys):
    folder = finished_run(tmp_path, **{name: None})
    with pytest.raises(FlowError):
        read_figures(folder)
    assert main([str(folder), "--read-only"]) == 1
    assert capsys.readouterr().out == ""


def test_read_only_needs_the_routed_views(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(flow, "standby_leakage_ua", lambda work: 25.7949)
    folder = finished_run(tmp_path)
    assert main([str(folder), "--read-only"]) == 1
    results = flow.stage_folder(folder, "results")
    for name in ("6_final.v", "6_final.spef"):
        (results / name).write_text("x\n")
    assert main([str(folder), "--read-only"]) == 0
    printed = capsys.readouterr().out
    assert "route_violations = 3\n" in printed
    assert "setup_slack_ns = -0.42\n" in printed
    assert "logic_power_fast_mw = 0.6420\n" in printed
    assert "leakage_ua = 25.7949\n" in printed


def test_read_only_fails_without_its_leakage(tmp_path, capsys, monkeypatch):
    def no_leakage(work):
        raise FlowError("sta failed on the leakage script")

    monkeypatch.setattr(flow, "standby_leakage_ua", no_leakage)
    folder = finished_run(tmp_path)
    for name in ("6_final.v", "6_final.spef"):
        (flow.stage_folder(folder, "results") / name).write_text("x\n")
    assert main([str(folder), "--read-only"]) == 1
    assert capsys.readouterr().out == ""


def test_work_folder_outside_the_flow_and_the_sources(tmp_path, monkeypatch):
    home = tmp_path / "flow_home"
    home.mkdir()
    (home / "Makefile").write_text("all:\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    for folder in (home / "work", ROOT / "flow" / "work", ROOT):
        with pytest.raises(FlowError):
            flow.run_flow(folder, 1)
    assert not (home / "work").exists()
    assert not (ROOT / "flow" / "work").exists()


def test_failing_flow_fails(tmp_path, monkeypatch, capsys):
    home = tmp_path / "flow_home"
    home.mkdir()
    (home / "Makefile").write_text("all:\n\tfalse\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    assert main([str(tmp_path / "work")]) == 1
    assert capsys.readouterr().out == ""
    assert (tmp_path / "work" / "flow.log").is_file()


def test_flow_home_must_be_set(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(FlowError):
        flow.run_flow(tmp_path / "work", 1)
