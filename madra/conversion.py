"""The conversion bench: the whole converter on transistors, with the logic in d_cosim.

Run by signoff once per corner and mismatch sample, from the project root, with the
SIGNOFF_* variables set. It writes its deck into SIGNOFF_DIR, runs ngspice there and
prints the figures as name = value.
"""

import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from madra import blocks, decisions, linearity, logiclog, model, ngspice, power

ROOT = Path(__file__).resolve().parent.parent
LSB_V = 1.6 / 1024

# Twelve DC inputs over +-0.78 V differential, three beyond +-0.6 V at each end
INPUTS_V = [-0.78, -0.70, -0.62, -0.47, -0.31, -0.13, 0.04, 0.22, 0.39, 0.63, 0.71, 0.77]

# BENCH TIMING
SUPPLY_RAMP_S = 1e-6
SOURCE_OHM = 100.0            # each input leg
SOURCE_EDGE_S = 5e-9
CLOCK_EDGE_S = 0.5e-9
CLOCK_OHM = 50.0
REFERENCE_OHM = blocks.REFERENCE_OHM
SUPPLY_OHM = 0.2
AVERAGES_LOG2 = 0             # one average on noiseless transistors

# The logic synchronises rst_n and cal_start, so both may change at any phase. The logic in
# d_cosim draws nothing from the ramping supply, and its outputs stay low until calibration
# starts, so its reset ends during the ramp. cal_start rises in reset and stays high.
RESET_RELEASE_S = 0.7e-6
CAL_START_S = 0.5e-6
CONTROL_EDGE_S = 1e-9
EDGE_MARGIN_S = 5e-9          # closer to a rising edge, the edge that takes a control is unknown

# rising edges from the rst_n release to the first that samples cal_start, and from that edge
# to the first normal conversion
RESET_EDGES = 3
CALIBRATION_EDGES = 3 + 35 * 2 ** AVERAGES_LOG2
CONVERSION_PERIODS = 5

DIGITAL_IN = ["clk", "rst_n", "cal_start", "k3", "k2", "k1", "k0", "a_hi", "a_lo", "b_hi", "b_lo", "x_hi", "x_lo",
              "ready"]
DIGITAL_OUT = ["a_vin", "a_calo", "a_cale", "a_fen", "a_fval", "b_calo", "b_cale", "b_fen", "b_fval",
               "final", "valid", "cal_busy"]


@dataclass
class Schedule:
    """Bench times, from the clock period; rising edges fall on whole periods."""
    period: float

    def rising_edge_after(self, time):
        """Index of the first rising edge after a control that changes at time."""
        edge = math.floor(time / self.period) + 1
        if min(time - (edge - 1) * self.period, edge * self.period - time) < EDGE_MARGIN_S + CONTROL_EDGE_S:
            raise ValueError(f"a control at {time:.4g} s is too close to a rising edge")
        return edge

    @property
    def cal_sample_edge(self):
        """The first rising edge that samples cal_start high."""
        return max(self.rising_edge_after(RESET_RELEASE_S) + RESET_EDGES - 1, self.rising_edge_after(CAL_START_S))

    def start(self, index):
        """Rising edge that opens the sampling phase of conversion index."""
        return (self.cal_sample_edge + CALIBRATION_EDGES + CONVERSION_PERIODS * index) * self.period

    def r10(self, index):
        # Stage B amplifies r10 from the rising edge five periods after the start to the falling
        # edge that strobes d11; the residue is read 1 ns before that edge.
        return self.start(index) + (CONVERSION_PERIODS + 0.5) * self.period - 1e-9

    @property
    def end(self):
        # the last code is loaded six periods after its conversion starts
        return self.start(len(INPUTS_V) - 1) + 6.5 * self.period


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def input_points(schedule, common_mode, sign):
    """One leg of the input: each value settles during the conversion before its own."""
    level = [common_mode + sign * value / 2 for value in INPUTS_V]
    points = [(0.0, level[0])]
    for index in range(1, len(INPUTS_V)):
        change = schedule.start(index - 1) + schedule.period / 2 + 20e-9
        points += [(change, level[index - 1]), (change + SOURCE_EDGE_S, level[index])]
    return points


def supply_window(schedule):
    """The stretch over which the supply current and the logic's power are averaged: the twelve conversions."""
    return schedule.start(0), schedule.start(len(INPUTS_V) - 1) + CONVERSION_PERIODS * schedule.period


