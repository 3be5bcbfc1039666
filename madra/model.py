"""The converter's real-number model, run behind the calibration logic in Icarus."""

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from madra import logiclog, ngspice

ROOT = Path(__file__).resolve().parent.parent

# The model sources come first, so that the logic takes their timescale.
SOURCES = [ROOT / "model" / "madra_model_stage.sv", ROOT / "model" / "madra_model.sv",
           ROOT / "model" / "madra_model_harness.sv", ROOT / "rtl" / "madra_logic.sv"]

PARAMETERS = ("vref", "gain_a", "gain_b", "ratio_a", "ratio_b", "offset_a", "offset_b",
              "comparator_hi_a", "comparator_lo_a", "comparator_hi_b", "comparator_lo_b",
              "comparator_hi_x", "comparator_lo_x", "noise_v")

# A converter without errors or noise, at the nominal reference
IDEAL = {name: 0.0 for name in PARAMETERS} | {"vref": 0.8, "gain_a": 1.0, "gain_b": 1.0}

PROGRAM = "madra_model.vvp"
PARAMETER_FILE = "parameters.txt"
INPUT_FILE = "inputs.txt"
LOG_FILE = "madra_model.log"

# The harness prints these and nothing else when a run succeeds.
EXPECTED_OUTPUT = re.compile(r"^(seed = -?\d+|conversions = \d+|.+: \$finish called at \d+ \(\w+\))$")


@dataclass
class ModelRun:
    codes: list
    unquantized_lsb: list
    offset_lsb: float
    ratio_error_a: float
    ratio_error_b: float
    seed: int


def checked_parameters(params):
    """Every parameter as a finite float; a missing or unknown name is an error."""
    missing = [name for name in PARAMETERS if name not in params]
    unknown = [name for name in params if name not in PARAMETERS]
    if missing or unknown:
        raise ValueError(f"model parameters missing: {missing}, unknown: {unknown}")
    values = {}
    for name in PARAMETERS:
        try:
            value = float(params[name])
        except (TypeError, ValueError):
            raise ValueError(f"model parameter {name} is not a number: {params[name]!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"model parameter {name} is not finite: {value}")
        values[name] = value
    return values


def read_parameters(path):
    """A parameter file, one name and value a line; blank lines are allowed."""
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise ValueError(f"{path}:{number}: not a name and a value: {line!r}")
        name, word = words
        if name in params:
            raise ValueError(f"{path}:{number}: {name} given twice")
        try:
            params[name] = float(word)
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {line!r}") from None
    return checked_parameters(params)


def parameter_text(params):
    values = checked_parameters(params)
    return "".join(f"{name} {values[name]!r}\n" for name in PARAMETERS)


def compile_harness(folder):
    program = Path(folder) / PROGRAM
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "madra_model_harness", "-o", str(program)]
    done = subprocess.run(command + [str(path) for path in SOURCES], capture_output=True, text=True)
    if done.returncode != 0:
        raise ngspice.SimulationError(f"iverilog failed on the model harness:\n{done.stdout}{done.stderr}")
    return program


def run(folder, program, parameter_file, input_file, count, avg_log2, noise, seed):
    """Run a compiled harness on the files as they stand and read its log."""
    folder = Path(folder)
    log_path = folder / LOG_FILE
    log_path.unlink(missing_ok=True)
    command = ["vvp", "-n", str(program), f"+params={parameter_file}", f"+inputs={input_file}",
               f"+out={log_path}", f"+avg_log2={avg_log2}", f"+noise={int(noise)}", f"+seed={seed}"]
    done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "vvp.log").write_text(done.stdout)
    lines = done.stdout.splitlines()
    if done.returncode != 0 or any(not EXPECTED_OUTPUT.match(line) for line in lines):
        tail = "\n".join(lines[-10:])
        raise ngspice.SimulationError(f"the model run failed (exit {done.returncode}):\n{tail}")
    if f"seed = {seed}" not in lines or f"conversions = {count}" not in lines:
        raise ngspice.SimulationError(f"the model run did not report seed {seed} and {count} conversions")

    log = logiclog.read(log_path)
    if log.ratio_error_a is None:
        raise ngspice.SimulationError("the model run logged no calibration result")
    if len(log.conversions) != count:
        raise ngspice.SimulationError(f"the model run logged {len(log.conversions)} codes for {count} inputs")
    return ModelRun(codes=[entry.code for entry in log.conversions],
                    unquantized_lsb=[entry.unquantized_lsb for entry in log.conversions],
                    offset_lsb=log.offset_lsb, ratio_error_a=log.ratio_error_a,
                    ratio_error_b=log.ratio_error_b, seed=seed)


def convert(folder, params, inputs_v, avg_log2=0, noise=False, seed=1):
    """One conversion per input (differential volts) after a calibration with 2^avg_log2 averages.

    params is a mapping of every parameter or the path of a parameter file.
    """
    if isinstance(params, (str, Path)):
        params = read_parameters(params)
    text = parameter_text(params)
    inputs = [float(value) for value in inputs_v]
    if not inputs or not all(math.isfinite(value) for value in inputs):
        raise ValueError("the model needs at least one input, every one finite")
    if isinstance(avg_log2, bool) or not isinstance(avg_log2, int) or not 0 <= avg_log2 <= 15:
        raise ValueError(f"avg_log2 must be an integer from 0 to 15, not {avg_log2!r}")
    if isinstance(seed, bool) or not isinstance(seed, int) or not -2 ** 31 <= seed < 2 ** 31:
        raise ValueError(f"the seed must be a 32-bit integer, not {seed!r}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = compile_harness(folder)
    (folder / PARAMETER_FILE).write_text(text)
    (folder / INPUT_FILE).write_text("".join(f"{value!r}\n" for value in inputs))
    return run(folder, program, PARAMETER_FILE, INPUT_FILE, len(inputs), avg_log2, noise, seed)
