import math

import pytest

from madra import decisions, linearity, logiclog, power


# LINEARITY
def test_line_error_of_a_straight_line_is_zero():
    inputs = [-0.78, -0.5, 0.0, 0.3, 0.77]
    codes = [512 + 640 * x for x in inputs]
    assert linearity.line_error_lsb(inputs, codes) == pytest.approx(0, abs=1e-9)


def test_line_error_finds_one_bent_point():
    # One code 3 LSB high among five: the fit moves 3/5 of it at the mean, so the
    # distance is 3 * (1 - 1/5 - x_k^2 / sum x^2) with x centred at 0
    inputs = [-2.0, -1.0, 0.0, 1.0, 2.0]
    codes = [10 * x + 100 for x in inputs]
    codes[2] += 3
    assert linearity.line_error_lsb(inputs, codes) == pytest.approx(3 * (1 - 1 / 5))


def test_line_error_is_order_free_and_picks_the_larger():
    inputs = [0, 1, 2, 3, 4, 5]
    low = [0, 10, 20, 30, 40, 50]
    low[1] -= 1.0
    low[4] += 2.0
    forward = linearity.line_error_lsb(inputs, low)
    backward = linearity.line_error_lsb(inputs[::-1], low[::-1])
    assert forward == pytest.approx(backward)
    # the point pushed by 2 stands farther than the one pushed by 1, in either order
    assert forward > 1.2


def test_line_error_gain_does_not_count():
    inputs = [-1, -0.5, 0.25, 1]
    assert linearity.line_error_lsb(inputs, [2 * x for x in inputs]) == pytest.approx(0, abs=1e-12)
    assert linearity.line_error_lsb(inputs, [-7 * x + 3 for x in inputs]) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("inputs, codes", [([1, 2], [1, 2]), ([1, 2, 3], [1, 2]), ([1, 1, 1], [1, 2, 3]), ([1, 2, math.nan], [1, 2, 3])])
def test_line_error_refuses_bad_input(inputs, codes):
    with pytest.raises(ValueError):
        linearity.line_error_lsb(inputs, codes)


def test_rms_difference():
    assert linearity.rms_difference([1, 2, 3, 4], [1, 2, 3, 6]) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        linearity.rms_difference([1], [1, 2])


# POWER
def test_supply_power_sign_and_scale():
    assert power.supply_power_mw(1.8, -1e-3) == pytest.approx(1.8)
    assert power.supply_power_mw(1.71, -2e-3) == pytest.approx(3.42)
    with pytest.raises(ValueError):
        power.supply_power_mw(1.8, 1e-3)


@pytest.mark.parametrize("current", [0.0, -1e-9, -0.5e-6])
def test_supply_power_refuses_a_reading_that_is_no_load(current):
    with pytest.raises(ValueError):
        power.supply_power_mw(1.8, current)


def test_total_power_adds_the_logic_share():
    assert power.total_power_mw(1.75, 0.12) == pytest.approx(1.87)
    with pytest.raises(ValueError):
        power.total_power_mw(1.75, -0.1)


# FINAL DECISION
def test_expected_decision_signs():
    assert decisions.expected_decision(0.35) == 1
    assert decisions.expected_decision(-0.35) == -1
    assert decisions.expected_decision(0.1) == 0
    assert decisions.expected_decision(-0.1) == 0


def test_disagreements_flag_a_stale_or_flipped_decision():
    residues = [0.5, -0.5, 0.0, 0.21, 0.4]
    taken = [1, 1, 0, 0, -1]
    # index 3 lies inside the tolerance of a threshold and may go either way
    assert decisions.disagreements(residues, taken) == [1, 4]
    assert decisions.disagreements(residues[::-1], taken[::-1]) == [0, 3]


def test_tolerance_is_near_three_sigma_of_the_comparator_offset():
    # r10 = +0.305 V taken as 0 and misses 45 mV past a threshold are flagged, 25 mV ones are not
    residues = [0.305, 0.245, 0.225, -0.245, -0.175]
    taken = [0, 0, 0, 0, -1]
    assert decisions.disagreements(residues, taken) == [0, 1, 3]
    assert decisions.disagreements(residues[::-1], taken[::-1]) == [1, 3, 4]


