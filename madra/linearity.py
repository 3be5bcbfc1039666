"""Linearity figures of converted codes."""

import math
import numbers
import re
from dataclasses import dataclass

import numpy as np


def best_line(inputs, codes):
    """Least-squares line code = gain * input + offset through the points."""
    if len(inputs) != len(codes):
        raise ValueError(f"{len(inputs)} inputs but {len(codes)} codes")
    if len(inputs) < 3:
        raise ValueError("a best line needs at least three points")
    for value in (*inputs, *codes):
        if not math.isfinite(value):
            raise ValueError(f"not a finite number: {value}")
    count = len(inputs)
    mean_x = sum(inputs) / count
    mean_y = sum(codes) / count
    sxx = sum((x - mean_x) ** 2 for x in inputs)
    if sxx == 0:
        raise ValueError("all inputs are equal")
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in zip(inputs, codes))
    gain = sxy / sxx
    return gain, mean_y - gain * mean_x


def line_error_lsb(inputs, codes):
    """Largest distance of a code from the least-squares line, in codes (LSB)."""
    gain, offset = best_line(inputs, codes)
    return max(abs(code - (gain * x + offset)) for x, code in zip(inputs, codes))


def rms_difference(first, second):
    """Root-mean-square difference of two equal-length code lists."""
    if len(first) != len(second) or not first:
        raise ValueError("the code lists differ in length or are empty")
    return math.sqrt(sum((a - b) ** 2 for a, b in zip(first, second)) / len(first))


# CODE DENSITY
BITS = 10
LEAST_HITS = 20               # average hits per inner code, for 0.05 LSB of DNL resolution


def read_codes(record, bits=BITS):
    """Output codes from a list of integers or text lines; anything else is an error."""
    if isinstance(record, str):
        record = record.splitlines()
    codes = []
    for number, entry in enumerate(record, start=1):
        if isinstance(entry, str):
            text = entry.strip()
            if not re.fullmatch(r"[+-]?\d+", text):
                raise ValueError(f"entry {number} is not an integer code: {entry!r}")
            code = int(text)
        elif isinstance(entry, numbers.Integral) and not isinstance(entry, bool):
            code = int(entry)
        else:
            raise ValueError(f"entry {number} is not an integer code: {entry!r}")
        if not 0 <= code < 2 ** bits:
            raise ValueError(f"entry {number} is code {code}, outside 0 to {2 ** bits - 1}")
        codes.append(code)
    if not codes:
        raise ValueError("the record holds no codes")
    return codes


@dataclass
class CodeDensity:
    """DNL per inner code and INL per transition level, both in LSB."""
    dnl: dict               # code k: width of k over the mean inner width, less 1
    inl: dict               # code k: transition level T[k] into k from k - 1, off the best line
    hits_per_code: float
    lowest: int = 0         # the end codes, which take the overdrive
    highest: int = 2 ** BITS - 1

    @property
    def dnl_lsb(self):
        return max(abs(value) for value in self.dnl.values())

    @property
    def inl_lsb(self):
        return max(abs(value) for value in self.inl.values())

    @property
    def missing(self):
        return [code for code, value in self.dnl.items() if value == -1.0]


