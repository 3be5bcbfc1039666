import bisect
import math
import random

import pytest

from madra import linearity

TOP = 1023


def ramp_codes(widths=None, bow=None, per_lsb=200, overdrive=5.0):
    """Codes of a slow ramp through a 10-bit transfer with the given inner code widths (LSB).

    bow(k) shifts transition level k, in LSB. Samples sit midway between ramp steps, so a
    width that is a multiple of the step gets exactly its share of hits.
    """
    widths = widths or {}
    levels = []
    level = 0.0
    for code in range(1, TOP + 1):
        levels.append(level + (bow(code) if bow else 0.0))
        level += widths.get(code, 1.0)
    steps = int((levels[-1] + 2 * overdrive) * per_lsb)
    return [bisect.bisect_right(levels, -overdrive + (index + 0.5) / per_lsb) for index in range(steps)]


def quantized_sine(count, cycles, amplitude, noise_lsb=0.0, seed=7):
    draw = random.Random(seed)
    codes = []
    for index in range(count):
        value = 512 + amplitude * math.sin(2 * math.pi * cycles * index / count + 0.3)
        if noise_lsb:
            value += draw.gauss(0.0, noise_lsb)
        codes.append(math.floor(value))
    return codes


# CODE DENSITY
def test_ideal_ramp_is_flat():
    result = linearity.code_density(ramp_codes())
    assert result.hits_per_code == pytest.approx(200)
    assert result.dnl_lsb == pytest.approx(0, abs=1e-12)
    assert result.inl_lsb == pytest.approx(0, abs=1e-9)
    assert sorted(result.dnl) == list(range(1, TOP)) and sorted(result.inl) == list(range(1, TOP + 1))


def test_missing_code_is_a_dnl_of_minus_one():
    codes = ramp_codes({300: 0.0, 301: 2.0})
    assert 300 not in codes
    result = linearity.code_density(codes)
    assert result.dnl[300] == -1.0
    assert result.dnl[301] == pytest.approx(1.0)
    assert result.dnl[299] == pytest.approx(0, abs=1e-12) and result.dnl[302] == pytest.approx(0, abs=1e-12)
    assert result.missing == [300]
    assert result.dnl_lsb == pytest.approx(1.0)
    # transitions 300 and 301 coincide, so the INL steps down by one LSB there and back up after 301
    assert result.inl[301] - result.inl[300] == pytest.approx(-1.0, abs=1e-3)
    assert result.inl[302] - result.inl[301] == pytest.approx(1.0, abs=1e-3)
    assert result.inl[300] - result.inl[299] == pytest.approx(0, abs=1e-3)


def test_missing_code_without_compensation_steps_the_inl_for_good():
    result = linearity.code_density(ramp_codes({700: 0.0}))
    assert result.dnl[700] == -1.0
    assert result.inl[701] - result.inl[700] == pytest.approx(-1.0, abs=2e-3)
    assert result.inl[702] - result.inl[701] == pytest.approx(0, abs=2e-3)


