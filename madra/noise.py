"""The noise bench: input-referred noise of the converter, a .noise estimate.

ngspice has no periodic noise analysis, so the clocked stage is taken in its two
static configurations. The sampling phase (op-amp in unity gain, rst and smp on) is
integrated across the sampling capacitors: this holds the switches' kT/C and the
op-amp noise that the opening of rst freezes on C1 + C2. The amplify phase is
integrated at the output and divided by the stage gain of 2. Stage B and the later
residues add the same again, each halved: a factor 4/3 on the variance.
"""

import math
import os
import sys
from pathlib import Path

from madra import ngspice

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
LSB_V = 1.6 / 1024
LATER_RESIDUES = 4.0 / 3.0
BAND_HZ = (1e4, 1e10)         # the auto-zero of the sampling phase removes noise well below 10 kHz
SOURCE_OHM = 100.0
SAMPLING_F = 1e-12            # C1 + C2 of one side
LIMIT_LSB = 0.3

STAGE_CONTROLS = ["rst", "smp", "c1r", "c1z", "c2z", "amp", "dp", "dn"]


def control_sources(prefix, on, vdd_name="vdd"):
    """Static gate levels for every switch pair of one MDAC instance."""
    lines = []
    for name in STAGE_CONTROLS:
        high, low = ("{vdd}", "0") if name in on else ("0", "{vdd}")
        lines.append(f"V{prefix}{name} {prefix}{name} 0 {high}")
        lines.append(f"V{prefix}{name}b {prefix}{name}b 0 {low}")
    return lines


def mdac_line(instance, prefix, inp, inn, outp, outn, fbp, fbn, ibias):
    ports = " ".join(f"{prefix}{name} {prefix}{name}b" for name in STAGE_CONTROLS)
    return f"X{instance} {inp} {inn} {outp} {outn} {fbp} {fbn} vrefp vrefn vcm {ibias} {ports} vdd vss madra_mdac"


def deck(phase, header, netlist):
    """One .noise deck on stage X in the given phase, loaded by stage Y sampling its output."""
    lines = [f"madra noise, {phase} phase", f'.include "{header}"', f'.include "{netlist}"', ""]

    lines += ["* SUPPLIES AND REFERENCES",
              "Vsup vdd_src 0 {vdd}", "Rsup vdd_src vdd 0.5", "Vss vss 0 0",
              "Vrp vrefp_src 0 {vrefp}", "Rrp vrefp_src vrefp 50",
              "Vrn vrefn_src 0 {vrefn}", "Rrn vrefn_src vrefn 50",
              "Vcm vcm_src 0 {vcm}", "Rcm vcm_src vcm 50",
              "Xbias ibx iby vss ready vdd vss madra_bias",
              "Xready ready vss vss vdd vdd ready_b sky130_fd_sc_hd__inv_1", "Cready ready vss 20f", ""]

    lines += ["* INPUT, HALF A VOLT DIFFERENTIAL ABOUT VCM, FROM 100 OHM PER LEG",
              "Vinp inp_src 0 dc {vcm+0.25} ac 1", f"Rinp inp_src inp {SOURCE_OHM}",
              "Vinn inn_src 0 dc {vcm-0.25}", f"Rinn inn_src inn {SOURCE_OHM}", ""]

    if phase == "sampling":
        on = {"rst", "smp"}
    else:
        on = {"amp", "c2z"}
    lines += ["* STAGE UNDER TEST", mdac_line("a", "a", "inp", "inn", "outp", "outn", "outp", "outn", "ibx")]
    lines += control_sources("a", on)

    lines += ["", "* NEXT STAGE, SAMPLING THE OUTPUT, AND TWO COMPARATORS",
              mdac_line("b", "b", "outp", "outn", "boutp", "boutn", "boutp", "boutn", "iby")]
    lines += control_sources("b", {"rst", "smp"})
    lines += ["Xladder vrefp vrefn th_hi th_lo vss madra_ladder",
              "Xcmp_hi outp outn th_hi th_lo vss qh qhb vdd vss madra_comparator",
              "Xcmp_lo outp outn th_lo th_hi vss ql qlb vdd vss madra_comparator", ""]

    if phase == "sampling":
        # charge frozen on C1 + C2 when rst opens, as a voltage across equal C1 and C2
        lines += ["* PROBE: SAMPLED NOISE ACROSS THE CAPACITORS (MEASUREMENT ONLY, NOISELESS)",
                  "Bq q 0 V = (v(xa.sump) - 0.5*(v(xa.b1p) + v(xa.b2p))) - (v(xa.sumn) - 0.5*(v(xa.b1n) + v(xa.b2n)))",
                  "Rq q 0 1e9 noisy=0"]
        output = "v(q)"
    else:
        # The summing nodes float in the amplify phase. 100 Mohm of noiseless resistance to the
        # outputs sets their DC level; 1 Tohm let 10 pA of switch leakage at 85 C pull them out
        # of the input range.
        lines += ["* DC PATH FOR THE FLOATING SUMMING NODES (BENCH ONLY, NOISELESS)",
                  "Rdcp xa.sump outp 1e8 noisy=0", "Rdcn xa.sumn outn 1e8 noisy=0"]
        output = "v(outp,outn)"

    low, high = BAND_HZ
    lines += ["", ".control", "set num_threads=1", f"noise {output} Vinp dec 20 {low:g} {high:g}",
              "setplot noise2", "print onoise_total", ".endc", ".end", ""]
    return "\n".join(lines)


