import re
from pathlib import Path

import pytest

from madra import ngspice

DECK = Path(__file__).resolve().parent.parent / "benches" / "startup.sp"
VDD = 1.8
EDGE = 1e-9


def control_section():
    text = DECK.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in points) + ")"


def step(level, *changes):
    """Start at level and move to each new level at its time, with 1 ns edges."""
    points = [(0.0, level)]
    for time, new in changes:
        points += [(time, level), (time + EDGE, new)]
        level = new
    return points


def settling(start, end, final=10e-6):
    """Zero until start, then a straight rise to final at end."""
    return [(0.0, 0.0), (start, 0.0), (end, final)]


def waking(leak):
    """10 uA, then leak while pd is high, then a straight rise back to 10 uA from 24.5 to 25 us."""
    return [(0.0, 0.0), (1e-6, 10e-6), (12e-6, 10e-6), (12e-6 + EDGE, leak), (24.5e-6, leak), (25e-6, 10e-6)]


def waveforms(**changes):
    """Output currents, ready levels and the wake generator's supply current of a well-behaved run."""
    found = {
        "fast_a": settling(0.5e-6, 1e-6), "fast_b": settling(0.5e-6, 1e-6),
        "slow_a": settling(8e-6, 9e-6), "slow_b": settling(8e-6, 9e-6),
        "wake_a": waking(0.0), "wake_b": waking(0.0),
        "ready_fast": step(0, (4e-6, VDD)),
        "ready_slow": step(0, (11e-6, VDD)),
        "ready_wake": step(0, (3e-6, VDD), (12.01e-6, 0), (27e-6, VDD)),
        "drawn": step(45e-6, (12e-6, 1e-6), (13e-6, 5e-9), (24.1e-6, 45e-6)),
    }
    found.update(changes)
    return found


def deck(shapes):
    lines = ["madra start-up measurement check",
             f"Vfast supply_fast 0 pwl(0 0 0.1u {VDD})",
             f"Vslow supply_slow 0 pwl(0 0 10u {VDD})",
             f"Vwake supply_wake_source 0 pwl(0 0 0.1u {VDD})",
             "Rwake supply_wake_source supply_wake 10",
             f"Iwake supply_wake 0 {pwl(shapes['drawn'])}",
             f"Vpd pd_wake 0 {pwl(step(0, (12e-6, VDD), (24e-6, 0)))}"]
    for ramp in ("fast", "slow", "wake"):
        lines.append(f"Vready_{ramp} ready_{ramp} 0 {pwl(shapes['ready_' + ramp])}")
        for port in "ab":
            name = f"{ramp}_{port}"
            lines += [f"Vmeter_{name} meter_{name} 0 0", f"I{name} 0 meter_{name} {pwl(shapes[name])}"]
    return "\n".join(lines + [control_section(), ".end", ""])


def run(tmp_path, shapes):
    path = tmp_path / "startup_check.sp"
    path.write_text(deck(shapes))
    return ngspice.run(path, tmp_path, "startup_check.log")


def figure(log, name):
    return ngspice.measures(log, [name])[name]


# RAMPS
def test_known_run(tmp_path):
    log = run(tmp_path, waveforms())
    assert figure(log, "time_us") == pytest.approx(8.95, abs=0.02)
    assert figure(log, "ready_fast_us") == pytest.approx(4.0, abs=0.002)
    assert figure(log, "ready_slow_us") == pytest.approx(11.0, abs=0.002)
    assert figure(log, "ready_margin_us") == pytest.approx(11.0 - 8.95, abs=0.02)
    assert figure(log, "ready_falls") == 0


@pytest.mark.parametrize("late, start, margin", [("slow_a", 8.5e-6, 11.0 - 9.45), ("slow_b", 8.5e-6, 11.0 - 9.45),
                                                 ("fast_a", 2.5e-6, 4.0 - 3.45), ("fast_b", 2.5e-6, 4.0 - 3.45)])
def test_margin_is_the_least_of_four(tmp_path, late, start, margin):
    log = run(tmp_path, waveforms(**{late: settling(start, start + 1e-6)}))
    assert figure(log, "ready_margin_us") == pytest.approx(margin, abs=0.02)


def test_ready_before_the_current_settles_gives_a_negative_margin(tmp_path):
    log = run(tmp_path, waveforms(ready_slow=step(0, (8.5e-6, VDD))))
    assert figure(log, "ready_margin_us") == pytest.approx(8.5 - 8.95, abs=0.02)


def test_inverted_ready_reads_high_at_once_and_falls(tmp_path):
    log = run(tmp_path, waveforms(ready_slow=step(VDD, (11e-6, 0))))
    assert figure(log, "ready_margin_us") == pytest.approx(-8.95, abs=0.02)
    assert figure(log, "ready_falls") == 1


