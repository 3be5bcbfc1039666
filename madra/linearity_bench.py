"""The linearity bench: INL, DNL and SNDR of the real-number model at one corner.

Run by signoff once per corner. The model's parameters come from block simulations
made here, at the same corner and through the same netlist: the drawn core's
residues, one comparator pair and the noise estimate. The model then runs behind
the project's calibration logic with 2^8 averages.
"""

import csv
import math
import os
import sys
from pathlib import Path

from madra import blocks, linearity, model

AVERAGES_LOG2 = 8

# CODE DENSITY
# A ramp 2 % past both ends of the full scale gives about 31 samples a code.
RAMP_SAMPLES = 32768
RAMP_OVERDRIVE = 1.02

# SPECTRUM
# 1021 is prime, so the record is coherent and every sample falls on its own phase.
SINE_SAMPLES = 4096
SINE_CYCLES = 1021
SINE_AMPLITUDE = 0.99         # of the full scale, so the peaks stay inside the codes
NOISE_SEED = 1

# S2: ratio errors of three sigma of the MIM mismatch, in both stages and every sign
SIGMAS = 3.0
SIGNS = [(+1, +1), (+1, -1), (-1, +1), (-1, -1)]


def ramp(vref):
    low, high = -RAMP_OVERDRIVE * vref, RAMP_OVERDRIVE * vref
    step = (high - low) / RAMP_SAMPLES
    return [low + (index + 0.5) * step for index in range(RAMP_SAMPLES)]


def sine(vref):
    return [SINE_AMPLITUDE * vref * math.sin(2 * math.pi * SINE_CYCLES * index / SINE_SAMPLES)
            for index in range(SINE_SAMPLES)]


def code_density(folder, name, params):
    run = model.convert(folder / name, params, ramp(params["vref"]), avg_log2=AVERAGES_LOG2, noise=False)
    result = linearity.code_density(run.codes)
    with open(folder / f"{name}.csv", "w") as table:
        table.write("code,dnl_lsb,inl_lsb\n")
        for code in sorted(result.inl):
            dnl = f"{result.dnl[code]:.5f}" if code in result.dnl else ""
            table.write(f"{code},{dnl},{result.inl[code]:.5f}\n")
    print(f"{name}_inl_lsb = {result.inl_lsb:.4f}")
    print(f"{name}_dnl_lsb = {result.dnl_lsb:.4f}")
    print(f"{name}_lowest_code = {result.lowest}")
    print(f"{name}_highest_code = {result.highest}")
    low, high = linearity.cut_codes(result.lowest, result.highest)
    print(f"{name}_cut_low_codes = {low}")
    print(f"{name}_cut_high_codes = {high}")
    print(f"{name}_missing_codes = {len(result.missing)}")
    print(f"{name}_ratio_error_a = {run.ratio_error_a:.6f}")
    print(f"{name}_ratio_error_b = {run.ratio_error_b:.6f}")
    return result


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    params = blocks.model_parameters(folder / "blocks")
    quiet = dict(params, noise_v=0.0)

    # NOMINAL
    results = {"nominal": code_density(folder, "nominal", quiet)}

    # RATIO ERRORS OF THREE SIGMA
    sigma = blocks.mim_ratio_sigma()
    print(f"ratio_sigma = {sigma:.6f}")
    for sign_a, sign_b in SIGNS:
        name = f"ratio_{'p' if sign_a > 0 else 'n'}{'p' if sign_b > 0 else 'n'}"
        varied = dict(quiet, ratio_a=quiet["ratio_a"] + sign_a * SIGMAS * sigma,
                      ratio_b=quiet["ratio_b"] + sign_b * SIGMAS * sigma)
        results[name] = code_density(folder, name, varied)

    # CODE RANGE
    # The INL and DNL cover only the codes between the end codes; the code_range row bounds how
    # many codes a run may cut, by what an offset explains.
    cut = max(sum(linearity.cut_codes(result.lowest, result.highest)) for result in results.values())
    print(f"cut_codes = {cut}")
    print(f"cut_margin_codes = {linearity.MOST_CUT_CODES - cut}")
    for name, result in results.items():
        try:
            linearity.check_code_range(result.lowest, result.highest)
        except ValueError as error:
            print(f"run {name}: {error}")

    worst_inl = max(results, key=lambda name: results[name].inl_lsb)
    worst_dnl = max(results, key=lambda name: results[name].dnl_lsb)
    inl = results[worst_inl].inl_lsb
    dnl = results[worst_dnl].dnl_lsb
    print(f"inl_lsb = {inl:.4f}")
    print(f"inl_margin_lsb = {1.0 - inl:.4f}")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"dnl_margin_lsb = {0.5 - dnl:.4f}")
    (folder / "worst.txt").write_text(f"inl {worst_inl}\ndnl {worst_dnl}\n")

    # SPECTRUM WITH NOISE
    print(f"noise_seed = {NOISE_SEED}")
    run = model.convert(folder / "sine", params, sine(params["vref"]), avg_log2=AVERAGES_LOG2, noise=True,
                        seed=NOISE_SEED)
    with open(folder / "sine.csv", "w") as table:
        writer = csv.writer(table)
        writer.writerow(["sample", "code"])
        writer.writerows(enumerate(run.codes))
    sndr = linearity.sndr_db(run.codes, SINE_CYCLES)
    print(f"sndr_db = {sndr:.3f}")
    print(f"sndr_margin_db = {sndr - 58.0:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
