"""Behavioural model of the column and its converter."""
import json
import pathlib
import re

import numpy as np
from scipy.integrate import solve_ivp

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEVELS = ROOT / "benches" / "include" / "levels.spice"
BOLTZMANN = 1.380649e-23

# CDAC groups in units, from the sign decision down; bit 3 is split 7.5 and 8.5
GROUPS_P = (7.5, 4.0, 2.0, 1.0)
GROUPS_N = (8.5, 4.0, 2.0, 1.0)
OFFSET_UNITS = 0.25

# Offset that every decision after the sign sees, from the 7.5 and 8.5 unit bit-3 groups
LATER_OFFSET_UNITS = OFFSET_UNITS + (GROUPS_N[0] - GROUPS_P[0]) / 2

# cap_mim_m3_1 per instance: area and perimeter terms (fF/um2, fF/um) and the kit's mismatch,
# 2.8 % of the instance over the square root of its area in um2
MIM_AREA_F = 2.0e-15
MIM_PERIMETER_F = 0.19e-15
MIM_MISMATCH = 0.028
UNIT_SIDE_UM = 3.6

# Instance sides (um) of the switched DAC plates: the quarter-unit offset plate on TOPN, and
# each side's groups from bit 3 down
OFFSET_PLATE = (1.7,)
PLATES_P = ((3.6,) * 7 + (2.5,), (3.6,) * 4, (3.6,) * 2, (3.6,))
PLATES_N = ((3.6,) * 8 + (2.5,), (3.6,) * 4, (3.6,) * 2, (3.6,))

# Plates switched when the sign of s = -1 and of s = +1 is decided: the offset plate alone, then
# also the P bit-3 group and the N groups of bits 2 to 0, as the SAR leaves them for s = +1
SWITCHED_AT_SIGN = OFFSET_PLATE
SWITCHED_AT_LAST = OFFSET_PLATE + PLATES_P[0] + PLATES_N[1] + PLATES_N[2] + PLATES_N[3]

# Parameter file layout: a number, a list of numbers, or a pair of lists (BL, BLB)
NUMBER, LIST, PAIR = "number", "list", "pair"
REQUIRED = {
    "vdd": NUMBER, "temperature_k": NUMBER, "window_s": NUMBER,
    "cell": {"line_v": LIST, "current_a": PAIR, "vwl_gain_per_v": NUMBER, "vdd_gain_per_v": NUMBER},
    "line": {"kick_v": LIST, "ground_f_poly": PAIR, "coupling_f": NUMBER, "sampling_gain": NUMBER,
             "sampling_offset_v": NUMBER, "dac_unit_v": NUMBER, "top_f": NUMBER},
    "edge": {"held_v": LIST, "match_c": PAIR, "other_c": PAIR, "vwl_droop_v_16": NUMBER},
}
SPREAD = {"cell_sigma": NUMBER, "offset_sigma_v": NUMBER, "comparator_noise_v": NUMBER}
DECISION = {"offset_mean_v": NUMBER, "offset_sigma_v": NUMBER, "history_v": NUMBER}


class ModelError(Exception):
    pass


def _numbers(value):
    return isinstance(value, list) and len(value) >= 2 and all(
        isinstance(item, (int, float)) and not isinstance(item, bool) and np.isfinite(item) for item in value)


def check(parameters, required=REQUIRED, path="parameters"):
    if not isinstance(parameters, dict):
        raise ModelError(f"{path} is not a table")
    for key, kind in required.items():
        if key not in parameters:
            raise ModelError(f"{path}.{key} is missing")
        value = parameters[key]
        if isinstance(kind, dict):
            check(value, kind, f"{path}.{key}")
        elif kind == NUMBER and not _numbers([value, 0.0]):
            raise ModelError(f"{path}.{key} is not a number")
        elif kind == LIST and not _numbers(value):
            raise ModelError(f"{path}.{key} is not a list of numbers")
        elif kind == PAIR and not (isinstance(value, list) and len(value) == 2 and all(map(_numbers, value))):
            raise ModelError(f"{path}.{key} is not a pair of lists of numbers")