def test_disagreements_refuse_garbage():
    with pytest.raises(ValueError):
        decisions.disagreements([0.1], [2])
    with pytest.raises(ValueError):
        decisions.disagreements([0.1, 0.2], [0])


# LOGIC LOG
def test_logic_log_reads_every_kind_of_line(tmp_path):
    path = tmp_path / "madra_logic.log"
    path.write_text("ready 600 1\ncalibrate 1000\ncal a_a 0.0031 a_b -0.0012 offset_lsb -0.75\nstart 1000\n"
                    "code 3000.5 700 1 0 -1 1 0 0 1 -1 0 1 1 unquantized 700.250000\nready 3001 0\nready 3001.5 1\n"
                    "code 3002.5 0 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 unquantized -1.5\n")
    log = logiclog.read(path)
    assert log.starts == [1000.0]
    assert log.calibrations == [1000.0]
    assert log.ready == [(600.0, 1), (3001.0, 0), (3001.5, 1)]
    assert log.conversions[0].code == 700
    assert log.conversions[0].decisions == [1, 0, -1, 1, 0, 0, 1, -1, 0, 1, 1]
    assert log.conversions[0].unquantized_lsb == 700.25
    assert log.conversions[1].unquantized_lsb == -1.5
    assert (log.ratio_error_a, log.ratio_error_b, log.offset_lsb) == (0.0031, -0.0012, -0.75)


DECISIONS = "1 0 -1 1 0 0 1 -1 0 1 1"


@pytest.mark.parametrize("text", ["code 1 700 1 0\n", f"code 1 1024 {DECISIONS} unquantized 1024.5\n",
                                  "code 1 7 2 0 -1 1 0 0 1 -1 0 1 1 unquantized 7.0\n",
                                  f"code 1 700 {DECISIONS}\n", f"code 1 700 {DECISIONS} unquantized\n",
                                  f"code 1 700 {DECISIONS} level 700.5\n", f"code 1 700 {DECISIONS} unquantized 701.0\n",
                                  f"code 1 700 {DECISIONS} unquantized 699.999\n", f"code 1 700 {DECISIONS} unquantized nan\n",
                                  f"code 1 700 {DECISIONS} unquantized 700.5 1\n", "start\n", "start inf\n",
                                  "calibrate 1\ncal a_a x a_b 0 offset_lsb 0\n", "hello 1\n", "calibrate\n",
                                  "calibrate nan\n", "calibrate 1 2\n", "ready 1\n", "ready 1 2\n", "ready x 1\n",
                                  "ready 1 1 0\n", "error 1.000 code 700 with 2 complete conversions\n"])
def test_logic_log_refuses_garbled_lines(tmp_path, text):
    path = tmp_path / "madra_logic.log"
    path.write_text("ready 0.5 1\n" + text)
    with pytest.raises(ValueError):
        logiclog.read(path)


CODE = f"code 3000 700 {DECISIONS} unquantized 700.5\n"
RESULT = "cal a_a 0.0031 a_b -0.0012 offset_lsb -0.75\n"


@pytest.mark.parametrize("text", [
    "calibrate 10\n" + RESULT + "ready 20 1\n",
    "ready 20 1\n" + RESULT,
    "ready 20 1\ncalibrate 30\n" + RESULT + RESULT,
    CODE,
    "ready 20 1\nready 2000 0\n" + CODE,
    "ready 20 1\nready 2000 1\n" + CODE,
    "ready 20 1\nready 10 0\nready 30 1\n",
    "ready 20 1\n" + CODE + "start 2999\n",
])
def test_logic_log_refuses_a_missing_or_misplaced_line(tmp_path, text):
    # a result before its calibrate or ready line, a lost ready line, or a time that goes back
    path = tmp_path / "madra_logic.log"
    path.write_text(text)
    with pytest.raises(ValueError):
        logiclog.read(path)


def test_logic_log_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        logiclog.read(tmp_path / "absent.log")
