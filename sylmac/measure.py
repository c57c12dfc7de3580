"""Codes and figures from the whole-circuit benches."""
import argparse
import json
import os
import pathlib
import sys

import numpy as np

from sylmac import rawfile

CODE_BITS = 5
CODE_SETTLE_NS = 3.0
DONE_TOLERANCE_NS = 5.0
RESOLVED_SHARE = 0.8
ROWS = 16
STANDBY_WINDOW_NS = (1500.0, 1980.0)
STANDBY_SUPPLIES = {"vdd": "vdd", "vddl": "vddl", "vvwl": "vwl", "vvref": "vref"}


class MeasureError(Exception):
    """A simulation result that cannot give a figure."""


def vector(waves, name):
    """A node voltage or branch current, by its plain name or in v(...) form."""
    for key in (name, f"v({name})", f"i({name})"):
        if key in waves:
            return waves[key]
    raise MeasureError(f"the raw file has no vector {name}")


def branch(waves, source):
    """Current through a voltage source, as ngspice names it in a raw file or a vector."""
    for key in (f"i({source})", f"{source}#branch"):
        if key in waves:
            return waves[key]
    raise MeasureError(f"the raw file has no current of source {source}")


def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, linearly interpolated."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    first, second = values[index], values[index + 1]
    share = (level - first) / (second - first)
    return time[index] + share * (time[index + 1] - time[index])


def twos_complement(bits):
    """Signed value of bits given least significant first."""
    value = sum(bit << position for position, bit in enumerate(bits))
    if bits[-1]:
        value -= 1 << len(bits)
    return value


def load_schedule(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"no schedule at {path}")
    try:
        schedule = json.loads(path.read_text())
        conversions = schedule["conversions"]
        for conversion in conversions:
            float(conversion["done_ns"])
            int(conversion["s"])
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"garbled schedule {path}: {error}") from None
    return schedule


def decode_codes(waves, vdd, conversions, prefix=""):
    """CODE after each DONE rising edge, checked against the planned edges."""
    time = waves.time * 1e9
    done = vector(waves, prefix + "done")
    edges = crossings(time, done, vdd / 2, rising=True)
    if len(edges) != len(conversions):
        raise MeasureError(f"{len(edges)} DONE edges for {len(conversions)} conversions")
    codes = []
    for edge, conversion in zip(edges, conversions):
        if abs(edge - conversion["done_ns"]) > DONE_TOLERANCE_NS:
            raise MeasureError(f"DONE rose at {edge:.1f} ns, planned near {conversion['done_ns']:.1f} ns")
        at = edge + CODE_SETTLE_NS
        bits = []
        for bit in range(CODE_BITS):
            level = float(np.interp(at, time, vector(waves, f"{prefix}code{bit}")))
            if 0.2 * vdd < level < 0.8 * vdd:
                raise MeasureError(f"CODE{bit} at {level:.2f} V is neither low nor high at {at:.1f} ns")
            bits.append(1 if level > vdd / 2 else 0)
        codes.append(twos_complement(bits))
    return codes


def ideal_code(s):
    return max(-16, min(s, 15))


def function_figures(codes, conversions):
    """Rows read back alone: a stored +1 must give a positive code, a -1 a negative one."""
    errors = 0
    for code, conversion in zip(codes, conversions):
        if len(conversion["rows"]) != 1:
            raise MeasureError("a read-back conversion must select exactly one row")
        weight = conversion["weights"][conversion["rows"][0]]
        read = 1 if code > 0 else -1 if code < 0 else 0
        errors += read != weight
    return {"bit_errors": errors}


def sign_errors(codes, conversions):
    """Nonzero dot products whose code has the wrong sign or is zero."""
    return sum(1 for code, conversion in zip(codes, conversions)
               if (conversion["s"] > 0 and code <= 0) or (conversion["s"] < 0 and code >= 0))


def dotproduct_figures(codes, conversions):
    """Largest code error, wrong signs, and falling steps over a sweep in rising s."""
    values = [conversion["s"] for conversion in conversions]
    if values != sorted(values) or len(set(values)) != len(values):
        raise MeasureError("the sweep must visit each dot product once, in rising order")
    errors = [abs(code - ideal_code(s)) for code, s in zip(codes, values)]
    signs = sign_errors(codes, conversions)
    falls = sum(1 for before, after in zip(codes, codes[1:]) if after < before)
    return {"code_error_max": max(errors), "sign_errors": signs, "monotonic_errors": falls}