def code_density(record, bits=BITS):
    """INL and DNL from the code histogram of a slow linear ramp that overdrives both ends
    (the code-density test of IEEE Std 1241).

    The end codes take the overdrive, so they are left out and the inner codes set the
    mean code width (one LSB). The end codes are the lowest and highest codes of the
    record: 0 and 2^bits - 1 unless the converter's digital range stops short of them
    (a calibrated offset moves the whole range), in which case the codes beyond are
    out of range rather than missing, and the caller reports the range. Transition
    level T[k], between codes k - 1 and k, is the sum of the widths of the inner codes
    below k. The INL is the distance of T[k] from its least-squares line over k, in
    units of that line's slope, so offset and gain error are not judged. A positive
    INL is a transition at a higher input than the line puts it. A missing code has a
    DNL of -1. Each end code must hold at least the mean hits of an inner code, or
    the ramp did not overdrive and the record is refused.
    """
    codes = read_codes(record, bits)
    top = 2 ** bits - 1
    hits = [0] * (top + 1)
    for code in codes:
        hits[code] += 1
    lowest, highest = min(codes), max(codes)
    if highest - lowest < 3:
        raise ValueError(f"the record spans codes {lowest} to {highest} only")

    inner = range(lowest + 1, highest)
    mean_hits = sum(hits[code] for code in inner) / len(inner)
    if mean_hits < LEAST_HITS:
        raise ValueError(f"{mean_hits:.1f} hits per inner code on average, under the {LEAST_HITS} "
                         f"that resolve DNL to {1 / LEAST_HITS:.2f} LSB")
    for end in (lowest, highest):
        if hits[end] < mean_hits:
            raise ValueError(f"end code {end} holds {hits[end]} hits, under the {mean_hits:.1f} of an "
                             "inner code, so the ramp does not overdrive it")
    dnl = {code: hits[code] / mean_hits - 1.0 for code in inner}

    # TRANSITION LEVELS
    levels = {}
    below = 0.0
    for code in range(lowest + 1, highest + 1):
        levels[code] = below
        if code < highest:
            below += hits[code] / mean_hits
    slope, offset = best_line(list(levels), list(levels.values()))
    inl = {code: (level - (slope * code + offset)) / slope for code, level in levels.items()}
    return CodeDensity(dnl, inl, mean_hits, lowest, highest)


# CODE RANGE
# A calibrated offset under one LSB shifts the digital range by at most one code, so a ramp may
# miss code 0 or the top code, never more than one of them.
MOST_CUT_CODES = 1


def cut_codes(lowest, highest, bits=BITS):
    """Codes the record never reaches below its lowest and above its highest end code."""
    top = 2 ** bits - 1
    for value in (lowest, highest):
        if isinstance(value, bool) or not isinstance(value, numbers.Integral):
            raise ValueError(f"an end code is {value!r}, not an integer")
    if not 0 <= lowest < highest <= top:
        raise ValueError(f"end codes {lowest} and {highest} are not a range within 0 to {top}")
    return lowest, top - highest


def check_code_range(lowest, highest, bits=BITS, most=MOST_CUT_CODES):
    """The cut codes at the low and high end; more in all than an offset can explain is an error."""
    low, high = cut_codes(lowest, highest, bits)
    if low + high > most:
        raise ValueError(f"the record stops {low} codes short of code 0 and {high} short of code "
                         f"{2 ** bits - 1}, more than the {most} that an offset under one LSB explains")
    return low, high


# SNDR
def sndr_db(record, cycles, bits=BITS):
    """SNDR of a coherently sampled sine of the given number of cycles in the record.

    The signal is bin cycles (and its image), DC is left out, and every other bin
    counts as noise and distortion.
    """
    codes = read_codes(record, bits)
    count = len(codes)
    if not 0 < cycles < count / 2:
        raise ValueError(f"{cycles} cycles do not fit a record of {count} codes")
    if math.gcd(cycles, count) != 1:
        raise ValueError(f"{cycles} cycles in {count} codes share a factor, so the record is not coherent")

    power = np.abs(np.fft.fft(np.array(codes, dtype=float))) ** 2
    power[0] = 0.0
    signal = power[cycles] + power[count - cycles]
    others = power.copy()
    others[[cycles, count - cycles]] = 0.0
    if others.max() >= power[cycles]:
        strongest = int(np.argmax(others[: count // 2 + 1]))
        raise ValueError(f"bin {strongest} is at least as strong as the signal bin {cycles}")
    if not others.sum() > 0:
        raise ValueError("the record has no bin besides DC and the signal")
    return 10.0 * math.log10(signal / others.sum())
