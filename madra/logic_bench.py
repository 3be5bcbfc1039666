"""The logic bench: the calibration logic around the real-number model, and its reset test, in Icarus.

Run by signoff once, from the project root, with SIGNOFF_DIR set, or by hand with the run folder
as the argument.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic"
LOGIC = ROOT / "rtl" / "madra_logic.sv"
MODEL = [ROOT / "model" / "madra_model_stage.sv", ROOT / "model" / "madra_model.sv",
         BENCH / "madra_model_reference.sv"]

CASES = ["ideal", "calibration", "calibration_swapped", "averaging_1", "averaging_2", "averaging_3",
         "offset_negative", "offset_positive", "reset_in_calibration", "start_while_busy", "ready_late",
         "pd_in_conversion", "pd_in_calibration"]

# Icarus and vvp report their own faults in lines like these, whatever the exit status.
TOOL_FAULT = re.compile(r"^(VVP ERROR|ERROR|FATAL|Error|error)\b|internal error|segmentation", re.M)


class BenchError(RuntimeError):
    pass


def compile_bench(folder, top, sources):
    program = folder / f"{top}.vvp"
    # The testbench comes first, so that the logic takes its timescale.
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(program)]
    done = subprocess.run(command + [str(path) for path in sources], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed on {top}:\n{done.stdout}{done.stderr}")
    return program


def figure(text, name):
    values = re.findall(rf"^{name} = (\d+)$", text, flags=re.M)
    if len(values) != 1:
        raise BenchError(f"no single '{name} = N' line")
    return int(values[0])


def run_bench(folder, program, log_name, *plusargs):
    """One testbench run; its output goes to log_name in the folder."""
    done = subprocess.run(["vvp", "-n", str(program), *plusargs], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    (folder / log_name).write_text(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"{log_name}: vvp exited with {done.returncode}")
    if fault := TOOL_FAULT.search(done.stdout):
        raise BenchError(f"{log_name}: {fault.group(0)}")
    if "$finish called" not in done.stdout:
        raise BenchError(f"{log_name}: the testbench did not finish")
    return done.stdout


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic_bench: name the run folder in SIGNOFF_DIR or as the argument", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        converter = compile_bench(folder, "tb_logic", [BENCH / "tb_logic.sv", *MODEL, LOGIC])
        reset = compile_bench(folder, "tb_reset", [BENCH / "tb_reset.sv", LOGIC])

        # CASES AROUND THE MODEL
        failures = 0
        for case in CASES:
            text = run_bench(folder, converter, f"{case}.log", f"+case={case}")
            count = figure(text, "failures")
            if count != len(re.findall(r"^FAIL ", text, flags=re.M)):
                raise BenchError(f"{case}.log: the failure count and the FAIL lines differ")
            for line in text.splitlines():
                if line.startswith((f"{case}:", "FAIL ")):
                    print(f"  {line}")
            print(f"case {case}: {count} failures")
            failures += count

        # RESET TEST
        text = run_bench(folder, reset, "reset.log")
        unknowns = figure(text, "reset_unknowns")
        reset_failures = figure(text, "failures")
        for line in text.splitlines():
            if line.startswith("FAIL "):
                print(f"  {line}")
        print(f"reset test: {unknowns} samples with unknown outputs, {reset_failures} failures")
        failures += reset_failures
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