def resistor_deck(header):
    """A lone res_high_po of about 17 kohm, to show that the kit's poly resistors make thermal noise here."""
    return "\n".join(["madra noise, poly resistor check", f'.include "{header}"',
                      "Vb b 0 dc 0 ac 1", "XR b a 0 sky130_fd_pr__res_high_po w=0.35 l=16",
                      "Ca a 0 1p", ".control", "set num_threads=1",
                      "noise v(a) Vb lin 2 1k 2k", "setplot noise1", "let poly_density = onoise_spectrum[0]",
                      "print poly_density", ".endc", ".end", ""])


def total_input_noise_v(sampled_v, amplify_out_v, stage_gain=2.0):
    """Input-referred rms noise of the whole conversion from one stage's two phases."""
    if sampled_v <= 0 or amplify_out_v <= 0:
        raise ValueError("a noise figure is zero or negative, so its run measured nothing")
    return math.sqrt(LATER_RESIDUES * (sampled_v ** 2 + (amplify_out_v / stage_gain) ** 2))


def kt_over_c_v(temperature_c, capacitance_f):
    """Differential kT/C of two sampling capacitors, one per side."""
    return math.sqrt(2 * BOLTZMANN * (temperature_c + 273.15) / capacitance_f)


def bounded_sampled_v(simulated_v, ktc_v):
    """The sampled term, never below kT/C, and whether kT/C was taken."""
    for name, value in (("simulated sampled term", simulated_v), ("kT/C", ktc_v)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"the {name} is {value!r}, not a positive number")
    if simulated_v < ktc_v:
        return ktc_v, True
    return simulated_v, False


# The .noise band leaves the sampled term of a lone switch at 0.83 of kT/C's variance, so kT/C
# bounds the sampled term from below.
def figures(sampled_v, amplify_out_v, temperature_c):
    """Every printed figure of the bench from the two phases' rms (V) at a temperature."""
    ktc = kt_over_c_v(temperature_c, SAMPLING_F)
    sampled, from_ktc = bounded_sampled_v(sampled_v, ktc)
    total = total_input_noise_v(sampled, amplify_out_v)
    return {"sampled_uv": sampled_v * 1e6, "ktc_uv": ktc * 1e6, "sampled_to_ktc": sampled_v / ktc,
            "sampled_used_uv": sampled * 1e6, "sampled_from_ktc": int(from_ktc),
            "amplify_out_uv": amplify_out_v * 1e6, "input_uv": total * 1e6, "input_lsb": total / LSB_V,
            "input_margin_lsb": LIMIT_LSB - total / LSB_V}


def input_noise(folder, header, netlist, temperature):
    """Run the noise decks in folder: the input-referred total and the figures it comes from (V, V/rtHz)."""
    results = {}
    for phase in ("sampling", "amplify"):
        path = folder / f"noise_{phase}.sp"
        path.write_text(deck(phase, header, netlist))
        text = ngspice.run(path, folder, f"noise_{phase}.log")
        results[phase] = ngspice.measures(text, ["onoise_total"])["onoise_total"]

    path = folder / "noise_resistor.sp"
    path.write_text(resistor_deck(header))
    text = ngspice.run(path, folder, "noise_resistor.log")
    density = ngspice.measures(text, ["poly_density"])["poly_density"]
    floor = math.sqrt(4 * BOLTZMANN * (temperature + 273.15) * 5e3)
    if not density > floor:
        raise ngspice.SimulationError(f"a 17 kohm res_high_po shows {density:.3g} V/rtHz, below the thermal noise of 5 kohm")

    results["poly_density"] = density
    results["figures"] = figures(results["sampling"], results["amplify"], temperature)
    results["input"] = results["figures"]["input_uv"] * 1e-6
    return results


def main():
    temperature = float(os.environ["SIGNOFF_TEMP"])
    results = input_noise(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                          temperature)
    print(f"poly_nv = {results['poly_density'] * 1e9:.2f}")
    values = results["figures"]
    if values["sampled_from_ktc"]:
        print(f"the sampled term is kT/C: {values['sampled_uv']:.2f} uV simulated, under {values['ktc_uv']:.2f} uV")
    else:
        print(f"the sampled term is the simulated one: {values['sampled_uv']:.2f} uV, over kT/C at {values['ktc_uv']:.2f} uV")
    for name in ("sampled_uv", "ktc_uv", "sampled_used_uv", "amplify_out_uv", "input_uv"):
        print(f"{name} = {values[name]:.2f}")
    print(f"sampled_to_ktc = {values['sampled_to_ktc']:.4f}")
    print(f"sampled_from_ktc = {values['sampled_from_ktc']}")
    print(f"input_lsb = {values['input_lsb']:.4f}")
    print(f"input_margin_lsb = {values['input_margin_lsb']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
