"""Block simulations that give the real-number model its parameters at one corner."""

import math
import os
import re
import resource
import shutil
import sys
from pathlib import Path

from madra import ngspice, noise

ROOT = Path(__file__).resolve().parent.parent
RESIDUE_DECK = ROOT / "benches" / "residue.sp"
COMPARATOR_DECK = ROOT / "benches" / "comparator.sp"
STARTUP_DECK = ROOT / "benches" / "startup.sp"

PARAMETER_NAMES = ["vref", "gain_a", "gain_b", "ratio_a", "ratio_b", "offset_a", "offset_b",
                   "comparator_hi_a", "comparator_lo_a", "comparator_hi_b", "comparator_lo_b",
                   "comparator_hi_x", "comparator_lo_x", "noise_v"]

# REFERENCE
# The converter's references come through the benches' 50 ohm sources, and the threshold ladder
# draws its current through them, so the converter sees Vref about 0.6 mV low.
REFERENCE_OHM = 50.0
REFERENCE_DECK = f"""madra reference at the converter's pins
Vrefp_src vrefp_src 0 {{vrefp}}
Rrefp vrefp_src vrefp {REFERENCE_OHM}
Vrefn_src vrefn_src 0 {{vrefn}}
Rrefn vrefn_src vrefn {REFERENCE_OHM}
Xladder vrefp vrefn th_hi th_lo 0 madra_ladder
.control
set num_threads=1
op
let reference = v(vrefp) - v(vrefn)
echo "reference_v = $&reference"
.endc
.end
"""

# The residue deck works the figures out itself; its printed gain and ratio must agree with ours.
ECHO_TOLERANCE = 1e-5
STARTUP_RUN_US = 40.0         # the start-up deck's record; an output that never settles reads this or more
DECISION_FLAGS = {"dp1": 1, "dn1": -1, "dz1": 0}

# MIM UNIT MISMATCH
MIM_CELL = "sky130_fd_pr__cap_mim_m3_1"
KIT_MODELS = {
    # model set under libs.tech: (file that brings in the MIM subcircuit, files of nominal parameters)
    "ngspice": ("capacitors/sky130_fd_pr__model__cap_mim.model.spice",
                ["sky130_fd_pr__model__r+c.model.spice", "r+c/res_typical__cap_typical.spice"]),
    "combined": ("continuous/models_capacitors.spice",
                 ["continuous/models_global.spice", "continuous/parameters_cap_nom.spice"]),
}


class ParameterError(ngspice.SimulationError):
    pass


# DECKS
def bench_deck(text, header, netlist, params=None):
    """A deck of benches/ as signoff would run it: its title, the corner's header and the cells, then its body."""
    title, _, body = text.partition("\n")
    lines = [title, f'.include "{header}"']
    lines += [f".param {name}={value:.6g}" for name, value in (params or {}).items()]
    lines += [f'.include "{netlist}"', body]
    return "\n".join(lines)


def fresh_folder(folder, name):
    place = folder / name
    if place.exists():
        shutil.rmtree(place)
    place.mkdir(parents=True)
    return place


def run_deck(folder, name, text):
    """Run one deck in a fresh subfolder of folder and return its log."""
    place = fresh_folder(folder, name)
    path = place / f"{name}.sp"
    path.write_text(text)
    return ngspice.run(path, place, f"{name}.log")


# BIAS
def bias_current(log):
    """The generator's settled output current into an op-amp's bias diode, from the start-up deck's log."""
    found = dict(re.findall(r"output (\w+) ends at (\S+) A", log))
    if "fast_a" not in found:
        raise ParameterError("the start-up deck printed no final current for output fast_a")
    current = float(found["fast_a"])
    time_us = ngspice.measures(log, ["time_us"])["time_us"]
    if not current > 1e-6 or not time_us < STARTUP_RUN_US:
        raise ParameterError(f"the bias generator did not start: {current:.3g} A, settled at {time_us:.3g} us")
    return current


# RESIDUE
def residue_cases(deck_text):
    """Input and decision of every residue_case instance of the residue deck, by case name."""
    cases = {}
    for line in deck_text.splitlines():
        words = line.split()
        if len(words) < 2 or not words[0].upper().startswith("X") or "residue_case" not in words:
            continue
        settings = dict(word.split("=", 1) for word in words[words.index("residue_case") + 1:] if "=" in word)
        decisions = [DECISION_FLAGS[flag] for flag in DECISION_FLAGS if float(settings.get(flag, 0)) == 1]
        if len(decisions) != 1 or "vin" not in settings:
            raise ParameterError(f"residue case {words[0]} does not set vin and exactly one decision")
        cases[words[0][1:].lower()] = (float(settings["vin"]), decisions[0])
    if len(cases) != 3:
        raise ParameterError(f"the residue deck has {len(cases)} cases, not three")
    return cases