def load_parameters(path):
    try:
        parameters = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read parameters from {path}: {error}") from error
    check(parameters)
    return parameters


def typed_lsb(path=LEVELS):
    match = re.search(r"^\.param\s+lsb\s*=\s*([0-9.eE+-]+)", pathlib.Path(path).read_text(), re.MULTILINE)
    if not match:
        raise ModelError(f"no lsb in {path}")
    return float(match.group(1))


class Column:
    """Sixteen cells discharging a coupled pair of lines for one window."""

    def __init__(self, parameters):
        check(parameters)
        self.vdd = parameters["vdd"]
        self.kelvin = parameters["temperature_k"]
        self.window = parameters["window_s"]
        cell, line, edge = parameters["cell"], parameters["line"], parameters["edge"]
        order = np.argsort(cell["line_v"])
        self.iv_volts = np.asarray(cell["line_v"], float)[order]
        self.iv_amps = [np.asarray(curve, float)[order] for curve in cell["current_a"]]
        self.vwl_gain = cell["vwl_gain_per_v"]
        self.vdd_gain = cell["vdd_gain_per_v"]
        self.kick = np.asarray(line["kick_v"], float)
        self.ground_poly = [np.asarray(poly, float) for poly in line["ground_f_poly"]]
        self.coupling = line["coupling_f"]
        self.sampling_gain = line["sampling_gain"]
        self.sampling_offset = line["sampling_offset_v"]
        self.unit = line["dac_unit_v"]
        self.top = line["top_f"]
        self.held = np.asarray(edge["held_v"], float)
        self.match_charge = [np.asarray(charge, float) for charge in edge["match_c"]]
        self.other_charge = [np.asarray(charge, float) for charge in edge["other_c"]]
        self.droop_16 = edge["vwl_droop_v_16"]
        if (self.window <= 0 or self.unit <= 0 or self.top <= 0 or len(self.held) != 2
                or any(len(curve) != len(self.iv_volts) or np.any(curve < 0) for curve in self.iv_amps)
                or min(self.capacitance(np.full(2, self.vdd))) <= 0):
            raise ModelError("parameters out of range")
        self.spread = parameters.get("spread")
        if self.spread is not None:
            check(self.spread, SPREAD, "parameters.spread")
            if "decisions" in self.spread:
                check(self.spread["decisions"], {"sign": DECISION, "last": DECISION}, "parameters.spread.decisions")

    # Line and cell

    def capacitance(self, volts):
        return np.array([np.polyval(self.ground_poly[k], volts[k] - self.vdd) for k in (0, 1)])

    def current(self, volts):
        return np.array([np.interp(volts[k], self.iv_volts, self.iv_amps[k]) for k in (0, 1)])

    def edge(self, charges, volts):
        slope = (charges[1] - charges[0]) / (self.held[1] - self.held[0])
        return charges[0] + slope * (volts - self.held[0])

    def matrix(self, volts):
        ground = self.capacitance(volts)
        return np.array([[ground[0] + self.coupling, -self.coupling],
                         [-self.coupling, ground[1] + self.coupling]])

    # Evaluation

    def lines_v(self, active, plus, scale=(1.0, 1.0), vdd_shift=0.0):
        """BL and BLB after evaluation; scale multiplies the summed current of each line's cells."""
        if not 0 <= plus <= active <= 16:
            raise ModelError(f"{plus} of {active} active rows")
        counts = np.array([plus, active - plus], float)
        factor = (1 - self.vwl_gain * self.droop_16 * active / 16) * (1 + self.vdd_gain * vdd_shift)

        # Discharge both lines through the window: C dV/dt = -n I(V)
        def slope(_, volts):
            return -np.linalg.solve(self.matrix(volts), counts * np.asarray(scale) * factor * self.current(volts))

        start = self.vdd + vdd_shift + self.kick
        solution = solve_ivp(slope, (0.0, self.window), start, rtol=1e-8, atol=1e-9)
        if not solution.success:
            raise ModelError(solution.message)
        volts = solution.y[:, -1]

        # Take out the charge that each active cell moves as its wordline falls
        charge = np.array([counts[k] * self.edge(self.match_charge[k], volts[k])
                           + counts[1 - k] * self.edge(self.other_charge[k], volts[k]) for k in (0, 1)])
        return volts - np.linalg.solve(self.matrix(volts), charge)

    def split_v(self, active, plus, **options):
        bl, blb = self.lines_v(active, plus, **options)
        return float(blb - bl)

    def sampled_v(self, active, plus, **options):
        return self.sampling_gain * self.split_v(active, plus, **options) + self.sampling_offset

    def sign_margin_sigma(self):
        """Worst of s = +1 and -1 with one active row: (margin - |systematic|) over the random sigma."""
        if self.spread is None or "decisions" not in self.spread:
            raise ModelError("no comparator table of the sign and last decisions for the sign margin")
        decisions = self.spread["decisions"]
        figures = []

        # s = -1 is lost at the sign decision, s = +1 at the last one, where code 1 needs the
        # sampled difference above one unit less the three-quarter offset
        cases = ((0, -1, "sign", -OFFSET_UNITS, SWITCHED_AT_SIGN),
                 (1, 1, "last", 1 - LATER_OFFSET_UNITS, SWITCHED_AT_LAST))
        for plus, sign, decision, threshold, switched in cases:
            sampled = self.sampled_v(1, plus)
            margin = sign * (sampled - threshold * self.unit)
            comparator = decisions[decision]
            systematic = abs(comparator["offset_mean_v"]) + abs(comparator["history_v"])
            sigma = np.sqrt(comparator["offset_sigma_v"] ** 2 + self.spread["comparator_noise_v"] ** 2
                            + self.ktc_v() ** 2 + (self.spread["cell_sigma"] * sampled) ** 2
                            + self.dac_mismatch_v(switched) ** 2)
            figures.append((margin - systematic) / sigma)
        return float(min(figures))

    def dac_mismatch_v(self, sides):
        """Random error of the residue from the mismatch of the DAC plates switched so far."""
        return float(self.unit * dac_mismatch_units(sides))

    def ktc_v(self):
        """Differential kT/C: both lines at precharge release, both top plates when SAMPLE opens."""
        line = self.capacitance(np.full(2, self.vdd))
        return float(np.sqrt(BOLTZMANN * self.kelvin * (sum(1 / line) + 2 / self.top)))