def sign_figures(codes, conversions):
    """Wrong signs over single-row reads of s = +1 and s = -1; a zero code is wrong."""
    values = [conversion["s"] for conversion in conversions]
    if sorted(set(values)) != [-1, 1] or any(len(conversion["rows"]) != 1 for conversion in conversions):
        raise MeasureError("the sign run must read s = +1 and s = -1, each from one row")
    return {"sign_errors": sign_errors(codes, conversions)}


def strobe_inputs_mv(waves, conversions, vdd, prefix="xdut.", lead_ns=0.3):
    """|V(TOPP) - V(TOPN)| just before each comparator strobe, one list for each conversion."""
    time = waves.time * 1e9
    difference = vector(waves, prefix + "topp") - vector(waves, prefix + "topn")
    strobes = crossings(time, vector(waves, prefix + "cmp_clk"), vdd / 2, rising=True)
    inputs = []
    for conversion in conversions:
        inside = [strobe for strobe in strobes if conversion["sample_ns"] < strobe < conversion["done_ns"]]
        if len(inside) != CODE_BITS:
            raise MeasureError(f"{len(inside)} strobes in the conversion at {conversion['start_ns']:.0f} ns")
        inputs.append([1000 * abs(float(np.interp(strobe - lead_ns, time, difference))) for strobe in inside])
    return inputs


def vwl_droop_mv(waves, conversions):
    """Largest VWL drop at the start of evaluation against its value just before the wordlines rise."""
    time = waves.time * 1e9
    vwl = vector(waves, "vwl")
    drops = []
    for conversion in conversions:
        before = float(np.interp(conversion["start_ns"] - 1.0, time, vwl))
        during = float(np.interp(conversion["evaluation_ns"], time, vwl))
        drops.append(before - during)
    return 1000 * max(drops)


def unresolved_decisions(waves, vdd, prefix="xdut."):
    """Comparator strobes whose latch nodes were not split, exactly one high, just before the latch edge."""
    time = waves.time * 1e9
    strobes = crossings(time, vector(waves, prefix + "cmp_clk"), vdd / 2, rising=False)
    if len(strobes) == 0:
        raise MeasureError("no comparator strobe in the run")

    # Read the latch nodes, not CMPP and CMPN, which hold the previous decision through a strobe
    # that never regenerates
    latch = [vector(waves, prefix + "xcomparator.decp"), vector(waves, prefix + "xcomparator.decn")]
    missed = 0
    for strobe in strobes:
        levels = [float(np.interp(strobe - 0.2, time, node)) for node in latch]
        high = sum(level > RESOLVED_SHARE * vdd for level in levels)
        low = sum(level < (1 - RESOLVED_SHARE) * vdd for level in levels)
        missed += not (high == 1 and low == 1)
    return missed, len(strobes)


def latency_figures(waves, vdd, conversions, prefix="xdut."):
    """Evaluation start (precharge release) to DONE, worst over the run."""
    time = waves.time * 1e9
    starts = crossings(time, vector(waves, prefix + "pre_n"), vdd / 2, rising=True)
    dones = crossings(time, vector(waves, "done"), vdd / 2, rising=True)
    if len(dones) != len(conversions):
        raise MeasureError(f"{len(dones)} DONE edges for {len(conversions)} conversions")
    worst = 0.0
    for conversion, done in zip(conversions, dones):
        began = [start for start in starts if conversion["start_ns"] <= start < done]
        if not began:
            raise MeasureError(f"no evaluation start before DONE at {done:.1f} ns")
        worst = max(worst, done - began[0])
    missed, strobes = unresolved_decisions(waves, vdd, prefix)
    return {"conversion_ns": worst, "unresolved": missed, "strobes": strobes}


def latency_result(figures, signs):
    """Printed figures of the latency bench: the conversion time only when every decision was resolved."""
    result = {"unresolved": figures["unresolved"], "sign_errors": signs}
    if figures["unresolved"]:
        print(f"measure latency: {figures['unresolved']} of {figures['strobes']} decisions unresolved at the latch edge, "
              "so no conversion time is printed", file=sys.stderr)
    else:
        result["conversion_ns"] = figures["conversion_ns"]
    return result


def window_mean(time, values, window_ns):
    """Mean of a waveform over a window, with the window edges interpolated."""
    start, stop = window_ns
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:.0f} to {stop:.0f} ns is outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(grid, time, values), grid) / (stop - start)


def average_power_uw(waves, window_ns, supplies):
    """Mean power drawn from the named sources over a window; supplies maps each source to its node."""
    time = waves.time * 1e9
    total = 0.0
    for source, node in supplies.items():
        total += window_mean(time, -branch(waves, source) * vector(waves, node), window_ns)
    return 1e6 * total


