import numpy as np
import pytest

from madra import edges

VDD = 1.8


def ramp(time, start, width, rising=True):
    """A 0 to VDD edge (or VDD to 0) that starts at start and lasts width."""
    level = np.clip((time - start) / width, 0.0, 1.0) * VDD
    return level if rising else VDD - level


# CROSSINGS
def test_crossings_are_interpolated_in_both_directions():
    time = np.linspace(0, 10e-9, 11)
    value = ramp(time, 2e-9, 4e-9) - ramp(time, 7e-9, 2e-9)
    assert edges.crossings(time, value, VDD / 2, True) == pytest.approx([4e-9])
    assert edges.crossings(time, value, VDD / 2, False) == pytest.approx([8e-9])


def test_resolution_is_when_the_outputs_part_by_half_the_supply():
    time = np.linspace(0, 10e-9, 1001)
    outa = ramp(time, 1e-9, 2e-9)
    outb = np.zeros_like(time)
    assert edges.resolution(time, outa, outb, 0.5e-9, VDD) == pytest.approx(2e-9, abs=1e-12)
    assert edges.resolution(time, outb, outa, 0.5e-9, VDD) == pytest.approx(2e-9, abs=1e-12)


def test_resolution_never_reached_is_none():
    time = np.linspace(0, 40e-9, 401)
    half = np.full_like(time, 0.4 * VDD)
    assert edges.resolution(time, half, np.zeros_like(time), 1e-9, VDD) is None


# CONTROLS
def test_high_intervals_with_open_ends():
    time = np.linspace(0, 10e-9, 1001)
    phase = ramp(time, 2e-9, 0.1e-9, False) + ramp(time, 6e-9, 0.1e-9)
    intervals = edges.high_intervals(time, phase, VDD)
    assert intervals[0] == pytest.approx((0.0, 2.05e-9), abs=1e-12)
    assert intervals[1] == pytest.approx((6.05e-9, 10e-9), abs=1e-12)


def test_control_margin_outside_and_inside_a_phase():
    intervals = [(10e-9, 200e-9), (410e-9, 600e-9)]
    # 3 ns after a phase ends and 207 ns before the next: the nearer edge counts
    assert edges.control_margin(203e-9, intervals) == pytest.approx(3e-9)
    assert edges.control_margin(405e-9, intervals) == pytest.approx(5e-9)
    # a change inside a phase is negative by its distance to the nearer edge
    assert edges.control_margin(198e-9, intervals) == pytest.approx(-2e-9)
    assert edges.control_margin(198e-9, intervals[::-1]) == pytest.approx(-2e-9)
    with pytest.raises(ValueError):
        edges.control_margin(1e-9, [])