def mim_f(side):
    return MIM_AREA_F * side ** 2 + MIM_PERIMETER_F * 4 * side


def dac_mismatch_units(sides):
    """Sigma, in DAC units, of the summed mismatch of square MIM instances of the given sides."""
    sigmas = [MIM_MISMATCH * mim_f(side) / side / mim_f(UNIT_SIDE_UM) for side in sides]
    return float(np.sqrt(np.sum(np.square(sigmas))))


def draw_plates(rng):
    """One die's DAC plate errors in units: the offset plate, then the P and N groups."""
    def error(sides):
        return dac_mismatch_units(sides) * rng.standard_normal()
    return error(OFFSET_PLATE), [error(group) for group in PLATES_P], [error(group) for group in PLATES_N]


def convert(sampled, unit, offset=0.0, noise=0.0, rng=None, plates=None):
    """SAR code from the sampled difference, with comparator offset and rms noise in volts, and
    the plate errors of draw_plates in units."""
    offset_error, errors_p, errors_n = plates if plates is not None else (0.0, [0.0] * 4, [0.0] * 4)
    difference = sampled + (OFFSET_UNITS + offset_error) * unit
    decisions = []
    for step in range(5):
        seen = difference + offset
        if noise:
            seen += noise * rng.standard_normal()
        decisions.append(seen > 0)

        # Lower the higher side by its next group
        if step < 4:
            if decisions[-1]:
                difference -= (GROUPS_P[step] + errors_p[step]) * unit
            else:
                difference += (GROUPS_N[step] + errors_n[step]) * unit
    return (0 if decisions[0] else -16) + sum(int(bit) << (4 - step) for step, bit in enumerate(decisions) if step)
