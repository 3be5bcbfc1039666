import math
import os

import pytest

from madra import blocks, ngspice

RESIDUE_LOG = """
r_low               =  -2.006773e-01
r_high              =  5.989007e-01
r_zero              =  5.986610e-01
vref                =  8.000000e-01
gain = 0.999772
ratio_error = -0.000599387
"""


def residues_for(gain, ratio, offset, vref, cases):
    return {name: gain * ((2 + ratio) * vin - (1 + ratio) * decision * vref) + offset
            for name, (vin, decision) in cases.items()}


# RESIDUE DECK
def test_cases_read_from_the_residue_deck():
    cases = blocks.residue_cases(blocks.RESIDUE_DECK.read_text())
    assert cases == {"low": (0.3, 1), "high": (0.7, 1), "zero": (0.3, 0)}


@pytest.mark.parametrize("line, message", [
    ("Xodd a b vdd vrefp vrefn vcm residue_case vin=0.3 dp1=1 dz1=1", "exactly one decision"),
    ("Xodd a b vdd vrefp vrefn vcm residue_case dn1=1", "exactly one decision"),
])
def test_cases_refuse_an_unclear_case(line, message):
    with pytest.raises(blocks.ParameterError, match=message):
        blocks.residue_cases(blocks.RESIDUE_DECK.read_text() + "\n" + line + "\n")


def test_cases_must_be_three():
    text = blocks.RESIDUE_DECK.read_text().replace("Xzero ", "* Xzero ")
    with pytest.raises(blocks.ParameterError, match="not three"):
        blocks.residue_cases(text)


@pytest.mark.parametrize("gain, ratio, offset", [(0.9995, -2e-3, 1.5e-3), (0.9990, 3e-3, -0.7e-3), (1.0, 0.0, 0.0)])
def test_fit_recovers_gain_ratio_and_offset(gain, ratio, offset):
    cases = {"low": (0.3, 1), "high": (0.7, 1), "zero": (0.3, 0)}
    residues = residues_for(gain, ratio, offset, 0.8, cases)
    assert blocks.fit_residues(cases, residues, 0.8) == pytest.approx((gain, ratio, offset), abs=1e-12)


def test_fit_takes_negative_decisions_and_any_order():
    cases = {"zero": (0.1, 0), "minus": (-0.5, -1), "plus": (0.5, 1)}
    residues = residues_for(0.9993, 1.2e-3, -2e-3, 0.79, cases)
    assert blocks.fit_residues(cases, residues, 0.79) == pytest.approx((0.9993, 1.2e-3, -2e-3), abs=1e-12)


def test_fit_refuses_cases_that_do_not_fix_the_three():
    cases = {"low": (0.3, 1), "high": (0.7, 1), "again": (0.5, 1)}
    with pytest.raises(blocks.ParameterError):
        blocks.fit_residues(cases, residues_for(1.0, 0.0, 0.0, 0.8, cases), 0.8)


def test_offset_of_the_typical_run_by_hand():
    # slope = (0.5989007 + 0.2006773) / 0.4 = 1.998945, offset = r_zero - 0.3 slope,
    # step = (r_zero - r_low) / vref = 0.99917288, G = slope - step, a = step / G - 1
    gain, ratio, offset = blocks.residue_parameters(RESIDUE_LOG, blocks.RESIDUE_DECK.read_text())
    assert offset == pytest.approx(0.598661 - 0.3 * 1.998945, abs=1e-9)
    assert offset == pytest.approx(-1.0225e-3, abs=1e-7)
    assert gain == pytest.approx(1.998945 - 0.99917288, abs=1e-8)
    assert ratio == pytest.approx(0.99917288 / 0.99977212 - 1, abs=1e-8)


@pytest.mark.parametrize("drop", ["r_high", "vref", "gain"])
def test_missing_measure_fails(drop):
    log = "\n".join(line for line in RESIDUE_LOG.splitlines() if not line.startswith(drop + " "))
    with pytest.raises(ngspice.SimulationError, match=drop):
        blocks.residue_parameters(log, blocks.RESIDUE_DECK.read_text())


def test_failed_measure_fails():
    log = RESIDUE_LOG + "\n meas tran r_zero find zero at=7.975e-07 failed!\n"
    with pytest.raises(ngspice.SimulationError, match="r_zero"):
        blocks.residue_parameters(log, blocks.RESIDUE_DECK.read_text())


def test_deck_figures_must_agree_with_the_fit():
    log = RESIDUE_LOG.replace("gain = 0.999772", "gain = 0.999672")
    with pytest.raises(blocks.ParameterError, match="disagree"):
        blocks.residue_parameters(log, blocks.RESIDUE_DECK.read_text())


# BIAS
STARTUP_LOG = """output fast_a ends at 1.00724E-05 A, last outside 5% at 3.30448E-07 s
output fast_b ends at 1.00721E-05 A, last outside 5% at 3.30448E-07 s
time_us = 8.50045
"""


def test_bias_current_is_the_fast_ramps_output_a():
    assert blocks.bias_current(STARTUP_LOG) == pytest.approx(1.00724e-5)


@pytest.mark.parametrize("log", [
    STARTUP_LOG.replace("fast_a", "fast_c"),
    STARTUP_LOG.replace("1.00724E-05", "3.1E-10"),
    STARTUP_LOG.replace("time_us = 8.50045", "time_us = 40"),
    STARTUP_LOG.replace("time_us = 8.50045", ""),
])
def test_bias_current_refuses_a_generator_that_did_not_start(log):
    with pytest.raises(ngspice.SimulationError):
        blocks.bias_current(log)


