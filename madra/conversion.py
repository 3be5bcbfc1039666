"""The conversion bench: the whole converter on transistors, with the logic in d_cosim.

Run by signoff once per corner and mismatch sample, from the project root, with the
SIGNOFF_* variables set. It writes its deck into SIGNOFF_DIR, runs ngspice there and
prints the figures as name = value.

    python3 -m madra.conversion [--inputs overrange] [--ramp S] [--release S] [--cal-start S]
"""

import argparse
import math
import os
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from madra import blocks, decisions, linearity, logiclog, model, ngspice, power

ROOT = Path(__file__).resolve().parent.parent
LSB_V = 1.6 / 1024

# Twelve DC inputs over +-0.78 V differential, three beyond +-0.6 V at each end
INPUTS_V = [-0.78, -0.70, -0.62, -0.47, -0.31, -0.13, 0.04, 0.22, 0.39, 0.63, 0.71, 0.77]
# Inputs beyond full scale, each followed by one inside it
OVERRANGE_INPUTS_V = [-0.95, -0.31, -0.90, 0.22, -0.85, 0.04, 0.85, -0.13, 0.90, 0.39, 0.95, -0.47]
FULL_SCALE_V = 0.8
# converted after the wake-up from power-down, with the terms of the one calibration
WAKE_INPUT_V = 0.30

# BENCH TIMING
SUPPLY_RAMP_S = 0.1e-6
SOURCE_OHM = 100.0            # each input leg
SOURCE_EDGE_S = 5e-9
CLOCK_EDGE_S = 0.5e-9
CLOCK_OHM = 50.0
REFERENCE_OHM = blocks.REFERENCE_OHM
SUPPLY_OHM = 0.2
AVERAGES_LOG2 = 0             # one average on noiseless transistors

# The logic synchronises rst_n, cal_start and ready, so each may change at any phase. The logic
# in d_cosim draws nothing from the ramping supply, and its outputs stay low until calibration
# starts, so its reset ends during the ramp. The clock starts on rising edge CLOCK_START_EDGE,
# once the bias generator's ready is high at every corner, so the first two edges already see it.
# cal_start comes long before and waits for ready, which sets the calibration's edge.
RESET_RELEASE_S = 0.7e-6
CAL_START_S = 0.5e-6
CLOCK_START_EDGE = 12
CONTROL_EDGE_S = 1e-9
EDGE_MARGIN_S = 5e-9          # closer to a rising edge, the edge that takes a control is unknown

# Rising edges: from the rst_n release to the first that samples cal_start, from the calibration's
# first edge (edge 2 after that one, or the first that finds ready steady) to the first normal
# conversion, from an edge that finds ready synchronised to the first that finds it steady, and
# from a conversion's start to the edge that loads its code
RESET_EDGES = 3
CALIBRATION_EDGES = 1 + 35 * 2 ** AVERAGES_LOG2
READY_STEADY_EDGES = 5
CONVERSION_PERIODS = 5
CODE_PERIODS = 6

# POWER-DOWN
# After the last code the bench raises pd and stops the clock low. The supply current is
# averaged over the microsecond before pd falls, and the clock starts again WAKE_LEAD_PERIODS
# later, once the bias generator's ready is high at every corner, so the second edge finds it
# synchronised and the second conversion slot after the restart gives the first code. The stop
# is a whole number of periods, so every later edge keeps its phase. The mismatch samples serve
# the conversion rows only and end after the twelve codes.
STOP_PERIODS = 13
WAKE_LEAD_PERIODS = 8
STANDBY_AVERAGE_S = 1e-6
STANDBY_LIMIT_UA = 10.0
WAKE_SLOTS = 2                # conversion slots after the restart in which a code must come

DIGITAL_IN = ["clk", "rst_n", "cal_start", "k3", "k2", "k1", "k0", "a_hi", "a_lo", "b_hi", "b_lo", "x_hi", "x_lo",
              "ready"]
DIGITAL_OUT = ["a_vin", "a_calo", "a_cale", "a_fen", "a_fval", "b_calo", "b_cale", "b_fen", "b_fval",
               "final", "valid", "cal_busy"]