def average_current_ua(waves, window_ns, sources):
    time = waves.time * 1e9
    return 1e6 * sum(window_mean(time, -branch(waves, source), window_ns) for source in sources)


def planned_weights(schedule):
    """Weight that each row holds at the end of the program."""
    try:
        weights = [None if weight is None else int(weight) for weight in schedule["weights"]]
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"garbled weights in the schedule: {error}") from None
    if len(weights) != ROWS or any(weight not in (-1, 1, None) for weight in weights):
        raise MeasureError(f"the schedule's weights {weights} are not {ROWS} values of +1 or -1")
    missing = [row for row, weight in enumerate(weights) if weight is None]
    if missing:
        raise MeasureError(f"rows {missing} have no weight")
    return weights


def cell_node(waves, row, node):
    """A stored node of one cell, under its schematic name or the extracted column's."""
    for name in (f"xcolumn.xcell{row}.{node}", f"xcolumn.xcell{row}_{node}"):
        if name in waves or f"v({name})" in waves:
            return vector(waves, name)
    raise MeasureError(f"the raw file has no node {node} of cell {row}")


def stored_weights(waves, vdd, at_ns):
    """Weight held by each cell at one time: +1 with Q low and QB high, -1 the other way, else None."""
    time = waves.time * 1e9
    weights = []
    for row in range(ROWS):
        q = float(np.interp(at_ns, time, cell_node(waves, row, "q")))
        qb = float(np.interp(at_ns, time, cell_node(waves, row, "qb")))
        if q < 0.2 * vdd and qb > 0.8 * vdd:
            weights.append(1)
        elif q > 0.8 * vdd and qb < 0.2 * vdd:
            weights.append(-1)
        else:
            weights.append(None)
    return weights


def standby_figures(waves, vdd, schedule):
    """Supply current after the clock stops, given only if every cell holds its written weight."""
    expected = planned_weights(schedule)
    pauses = schedule.get("pauses")
    if not pauses:
        raise MeasureError("the schedule has no clock stop")
    stop = float(pauses[-1][0])
    window = (stop + STANDBY_WINDOW_NS[0], stop + STANDBY_WINDOW_NS[1])
    time = waves.time * 1e9
    for at in window:
        if not 0.0 <= at <= time[-1]:
            raise MeasureError(f"the run ends at {time[-1]:.0f} ns, before the window at {at:.0f} ns")
        held = stored_weights(waves, vdd, at)
        wrong = [row for row in range(ROWS) if held[row] != expected[row]]
        if wrong:
            raise MeasureError(f"at {at:.0f} ns rows {wrong} hold {[held[row] for row in wrong]}, "
                               f"set to {[expected[row] for row in wrong]}")
        if float(np.interp(at, time, vector(waves, "ready"))) < 0.8 * vdd:
            raise MeasureError(f"READY is low at {at:.0f} ns, so the logic is not idle")
    figures = {"idd_ua": average_current_ua(waves, window, list(STANDBY_SUPPLIES))}
    for source, node in STANDBY_SUPPLIES.items():
        figures[f"{node}_ua"] = average_current_ua(waves, window, [source])
    return figures


# Blocks of the power split: each lists its meters in the metered top level and the source node of each
# meter's supply. A block's current is charged at its source's voltage, not at the pin, so that the loss in
# the 200 ohm source impedance of VWL and VREF counts with the block that draws the current.
POWER_BLOCKS = {
    "column": {"v.xdut.vmeter_column_vdd": "vdd"},
    "comparator": {"v.xdut.vmeter_comparator_vdd": "vdd"},
    "wl_array_vdd": {"v.xdut.vmeter_wordlines_vdd": "vdd"},
    "wl_array_vwl": {"v.xdut.vmeter_wordlines_vwl": "vwl_src"},
    "cdac": {"v.xdut.vmeter_dac_vdd": "vdd", "v.xdut.vmeter_dac_vref": "vref_src",
             "v.xdut.vmeter_sample_vdd": "vdd", "v.xdut.vmeter_write_vdd": "vdd"},
}
LOGIC_METERS = {"v.xdut.vmeter_logic_vddl": "vddl"}


def block_energies_pj(waves, window_ns, conversions):
    """Energy per conversion that each block takes through its supply meters, and the logic's apart."""
    time = waves.time * 1e9
    scale = 1e3 * (window_ns[1] - window_ns[0]) / len(conversions)

    def energy(meters):
        return scale * sum(window_mean(time, branch(waves, meter) * vector(waves, node), window_ns)
                                  for meter, node in meters.items())

    figures = {f"{block}_pj": energy(meters) for block, meters in POWER_BLOCKS.items()}
    figures["blocks_pj"] = sum(figures.values())
    figures["logic_vddl_pj"] = energy(LOGIC_METERS)
    return figures