def test_falls_are_counted_on_both_ramps(tmp_path):
    log = run(tmp_path, waveforms(ready_slow=step(0, (11e-6, VDD), (13e-6, 0), (14e-6, VDD), (20e-6, 0), (21e-6, VDD)),
                                  ready_fast=step(0, (4e-6, VDD), (5e-6, 0), (6e-6, VDD))))
    assert figure(log, "ready_falls") == 3
    assert figure(log, "ready_slow_us") == pytest.approx(11.0, abs=0.002)


def test_the_wake_generator_stays_out_of_the_start_up_time(tmp_path):
    log = run(tmp_path, waveforms())
    assert re.search(r"output wake_a ends at \S+ A, last outside 5% at 2\.49\d+E-05 s", log)
    assert figure(log, "time_us") == pytest.approx(8.95, abs=0.02)


def test_ready_that_never_rises_leaves_the_ready_figures_unprinted(tmp_path):
    log = run(tmp_path, waveforms(ready_slow=step(0)))
    assert "ready of the slow ramp never rose" in log
    assert figure(log, "ready_fast_us") == pytest.approx(4.0, abs=0.002)
    for name in ("ready_margin_us", "ready_falls"):
        with pytest.raises(ngspice.SimulationError):
            figure(log, name)


def test_a_missing_ready_fails_the_run(tmp_path):
    path = tmp_path / "startup_check.sp"
    path.write_text(re.sub(r"^Vready_slow .*$", "", deck(waveforms()), flags=re.M))
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(path, tmp_path, "startup_check.log")


# POWER-DOWN
def test_power_down_figures(tmp_path):
    log = run(tmp_path, waveforms())
    assert figure(log, "pd_current_na") == pytest.approx(5.0, rel=0.01)
    assert figure(log, "pd_output_na") == 0
    assert figure(log, "pd_ready_fall_ns") == pytest.approx(10.0, abs=2)
    assert figure(log, "pd_ready_high_ns") == 0
    assert figure(log, "wake_ready_us") == pytest.approx(3.0, abs=0.002)
    assert figure(log, "wake_margin_us") == pytest.approx(27.0 - 24.975, abs=0.02)


@pytest.mark.parametrize("change, low", [(17.9e-6, True), (18.1e-6, False)])
def test_power_down_current_skips_the_first_half(tmp_path, change, low):
    log = run(tmp_path, waveforms(drawn=step(45e-6, (12e-6, 1e-6), (change, 5e-9), (24.1e-6, 45e-6))))
    if low:
        assert figure(log, "pd_current_na") == pytest.approx(5.0, rel=0.01)
    else:
        assert figure(log, "pd_current_na") > 10


@pytest.mark.parametrize("leak_a, leak_b, worst", [(2e-9, -3e-9, -3.0), (-3e-9, 2e-9, -3.0), (4e-9, 1e-9, 4.0)])
def test_power_down_output_is_the_larger_leak(tmp_path, leak_a, leak_b, worst):
    log = run(tmp_path, waveforms(wake_a=waking(leak_a), wake_b=waking(leak_b)))
    assert figure(log, "pd_output_na") == pytest.approx(worst, rel=0.01)


def test_ready_high_in_power_down_is_counted(tmp_path):
    log = run(tmp_path, waveforms(ready_wake=step(0, (3e-6, VDD), (12.01e-6, 0), (20e-6, VDD), (21e-6, 0), (27e-6, VDD))))
    assert figure(log, "pd_ready_high_ns") == pytest.approx(1000, abs=2)


def test_ready_that_ignores_power_down(tmp_path):
    log = run(tmp_path, waveforms(ready_wake=step(0, (3e-6, VDD))))
    assert "did not fall in pd" in log
    assert figure(log, "pd_ready_high_ns") == pytest.approx(24000 - 12020, abs=5)
    for name in ("pd_ready_fall_ns", "wake_ready_us", "wake_margin_us"):
        with pytest.raises(ngspice.SimulationError):
            figure(log, name)


def test_generator_that_does_not_wake_fails_the_wake_margin(tmp_path):
    asleep = [(0.0, 0.0), (1e-6, 10e-6), (12e-6, 10e-6), (12e-6 + EDGE, 0.0)]
    log = run(tmp_path, waveforms(wake_a=asleep))
    assert figure(log, "wake_margin_us") == pytest.approx(27.0 - 40.0, abs=0.02)


def test_a_run_cut_short_fails(tmp_path):
    path = tmp_path / "startup_check.sp"
    path.write_text(deck(waveforms()).replace("tran 10n 40u", "tran 10n 30u"))
    log = ngspice.run(path, tmp_path, "startup_check.log")
    assert figure(log, "time_us") == pytest.approx(1e6)
    for name in ("ready_margin_us", "ready_falls", "pd_current_na", "wake_margin_us"):
        with pytest.raises(ngspice.SimulationError):
            figure(log, name)
