import re
import shutil
import subprocess
from pathlib import Path

from madra import logic_bench

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "logic_ratio_sign.patch"


def figures(text):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", text, flags=re.M)}


def test_logic_passes(tmp_path, capsys):
    assert logic_bench.main([str(tmp_path)]) == 0
    text = capsys.readouterr().out
    assert figures(text) == {"failures": 0, "reset_unknowns": 0}
    assert len(re.findall(r"^case \w+: 0 failures$", text, flags=re.M)) == len(logic_bench.CASES)


def test_planted_fault_is_caught(tmp_path, monkeypatch, capsys):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(logic_bench.LOGIC, copy / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=copy, check=True)
    monkeypatch.setattr(logic_bench, "LOGIC", copy / "rtl" / "madra_logic.sv")
    assert logic_bench.main([str(tmp_path / "run")]) == 0
    found = figures(capsys.readouterr().out)
    assert found["failures"] > 0
    assert found["reset_unknowns"] == 0


def test_logic_that_does_not_compile_fails(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "madra_logic.sv"
    broken.write_text(logic_bench.LOGIC.read_text().replace("endmodule", ""))
    monkeypatch.setattr(logic_bench, "LOGIC", broken)
    assert logic_bench.main([str(tmp_path / "run")]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_missing_figure_line_fails(tmp_path, monkeypatch, capsys):
    real_run = logic_bench.run_bench

    def without_figures(*args):
        return re.sub(r"^failures = \d+$", "", real_run(*args), flags=re.M)

    monkeypatch.setattr(logic_bench, "run_bench", without_figures)
    assert logic_bench.main([str(tmp_path)]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_crashed_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic_bench, "CASES", ["ideal"])
    real_compile = logic_bench.compile_bench

    def program_that_exits(folder, top, sources):
        program = real_compile(folder, top, sources)
        if top == "tb_logic":
            program.write_text("not a vvp program\n")
        return program

    monkeypatch.setattr(logic_bench, "compile_bench", program_that_exits)
    assert logic_bench.main([str(tmp_path)]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_run_folder_is_required(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic_bench.main([]) == 2