# DECKS
def test_bench_deck_keeps_the_title_and_puts_the_corner_first():
    text = blocks.bench_deck(blocks.RESIDUE_DECK.read_text(), "h.spice", "c.spice", {"ibias": 1.00724e-5})
    lines = text.splitlines()
    assert lines[0] == blocks.RESIDUE_DECK.read_text().splitlines()[0]
    assert lines[1:4] == ['.include "h.spice"', ".param ibias=1.00724e-05", '.include "c.spice"']
    assert text.endswith(blocks.RESIDUE_DECK.read_text().partition("\n")[2])


def test_a_corner_that_types_in_ibias_is_refused(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n.param ibias=1.007e-05\n")
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    with pytest.raises(blocks.ParameterError, match="ibias"):
        blocks.model_parameters(tmp_path, environ=environ)
    assert [path.name for path in tmp_path.iterdir()] == ["header.spice"]


# CAPACITOR RATIO SPREAD
def test_core_units():
    assert blocks.mdac_units() == (7.76, 7.76, 4)


def test_mim_ratio_sigma_of_the_ngspice_models_by_hand():
    # sky130_fd_pr__cap_mim_m3_1: czero spreads by AGAUSS(0, 1, 1) * 0.01 * 2.8 / sqrt(wc lc mf),
    # wc = w + m3_dw + tol_m3 = 7.76 - 0.025 + 0 um. Unit: 0.028 / 7.735, and a: half of that.
    assert blocks.mim_unit_sigma(7.76, 7.76) == pytest.approx(0.028 / 7.735, rel=1e-9)
    assert blocks.mim_ratio_sigma() == pytest.approx(1.80995e-3, rel=1e-5)


def test_mim_ratio_sigma_of_the_combined_models_by_hand():
    # carea spreads by AGAUSS(0, 1, 1) * sw_mm_cmim / sqrt(wc lc mult), sw_mm_cmim = 4.7e-3,
    # wc = w + sw_cap_mim_dw = 7.76 + 0.15 um
    assert blocks.mim_unit_sigma(7.76, 7.76, "combined") == pytest.approx(4.7e-3 / 7.91, rel=1e-9)
    assert blocks.mim_ratio_sigma("combined") == pytest.approx(2.97092e-4, rel=1e-5)


def test_mim_sigma_falls_with_the_square_root_of_area():
    assert blocks.mim_unit_sigma(15.495, 15.495) == pytest.approx(blocks.mim_unit_sigma(7.76, 7.76) / 2, rel=1e-9)


def kit_tree(root, subcircuit):
    models = root / "sky130A" / "libs.tech" / "ngspice"
    (models / "capacitors").mkdir(parents=True)
    (models / "r+c").mkdir()
    (models / "capacitors" / "sky130_fd_pr__model__cap_mim.model.spice").write_text('.include "../mim.spice"\n')
    (models / "mim.spice").write_text(subcircuit)
    (models / "sky130_fd_pr__model__r+c.model.spice").write_text(".param\n+ m3_dw = -0.025u\n")
    (models / "r+c" / "res_typical__cap_typical.spice").write_text(".param\n+ tol_m3 = 0.0\n")
    return root


def test_mim_sigma_follows_the_includes_of_a_kit(tmp_path):
    body = (".subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1 mf=1\n.param wc = 'w+m3_dw*1e6+tol_m3*1e6'\n"
            ".param czero = 'carea + cperim+MC_MM_SWITCH*AGAUSS(0,2.0,1)*0.01*(carea + cperim)/sqrt(wc*lc*mf)'\n"
            ".ends sky130_fd_pr__cap_mim_m3_1\n")
    kit = kit_tree(tmp_path, body)
    assert blocks.mim_unit_sigma(10.025, 10.025, pdk_root=kit) == pytest.approx(0.002, rel=1e-9)


@pytest.mark.parametrize("body", [
    ".subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1\n.param wc = 'w+m3_dw*1e6'\n.param czero = 'carea'\n.ends\n",
    ".subckt sky130_fd_pr__cap_mim_m3_2 c0 c1 w=1 l=1\n.ends\n",
    (".subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1 mf=1\n.param wc = 'w+m3_dw*1e6'\n"
     ".param czero = 'carea+MC_MM_SWITCH*AGAUSS(0,1.0,1)*0.01*(carea + cperim + cfringe)/sqrt(wc*lc*mf)'\n.ends\n"),
])
def test_mim_sigma_refuses_a_kit_without_the_known_mismatch_term(tmp_path, body):
    with pytest.raises(ValueError):
        blocks.mim_unit_sigma(7.76, 7.76, pdk_root=kit_tree(tmp_path, body))


def test_mim_sigma_needs_the_kit(tmp_path):
    with pytest.raises(OSError):
        blocks.mim_unit_sigma(7.76, 7.76, pdk_root=tmp_path / "nokit")


def test_a_failed_deck_fails_the_parameters(tmp_path):
    # The cells file is empty, so ngspice stops on the start-up deck's unknown madra_bias
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8 vrefp=1.3 vrefn=0.5 vcm=0.9 fclk=2.5e6\n")
    (tmp_path / "cells.spice").write_text("")
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
               "SIGNOFF_VREFP": "1.3", "SIGNOFF_VREFN": "0.5", "SIGNOFF_TEMP": "27"}
    with pytest.raises(ngspice.SimulationError):
        blocks.model_parameters(tmp_path / "run", environ=environ)
    assert (tmp_path / "run" / "startup" / "startup.log").exists()
