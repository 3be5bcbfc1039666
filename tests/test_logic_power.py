import os
import re
import subprocess
from pathlib import Path

import pytest

from madra.logic_power import (INPUTS, OUTPUTS, PowerError, check_replay, main, parse_power_report,
                               read_vcd, replay_bench)

ROOT = Path(__file__).resolve().parents[1]

REPORT = """\
Annotated 14700 pin activities.
vcd         14700
unannotated     0
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             2.50e-05   1.86e-06   2.85e-09   2.68e-05  44.7%
Combinational          1.57e-05   1.75e-05   8.53e-09   3.32e-05  55.3%
Clock                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  4.07e-05   1.93e-05   1.14e-08   6.00e-05 100.0%
                          67.8%      32.2%       0.0%
"""

WIDTHS = {"avg_log2": 4, "code": 10, "offset": 32, "ratio_error_a": 32, "ratio_error_b": 32}


def write_vcd(path, changes, scope=("bench", "core"), extra_scope=True, timescale="1ps"):
    """A small VCD with every port of the logic in one scope and the given changes."""
    names = list(INPUTS) + list(OUTPUTS)
    codes = {name: chr(33 + k) for k, name in enumerate(names)}
    lines = [f"$timescale {timescale} $end"]
    for level in scope:
        lines.append(f"$scope module {level} $end")
    for name in names:
        width = WIDTHS.get(name, 1)
        index = f" [{width - 1}:0]" if width > 1 else ""
        lines.append(f"$var wire {width} {codes[name]} {name}{index} $end")
    lines += ["$upscope $end"] * len(scope)
    if extra_scope:
        lines += ["$scope module other $end", "$var wire 1 ~ clk $end", "$upscope $end"]
    lines += ["$enddefinitions $end"]
    for time in sorted(changes):
        lines.append(f"#{time}")
        for name, value in changes[time].items():
            if WIDTHS.get(name, 1) > 1:
                lines.append(f"b{value} {codes[name]}")
            else:
                lines.append(f"{value}{codes[name]}")
    path.write_text("\n".join(lines) + "\n")
    return path


def known_changes():
    first = {name: "0" for name in INPUTS + OUTPUTS}
    first["clk"] = "x"
    return {0: first, 100: {"clk": "1", "code": "1"}, 300: {"clk": "0", "code": "x11"},
            400: {"clk": "1", "avg_log2": "1010"}, 600: {"clk": "0"}, 1000: {}}


# REPORT
def test_report_total():
    assert parse_power_report(REPORT) == pytest.approx(6.00e-05)


@pytest.mark.parametrize("garble", [
    lambda r: r.replace("Total                  4.07e-05", "Totl                   4.07e-05"),
    lambda r: r.replace("1.93e-05   1.14e-08   6.00e-05", "1.93e-05   1.14e-08   6.00e-0x"),
    lambda r: r.replace("6.00e-05 100.0%", "6.00e-04 100.0%"),
    lambda r: r.replace("4.07e-05   1.93e-05", "1.93e-05"),
    lambda r: r.replace("Group                  Internal  Switching", "Group                  Switching  Internal"),
    lambda r: r + "Total                  4.07e-05   1.93e-05   1.14e-08   6.00e-05 100.0%\n",
    lambda r: "",
])
def test_garbled_report_fails(garble):
    with pytest.raises(PowerError):
        parse_power_report(garble(REPORT))


# VCD
def test_vcd_scope_and_toggles(tmp_path):
    dump = read_vcd(write_vcd(tmp_path / "run.vcd", known_changes()))
    assert dump.scope == "bench/core"
    assert (dump.start, dump.end, dump.timescale) == (0, 1000, "1ps")
    assert dump.toggles("clk") == [3]
    assert dump.toggles("avg_log2") == [1, 0, 1, 0]
    assert dump.toggles("code") == [0] * 8 + [1, 1]
    assert dump.changes["code"][2] == (300, "xxxxxxxx11")


def test_vcd_named_scope(tmp_path):
    path = write_vcd(tmp_path / "run.vcd", known_changes())
    assert read_vcd(path, "bench.core").scope == "bench/core"
    with pytest.raises(PowerError):
        read_vcd(path, "bench/other")


@pytest.mark.parametrize("damage", [
    lambda t: t.replace("$enddefinitions $end", ""),
    lambda t: t.replace("$timescale 1ps $end", ""),
    lambda t: t.replace("#400", "#4x0"),
    lambda t: t + "b10q1 !\n",
    lambda t: t + "garbage\n",
    lambda t: t.replace("#100", "#0").replace("#300", "#0").replace("#400", "#0").replace("#600", "#0")
                .replace("#1000", "#0"),
])
def test_damaged_vcd_fails(tmp_path, damage):
    path = write_vcd(tmp_path / "run.vcd", known_changes())
    path.write_text(damage(path.read_text()))
    with pytest.raises(PowerError):
        read_vcd(path)


def test_vcd_without_the_logic_fails(tmp_path):
    path = write_vcd(tmp_path / "run.vcd", known_changes())
    path.write_text(path.read_text().replace(" cal_busy $end", " busy $end"))
    with pytest.raises(PowerError):
        read_vcd(path)