@pytest.mark.parametrize("first, second", [(1.5, 0.5), (0.5, 1.5)])
def test_wide_and_narrow_codes_in_both_orders(first, second):
    result = linearity.code_density(ramp_codes({400: first, 401: second}))
    assert result.dnl[400] == pytest.approx(first - 1, abs=1e-9)
    assert result.dnl[401] == pytest.approx(second - 1, abs=1e-9)
    assert result.dnl[399] == pytest.approx(0, abs=1e-9) and result.dnl[402] == pytest.approx(0, abs=1e-9)
    assert result.dnl_lsb == pytest.approx(0.5, abs=1e-9)
    # transition 401 moves by the width error of code 400, transition 402 is back on the line
    assert result.inl[401] - result.inl[400] == pytest.approx(first - 1, abs=1e-3)
    assert result.inl[402] - result.inl[400] == pytest.approx(0, abs=1e-3)
    assert result.inl_lsb == pytest.approx(0.5, abs=2e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_largest_dnl_of_either_sign_is_picked(sign):
    # +-0.25 at codes 200 and 201, -+0.45 at codes 800 and 801 (with sign -1, the reverse)
    widths = {200: 1 + sign * 0.25, 201: 1 - sign * 0.25, 800: 1 - sign * 0.45, 801: 1 + sign * 0.45}
    result = linearity.code_density(ramp_codes(widths))
    assert result.dnl[800] == pytest.approx(-sign * 0.45, abs=1e-9)
    assert result.dnl_lsb == pytest.approx(0.45, abs=1e-9)


@pytest.mark.parametrize("peak", [1.5, -1.5])
def test_quadratic_bow(peak):
    # Transition k moves by peak (1 - u^2), u = (k - 512) / 511. The best line through the
    # bow sits at peak (1 - m), m being the mean of u^2 over the 1023 transitions, so the INL
    # is peak m in the middle and peak (m - 1) at both ends.
    mean_square = 512 / (3 * 511)
    result = linearity.code_density(ramp_codes(bow=lambda code: peak * (1 - ((code - 512) / 511) ** 2)))
    assert result.inl[512] == pytest.approx(peak * mean_square, abs=0.02)
    assert result.inl[1] == pytest.approx(peak * (mean_square - 1), abs=0.02)
    assert result.inl[TOP] == pytest.approx(peak * (mean_square - 1), abs=0.02)
    assert result.inl_lsb == pytest.approx(abs(peak) * (1 - mean_square), abs=0.02)
    assert result.dnl_lsb < 0.03


def test_gain_and_offset_are_not_judged():
    steep = linearity.code_density(ramp_codes(per_lsb=40, overdrive=3.0))
    shifted = linearity.code_density(ramp_codes(per_lsb=200, overdrive=40.0))
    assert steep.inl_lsb == pytest.approx(0, abs=1e-9) and shifted.inl_lsb == pytest.approx(0, abs=1e-9)


def test_too_few_hits_per_code():
    assert linearity.code_density(ramp_codes(per_lsb=20)).hits_per_code == pytest.approx(20)
    with pytest.raises(ValueError, match="hits per inner code"):
        linearity.code_density(ramp_codes(per_lsb=19))


def test_too_few_codes_in_the_record():
    with pytest.raises(ValueError):
        linearity.code_density(list(range(TOP + 1)) * 5)


@pytest.mark.parametrize("entry", ["51x2", "", "512.5", "0x200", 512.0, 511.5, None, True])
def test_garbled_entry(entry):
    codes = [str(code) for code in ramp_codes(per_lsb=20)]
    codes[5000] = entry
    with pytest.raises(ValueError, match="entry 5001"):
        linearity.code_density(codes)


@pytest.mark.parametrize("code", [-1, 1024])
def test_code_out_of_range(code):
    codes = ramp_codes(per_lsb=20)
    codes[100] = code
    with pytest.raises(ValueError, match="outside"):
        linearity.code_density(codes)


def test_empty_record():
    for record in ([], "", "\n"):
        with pytest.raises(ValueError):
            linearity.code_density(record)


def test_text_record_reads_like_a_list():
    codes = ramp_codes({10: 0.5, 11: 1.5}, per_lsb=20)
    text = "\n".join(f" {code}" for code in codes) + "\n"
    assert linearity.code_density(text).dnl == linearity.code_density(codes).dnl


# SNDR
def test_ideal_quantized_sine_gives_the_textbook_sndr():
    # 6.02 N + 1.76 dB for a full-scale sine, here 511.5 LSB of amplitude: 10 log10(6 * 511.5^2)
    codes = quantized_sine(4096, 1021, 511.5)
    assert min(codes) == 0 and max(codes) == TOP
    assert linearity.sndr_db(codes, 1021) == pytest.approx(10 * math.log10(6 * 511.5 ** 2), abs=0.2)
    assert linearity.sndr_db(codes, 1021) == pytest.approx(61.96, abs=0.2)


def test_sine_with_known_noise():
    # 1.5 LSB rms of noise before the quantizer: noise power 1.5^2 + 1/12 LSB^2 against 500^2 / 2
    codes = quantized_sine(16384, 4093, 500.0, noise_lsb=1.5)
    expected = 10 * math.log10(500.0 ** 2 / 2 / (1.5 ** 2 + 1 / 12))
    assert expected == pytest.approx(47.3, abs=0.1)
    assert linearity.sndr_db(codes, 4093) == pytest.approx(expected, abs=0.2)


def test_sndr_of_a_small_sine_drops_with_its_amplitude():
    full = linearity.sndr_db(quantized_sine(4096, 1021, 511.5), 1021)
    half = linearity.sndr_db(quantized_sine(4096, 1021, 255.75), 1021)
    assert full - half == pytest.approx(20 * math.log10(2), abs=0.3)


def test_sndr_refuses_a_record_whose_signal_is_elsewhere():
    codes = quantized_sine(4096, 1021, 400.0)
    with pytest.raises(ValueError, match="signal bin"):
        linearity.sndr_db(codes, 1019)


@pytest.mark.parametrize("count, cycles", [(4096, 1024), (4096, 1022), (3000, 1005), (4096, 0), (4096, 2048), (4096, 3001)])
def test_sndr_refuses_a_record_that_is_not_coherent(count, cycles):
    codes = quantized_sine(count, cycles, 400.0)
    with pytest.raises(ValueError):
        linearity.sndr_db(codes, cycles)


def test_sndr_refuses_a_record_too_short_for_noise():
    with pytest.raises(ValueError, match="no bin"):
        linearity.sndr_db([600, 400, 400], 1)


def test_sndr_refuses_garbled_codes():
    codes = [str(code) for code in quantized_sine(4096, 1021, 400.0)]
    codes[17] = "5I2"
    with pytest.raises(ValueError, match="entry 18"):
        linearity.sndr_db(codes, 1021)
    with pytest.raises(ValueError):
        linearity.sndr_db([], 1)


def test_range_that_stops_short_of_code_zero():
    codes = [max(code, 1) for code in ramp_codes()]
    result = linearity.code_density(codes)
    assert (result.lowest, result.highest) == (1, TOP)
    assert 1 not in result.dnl and result.dnl[2] == pytest.approx(0, abs=1e-12)
    assert result.dnl_lsb == pytest.approx(0, abs=1e-12)
    assert result.missing == []


def test_range_that_stops_short_of_the_top_code():
    codes = [min(code, TOP - 2) for code in ramp_codes()]
    result = linearity.code_density(codes)
    assert (result.lowest, result.highest) == (0, TOP - 2)
    assert sorted(result.inl)[-1] == TOP - 2


def test_ramp_that_does_not_overdrive_is_refused():
    codes = [code for code in ramp_codes(overdrive=5.0) if code != 0] + [0] * 10
    with pytest.raises(ValueError, match="overdrive"):
        linearity.code_density(codes)


# CODE RANGE
def test_full_range_cuts_nothing():
    assert linearity.check_code_range(0, TOP) == (0, 0)


@pytest.mark.parametrize("lowest, highest, cut", [(1, TOP, (1, 0)), (0, TOP - 1, (0, 1))])
def test_one_code_cut_at_either_end_is_an_offset(lowest, highest, cut):
    assert linearity.check_code_range(lowest, highest) == cut


@pytest.mark.parametrize("lowest, highest", [(2, TOP), (0, TOP - 2), (1, TOP - 1)])
def test_more_cut_codes_than_an_offset_explains_fail(lowest, highest):
    with pytest.raises(ValueError, match="short of code 0"):
        linearity.check_code_range(lowest, highest)


def test_cut_codes_count_each_end_on_its_own():
    assert linearity.cut_codes(3, TOP - 5) == (3, 5)
    assert linearity.cut_codes(5, TOP - 3) == (5, 3)


def test_cut_codes_of_a_density_record():
    result = linearity.code_density([max(code, 1) for code in ramp_codes()])
    assert linearity.check_code_range(result.lowest, result.highest) == (1, 0)
    result = linearity.code_density([min(max(code, 1), TOP - 1) for code in ramp_codes()])
    with pytest.raises(ValueError):
        linearity.check_code_range(result.lowest, result.highest)


@pytest.mark.parametrize("lowest, highest", [(None, TOP), (0, None), (0.0, TOP), (0, "1023"), (True, TOP),
                                             (TOP, 0), (5, 5), (-1, TOP), (0, TOP + 1)])
def test_garbled_end_codes_fail(lowest, highest):
    with pytest.raises(ValueError):
        linearity.check_code_range(lowest, highest)