def deck(schedule, header, netlist, vdd, common_mode):
    period = schedule.period
    start, stop = supply_window(schedule)
    lines = ["madra conversion", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{ROOT / "design" / "madra_stage.spice"}"', f'.include "{ROOT / "design" / "madra_adc.spice"}"', ""]

    lines += ["* SUPPLY, REFERENCES, CLOCK",
              f"Vsup vsup 0 {pwl([(0, 0), (SUPPLY_RAMP_S, vdd)])}", f"Rsup vsup vdd {SUPPLY_OHM}",
              f"Vrefp vrefp_src 0 {{vrefp}}", f"Rrefp vrefp_src vrefp {REFERENCE_OHM}",
              f"Vrefn vrefn_src 0 {{vrefn}}", f"Rrefn vrefn_src vrefn {REFERENCE_OHM}",
              f"Vcm vcm_src 0 {{vcm}}", f"Rcm vcm_src vcm {REFERENCE_OHM}",
              f"Vclk clk_src 0 PULSE(0 {vdd} 0 {CLOCK_EDGE_S} {CLOCK_EDGE_S} {period / 2 - CLOCK_EDGE_S} {period})",
              f"Rclk clk_src clk {CLOCK_OHM}", ""]

    lines += ["* INPUT, 100 OHM PER LEG",
              f"Vinp vinp_src 0 {pwl(input_points(schedule, common_mode, +1))}", f"Rinp vinp_src vinp {SOURCE_OHM}",
              f"Vinn vinn_src 0 {pwl(input_points(schedule, common_mode, -1))}", f"Rinn vinn_src vinn {SOURCE_OHM}", ""]

    lines += ["* LOGIC CONTROLS FROM THE BENCH",
              f"Vrst rst_n 0 {pwl([(0, 0), (RESET_RELEASE_S, 0), (RESET_RELEASE_S + CONTROL_EDGE_S, vdd)])}",
              f"Vcal cal_start 0 {pwl([(0, 0), (CAL_START_S, 0), (CAL_START_S + CONTROL_EDGE_S, vdd)])}",
              "Vk k0 0 0", "Rk1 k0 k1 1", "Rk2 k0 k2 1", "Rk3 k0 k3 1",
              "* madra_adc has no ready pin, so the logic's ready is held high",
              f"Vready ready 0 {vdd}", ""]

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
              "* valid and cal_busy go to the log only; each still loads a kit inverter like a real pin",
              "Xvalid valid 0 0 vdd vdd valid_b sky130_fd_sc_hd__inv_1",
              "Xbusy cal_busy 0 0 vdd vdd cal_busy_b sky130_fd_sc_hd__inv_1", ""]

    lines += ["* CONVERTER",
              "Xadc vinp vinn clk vrefp vrefn vcm a_vin a_calo a_cale a_fen a_fval b_calo b_cale b_fen b_fval final",
              "+ a_hi a_lo b_hi b_lo x_hi x_lo pd ready vdd 0 madra_adc",
              "Vpd pd 0 0", "Xready ready 0 0 vdd vdd ready_b sky130_fd_sc_hd__inv_1", "Cready ready 0 20f", ""]

    lines += ["* MEASUREMENTS",
              ".save vsup#branch v(vrefp) v(vrefn) v(xadc.outp_b) v(xadc.outn_b)",
              f".meas tran supply_current avg vsup#branch from={start:.6g} to={stop:.6g}",
              f".meas tran reference_v avg par('v(vrefp)-v(vrefn)') from={start:.6g} to={stop:.6g}"]
    for index in range(len(INPUTS_V)):
        lines.append(f".meas tran r10_{index:02d} find par('v(xadc.outp_b)-v(xadc.outn_b)') at={schedule.r10(index):.6g}")
    # KLU halves the run time of this circuit; no .noise runs in this deck
    # ngspice cuts trtol from 7 to 1 beside d_cosim's A device. Restoring it with xtrtol=7 halved the
    # run time but corrupted the calibration (stage B's ratio error read 0.03), so it stays at 1.
    lines += ["", ".option klu", f".tran 0.5n {schedule.end:.6g} 0 5n uic", ".end", ""]
    return "\n".join(lines)