POWER_PHASES = (("c0_high", 0.0, 10.0), ("evaluation", 10.0, 30.0), ("after_wordlines", 30.0, 40.0),
                ("conversion", 40.0, 200.0))


def phase_charges_pc(waves, conversions, source="vdd"):
    """Charge drawn from one source in each phase of the conversion, averaged over the conversions.

    The phases are offsets in ns from the conversion's C0 rising edge.
    """
    time = waves.time * 1e9
    current = -branch(waves, source)
    charges = {}
    for name, begin, end in POWER_PHASES:
        total = 0.0
        for conversion in conversions:
            window = (conversion["start_ns"] + begin, conversion["start_ns"] + end)
            total += window_mean(time, current, window) * (end - begin)
        charges[name] = 1e3 * total / len(conversions)
    return charges


def sampled_differences(waves, conversions, delay_ns=8.0, prefix=""):
    """V(TOPP) - V(TOPN) a fixed time after each SAMPLE opening."""
    time = waves.time * 1e9
    positive = vector(waves, prefix + "topp")
    negative = vector(waves, prefix + "topn")
    return [float(np.interp(conversion["sample_ns"] + delay_ns, time, positive - negative))
            for conversion in conversions]


def ripple_groups(conversions, values):
    """Split sampled differences into the clean repetition and one list per ripple phase."""
    groups = {}
    for conversion, value in zip(conversions, values):
        if not conversion.get("measured", True):
            continue
        groups.setdefault(conversion.get("ripple_phase_ns"), []).append((conversion["s"], value))
    if None not in groups or len(groups) < 2:
        raise MeasureError("a ripple run needs a clean repetition and at least one rippled one")
    order = [s for s, _ in groups[None]]
    for phase, members in groups.items():
        if [s for s, _ in members] != order:
            raise MeasureError(f"the repetition at phase {phase} does not repeat the clean dot products")
    clean = [value for _, value in groups.pop(None)]
    return clean, [[value for _, value in members] for members in groups.values()]


def worst_shift_lsb(clean, disturbed_runs, lsb):
    """Largest move of each sampled difference over the disturbed runs, in LSB."""
    shifts = []
    for index, reference in enumerate(clean):
        shifts.append(max(abs(run[index] - reference) for run in disturbed_runs) / lsb)
    return shifts


def levels(path="benches/include/levels.spice"):
    """The shared reference levels, as the benches read them."""
    values = {}
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"no levels include at {path}")
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            for field in line.split()[1:]:
                name, _, value = field.partition("=")
                try:
                    values[name.lower()] = float(value)
                except ValueError:
                    raise MeasureError(f"garbled level '{field}' in {path}") from None
    if "lsb" not in values:
        raise MeasureError(f"{path} sets no lsb")
    return values


def butterfly_snm(sweep, right, left):
    """Static noise margin of two half-cell transfer curves, the smaller lobe's largest square.

    right is QB as Q sweeps, left is Q as QB sweeps; both on the same sweep grid.
    """
    sweep, right, left = (np.asarray(values, dtype=float) for values in (sweep, right, left))
    if not (len(sweep) == len(right) == len(left)) or len(sweep) < 10:
        raise MeasureError("butterfly curves must share a sweep of at least 10 points")
    if np.any(np.diff(sweep) <= 0):
        raise MeasureError("butterfly sweep must rise")
    root = np.sqrt(2.0)

    # Rotate both curves by 45 degrees; the square's diagonal then runs along v
    u_right, v_right = (sweep - right) / root, (sweep + right) / root
    u_left, v_left = (left - sweep) / root, (left + sweep) / root
    order_right, order_left = np.argsort(u_right), np.argsort(u_left)
    low = max(u_right.min(), u_left.min())
    high = min(u_right.max(), u_left.max())
    grid = np.linspace(low, high, 2001)
    gap = (np.interp(grid, u_right[order_right], v_right[order_right])
           - np.interp(grid, u_left[order_left], v_left[order_left]))
    return min(max(gap.max(), 0.0), max(-gap.min(), 0.0)) / root


def _environment(name, default=None):
    value = os.environ.get(name, default)
    if value is None:
        raise MeasureError(f"{name} is not set")
    return value