@dataclass
class Schedule:
    """Bench times, from the clock period; rising edge n falls on n periods, later by the clock stop
    once it has passed. The clock runs from edge clock_start."""
    period: float
    inputs: list = field(default_factory=lambda: list(INPUTS_V))
    ramp: float = SUPPLY_RAMP_S
    release: float = RESET_RELEASE_S
    cal_start: float = CAL_START_S
    clock_start: int = CLOCK_START_EDGE
    found_calibration_edge: int = None   # from a first run, when ready may come after the clock starts
    until: float = None                  # a first run's end, which measures nothing
    wake_up: bool = True                 # the power-down and wake-up after the twelve codes

    def rising_edge_after(self, time):
        """Index of the first rising edge after a control that changes at time (before the stop)."""
        edge = math.floor(time / self.period) + 1
        if edge < self.clock_start:
            return self.clock_start
        if min(time - (edge - 1) * self.period, edge * self.period - time) < EDGE_MARGIN_S + CONTROL_EDGE_S:
            raise ValueError(f"a control at {time:.4g} s is too close to a rising edge")
        return edge

    @property
    def cal_sample_edge(self):
        """The first rising edge that samples cal_start high."""
        return max(self.rising_edge_after(self.release) + RESET_EDGES - 1, self.rising_edge_after(self.cal_start))

    @property
    def calibration_edge(self):
        """The edge on which calibration leaves idle: two after cal_start is sampled, and not before the
        first that finds ready steady. ready is high before the clock starts, so the second edge
        finds it synchronised."""
        if self.found_calibration_edge is not None:
            return self.found_calibration_edge
        return max(self.cal_sample_edge + 2, self.clock_start + 1 + READY_STEADY_EDGES)

    @property
    def first_edge(self):
        """Rising edge on which the first normal conversion starts."""
        return self.calibration_edge + CALIBRATION_EDGES

    def start_edge(self, index):
        return self.first_edge + CONVERSION_PERIODS * index

    @property
    def stop_edge(self):
        """The rising edge that loads the last code; the clock stops low after the falling edge that follows."""
        return self.start_edge(len(self.inputs) - 1) + CODE_PERIODS

    def edge(self, index):
        """Time of rising edge index."""
        late = STOP_PERIODS * self.period if index > self.stop_edge else 0.0
        return index * self.period + late

    def start(self, index):
        """Rising edge that opens the sampling phase of conversion index."""
        return self.edge(self.start_edge(index))

    def r10(self, index):
        # Stage B amplifies r10 from the rising edge five periods after the start to the falling
        # edge that strobes d11; the residue is read 1 ns before that edge.
        return self.start(index) + (CONVERSION_PERIODS + 0.5) * self.period - 1e-9

    @property
    def power_down(self):
        return self.edge(self.stop_edge) + self.period / 4

    @property
    def clock_stop(self):
        """The last falling edge before the stop."""
        return self.edge(self.stop_edge) + self.period / 2

    @property
    def restart(self):
        """The clock's first rising edge after the stop."""
        return self.edge(self.stop_edge + 1)

    @property
    def wake(self):
        """pd falls."""
        return self.restart - WAKE_LEAD_PERIODS * self.period

    def standby_window(self):
        return self.wake - STANDBY_AVERAGE_S, self.wake

    @property
    def end(self):
        if self.until is not None:
            return self.until
        if not self.wake_up:
            return self.edge(self.stop_edge) + 10e-9
        # Conversions start every five periods, the first after the last code one period before
        # the stop. The last slot of the wake-up loads its code six periods after its start.
        last = self.stop_edge - CODE_PERIODS + CONVERSION_PERIODS * (WAKE_SLOTS + 1) + CODE_PERIODS
        return self.edge(last) + 10e-9


def pwl(points):
    return "PWL(" + " ".join(f"{time:.8g} {value:.6g}" for time, value in points) + ")"


def clock_points(schedule, vdd):
    """Rising edges on whole periods from the clock's start, low through the stop."""
    half, edge = schedule.period / 2, CLOCK_EDGE_S
    points = [(0.0, 0.0)]
    index = schedule.clock_start
    while schedule.edge(index) < schedule.end:
        rise = schedule.edge(index)
        points += [(rise, 0.0), (rise + edge, vdd), (rise + half, vdd), (rise + half + edge, 0.0)]
        index += 1
    return points


