import math
import re
import subprocess
from pathlib import Path

import pytest

from madra import conversion, logiclog

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "tests" / "rtl"
SOURCES = [BENCHES / "tb_cosim.sv", ROOT / "model" / "madra_model_stage.sv", ROOT / "model" / "madra_model.sv",
           ROOT / "rtl" / "madra_cosim.sv", ROOT / "rtl" / "madra_logic.sv"]

PERIOD_S = 400e-9
VDD = 1.8
COMMON_MODE = 0.9
VREF_V = 512 * conversion.LSB_V
BRIDGE_DELAY_S = 0.1e-9       # the deck's adc_bridge into the logic

# Stage errors, offsets in V at the stage outputs; the converter's offset is 2/3 of A's and 1/3 of B's
RATIO_A = 0.02
RATIO_B = -0.015
OFFSET_A_V = 0.008 * VREF_V
OFFSET_B_V = -0.003 * VREF_V
OFFSET_LSB = (2 * OFFSET_A_V + OFFSET_B_V) / 3 / conversion.LSB_V


# DECK
def bench_deck():
    return conversion.deck(conversion.Schedule(PERIOD_S), "header.spice", "netlist.spice", VDD, COMMON_MODE)


def source_points(deck, name):
    [line] = [line for line in deck.splitlines() if line.split()[:1] == [name]]
    numbers = [float(word) for word in re.search(r"PWL\((.*)\)", line).group(1).split()]
    return list(zip(numbers[::2], numbers[1::2]))


def value_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1 and t1 > t0:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1] if time >= points[-1][0] else points[0][1]


def rising_crossing(points, level):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 < level <= v1:
            return t0 + (t1 - t0) * (level - v0) / (v1 - v0)
    raise AssertionError("the source never rises through the threshold")


