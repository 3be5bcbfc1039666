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