# WHOLE BENCH ON SYNTHETIC WAVES
def synthetic(tmp_path, feedback_open_ns=3.0, resolve_ns=1.5, control_ns=0.8, top_plate_ns=0.3):
    """Four clock cycles of 400 ns with every node that the bench reads, from a known timing."""
    time = np.arange(0, 1700e-9, 0.05e-9)
    period = 400e-9
    rising = [50e-9 + k * period for k in range(5)]
    falling = [t + period / 2 for t in rising[:4]]
    zeros = np.zeros_like(time)

    def pulses(starts, width, delay=0.0, length=0.1e-9):
        wave = zeros.copy()
        for start in starts:
            wave += ramp(time, start + delay, length) - ramp(time, start + delay + width, length)
        return np.clip(wave, 0, VDD)

    # phase 1 high from a rising edge + 7 ns to the falling edge + feedback_open_ns, phase 2 the other half
    p1 = pulses(rising, period / 2 - 7e-9 + feedback_open_ns * 1e-9, 7e-9)
    p2 = pulses([0.0 - period / 2] + falling, period / 2 - 7e-9 + feedback_open_ns * 1e-9, 7e-9)
    columns = {"v(clk)": pulses(rising, period / 2), "v(xadc.p1)": p1, "v(xadc.p2)": p2,
               "v(xadc.xa.amp)": p2, "v(xadc.xb.amp)": p1,
               "v(xadc.xa.rst)": pulses(rising, period / 2 - 7e-9 + top_plate_ns * 1e-9, 7e-9),
               "v(xadc.xb.rst)": pulses([0.0 - period / 2] + falling, period / 2 - 7e-9 + top_plate_ns * 1e-9, 7e-9),
               "v(xadc.stra)": pulses(falling, 40e-9, 0.6e-9),
               "v(xadc.strb)": pulses(rising[1:] + [falling[2]], 40e-9, 0.6e-9),
               "v(xadc.strx)": pulses([falling[2]], 40e-9, 0.6e-9),
               "v(xadc.selb)": pulses([rising[2]], period / 2, 10e-9)}
    for stage, strobes in (("a", falling), ("b", rising[1:] + [falling[2]])):
        for comparator in ("xcomp_hi", "xcomp_lo"):
            prefix = f"v(xadc.x{stage}.{comparator}"
            columns[f"{prefix}.outa)"] = pulses(strobes, 30e-9, 0.6e-9 + resolve_ns * 1e-9 - 0.05e-9)
            columns[f"{prefix}.outb)"] = zeros
        for select in ("dsel_p", "dsel_n", "dsel_z"):
            columns[f"v(xadc.x{stage}.{select})"] = zeros
    sampling_a = pulses([rising[0], rising[2]], period, control_ns * 1e-9)
    amplify_a = pulses([falling[0], falling[2]], period, control_ns * 1e-9)
    for node, wave in (("a_vin_d", sampling_a), ("a_calo_d", sampling_a), ("a_cale_d", sampling_a),
                       ("a_fen_d", amplify_a), ("a_fval_d", amplify_a), ("b_calo_d", amplify_a),
                       ("b_cale_d", amplify_a), ("b_fen_d", sampling_a), ("b_fval_d", sampling_a)):
        columns[f"v(xadc.{node})"] = wave
    path = tmp_path / "edges.txt"
    names = ["time"] + list(columns)
    np.savetxt(path, np.column_stack([time] + list(columns.values())), header=" ".join(names), comments="")
    return edges.Waves(path)


def test_strobe_margin_is_feedback_opening_less_resolution(tmp_path):
    waves = synthetic(tmp_path, feedback_open_ns=3.0, resolve_ns=1.5)
    margins = dict()
    for name, margin in edges.strobe_margins(waves, VDD):
        margins[name] = min(margins.get(name, 1.0), margin)
    # strobe 0.6 ns after the edge, resolved 1.5 ns later, feedback open 3.0 ns after the edge
    for name in ("a_feedback", "b_feedback", "x_feedback"):
        assert margins[name] == pytest.approx(0.9e-9, abs=0.06e-9), name
    # top plates open 0.3 ns after the edge, 0.3 ns before the strobes
    for name in ("a_top_plate", "b_top_plate", "x_top_plate"):
        assert margins[name] == pytest.approx(0.3e-9, abs=0.06e-9), name
    # amplify starts 7 ns after the edge; the selects never change, so resolution counts
    assert margins["a_decision"] == pytest.approx(4.9e-9, abs=0.06e-9)
    assert margins["select_rise"] == pytest.approx(7.9e-9, abs=0.06e-9)


def test_a_late_comparator_gives_a_negative_margin(tmp_path):
    waves = synthetic(tmp_path, feedback_open_ns=2.0, resolve_ns=2.5)
    assert min(margin for _, margin in edges.strobe_margins(waves, VDD)) == pytest.approx(-1.1e-9, abs=0.06e-9)


def test_a_strobe_before_the_top_plate_opens_is_negative(tmp_path):
    waves = synthetic(tmp_path, top_plate_ns=1.0)
    margins = [margin for name, margin in edges.strobe_margins(waves, VDD) if name.endswith("top_plate")]
    assert min(margins) == pytest.approx(-0.4e-9, abs=0.06e-9)


def test_control_margins_from_their_own_phases(tmp_path):
    waves = synthetic(tmp_path, control_ns=0.8)
    margins = edges.control_margins(waves, VDD)
    assert len(margins) >= 14
    # each control changes 0.8 ns after its edge; its phase begins 7 ns after the edge
    assert min(margin for _, margin in margins) == pytest.approx(6.2e-9, abs=0.06e-9)


def test_waves_refuse_a_missing_node_and_a_garbled_file(tmp_path):
    waves = synthetic(tmp_path)
    with pytest.raises(KeyError):
        waves["xadc.nothing"]
    path = tmp_path / "bad.txt"
    path.write_text("time v(a) v(b)\n0 1\n1 2\n")
    with pytest.raises(ValueError):
        edges.Waves(path)
