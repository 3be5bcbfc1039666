import json
import re
import subprocess
from pathlib import Path

import pytest

from madra import logic_bench

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "rtl" / "madra_logic.sv"
COSIM = ROOT / "rtl" / "madra_cosim.sv"
BENCHES = ROOT / "tests" / "rtl"
LOGIC_BENCH = ROOT / "benches" / "logic"
MODEL = [ROOT / "model" / "madra_model_stage.sv", ROOT / "model" / "madra_model.sv",
         LOGIC_BENCH / "madra_model_reference.sv"]


def compile_bench(folder, top, sources):
    output = folder / f"{top}.vvp"
    # The testbenches come first so that the logic takes their timescale.
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(output)]
    result = subprocess.run(command + [str(s) for s in sources], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return output


def run_bench(program, *plusargs):
    result = subprocess.run(["vvp", "-n", str(program), *plusargs], capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def figure(text, name):
    values = re.findall(rf"^{name} = (\d+)$", text, flags=re.MULTILINE)
    assert len(values) == 1, f"no single '{name} = N' line in:\n{text}"
    return int(values[0])


@pytest.fixture(scope="module")
def converter(tmp_path_factory):
    folder = tmp_path_factory.mktemp("converter")
    return compile_bench(folder, "tb_logic", [LOGIC_BENCH / "tb_logic.sv", *MODEL, LOGIC])


@pytest.mark.parametrize("case", logic_bench.CASES)
def test_converter(converter, case):
    text = run_bench(converter, f"+case={case}")
    assert figure(text, "failures") == 0, text


def test_unknown_case_fails(converter):
    text = run_bench(converter, "+case=no_such_case")
    assert figure(text, "failures") > 0


def test_decision_pairs(tmp_path):
    program = compile_bench(tmp_path, "tb_decision_pairs", [BENCHES / "tb_decision_pairs.sv", LOGIC])
    text = run_bench(program)
    assert figure(text, "failures") == 0, text
    assert len(re.findall(r"^conversion \d+ code \d+$", text, flags=re.MULTILINE)) == 23


def test_reset(tmp_path):
    program = compile_bench(tmp_path, "tb_reset", [LOGIC_BENCH / "tb_reset.sv", LOGIC])
    text = run_bench(program)
    assert figure(text, "reset_unknowns") == 0, text
    assert figure(text, "failures") == 0, text


@pytest.mark.parametrize("group, cases", [("release", 26), ("start", 26), ("ready", 31)])
def test_reset_release_start_and_ready_at_every_phase(tmp_path, group, cases):
    program = compile_bench(tmp_path, "tb_start", [BENCHES / "tb_start.sv", *MODEL, LOGIC])
    text = run_bench(program, f"+group={group}")
    assert figure(text, "failures") == 0, text
    assert figure(text, "cases") == cases, text
    assert len(re.findall(r"^\w+ case \d+ .*: busy on edge \d+, calibration on edge \d+ for \d+ edges, 6 codes, +ok$",
                          text, flags=re.MULTILINE)) == cases, text


def generic_netlist(folder):
    """Flops and their pins in Yosys's generic mapping of the logic."""
    path = folder / "logic.json"
    result = subprocess.run(["yosys", "-q", "-p", f"read_slang {LOGIC}; synth -top madra_logic -flatten; "
                             f"write_json {path}"], capture_output=True, text=True, cwd=folder, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    module = json.loads(path.read_text())["modules"]["madra_logic"]
    ports = {name: port["bits"] for name, port in module["ports"].items()}
    return ports, module["cells"]


def test_reset_start_and_ready_enter_through_synchronisers(tmp_path):
    # A zero-delay simulation cannot show a recovery violation, so the netlist is checked for
    # flops that see rst_n, cal_start or ready directly.
    ports, cells = generic_netlist(tmp_path)
    [clock], [reset], [start], [ready] = ports["clk"], ports["rst_n"], ports["cal_start"], ports["ready"]
    flops = {name: cell for name, cell in cells.items() if cell["type"].startswith(("$_DFF_", "$_DFFE_"))}
    assert len(flops) > 200
    for name, cell in flops.items():
        # either clock edge, an active-low reset to zero
        assert cell["type"].split("_")[2][:3] in ("PN0", "NN0"), name
        assert cell["connections"]["C"] == [clock], name

    def rising(cell):
        return cell["type"].split("_")[2][0] == "P"

    def readers(bit):
        return [(name, pin) for name, cell in cells.items() for pin, bits in cell["connections"].items()
                if bit in bits and cell["port_directions"][pin] == "input"]

    def flop_output(name):
        [bit] = flops[name]["connections"]["Q"]
        return bit

    # rst_n clears two flops in each domain and nothing else
    seen = readers(reset)
    assert {pin for _, pin in seen} == {"R"}
    assert sorted(rising(flops[name]) for name, _ in seen) == [False, False, True, True]

    # each domain's first flop feeds the second, whose output resets the rest of its domain
    released = {}
    for name, _ in seen:
        [output] = flops[name]["connections"]["Q"]
        loads = readers(output)
        if all(pin == "D" for _, pin in loads):
            [(second, _)] = loads
            assert flops[second]["connections"]["R"] == [reset]
            released[rising(flops[name])] = flops[second]["connections"]["Q"][0]
    assert set(released) == {False, True}

    # ready clears two rising-edge flops and nothing else; the first feeds the second, whose output
    # clears the rising-edge flops that count how long ready has been high
    seen = readers(ready)
    assert {pin for _, pin in seen} == {"R"} and len(seen) == 2
    assert all(rising(flops[name]) for name, _ in seen)
    [first] = [name for name, _ in seen if readers(flop_output(name)) and
               all(pin == "D" and (reader, "R") in seen for reader, pin in readers(flop_output(name)))]
    [second] = [name for name, _ in seen if name != first]
    ready_seen = flop_output(second)
    counting = readers(ready_seen)
    assert counting and {pin for _, pin in counting} == {"R"}
    assert all(rising(flops[name]) for name, _ in counting)

    # the count reaches the rest of the logic through one falling-edge flop only
    counted = {name for name, _ in counting}
    beyond = {(reader, pin) for name in counted for reader, pin in readers(flop_output(name)) if reader not in counted}
    [(steady, pin)] = beyond
    assert pin == "D" and not rising(flops[steady]) and flops[steady]["connections"]["R"] == [released[False]]

    for name, cell in flops.items():
        if cell["connections"]["R"] not in ([reset], [ready], [ready_seen]):
            assert cell["connections"]["R"] == [released[rising(cell)]], name

    # cal_start passes two rising-edge flops before any logic
    [(first, pin)] = readers(start)
    assert pin == "D" and rising(flops[first])
    [(second, pin)] = readers(flops[first]["connections"]["Q"][0])
    assert pin == "D" and rising(flops[second])


def test_synthesis_has_no_latch(tmp_path):
    script = (f"read_slang {LOGIC}; synth -top madra_logic; "
              "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*; "
              "select -assert-min 200 t:$_DFF*")
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                            cwd=tmp_path, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr


def test_cosim_wrapper_compiles(tmp_path):
    compile_bench(tmp_path, "madra_cosim", [COSIM, LOGIC])