def _print(bench, figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    sys.stdout.flush()


def run(bench, folder, schedule_path, vdd):
    folder = pathlib.Path(folder)
    if bench == "snm":
        waves = rawfile.read(folder / "snm.raw")
        margin = butterfly_snm(vector(waves, "sweep"), vector(waves, "xright.qb"), vector(waves, "xleft.q"))
        return {"read_snm_mv": 1000 * margin}
    schedule = load_schedule(schedule_path)
    conversions = schedule["conversions"]
    if bench == "ripple":
        waves = rawfile.read(folder / "ripple.raw")
        decode_codes(waves, vdd, conversions)
        values = sampled_differences(waves, conversions, prefix="xdut.")
        clean, disturbed = ripple_groups(conversions, values)
        shifts = worst_shift_lsb(clean, disturbed, levels()["lsb"])
        return {"shift_zero_lsb": shifts[0], "shift_plus8_lsb": shifts[1], "shift_minus8_lsb": shifts[2]}
    waves = rawfile.read(folder / f"{bench}.raw")
    if bench == "function":
        return function_figures(decode_codes(waves, vdd, conversions), conversions)
    if bench == "dotproduct":
        codes = decode_codes(waves, vdd, conversions)
        figures = dotproduct_figures(codes, conversions)
        figures["vwl_droop_mv"] = vwl_droop_mv(waves, conversions)
        print("codes: " + " ".join(f"{c['s']}:{code}" for c, code in zip(conversions, codes)))
        return figures
    if bench == "sign_mismatch":
        codes = decode_codes(waves, vdd, conversions)
        print("codes: " + " ".join(f"{c['s']}:{code}" for c, code in zip(conversions, codes)))
        figures = sign_figures(codes, conversions)
        inputs = strobe_inputs_mv(waves, conversions, vdd)
        figures["smallest_input_mv"] = min(min(values) for values in inputs)
        for sign, name in ((1, "plus_one"), (-1, "minus_one")):
            figures[f"{name}_input_mv"] = min(min(values) for values, conversion in zip(inputs, conversions)
                                              if conversion["s"] == sign)
        return figures
    if bench == "latency":
        codes = decode_codes(waves, vdd, conversions)
        return latency_result(latency_figures(waves, vdd, conversions), sign_errors(codes, conversions))
    if bench == "power":
        decode_codes(waves, vdd, conversions)
        window = (conversions[0]["start_ns"], conversions[-1]["start_ns"] + 10 * schedule["period_ns"])
        supplies = {"vdd": "vdd", "vvwl": "vwl_src", "vvref": "vref_src"}
        figures = {"analog_uw": average_power_uw(waves, window, supplies)}
        for source, node in supplies.items():
            figures[f"{node.removesuffix('_src')}_uw"] = average_power_uw(waves, window, {source: node})
        for phase, charge in phase_charges_pc(waves, conversions).items():
            figures[f"vdd_{phase}_pc"] = charge

        # Split the energy per conversion by block; the blocks must add up to the supplies' total
        figures["analog_pj"] = 1e-3 * figures["analog_uw"] * (window[1] - window[0]) / len(conversions)
        figures.update(block_energies_pj(waves, window, conversions))
        figures["split_error_pct"] = 100 * (figures["blocks_pj"] / figures["analog_pj"] - 1)
        return figures
    if bench == "standby":
        return standby_figures(waves, vdd, schedule)
    if bench == "readback":
        codes = decode_codes(waves, vdd, conversions)
        pause_end = conversions[0]["start_ns"] - 2 * schedule["period_ns"]
        window = (pause_end - 500.0, pause_end - 20.0)
        figures = {"idd_ua": average_current_ua(waves, window, ["vdd", "vvwl", "vvref", "vddl"])}
        figures["readback_errors"] = function_figures(codes, conversions)["bit_errors"]
        return figures
    raise MeasureError(f"no measurement for bench {bench}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--dir", default=None, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--schedule", default=None, help="schedule JSON (default: build/stimulus/BENCH.json)")
    parser.add_argument("--vdd", type=float, default=None, help="supply (default: $SIGNOFF_VDD)")
    arguments = parser.parse_args()
    try:
        folder = arguments.dir or _environment("SIGNOFF_DIR")
        vdd = arguments.vdd if arguments.vdd is not None else float(_environment("SIGNOFF_VDD"))
        schedule = arguments.schedule or f"build/stimulus/{arguments.bench}.json"
        print(f"measure {arguments.bench}: reading {folder}")
        _print(arguments.bench, run(arguments.bench, folder, schedule, vdd))
    except (MeasureError, rawfile.RawFileError) as error:
        print(f"measure {arguments.bench}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