def clock_plan(deck):
    """First rising edge, the last falling edge before the stop and the rising edge after it, each
    as the logic sees it behind the adc_bridge; every other edge is a period after the one before."""
    points = source_points(deck, "Vclk")
    rises = [(t0 + t1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 < VDD / 2 <= v1]
    falls = [(t0 + t1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 >= VDD / 2 > v1]
    gaps = [later - earlier for earlier, later in zip(rises, rises[1:])]
    stops = [index for index, gap in enumerate(gaps) if gap != pytest.approx(PERIOD_S, abs=1e-12)]
    assert len(stops) == 1 and gaps[stops[0]] > 2 * PERIOD_S
    stop = stops[0]
    assert all(fall - rise == pytest.approx(PERIOD_S / 2, abs=1e-12) for rise, fall in zip(rises, falls))
    return rises[0] + BRIDGE_DELAY_S, falls[stop] + BRIDGE_DELAY_S, rises[stop + 1] + BRIDGE_DELAY_S


def averages_log2(deck):
    # k0 is driven and k1 to k3 follow it through resistors
    [line] = [line for line in deck.splitlines() if line.startswith("Vk ")]
    assert all(f"Rk{bit} k0 k{bit} " in deck for bit in (1, 2, 3))
    return 15 if float(line.split()[3]) > VDD / 2 else 0


def r10_instants(deck):
    found = re.findall(r"^\.meas tran r10_(\d+) find .* at=(\S+)$", deck, flags=re.MULTILINE)
    assert [int(index) for index, _ in found] == list(range(len(conversion.INPUTS_V)))
    return [float(at) for _, at in found]


def stop_time(deck):
    return float(re.search(r"^\.tran \S+ (\S+)", deck, flags=re.MULTILINE).group(1))


def differential_input(deck):
    positive, negative = source_points(deck, "Vinp"), source_points(deck, "Vinn")
    assert [t for t, _ in positive] == [t for t, _ in negative]
    return [(t, p - n) for (t, p), (_, n) in zip(positive, negative)]


# CO-SIMULATION
@pytest.fixture(scope="module")
def program(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cosim")
    output = folder / "tb_cosim.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "tb_cosim", "-o", str(output)]
    result = subprocess.run(command + [str(path) for path in SOURCES], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return output


# The bias generator's ready rises before the clock starts, as at every corner of the bench
READY_RISE_S = 3.0e-6


def run_bench(program, folder, deck, **model):
    """The wrapper's log and the record of each normal conversion in the converter model."""
    model.setdefault("ready_rise", f"{READY_RISE_S * 1e9:.3f}")
    # the input steps at the midpoint of each of the deck's ramps
    points = differential_input(deck)
    steps = [(0.0, points[0][1])] + [((t0 + t1) / 2, v1) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v1 != v0]
    (folder / "inputs.txt").write_text("".join(f"{time * 1e9:.4f} {value:.8f}\n" for time, value in steps))

    first, stop, restart = clock_plan(deck)
    plusargs = [f"+period={PERIOD_S * 1e9:.6f}", f"+clock_delay={first * 1e9:.4f}",
                f"+clock_stop={stop * 1e9:.4f}", f"+clock_restart={restart * 1e9:.4f}",
                f"+release={(rising_crossing(source_points(deck, 'Vrst'), VDD / 2) + BRIDGE_DELAY_S) * 1e9:.4f}",
                f"+start={(rising_crossing(source_points(deck, 'Vcal'), VDD / 2) + BRIDGE_DELAY_S) * 1e9:.4f}",
                f"+stop={stop_time(deck) * 1e9:.4f}", f"+k={averages_log2(deck)}", "+inputs=inputs.txt"]
    plusargs += [f"+{name}={value}" for name, value in model.items()]
    result = subprocess.run(["vvp", "-n", str(program), *plusargs], capture_output=True, text=True, cwd=folder,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.findall(r"^conversion \d+ sampled (\S+) r10 (\S+) (\S+) decisions((?: -?\d){11})$", result.stdout,
                       flags=re.MULTILINE)
    records = [(float(sampled) * 1e-9, float(begin) * 1e-9, float(until) * 1e-9, [int(d) for d in taken.split()])
               for sampled, begin, until, taken in found]
    return logiclog.read(folder / "madra_logic.log"), records


# SCHEDULE
def test_r10_is_read_while_stage_b_holds_it(program, tmp_path):
    deck = bench_deck()
    schedule = conversion.Schedule(PERIOD_S)
    log, records = run_bench(program, tmp_path, deck)
    assert len(records) >= len(conversion.INPUTS_V)
    for index, at in enumerate(r10_instants(deck)):
        sampled, begin, until, _ = records[index]
        # stage A samples the input in the half-cycle before the falling edge that opens a conversion
        assert sampled - PERIOD_S / 2 == pytest.approx(schedule.start(index), abs=2e-9), index
        assert begin < at < until and until - begin == pytest.approx(PERIOD_S / 2, abs=1e-9), index
        assert until - at < PERIOD_S / 4, index


def test_every_conversion_is_found_with_its_own_input(program, tmp_path):
    deck = bench_deck()
    schedule = conversion.Schedule(PERIOD_S)
    log, records = run_bench(program, tmp_path, deck)
    found = conversion.logged_conversions(log, schedule)
    assert len(found) == len(conversion.INPUTS_V)
    steps = differential_input(deck)
    for index, (value, entry, (sampled, _, _, taken)) in enumerate(zip(conversion.INPUTS_V, found, records)):
        # the input holds its value over the whole sampling phase
        for time in (sampled - PERIOD_S / 2, sampled):
            assert value_at(steps, time) == pytest.approx(value, abs=1e-9), index
        ideal = 512 + 512 * value / VREF_V
        assert abs(entry.unquantized_lsb - ideal) < 0.5, index
        assert entry.time_ns * 1e-9 < stop_time(deck)
        assert entry.decisions == taken, index


def test_codes_keep_their_own_decisions_across_conversions_without_code(program, tmp_path):
    # ready low from 2.3 periods into conversion 3 for 2 us: conversions 3 to 5 give no code, three of
    # the four places the wrapper keeps
    deck = bench_deck()
    schedule = conversion.Schedule(PERIOD_S)
    low = schedule.start(3) + 2.3 * PERIOD_S
    log, records = run_bench(program, tmp_path, deck, ready_low=f"{low * 1e9:.3f}",
                             ready_high=f"{(low + 2e-6) * 1e9:.3f}")
    assert [level for _, level in log.ready] == [0, 1, 0, 1]
    before = [entry for entry in log.conversions if entry.time_ns * 1e-9 < schedule.power_down]
    loaded = [round((entry.time_ns * 1e-9 - schedule.start(0) - 6 * PERIOD_S) / (5 * PERIOD_S)) for entry in before]
    assert loaded == [0, 1, 2, 6, 7, 8, 9, 10, 11]
    for index, entry in zip(loaded, before):
        sampled, _, _, taken = records[index]
        assert sampled - PERIOD_S / 2 == pytest.approx(schedule.start(index), abs=2e-9), index
        assert entry.decisions == taken, index
        assert entry.unquantized_lsb == pytest.approx(512 + 512 * conversion.INPUTS_V[index] / VREF_V, abs=0.5)


def test_conversion_bench_length():
    # The clock starts on edge 12, ready is steady on edge 18, calibration takes 36 edges, then twelve
    # conversions and six periods to the last code. The clock stop and two wake-up slots follow,
    # the last loading its code 15 edges after the last of the twelve. A mismatch sample ends
    # with the twelfth code.
    schedule = conversion.Schedule(PERIOD_S)
    assert schedule.calibration_edge == 18
    assert schedule.edge(schedule.stop_edge) == pytest.approx((18 + 36 + 5 * 11 + 6) * PERIOD_S)
    assert stop_time(bench_deck()) <= (18 + 36 + 5 * 11 + 6 + conversion.STOP_PERIODS + 15) * PERIOD_S + 20e-9
    sample = conversion.Schedule(PERIOD_S, wake_up=False)
    assert sample.end <= (18 + 36 + 5 * 11 + 6) * PERIOD_S + 20e-9
    text = conversion.deck(sample, "header.spice", "netlist.spice", VDD, COMMON_MODE)
    assert "standby_current" not in text
    assert all(value == 0 for _, value in source_points(text, "Vpd"))


def test_a_control_next_to_a_clock_edge_is_refused():
    with pytest.raises(ValueError):
        conversion.Schedule(PERIOD_S, release=(conversion.CLOCK_START_EDGE + 2) * PERIOD_S + 1e-9).start(0)


def test_power_down_spans_the_clock_stop():
    schedule = conversion.Schedule(PERIOD_S)
    deck = bench_deck()
    _, stop, restart = clock_plan(deck)
    points = source_points(deck, "Vpd")
    assert rising_crossing(points, VDD / 2) == pytest.approx(schedule.power_down + conversion.CONTROL_EDGE_S / 2)
    # pd rises after the last code is loaded and before the clock stops, and falls inside the stop,
    # eight periods before the clock restarts
    assert schedule.edge(schedule.stop_edge) < schedule.power_down < stop - BRIDGE_DELAY_S
    assert restart - BRIDGE_DELAY_S == pytest.approx(schedule.restart, abs=1e-9)
    assert schedule.restart - schedule.wake == pytest.approx(conversion.WAKE_LEAD_PERIODS * PERIOD_S)
    assert value_at(points, schedule.wake - 2e-9) == pytest.approx(VDD)
    assert value_at(points, schedule.wake + 2e-9) == pytest.approx(0.0)
    # the standby average lies inside the stop, a microsecond after the last falling edge at least
    begin, end = schedule.standby_window()
    assert stop + 1e-6 < begin < end == pytest.approx(schedule.wake)
    meas = re.search(r"\.meas tran standby_current avg vsup#branch from=(\S+) to=(\S+)", deck)
    assert (float(meas.group(1)), float(meas.group(2))) == pytest.approx((begin, end), rel=1e-6)


# WAKE-UP AND READY
def test_wake_up_code_comes_with_the_old_terms(program, tmp_path):
    deck = bench_deck()
    schedule = conversion.Schedule(PERIOD_S)
    # ready falls with pd and rises 1.5 us after the wake-up, as the bias generator's does
    wake_ready = schedule.wake + 1.5e-6
    log, _ = run_bench(program, tmp_path, deck, ratio_a=RATIO_A, ratio_b=RATIO_B,
                       ready_low=f"{(schedule.power_down + 0.5e-9) * 1e9:.3f}", ready_high=f"{wake_ready * 1e9:.3f}")
    assert len(conversion.logged_conversions(log, schedule)) == len(conversion.INPUTS_V)
    woken = conversion.wake_conversion(log, schedule)
    # ready rises before the clock restarts, is seen on the second edge after (stop + 2), steady five
    # edges later (stop + 7), and the next slot starts on stop + 9
    assert wake_ready < schedule.restart
    seen = conversion.ready_time(log, schedule.wake)
    assert seen == pytest.approx(schedule.edge(schedule.stop_edge + 2), abs=2e-9)
    assert woken.time_ns * 1e-9 == pytest.approx(schedule.edge(schedule.stop_edge + 9 + 6), abs=2e-9)
    assert woken.unquantized_lsb == pytest.approx(512 + 512 * conversion.WAKE_INPUT_V / VREF_V, abs=0.5)
    assert len(log.calibrations) == 1
    assert woken.time_ns * 1e-9 < stop_time(deck)


def test_no_wake_up_code_fails(program, tmp_path):
    deck = bench_deck()
    schedule = conversion.Schedule(PERIOD_S)
    log, _ = run_bench(program, tmp_path, deck, ready_low=f"{(schedule.power_down + 0.5e-9) * 1e9:.3f}",
                       ready_high=f"{(stop_time(deck) - 1e-6) * 1e9:.3f}")
    with pytest.raises(conversion.ngspice.SimulationError):
        conversion.wake_conversion(log, schedule)


def test_ready_after_the_scheduled_calibration_fails(program, tmp_path):
    schedule = conversion.Schedule(PERIOD_S)
    log, _ = run_bench(program, tmp_path, bench_deck())
    seen, spare = conversion.check_ready_before_calibration(log, schedule)
    assert seen == pytest.approx(schedule.edge(conversion.CLOCK_START_EDGE + 1), abs=1e-9) and spare == 0
    late = schedule.edge(schedule.cal_sample_edge) - 2 * PERIOD_S + 50e-9
    log, _ = run_bench(program, tmp_path, bench_deck(), ready_rise=f"{late * 1e9:.3f}")
    with pytest.raises(conversion.ngspice.SimulationError):
        conversion.check_ready_before_calibration(log, schedule)


def test_calibration_edge_follows_a_late_ready(program, tmp_path):
    # the clock and cal_start long before ready: the calibration waits, and the edge found from the log gives
    # the schedule of the conversions that followed
    early = conversion.Schedule(PERIOD_S, clock_start=1)
    late = 9.3e-6
    log, _ = run_bench(program, tmp_path, conversion.deck(early, "header.spice", "netlist.spice", VDD, COMMON_MODE),
                       ready_rise=f"{late * 1e9:.3f}")
    edge = conversion.calibration_edge_from(log, early)
    assert edge == math.floor(late / PERIOD_S) + 1 + 1 + conversion.READY_STEADY_EDGES
    found = conversion.Schedule(PERIOD_S, clock_start=1, found_calibration_edge=edge)
    assert log.starts[0] * 1e-9 == pytest.approx(found.start(0), abs=2e-9)
    assert log.starts[0] * 1e-9 > early.start(0) + PERIOD_S


# LOG SCALING
def test_log_gives_the_stage_errors(program, tmp_path):
    log, _ = run_bench(program, tmp_path, bench_deck(), ratio_a=RATIO_A, ratio_b=RATIO_B, offset_a=OFFSET_A_V,
                       offset_b=OFFSET_B_V)
    # the method errs by about 2 a^2 on the ratio errors
    assert log.ratio_error_a == pytest.approx(RATIO_A, abs=2e-3)
    assert log.ratio_error_b == pytest.approx(RATIO_B, abs=2e-3)
    assert log.offset_lsb == pytest.approx(OFFSET_LSB, abs=0.25)
    found = conversion.logged_conversions(log, conversion.Schedule(PERIOD_S))
    for value, entry in zip(conversion.INPUTS_V, found):
        assert entry.unquantized_lsb == pytest.approx(512 + 512 * value / VREF_V, abs=0.5)


def test_logic_power_is_averaged_over_the_supply_window(monkeypatch, tmp_path):
    schedule = conversion.Schedule(400e-9)
    start, stop = conversion.supply_window(schedule)
    text = conversion.deck(schedule, "header.spice", "cells.spice", 1.8, 0.9)
    meas = re.search(r"\.meas tran supply_current avg vsup#branch from=(\S+) to=(\S+)", text)
    assert (float(meas.group(1)), float(meas.group(2))) == pytest.approx((start, stop), rel=1e-5)

    seen = {}

    def fake_run(command, **kwargs):
        seen["command"] = command
        return subprocess.CompletedProcess(command, 0, stdout="logic_mw = 0.0500\n")

    monkeypatch.setattr(conversion.subprocess, "run", fake_run)
    assert conversion.logic_power_mw(tmp_path, (start, stop)) == pytest.approx(0.05)
    window = seen["command"][seen["command"].index("--window-ns") + 1:][:2]
    assert [float(edge) for edge in window] == pytest.approx([start * 1e9, stop * 1e9], abs=1e-3)
