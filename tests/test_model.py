import math
import re
import subprocess
from pathlib import Path

import pytest

from madra import model, ngspice

CASES = Path(__file__).resolve().parent / "cases" / "model"
VREF = model.IDEAL["vref"]
LSB = 2 * VREF / 1024


def ideal_level(value):
    return 512 + value / LSB


def ideal_code(value):
    return min(max(math.floor(ideal_level(value)), 0), 1023)


# KNOWN ANSWERS
def test_ideal_model_follows_the_ideal_transfer(tmp_path):
    centres = [(code - 512 + 0.5) * LSB for code in (0, 1, 2, 255, 511, 512, 513, 700, 1021, 1022, 1023)]
    ends = [-VREF, VREF - LSB / 4, VREF, -1.25 * VREF, 1.25 * VREF]
    inputs = centres + ends
    result = model.convert(tmp_path, model.IDEAL, inputs)
    assert result.codes[:len(centres)] == [0, 1, 2, 255, 511, 512, 513, 700, 1021, 1022, 1023]
    assert result.codes[len(centres):] == [0, 1023, 1023, 0, 1023]
    for value, code, level in zip(inputs, result.codes, result.unquantized_lsb):
        assert code == ideal_code(value), value
        if abs(value) < VREF:
            assert abs(level - ideal_level(value)) <= 0.5, value
    assert (result.offset_lsb, result.ratio_error_a, result.ratio_error_b) == (0, 0, 0)


# The stages that digitize the calibration residue are not corrected themselves, so the
# estimate errs by about 2 a^2, on top of its 2^-14 resolution.
RATIO = 1e-2
RATIO_TOLERANCE = 2 * RATIO ** 2 + 2 ** -13


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("stage", ["a", "b"])
def test_ratio_error_is_measured_with_its_sign(tmp_path, stage, sign):
    result = model.convert(tmp_path, model.IDEAL | {f"ratio_{stage}": sign * RATIO}, [0.1])
    measured = result.ratio_error_a if stage == "a" else result.ratio_error_b
    other = result.ratio_error_b if stage == "a" else result.ratio_error_a
    assert abs(measured - sign * RATIO) < RATIO_TOLERANCE
    assert other == 0


# The offset conversion resolves a quarter of an LSB, so it lands within an eighth of one.
@pytest.mark.parametrize("offset_a, offset_b", [(4e-3, 0.0), (-4e-3, 0.0), (0.0, 4e-3)])
def test_offset_comes_out_in_lsb_with_its_sign(tmp_path, offset_a, offset_b):
    result = model.convert(tmp_path, model.IDEAL | {"offset_a": offset_a, "offset_b": offset_b}, [0.1])
    input_referred = 2 / 3 * offset_a + 1 / 3 * offset_b
    assert abs(result.offset_lsb - input_referred / LSB) <= 0.125 + 0.01


def test_noise_follows_the_seed(tmp_path):
    noisy = model.IDEAL | {"noise_v": 2 * LSB}
    zeros = [0.0] * 256
    first = model.convert(tmp_path / "first", noisy, zeros, noise=True, seed=5)
    again = model.convert(tmp_path / "again", noisy, zeros, noise=True, seed=5)
    other = model.convert(tmp_path / "other", noisy, zeros, noise=True, seed=6)
    quiet = model.convert(tmp_path / "quiet", noisy, zeros, noise=False, seed=5)
    assert first.seed == 5 and other.seed == 6
    assert first.unquantized_lsb == again.unquantized_lsb
    assert first.unquantized_lsb != other.unquantized_lsb
    assert quiet.unquantized_lsb == [512.0] * 256
    # the offset measured with noise moves every code alike, so the spread is about the mean
    mean = sum(first.unquantized_lsb) / 256
    spread = math.sqrt(sum((level - mean) ** 2 for level in first.unquantized_lsb) / 255)
    assert 1.7 < spread < 2.3


def test_parameter_file_is_read(tmp_path):
    result = model.convert(tmp_path, CASES / "ideal.txt", [0.2])
    assert result.codes == [ideal_code(0.2)]


# FAILURES
@pytest.mark.parametrize("case", ["missing", "unknown", "twice", "garbled", "split"])
def test_bad_parameter_file_raises(tmp_path, case):
    with pytest.raises(ValueError):
        model.convert(tmp_path, CASES / f"{case}.txt", [0.0])