def fit_residues(cases, residues, vref):
    """G, a and the output offset of r = G ((2 + a) v - (1 + a) d vref) + offset through three residues.

    With slope = G (2 + a) and step = G (1 + a), every residue is slope v - step vref d + offset,
    three linear equations in slope, step and offset.
    """
    rows = [[vin, -vref * decision, 1.0, residues[name]] for name, (vin, decision) in cases.items()]
    for column in range(3):
        pivot = max(range(column, 3), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-12:
            raise ParameterError("the residue cases do not fix gain, ratio and offset")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(3):
            if row != column:
                scale = rows[row][column] / rows[column][column]
                rows[row] = [a - scale * b for a, b in zip(rows[row], rows[column])]
    slope, step, offset = (rows[index][3] / rows[index][index] for index in range(3))
    gain = slope - step
    return gain, step / gain - 1.0, offset


def residue_parameters(log, deck_text):
    cases = residue_cases(deck_text)
    names = [f"r_{name}" for name in cases] + ["vref", "gain", "ratio_error"]
    values = ngspice.measures(log, names)
    residues = {name: values[f"r_{name}"] for name in cases}
    gain, ratio, offset = fit_residues(cases, residues, values["vref"])
    if abs(gain - values["gain"]) > ECHO_TOLERANCE or abs(ratio - values["ratio_error"]) > ECHO_TOLERANCE:
        raise ParameterError(f"gain {gain:.6f} and ratio {ratio:.6g} disagree with the deck's own "
                             f"{values['gain']:.6f} and {values['ratio_error']:.6g}")
    return gain, ratio, offset


# CORNER PARAMETERS
def model_parameters(folder=None, with_noise=True, environ=None):
    """The model's parameters at the bench's corner, each deck run in its own subfolder of folder.

    The residue deck runs on the bench's core netlist with the bias current that the
    start-up deck's generator settles to in this run. Stage B takes stage A's core figures, and all
    three comparator pairs take the one pair of the comparator deck.
    """
    environ = os.environ if environ is None else environ
    folder = Path(folder or environ["SIGNOFF_DIR"]).resolve()
    header, netlist = environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"]
    if re.search(r"^\s*\.param\s+ibias\b", Path(header).read_text(), re.I | re.M):
        raise ParameterError("the corner sets ibias itself; it must come from the bias generator of this run")

    # BIAS GENERATOR
    log = run_deck(folder, "startup", bench_deck(STARTUP_DECK.read_text(), header, netlist))
    ibias = bias_current(log)
    print(f"ibias = {ibias:.6g}")

    # STAGE CORE
    deck_text = RESIDUE_DECK.read_text()
    log = run_deck(folder, "residue", bench_deck(deck_text, header, netlist, {"ibias": ibias}))
    gain, ratio, offset = residue_parameters(log, deck_text)

    # COMPARATORS
    log = run_deck(folder, "comparator", bench_deck(COMPARATOR_DECK.read_text(), header, netlist))
    trips = ngspice.measures(log, ["offset_hi_mv", "offset_lo_mv"])

    # REFERENCE AS THE CONVERTER SEES IT
    log = run_deck(folder, "reference", bench_deck(REFERENCE_DECK, header, netlist))
    parameters = {"vref": ngspice.measures(log, ["reference_v"])["reference_v"]}
    for stage in "ab":
        parameters.update({f"gain_{stage}": gain, f"ratio_{stage}": ratio, f"offset_{stage}": offset})
    for pair in "abx":
        parameters[f"comparator_hi_{pair}"] = trips["offset_hi_mv"] * 1e-3
        parameters[f"comparator_lo_{pair}"] = trips["offset_lo_mv"] * 1e-3

    # NOISE
    if with_noise:
        place = fresh_folder(folder, "noise")
        parameters["noise_v"] = noise.input_noise(place, header, netlist, float(environ["SIGNOFF_TEMP"]))["input"]

    parameters = {name: parameters[name] for name in PARAMETER_NAMES if name in parameters}
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise ParameterError(f"{name} is {value}")
        print(f"{name} = {value:.8g}")
    return parameters


# CAPACITOR RATIO SPREAD
def kit_parameter(name, files):
    """Nominal value of a kit parameter: the constant that leads its definition, in SI units."""
    pattern = re.compile(rf"(?:^|[\s+]){re.escape(name)}\s*=\s*[{{']?\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(u?)",
                         re.I | re.M)
    for path in files:
        if match := pattern.search(path.read_text()):
            return float(match.group(1)) * (1e-6 if match.group(2) else 1.0)
    raise ValueError(f"no kit file of {', '.join(str(path) for path in files)} defines {name}")


def subcircuit(path, cell, seen=()):
    """Body of .subckt cell, from path or the files that it includes."""
    text = path.read_text()
    if match := re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends", text, re.I | re.M | re.S):
        return re.sub(r"\n\+", " ", match.group(1))
    for include in re.findall(r'^\.include\s+"?([^"\s]+)"?', text, re.I | re.M):
        child = (path.parent / include).resolve()
        if child not in seen and child.exists():
            try:
                return subcircuit(child, cell, (*seen, child))
            except ValueError:
                continue
    raise ValueError(f"{cell} is not defined in {path} or the files that it includes")


def mim_unit_sigma(width_um, length_um, models="ngspice", pdk_root=None):
    """Relative standard deviation of one MIM unit's capacitance in the kit's mismatch model.

    The kit draws a unit's mismatch as AGAUSS(0, spread, sigmas) times a coefficient over
    sqrt(wc lc mult), where wc and lc are the drawn sides grown by the kit's edge terms.
    """
    library = Path(pdk_root or os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / models
    entry, parameter_files = KIT_MODELS[models]
    body = subcircuit(library / entry, MIM_CELL)
    parameter_files = [library / name for name in parameter_files]

    grow = re.search(r"\bwc\s*=\s*[{']\s*w\s*((?:\+\s*\w+\s*\*\s*1e6\s*)+)[}']", body)
    term = re.search(r"MC_MM_SWITCH\s*\*\s*AGAUSS\(\s*0\s*,\s*([0-9.eE+-]+)\s*,"
                     r"\s*([0-9.eE+-]+)\s*\)\s*\*\s*(.+?)\s*/\s*sqrt\(\s*wc\s*\*\s*lc\s*\*\s*\w+\s*\)", body)
    if not grow or not term:
        raise ValueError(f"the {models} model of {MIM_CELL} has no edge growth or mismatch term in the known form")
    grow_um = sum(kit_parameter(name, parameter_files) * 1e6 for name in re.findall(r"(\w+)\s*\*\s*1e6", grow.group(1)))

    # The term multiplies the capacitor's own nominal value (a bracketed sum) or stands alone
    # inside a factor (1 + ...); either way what remains is the relative spread. A mismatch_factor
    # before it is 1 in every header that signoff writes.
    coefficient = float(term.group(1)) / float(term.group(2))
    for factor in re.findall(r"\([^()]*\)|[^*]+", term.group(3)):
        factor = factor.strip()
        if factor.startswith("("):
            if not re.fullmatch(r"\(\s*carea\s*\+\s*cperim\s*\)", factor):
                raise ValueError(f"unknown factor {factor} in the mismatch term of {MIM_CELL}")
        elif re.fullmatch(r"[0-9.]+(?:e[-+]?[0-9]+)?", factor, re.I):
            coefficient *= float(factor)
        else:
            coefficient *= kit_parameter(factor, parameter_files)
    return coefficient / math.sqrt((width_um + grow_um) * (length_um + grow_um))


def mdac_units(design=ROOT / "design" / "madra_mdac.spice", layout=ROOT / "layout" / "madra_mdac.tcl"):
    """Size of the MIM unit and the number of units in each of C1 and C2, from the core's netlist and layout."""
    units = {}
    sizes = set()
    for match in re.finditer(rf"^XC([12][PN])\d+\s+\S+\s+\S+\s+{MIM_CELL}\s+w=(\S+)\s+l=(\S+)", design.read_text(), re.M):
        units[match.group(1)] = units.get(match.group(1), 0) + 1
        sizes.add((float(match.group(2)), float(match.group(3))))
    drawn = {(float(w), float(l)) for w, l in re.findall(r"device cap_mim_m3_1 w (\S+) l (\S+)\]", layout.read_text())}
    if len(sizes) != 1 or sorted(units) != ["1N", "1P", "2N", "2P"] or len(set(units.values())) != 1:
        raise ValueError(f"C1 and C2 are not equal sets of one unit size: {units}, {sizes}")
    if not sizes <= drawn:
        raise ValueError(f"the netlist's unit {sizes} is not among the layout's MIM sizes {drawn}")
    (width, length), = sizes
    return width, length, units["1P"]


def mim_ratio_sigma(models="ngspice", pdk_root=None):
    """Standard deviation of a stage's ratio error a from the kit's MIM mismatch model.

    Each of C1 and C2 on each side is n units that draw their mismatch apart, so with a
    unit's relative spread s each capacitor spreads by s / sqrt(n), and one side's ratio
    C1/C2 by s sqrt(2 / n). The differential residue takes the mean of the two sides'
    ratio errors, which divides that by sqrt(2): sigma(a) = s / sqrt(n), s / 2 for the
    four units of the core. models names the kit's model set under libs.tech, ngspice
    by default or combined, the set that signoff's headers include.
    """
    width, length, count = mdac_units()
    return mim_unit_sigma(width, length, models, pdk_root) / math.sqrt(count)


def main():
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    model_parameters()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    finish = resource.getrusage(resource.RUSAGE_SELF)
    cpu = (children.ru_utime + children.ru_stime - start.ru_utime - start.ru_stime
           + finish.ru_utime + finish.ru_stime - own.ru_utime - own.ru_stime)
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