def logged_conversions(log, schedule):
    """The bench's conversions in the logic log, each tied to its scheduled start."""
    expected = [schedule.start(index) for index in range(len(INPUTS_V))]
    starts = [time * 1e-9 for time in log.starts]
    if len(starts) < len(expected) or any(abs(seen - want) > 2e-9 for seen, want in zip(starts, expected)):
        raise ngspice.SimulationError(f"conversions started at {starts[:3]}..., not at {expected[:3]}...")

    # a code is loaded on the rising edge six periods after its conversion's start
    found = []
    for want in expected:
        codes = [entry for entry in log.conversions if abs(entry.time_ns * 1e-9 - want - 6 * schedule.period) < 2e-9]
        if len(codes) != 1:
            raise ngspice.SimulationError(f"{len(codes)} codes logged for the conversion started at {want:.4g} s")
        found += codes
    return found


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


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    schedule = Schedule(1.0 / float(os.environ["SIGNOFF_FCLK"]))
    common_mode = float(os.environ["SIGNOFF_VCM"])

    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "madra_cosim.vvp"), *sources], check=True)
    for stale in ("madra_logic.log", "madra_logic.vcd"):
        (folder / stale).unlink(missing_ok=True)

    path = folder / "conversion.sp"
    path.write_text(deck(schedule, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, common_mode))
    text = ngspice.run(path, folder, "conversion.log")
    names = ["supply_current", "reference_v"] + [f"r10_{index:02d}" for index in range(len(INPUTS_V))]
    values = ngspice.measures(text, names)

    # CODES
    log = logiclog.read(folder / "madra_logic.log")
    if log.ratio_error_a is None:
        raise ngspice.SimulationError("the logic never finished its calibration")
    conversions = logged_conversions(log, schedule)
    codes = [entry.code for entry in conversions]
    unquantized = [entry.unquantized_lsb for entry in conversions]
    with open(folder / "codes.csv", "w") as table:
        table.write("input_v,code,unquantized_lsb,d1,d2,d3,d4,d5,d6,d7,d8,d9,d10,d11,r10_v\n")
        for index, (value, entry) in enumerate(zip(INPUTS_V, conversions)):
            table.write(f"{value},{entry.code},{entry.unquantized_lsb:.6f}," + ",".join(map(str, entry.decisions))
                        + f",{values[f'r10_{index:02d}']:.5f}\n")

    # FIGURES
    residues = [values[f"r10_{index:02d}"] for index in range(len(INPUTS_V))]
    final_decisions = [entry.decisions[10] for entry in conversions]
    supply_mw = power.supply_power_mw(vdd, values["supply_current"])
    logic_mw = logic_power_mw(folder, supply_window(schedule))
    gain, _ = linearity.best_line(INPUTS_V, codes)
    print(f"error_lsb = {linearity.line_error_lsb(INPUTS_V, codes):.4f}")
    print(f"unquantized_error_lsb = {linearity.line_error_lsb(INPUTS_V, unquantized):.4f}")
    print(f"power_mw = {power.total_power_mw(supply_mw, logic_mw):.4f}")
    print(f"power_supply_mw = {supply_mw:.4f}")
    print(f"power_logic_mw = {logic_mw:.4f}")
    print(f"reference_drop_mv = {(float(os.environ['SIGNOFF_VREFP']) - float(os.environ['SIGNOFF_VREFN']) - values['reference_v']) * 1e3:.4f}")
    print(f"ratio_error_a = {log.ratio_error_a:.6f}")
    print(f"ratio_error_b = {log.ratio_error_b:.6f}")
    print(f"offset_lsb = {log.offset_lsb:.4f}")
    print(f"gain_error_pct = {(gain * LSB_V - 1) * 100:.3f}")
    print(f"d11_errors = {len(decisions.disagreements(residues, final_decisions))}")

    # MODEL ON THE SAME INPUTS
    # A mismatch sample leaves it out: each block deck would draw devices of its own.
    if not os.environ.get("SIGNOFF_SEED"):
        parameters = blocks.model_parameters(folder / "blocks", with_noise=False)
        run = model.convert(folder / "model", dict(parameters, noise_v=0.0), INPUTS_V, avg_log2=AVERAGES_LOG2)
        with open(folder / "model_codes.csv", "w") as table:
            table.write("input_v,transistor_code,model_code\n")
            for value, code, modelled in zip(INPUTS_V, codes, run.codes):
                table.write(f"{value},{code},{modelled}\n")
        rms = linearity.rms_difference(codes, run.codes)
        print(f"model_rms_lsb = {rms:.4f}")
        print(f"model_margin_lsb = {1.0 - rms:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