def test_missing_and_unknown_parameters_raise(tmp_path):
    without_noise = {name: value for name, value in model.IDEAL.items() if name != "noise_v"}
    with pytest.raises(ValueError):
        model.convert(tmp_path, without_noise, [0.0])
    with pytest.raises(ValueError):
        model.convert(tmp_path, model.IDEAL | {"gain_c": 1.0}, [0.0])
    with pytest.raises(ValueError):
        model.convert(tmp_path, model.IDEAL | {"vref": float("nan")}, [0.0])


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return model.compile_harness(tmp_path_factory.mktemp("harness"))


@pytest.mark.parametrize("case", ["missing", "unknown", "twice", "garbled", "split"])
def test_harness_refuses_a_bad_parameter_file(program, tmp_path, case):
    (tmp_path / "inputs.txt").write_text("0.0\n")
    with pytest.raises(ngspice.SimulationError):
        model.run(tmp_path, program, CASES / f"{case}.txt", "inputs.txt", 1, 0, False, 1)


def test_harness_refuses_a_garbled_input(program, tmp_path):
    (tmp_path / "inputs.txt").write_text("0.0\n0.1 volt\n")
    with pytest.raises(ngspice.SimulationError):
        model.run(tmp_path, program, CASES / "ideal.txt", "inputs.txt", 2, 0, False, 1)


def test_a_missing_code_raises(program, tmp_path):
    (tmp_path / "inputs.txt").write_text("0.0\n0.1\n")
    with pytest.raises(ngspice.SimulationError):
        model.run(tmp_path, program, CASES / "ideal.txt", "inputs.txt", 3, 0, False, 1)


def test_an_unread_log_line_raises(program, tmp_path, monkeypatch):
    real_read = model.logiclog.read

    def read_with_extra_line(path):
        with open(path, "a") as log:
            log.write("note the stage offsets\n")
        return real_read(path)

    monkeypatch.setattr(model.logiclog, "read", read_with_extra_line)
    (tmp_path / "inputs.txt").write_text("0.0\n")
    with pytest.raises(ValueError):
        model.run(tmp_path, program, CASES / "ideal.txt", "inputs.txt", 1, 0, False, 1)


def test_bad_settings_raise(tmp_path):
    with pytest.raises(ValueError):
        model.convert(tmp_path, model.IDEAL, [])
    with pytest.raises(ValueError):
        model.convert(tmp_path, model.IDEAL, [0.0], avg_log2=16)
    with pytest.raises(ValueError):
        model.convert(tmp_path, model.IDEAL, [float("inf")])


# STAGE EQUATIONS
def test_stage_follows_its_equations(tmp_path):
    program = tmp_path / "tb_model_stage.vvp"
    sources = [Path(__file__).resolve().parent / "rtl" / "tb_model_stage.sv", model.SOURCES[0]]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(program), *map(str, sources)],
                   check=True)
    text = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, check=True).stdout
    gain, ratio, offset, vref = 0.9993, 0.017, 1.3e-3, 0.8

    def decision(value, error_hi, error_lo):
        return 1 if value > vref / 4 + error_hi else (-1 if value < -vref / 4 + error_lo else 0)

    samples = re.findall(r"^sample (\S+) d (\S+) hi (\d) lo (\d) residue (\S+) x (\S+) x_hi (\d) x_lo (\d)$", text,
                         flags=re.M)
    assert len(samples) == 9
    seen = set()
    for value, d, hi, lo, residue, x, x_hi, x_lo in samples:
        value, d, residue, x = float(value), int(d), float(residue), int(x)
        assert d == decision(value, 0.006, -0.0012), value
        assert (hi, lo) == (str(int(d == 1)), str(int(d >= 0)))
        assert residue == pytest.approx(gain * ((2 + ratio) * value - (1 + ratio) * d * vref) + offset, abs=1e-8)
        assert x == decision(residue, -0.004, 0.003)
        assert (x_hi, x_lo) == (str(int(x == 1)), str(int(x >= 0)))
        seen.add(d)
    assert seen == {-1, 0, 1}

    error = float(re.search(r"^error (\S+)$", text, flags=re.M).group(1))
    assert error == pytest.approx(-gain * ratio * vref + offset, abs=1e-8)
    assert float(re.search(r"^offset (\S+)$", text, flags=re.M).group(1)) == pytest.approx(offset, abs=1e-9)
