import math

import pytest

from madra import noise


# KNOWN ANSWERS
def test_kt_over_c_of_one_picofarad_per_side():
    # 2 kT / C at 27 C and 1 pF: (2 * 1.380649e-23 * 300.15 / 1e-12) ** 0.5
    assert noise.kt_over_c_v(27.0, 1e-12) == pytest.approx(91.04e-6, rel=1e-3)


def test_kt_over_c_scales_with_temperature_and_capacitance():
    assert noise.kt_over_c_v(27.0, 0.5e-12) == pytest.approx(math.sqrt(2) * noise.kt_over_c_v(27.0, 1e-12))
    assert noise.kt_over_c_v(85.0, 1e-12) / noise.kt_over_c_v(-40.0, 1e-12) == pytest.approx(
        math.sqrt(358.15 / 233.15))


def test_total_noise_weighs_later_residues_by_four_thirds():
    # 300 uV sampled and 800 uV at the output of a gain of 2: 4/3 (300^2 + 400^2) = 4/3 * 250000 uV^2
    assert noise.total_input_noise_v(300e-6, 800e-6) == pytest.approx(math.sqrt(4 / 3 * 250000) * 1e-6)


def test_total_noise_divides_the_amplify_phase_by_the_stage_gain():
    only_amplify = noise.total_input_noise_v(1e-12, 800e-6)
    assert only_amplify == pytest.approx(math.sqrt(4 / 3) * 400e-6, rel=1e-6)
    assert noise.total_input_noise_v(1e-12, 800e-6, stage_gain=4.0) == pytest.approx(only_amplify / 2, rel=1e-6)


def test_total_noise_is_not_symmetric_in_its_phases():
    assert noise.total_input_noise_v(300e-6, 800e-6) != pytest.approx(noise.total_input_noise_v(800e-6, 300e-6))


@pytest.mark.parametrize("sampled, amplify", [(0.0, 1e-4), (1e-4, 0.0), (-1e-4, 1e-4)])
def test_total_noise_refuses_an_empty_figure(sampled, amplify):
    with pytest.raises(ValueError):
        noise.total_input_noise_v(sampled, amplify)


# KT/C BOUND
def test_sampled_term_under_ktc_takes_ktc():
    # the lone transmission gate of the kit notes: 55.9 uV simulated against 64.4 uV of kT/C
    assert noise.bounded_sampled_v(55.9e-6, 64.4e-6) == (64.4e-6, True)


def test_sampled_term_over_ktc_stays():
    assert noise.bounded_sampled_v(64.4e-6, 55.9e-6) == (64.4e-6, False)


@pytest.mark.parametrize("sampled, ktc", [(40e-6, 91e-6), (91e-6, 40e-6)])
def test_sampled_term_is_the_larger_in_both_orders(sampled, ktc):
    value, from_ktc = noise.bounded_sampled_v(sampled, ktc)
    assert value == max(sampled, ktc)
    assert from_ktc is (ktc > sampled)


@pytest.mark.parametrize("sampled, ktc", [(None, 91e-6), (91e-6, None), (math.nan, 91e-6), (91e-6, math.inf),
                                          (0.0, 91e-6), (-5e-5, 91e-6), (91e-6, 0.0), ("55.9e-6", 91e-6),
                                          (True, 91e-6)])
def test_missing_or_garbled_term_fails(sampled, ktc):
    with pytest.raises(ValueError):
        noise.bounded_sampled_v(sampled, ktc)


def test_figures_bound_the_total_by_ktc():
    # At 27 C kT/C of 1 pF a side is 91.04 uV. A simulated 45.5 uV (a ratio of 0.5) gives way to it:
    # 4/3 (91.04^2 + 200^2) uV^2 with 400 uV at the output of a gain of 2.
    values = noise.figures(45.52e-6, 400e-6, 27.0)
    assert values["ktc_uv"] == pytest.approx(91.04, rel=1e-3)
    assert values["sampled_to_ktc"] == pytest.approx(0.5, rel=1e-3)
    assert values["sampled_from_ktc"] == 1
    assert values["sampled_uv"] == pytest.approx(45.52) and values["sampled_used_uv"] == pytest.approx(91.04, rel=1e-3)
    assert values["input_uv"] == pytest.approx(math.sqrt(4 / 3 * (91.04 ** 2 + 200 ** 2)), rel=1e-3)
    assert values["input_lsb"] == pytest.approx(values["input_uv"] * 1e-6 / (1.6 / 1024))
    assert values["input_margin_lsb"] == pytest.approx(0.3 - values["input_lsb"])


def test_figures_keep_a_simulated_term_over_ktc():
    values = noise.figures(182.08e-6, 400e-6, 27.0)
    assert values["sampled_to_ktc"] == pytest.approx(2.0, rel=1e-3)
    assert values["sampled_from_ktc"] == 0
    assert values["input_uv"] == pytest.approx(math.sqrt(4 / 3 * (182.08 ** 2 + 200 ** 2)), rel=1e-6)


# DECKS
def test_sampling_deck_probes_the_charge_across_the_capacitors():
    deck = noise.deck("sampling", "header.spice", "cells.spice")
    assert "noise v(q) Vinp" in deck
    assert "v(xa.sump)" in deck and "v(xa.sumn)" in deck
    # the switches under test are the reset and sampling gates, held on
    assert "Varst arst 0 {vdd}" in deck and "Vasmp asmp 0 {vdd}" in deck
    assert "Vaamp aamp 0 0" in deck


def test_amplify_deck_reads_the_output_with_the_feedback_on():
    deck = noise.deck("amplify", "header.spice", "cells.spice")
    assert "noise v(outp,outn) Vinp" in deck
    assert "Vaamp aamp 0 {vdd}" in deck and "Varst arst 0 0" in deck