def input_points(schedule, common_mode, sign):
    """One leg of the input: each value settles during the conversion before its own, and the
    wake-up input follows the last."""
    values = schedule.inputs + [WAKE_INPUT_V]
    level = [common_mode + sign * value / 2 for value in values]
    points = [(0.0, level[0])]
    for index in range(1, len(values)):
        change = schedule.start(index - 1) + schedule.period / 2 + 20e-9
        points += [(change, level[index - 1]), (change + SOURCE_EDGE_S, level[index])]
    return points


def supply_window(schedule):
    """The stretch over which the supply current and the logic's power are averaged: the twelve conversions."""
    return schedule.start(0), schedule.start(len(schedule.inputs) - 1) + CONVERSION_PERIODS * schedule.period


def step(time, vdd, rising=True):
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return [(0, low), (time, low), (time + CONTROL_EDGE_S, high)]


def deck(schedule, header, netlist, vdd, common_mode):
    start, stop = supply_window(schedule)
    standby_from, standby_to = schedule.standby_window()
    lines = ["madra conversion", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{ROOT / "design" / "madra_stage.spice"}"', f'.include "{ROOT / "design" / "madra_adc.spice"}"', ""]

    lines += ["* SUPPLY, REFERENCES, CLOCK",
              f"Vsup vsup 0 {pwl([(0, 0), (schedule.ramp, vdd)])}", f"Rsup vsup vdd {SUPPLY_OHM}",
              f"Vrefp vrefp_src 0 {{vrefp}}", f"Rrefp vrefp_src vrefp {REFERENCE_OHM}",
              f"Vrefn vrefn_src 0 {{vrefn}}", f"Rrefn vrefn_src vrefn {REFERENCE_OHM}",
              f"Vcm vcm_src 0 {{vcm}}", f"Rcm vcm_src vcm {REFERENCE_OHM}",
              f"Vclk clk_src 0 {pwl(clock_points(schedule, vdd))}",
              f"Rclk clk_src clk {CLOCK_OHM}", ""]

    lines += ["* INPUT, 100 OHM PER LEG",
              f"Vinp vinp_src 0 {pwl(input_points(schedule, common_mode, +1))}", f"Rinp vinp_src vinp {SOURCE_OHM}",
              f"Vinn vinn_src 0 {pwl(input_points(schedule, common_mode, -1))}", f"Rinn vinn_src vinn {SOURCE_OHM}", ""]

    power_down = [(0, 0)]
    if schedule.wake_up:
        power_down += [(schedule.power_down, 0), (schedule.power_down + CONTROL_EDGE_S, vdd),
                       (schedule.wake, vdd), (schedule.wake + CONTROL_EDGE_S, 0)]
    lines += ["* CONTROLS FROM THE BENCH",
              f"Vrst rst_n 0 {pwl(step(schedule.release, vdd))}",
              f"Vcal cal_start 0 {pwl(step(schedule.cal_start, vdd))}",
              "Vk k0 0 0", "Rk1 k0 k1 1", "Rk2 k0 k2 1", "Rk3 k0 k3 1",
              f"Vpd pd 0 {pwl(power_down)}", ""]

    digital_in = " ".join(f"d_{name}" for name in DIGITAL_IN)
    digital_out = " ".join(f"d_{name}" for name in DIGITAL_OUT)
    lines += ["* LOGIC IN D_COSIM",
              f"Abridge_in [{' '.join(DIGITAL_IN)}] [{digital_in}] to_digital",
              "* One threshold, no unknown band: a clock edge through X would be two edges to the logic.",
              f".model to_digital adc_bridge(in_low={0.5 * vdd:.4g} in_high={0.5 * vdd:.4g} rise_delay=0.1n fall_delay=0.1n)",
              f"Alogic [{digital_in}] [{digital_out}] madra_logic",
              '.model madra_logic d_cosim simulation="ivlng" sim_args=["madra_cosim.vvp"]',
              f"Abridge_out [{digital_out}] [{' '.join(DIGITAL_OUT)}] to_analog",
              f".model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n)",
              "* valid and cal_busy go to the log only; they and ready each load a kit inverter like a logic pin",
              "Xvalid valid 0 0 vdd vdd valid_b sky130_fd_sc_hd__inv_1",
              "Xbusy cal_busy 0 0 vdd vdd cal_busy_b sky130_fd_sc_hd__inv_1",
              "Xready ready 0 0 vdd vdd ready_b sky130_fd_sc_hd__inv_1", "Cready ready 0 20f", ""]

    lines += ["* CONVERTER",
              "Xadc vinp vinn clk vrefp vrefn vcm a_vin a_calo a_cale a_fen a_fval b_calo b_cale b_fen b_fval final",
              "+ a_hi a_lo b_hi b_lo x_hi x_lo pd ready vdd 0 madra_adc", ""]

    if schedule.until is not None:
        # batch ngspice runs no deck without a measure or a print
        lines += [".save v(ready)", f".meas tran ready_rise when v(ready)={vdd / 2:.4g} rise=1",
                  ".option klu", f".tran 0.5n {schedule.end:.8g} 0 5n uic", ".end", ""]
        return "\n".join(lines)

    lines += ["* MEASUREMENTS",
              ".save vsup#branch v(vrefp) v(vrefn) v(xadc.outp_b) v(xadc.outn_b) v(ready)",
              f".meas tran supply_current avg vsup#branch from={start:.8g} to={stop:.8g}",
              f".meas tran reference_v avg par('v(vrefp)-v(vrefn)') from={start:.8g} to={stop:.8g}",
              f".meas tran ready_rise when v(ready)={vdd / 2:.4g} rise=1"]
    if schedule.wake_up:
        lines += [f".meas tran standby_current avg vsup#branch from={standby_from:.8g} to={standby_to:.8g}",
                  f".meas tran standby_vrefp avg v(vrefp) from={standby_from:.8g} to={standby_to:.8g}",
                  f".meas tran wake_ready_rise when v(ready)={vdd / 2:.4g} rise=1 from={schedule.wake:.8g}"]
    for index in range(len(schedule.inputs)):
        lines.append(f".meas tran r10_{index:02d} find par('v(xadc.outp_b)-v(xadc.outn_b)') at={schedule.r10(index):.8g}")
    # KLU halves the run time of this circuit; no .noise runs in this deck
    # ngspice cuts trtol from 7 to 1 beside d_cosim's A device. Restoring it with xtrtol=7 halved the
    # run time but corrupted the calibration (stage B's ratio error read 0.03), so it stays at 1.
    lines += ["", ".option klu", f".tran 0.5n {schedule.end:.8g} 0 5n uic", ".end", ""]
    return "\n".join(lines)


def logged_conversions(log, schedule):
    """The bench's conversions in the logic log, each tied to its scheduled start."""
    expected = [schedule.start(index) for index in range(len(schedule.inputs))]
    starts = [time * 1e-9 for time in log.starts]
    if len(starts) < len(expected) or any(abs(seen - want) > 2e-9 for seen, want in zip(starts, expected)):
        raise ngspice.SimulationError(f"conversions started at {starts[:3]}..., not at {expected[:3]}...")

    # a code is loaded on the rising edge six periods after its conversion's start
    found = []
    for index, want in enumerate(expected):
        load = schedule.edge(schedule.start_edge(index) + CODE_PERIODS)
        codes = [entry for entry in log.conversions if abs(entry.time_ns * 1e-9 - load) < 2e-9]
        if len(codes) != 1:
            raise ngspice.SimulationError(f"{len(codes)} codes logged for the conversion started at {want:.4g} s")
        found += codes
    return found


def wake_conversion(log, schedule):
    """The first code after the wake-up, which must come within the bench's slots."""
    later = [entry for entry in log.conversions if entry.time_ns * 1e-9 > schedule.wake]
    if not later:
        raise ngspice.SimulationError(f"no code within {(schedule.end - schedule.wake) * 1e6:.2f} us of the wake-up")
    return later[0]


def ready_time(log, after):
    """When the logic first saw ready synchronised high after a time."""
    rises = [time * 1e-9 for time, level in log.ready if level == 1 and time * 1e-9 > after]
    if not rises:
        raise ngspice.SimulationError(f"ready never rose after {after:.4g} s")
    return rises[0]


def check_ready_before_calibration(log, schedule):
    """ready must be steady by the edge on which the bench expects the calibration to start."""
    seen = ready_time(log, 0.0)
    steady = round(seen / schedule.period) + READY_STEADY_EDGES
    if steady > schedule.calibration_edge:
        raise ngspice.SimulationError(f"ready was steady only on edge {steady} ({seen * 1e6:.3f} us synchronised), "
                                      f"after the calibration that the bench schedules on edge "
                                      f"{schedule.calibration_edge}")
    return seen, (schedule.calibration_edge - steady) * schedule.period


def calibration_edge_from(log, schedule):
    """The edge on which calibration left idle, from the first ready and the cal_start edge."""
    seen = ready_time(log, 0.0)
    steady_edge = round(seen / schedule.period) + READY_STEADY_EDGES
    return max(schedule.cal_sample_edge + 2, steady_edge)


def logic_power_mw(folder, window):
    done = subprocess.run([sys.executable, "-m", "madra.logic_power", str(folder / "madra_logic.vcd"),
                           "--build", str(folder / "logic"), "--window-ns", *(f"{edge * 1e9:.3f}" for edge in window)],
                          cwd=ROOT, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    (folder / "logic_power.log").write_text(done.stdout)
    if done.returncode != 0:
        raise ngspice.SimulationError(f"the logic power estimate failed; see {folder / 'logic_power.log'}")
    values = ngspice.measures(done.stdout, ["logic_mw"])
    return values["logic_mw"]


def simulate(folder, schedule, vdd, common_mode, name="conversion"):
    for stale in ("madra_logic.log", "madra_logic.vcd"):
        (folder / stale).unlink(missing_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck(schedule, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, common_mode))
    text = ngspice.run(path, folder, f"{name}.log")
    return text, logiclog.read(folder / "madra_logic.log")


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m madra.conversion")
    parser.add_argument("--inputs", choices=["twelve", "overrange"], default="twelve")
    parser.add_argument("--ramp", type=float, default=SUPPLY_RAMP_S, help="supply ramp, s")
    parser.add_argument("--release", type=float, default=RESET_RELEASE_S, help="rst_n release, s")
    parser.add_argument("--cal-start", type=float, default=CAL_START_S, help="cal_start rise, s")
    parser.add_argument("--clock-start", type=int, default=CLOCK_START_EDGE,
                        help="first rising edge of the clock; before ready, a first run finds the calibration's edge")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    common_mode = float(os.environ["SIGNOFF_VCM"])
    inputs = OVERRANGE_INPUTS_V if options.inputs == "overrange" else INPUTS_V
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    schedule = Schedule(1.0 / float(os.environ["SIGNOFF_FCLK"]), list(inputs), options.ramp, options.release,
                        options.cal_start, options.clock_start, wake_up=not sample)

    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "madra_cosim.vvp"), *sources], check=True)

    # A clock that runs before ready is high leaves the calibration's edge to the bias generator,
    # so a first run up to the calibration finds it.
    if options.clock_start != CLOCK_START_EDGE or options.ramp != SUPPLY_RAMP_S:
        probe = replace(schedule, until=options.ramp + schedule.edge(schedule.calibration_edge) + 8 * schedule.period)
        _, found = simulate(folder, probe, vdd, common_mode, "calibration_edge")
        schedule = replace(schedule, found_calibration_edge=calibration_edge_from(found, schedule))
        print(f"calibration_edge = {schedule.calibration_edge}")

    text, log = simulate(folder, schedule, vdd, common_mode)
    names = ["supply_current", "reference_v", "ready_rise"]
    if schedule.wake_up:
        names += ["standby_current", "standby_vrefp", "wake_ready_rise"]
    names += [f"r10_{index:02d}" for index in range(len(inputs))]
    values = ngspice.measures(text, names)

    # CODES
    if log.ratio_error_a is None:
        raise ngspice.SimulationError("the logic never finished its calibration")
    check_ready_before_calibration(log, schedule)
    conversions = logged_conversions(log, schedule)
    codes = [entry.code for entry in conversions]
    unquantized = [entry.unquantized_lsb for entry in conversions]
    with open(folder / "codes.csv", "w") as table:
        table.write("input_v,code,unquantized_lsb,d1,d2,d3,d4,d5,d6,d7,d8,d9,d10,d11,r10_v\n")
        for index, (value, entry) in enumerate(zip(inputs, conversions)):
            table.write(f"{value},{entry.code},{entry.unquantized_lsb:.6f}," + ",".join(map(str, entry.decisions))
                        + f",{values[f'r10_{index:02d}']:.5f}\n")

    # FIGURES
    residues = [values[f"r10_{index:02d}"] for index in range(len(inputs))]
    final_decisions = [entry.decisions[10] for entry in conversions]
    inside = [index for index, value in enumerate(inputs) if abs(value) <= FULL_SCALE_V]
    inside_inputs = [inputs[index] for index in inside]
    print(f"error_lsb = {linearity.line_error_lsb(inside_inputs, [codes[i] for i in inside]):.4f}")
    print(f"unquantized_error_lsb = {linearity.line_error_lsb(inside_inputs, [unquantized[i] for i in inside]):.4f}")
    if len(inside) < len(inputs):
        outside = [codes[index] != (0 if inputs[index] < 0 else 1023) for index in range(len(inputs))
                   if index not in inside]
        print(f"overrange_unsaturated = {sum(outside)}")
    print(f"d11_errors = {len(decisions.disagreements(residues, final_decisions))}")
    print(f"ratio_error_a = {log.ratio_error_a:.6f}")
    print(f"ratio_error_b = {log.ratio_error_b:.6f}")
    print(f"offset_lsb = {log.offset_lsb:.4f}")
    gain, offset = linearity.best_line(inside_inputs, [unquantized[i] for i in inside])
    print(f"gain_error_pct = {(gain * LSB_V - 1) * 100:.3f}")
    # The bench starts the clock once ready is high, so the calibration's edge is known.
    print(f"ready_us = {values['ready_rise'] * 1e6:.3f}")
    print(f"ready_clock_margin_us = {(schedule.edge(schedule.clock_start) - values['ready_rise']) * 1e6:.3f}")

    # POWER
    supply_mw = power.supply_power_mw(vdd, values["supply_current"])
    logic_mw = logic_power_mw(folder, supply_window(schedule))
    print(f"power_mw = {power.total_power_mw(supply_mw, logic_mw):.4f}")
    print(f"power_supply_mw = {supply_mw:.4f}")
    print(f"power_logic_mw = {logic_mw:.4f}")
    print(f"reference_drop_mv = {(float(os.environ['SIGNOFF_VREFP']) - float(os.environ['SIGNOFF_VREFN']) - values['reference_v']) * 1e3:.4f}")

    # STANDBY AND WAKE-UP
    if schedule.wake_up:
        standby_ua = standby_current_ua(values["standby_current"])
        print(f"standby_ua = {standby_ua:.4f}")
        print(f"standby_margin_ua = {STANDBY_LIMIT_UA - standby_ua:.4f}")
        reference_ua = (float(os.environ["SIGNOFF_VREFP"]) - values["standby_vrefp"]) / REFERENCE_OHM * 1e6
        print(f"standby_reference_ua = {reference_ua:.4f}")
        woken = wake_conversion(log, schedule)
        print(f"wake_ready_us = {(values['wake_ready_rise'] - schedule.wake) * 1e6:.3f}")
        print(f"wake_ready_margin_us = {(schedule.restart - values['wake_ready_rise']) * 1e6:.3f}")
        print(f"wake_us = {(woken.time_ns * 1e-9 - schedule.wake) * 1e6:.3f}")
        print(f"wake_code = {woken.code}")
        print(f"wake_error_lsb = {abs(woken.unquantized_lsb - (gain * WAKE_INPUT_V + offset)):.4f}")
        print(f"wake_recalibrations = {len(log.calibrations) - 1}")

    # MODEL ON THE SAME INPUTS
    # A mismatch sample leaves it out: each block deck would draw devices of its own.
    if not sample and options.inputs == "twelve":
        parameters = blocks.model_parameters(folder / "blocks", with_noise=False)
        run = model.convert(folder / "model", dict(parameters, noise_v=0.0), inputs, avg_log2=AVERAGES_LOG2)
        with open(folder / "model_codes.csv", "w") as table:
            table.write("input_v,transistor_code,model_code\n")
            for value, code, modelled in zip(inputs, codes, run.codes):
                table.write(f"{value},{code},{modelled}\n")
        rms = linearity.rms_difference(codes, run.codes)
        print(f"model_rms_lsb = {rms:.4f}")
        print(f"model_margin_lsb = {1.0 - rms:.4f}")
    return 0


def standby_current_ua(average_current_a):
    """Standby current from the supply's average; ngspice reports it flowing into the source's + node."""
    if not math.isfinite(average_current_a) or average_current_a > 0:
        raise ngspice.SimulationError(f"the supply sinks {average_current_a} A in standby, so its sign or node is wrong")
    return -average_current_a * 1e6


if __name__ == "__main__":
    sys.exit(main())