# REPLAY
def test_replay_bench_delays(tmp_path):
    dump = read_vcd(write_vcd(tmp_path / "run.vcd", known_changes()))
    bench = replay_bench(dump)
    assert "`timescale 1ps/1ps" in bench
    assert "reg [3:0] avg_log2;" in bench
    assert "wire [9:0] code;" in bench
    assert re.search(r"^    #100 clk = 1'b1;$", bench, flags=re.MULTILINE)
    assert re.search(r"^    #200 clk = 1'b0;$", bench, flags=re.MULTILINE)
    assert re.search(r"^    #100 avg_log2 = 4'b1010;$", bench, flags=re.MULTILINE)
    assert re.search(r"^    #400 \$finish;$", bench, flags=re.MULTILINE)


def test_replay_bench_window(tmp_path):
    dump = read_vcd(write_vcd(tmp_path / "run.vcd", known_changes()))
    lines = replay_bench(dump, (150, 350)).splitlines()
    body = lines[lines.index("  initial begin") + 2:lines.index("  end")]
    # inputs before the window are still driven, the dump opens at 150 and the run ends at 350
    assert body[0].strip().startswith("clk = ") or "= " in body[0]
    opened = [k for k, line in enumerate(body) if "$dumpvars" in line]
    assert len(opened) == 1
    elapsed = 0
    for line in body[:opened[0] + 1]:
        match = re.match(r"\s*#(\d+)", line)
        elapsed += int(match.group(1)) if match else 0
    assert elapsed == 150
    assert re.search(r"^    #\d+ \$finish;$", body[-1])
    total = elapsed + sum(int(m) for m in re.findall(r"#(\d+)", "\n".join(body[opened[0] + 1:])))
    assert total == 350


@pytest.mark.parametrize("window", [(-50, 350), (150, 1500), (300, 200)])
def test_replay_window_outside_the_dump_fails(tmp_path, window):
    dump = read_vcd(write_vcd(tmp_path / "run.vcd", known_changes()))
    with pytest.raises(PowerError):
        replay_bench(dump, window)


def test_toggles_in_a_window(tmp_path):
    dump = read_vcd(write_vcd(tmp_path / "run.vcd", known_changes()))
    whole = dump.toggles("clk")
    assert sum(whole) > sum(dump.toggles("clk", (150, 250)))
    assert dump.toggles("clk", (dump.start, dump.end)) == whole
    assert dump.units_per_ns() == pytest.approx(1000)


def test_replay_mismatch_fails(tmp_path):
    rtl = read_vcd(write_vcd(tmp_path / "rtl.vcd", known_changes()))
    gate_changes = known_changes()
    gate_changes[300]["code"] = "x10"
    gate = read_vcd(write_vcd(tmp_path / "gate.vcd", gate_changes))
    check_replay(rtl, rtl)
    with pytest.raises(PowerError):
        check_replay(rtl, gate)


# COMMAND
def test_missing_vcd_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none.vcd"), "--build", str(tmp_path / "build")]) == 1


def test_missing_flow_run_fails(tmp_path, capsys):
    path = write_vcd(tmp_path / "run.vcd", known_changes())
    assert main([str(path), "--build", str(tmp_path / "build"), "--flow", str(tmp_path / "flow")]) == 1
    assert "make flow" in capsys.readouterr().err


def test_missing_kit_fails(tmp_path, monkeypatch):
    path = write_vcd(tmp_path / "run.vcd", known_changes())
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert main([str(path), "--build", str(tmp_path / "build")]) == 1


# Slow: a replay of the routed netlist that make flow left in build/flow, and OpenSTA on a real
# dump with its parasitics, about five seconds.
def test_power_of_a_real_run(tmp_path):
    dumper = tmp_path / "dump.sv"
    dumper.write_text('module dump;\n  initial begin\n    $dumpfile("run.vcd");\n'
                      "    $dumpvars(0, tb_logic.dut);\n  end\nendmodule\n")
    sources = [ROOT / "benches/logic/tb_logic.sv", ROOT / "model/madra_model_stage.sv", ROOT / "model/madra_model.sv",
               ROOT / "benches/logic/madra_model_reference.sv", ROOT / "rtl/madra_logic.sv", dumper]
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(tmp_path / "run.vvp")]
                   + [str(s) for s in sources], check=True)
    run = subprocess.run(["vvp", "-n", str(tmp_path / "run.vvp"), "+case=ideal"], cwd=tmp_path,
                         capture_output=True, text=True, check=True)
    assert "failures = 0" in run.stdout

    result = subprocess.run(["python3", "-m", "madra.logic_power", str(tmp_path / "run.vcd"),
                             "--build", str(tmp_path / "build")], cwd=ROOT, capture_output=True,
                            text=True, env=dict(os.environ), timeout=600)
    assert result.returncode == 0, result.stderr
    figure = re.fullmatch(r"logic_mw = (\d+\.\d+)\n", result.stdout)
    assert figure, result.stdout
    assert 0.005 < float(figure.group(1)) < 0.5
