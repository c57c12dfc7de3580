"""Model bench: block runs for the model, then the model against the column."""
import argparse
import json
import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from sylmac import model, model_report
from sylmac.stimulus import dot_product_rows

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
MEASURE_NS = 59.0
WINDOW_NS = (30.0, 50.0)
HELD_LEVELS = (0.05, 0.40)
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
COMPARATORS = 30

# The decks are independent, so up to four run at once with one ngspice thread each.
# Longest first, so that the line sweep and the offsets do not end the bench alone.
JOBS = int(os.environ.get("MODEL_JOBS", "4"))
DECK_ORDER = ("sweep", "comparator_offset", "edge", "line_cap", "cell_spread", "comparator_noise", "cell_iv")


class BenchError(Exception):
    pass


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def write_deck(name, folder, header, netlist, control=(), source=None):
    text = (source or DECKS / f"{name}.sp").read_text()
    text = text.replace(".include $ROOT/benches/model/path.spice", (DECKS / "path.spice").read_text())
    text = text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))

    # Name cell nodes as the extraction flattened them
    if "xcell0_q " in pathlib.Path(netlist).read_text():
        text = re.sub(r"(xcolumn\w*)\.xcell(\d+)\.(qb?)\b", r"\1.xcell\2_\3", text)
    title, _, body = text.partition("\n")
    lines = [title, f".include {header}", ".option reltol=1e-3", f".include {netlist}"]
    if "sky130_fd_sc_hd__" in body and "sky130_fd_sc_hd.spice" not in text:
        lines.append(f".include {KIT_CELLS}")
    lines.append(body.rstrip("\n"))
    if control:
        lines += list(control) + [".endc", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_deck(deck):
    print(f"model bench: starting {deck.name}", flush=True)
    log = deck.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log.open("w"),
                            stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1", ROOT=str(ROOT)))
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "Error" in text or "error:" in text.lower():
        raise BenchError(f"{deck.name} failed, see {log}")
    print(f"model bench: {deck.name} done", flush=True)
    return text


def run_decks(decks):
    """Run the decks side by side and return each log by deck name."""
    names = sorted(decks, key=lambda name: DECK_ORDER.index(name) if name in DECK_ORDER else len(DECK_ORDER))
    with ThreadPoolExecutor(max_workers=max(1, min(JOBS, len(names)))) as pool:
        texts = list(pool.map(lambda name: run_deck(decks[name]), names))
    return dict(zip(names, texts))


def read_columns(path, columns):
    """Read wrdata output: pairs of (x, y) columns, one pair per vector."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or data.shape[0] < 10:
        raise BenchError(f"{path} has {data.shape} values, expected {2 * columns} columns")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def echoed(text, name):
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            try:
                return float(parts[1])
            except ValueError:
                raise BenchError(f"{name} has no value in the log") from None
    raise BenchError(f"no {name} in the log")


# Block runs

def cell_current(folder, vdd):
    curves = {}
    for key, name in (("nominal", "cell_iv"), ("vwl", "cell_iv_vwl"), ("vdd", "cell_iv_vdd")):
        line, currents = read_columns(folder / f"{name}.txt", 2)
        keep = line <= vdd + 1e-6
        curves[key] = (line[keep], np.array(currents)[:, keep])
    line, nominal = curves["nominal"]
    near = np.argmin(abs(line - (vdd - 0.1)))

    def gain(key, step):
        return float(np.mean((curves[key][1][:, near] - nominal[:, near]) / step / nominal[:, near]))

    return {"line_v": line.tolist(), "current_a": nominal.tolist(),
            "vwl_gain_per_v": gain("vwl", 0.01), "vdd_gain_per_v": gain("vdd", 0.05)}


def line_capacitance(folder, vdd):
    draw = 10e-6
    runs = {name: read_columns(folder / f"line_{name}.txt", 4) for name in ("common", "single", "top")}

    # Read the kick of the precharge release, then fit C(V) of each line to the common-mode slope
    time, common = runs["common"]
    kick = [float(np.interp(30.9e-9, time, common[k]) - vdd) for k in (0, 1)]
    span = (time > 32e-9) & (time < 50e-9)
    ground = [np.polyfit(common[k][span] - vdd, draw / -np.gradient(common[k][span], time[span]), 2)
              for k in (0, 1)]

    # Find the coupling from the slope of BLB while BL alone is drawn
    time, (bl, blb, _, _) = runs["single"]
    span = (time > 32e-9) & (time < 50e-9)
    slope_bl = np.gradient(bl[span], time[span])
    slope_blb = np.gradient(blb[span], time[span])
    coupling = float(np.median(np.polyval(ground[1], blb[span] - vdd) * slope_blb / (slope_bl - slope_blb)))

    # Compare the sampled top plates with the lines, then step the 4-unit group
    line, top, unit = [], [], []
    for name in ("common", "single"):
        time, (bl, blb, topp, topn) = runs[name]
        line.append(np.interp(MEASURE_NS * 1e-9, time, blb - bl))
        top.append(np.interp(69e-9, time, topp - topn))
        unit.append((top[-1] - np.interp(81e-9, time, topp - topn)) / 4)
    gain = (top[1] - top[0]) / (line[1] - line[0])

    # Size the held top plate from 1 uA for 5.9 ns
    time, (_, _, topp, _) = runs["top"]
    top_f = 1e-6 * 5.9e-9 / (np.interp(60.9e-9, time, topp) - np.interp(68e-9, time, topp))
    return {"kick_v": kick, "ground_f_poly": [list(map(float, poly)) for poly in ground], "coupling_f": coupling,
            "sampling_gain": float(gain), "sampling_offset_v": float(top[0] - gain * line[0]),
            "dac_unit_v": float(np.mean(unit)), "top_f": float(top_f)}


EDGE_RUNS = [(level, 1, plus) for level in HELD_LEVELS for plus in (1, 0)] + [(HELD_LEVELS[0], 16, 16)]


def edge_deck(folder, header, netlist, vdd):
    control = ["set num_threads=1"]
    for index, (level, rows, plus) in enumerate(EDGE_RUNS):
        control += [f"alterparam vhold={vdd - level:.4f}", f"alterparam active={rows}", f"alterparam plus={plus}",
                    "alterparam pre_off=1", "reset", "run",
                    f"wrdata edge_{index}.txt vhold_bl#branch vhold_blb#branch v(VWL)", "destroy all"]
    return write_deck("edge", folder, header, netlist, control)


def edge_charge(folder, vdd, iv):
    runs = EDGE_RUNS
    line = np.array(iv["line_v"])
    window = (WINDOW_NS[1] - WINDOW_NS[0]) * 1e-9

    # Charge drawn from each held line beyond the window current of its matching cell
    match, other = [[], []], [[], []]
    for index, (level, _, plus) in enumerate(runs[:-1]):
        time, (bl, blb, _) = read_columns(folder / f"edge_{index}.txt", 3)
        span = (time >= WINDOW_NS[0] * 1e-9) & (time <= MEASURE_NS * 1e-9)
        drawn = [-np.trapezoid(current[span], time[span]) for current in (bl, blb)]
        side = 0 if plus else 1
        match[side].append(drawn[side] - np.interp(vdd - level, line, iv["current_a"][side]) * window)
        other[1 - side].append(drawn[1 - side])

    # Wordline droop of sixteen rows over the window
    time, (_, _, vwl) = read_columns(folder / f"edge_{len(runs) - 1}.txt", 3)
    span = (time >= WINDOW_NS[0] * 1e-9) & (time <= WINDOW_NS[1] * 1e-9)
    droop = float(np.interp(19e-9, time, vwl) - np.mean(vwl[span]))
    return {"held_v": [vdd - level for level in HELD_LEVELS], "match_c": match, "other_c": other,
            "vwl_droop_v_16": droop}


def mismatch_header(folder, header):
    text = pathlib.Path(header).read_text()
    if ".param MC_MM_SWITCH=0" not in text:
        raise BenchError(f"no mismatch switch in {header}")
    path = folder / "header_mismatch.spice"
    path.write_text(text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1"))
    return path


def decision_offsets(text):
    """Offset mean and sigma and history error of the sign decision (VDD) and the last one (VDD - 0.16 V)."""
    if echoed(text, "comparators") < COMPARATORS:
        raise BenchError("the offset run holds fewer comparators than the model needs")
    decisions = {}
    for decision, level in (("sign", "vdd"), ("last", "low")):
        decisions[decision] = {"offset_mean_v": 1e-3 * echoed(text, f"offset_{level}_mean_mv"),
                               "offset_sigma_v": 1e-3 * echoed(text, f"offset_{level}_sigma_mv"),
                               "history_v": 1e-3 * echoed(text, f"history_{level}_mv")}
    return decisions


def spread_parameters(logs):
    text, noise = logs["cell_spread"], logs["comparator_noise"]
    decisions = decision_offsets(logs["comparator_offset"])

    # Draw the model report's dies with the larger of the two decisions' offsets
    worst = max(decisions.values(), key=lambda decision: decision["offset_sigma_v"])
    return {"cell_sigma": echoed(text, "sigma_pct") / 100, "offset_sigma_v": worst["offset_sigma_v"],
            "offset_mean_v": worst["offset_mean_v"], "comparator_noise_v": echoed(noise, "noise_uv_rms") * 1e-6,
            "comparators": int(echoed(logs["comparator_offset"], "comparators")), "decisions": decisions}


def block_decks(folder, header, netlist, vdd):
    mismatch = mismatch_header(folder, header)
    return {"cell_iv": write_deck("cell_iv", folder, header, netlist),
            "line_cap": write_deck("line_cap", folder, header, netlist),
            "edge": edge_deck(folder, header, netlist, vdd),
            "cell_spread": write_deck("cell_spread", folder, mismatch, netlist,
                                      source=ROOT / "benches" / "blocks" / "cell_spread.sp"),
            "comparator_offset": write_deck("comparator_offset", folder, mismatch, netlist,
                                            source=ROOT / "benches" / "blocks" / "comparator_offset.sp"),
            "comparator_noise": write_deck("comparator_noise", folder, header, netlist,
                                           source=ROOT / "benches" / "blocks" / "comparator_noise.sp")}


def block_parameters(folder, logs, vdd, temperature):
    iv = cell_current(folder, vdd)
    return {"vdd": vdd, "temperature_k": temperature + 273.15, "window_s": (WINDOW_NS[1] - WINDOW_NS[0]) * 1e-9,
            "cell": iv, "line": line_capacitance(folder, vdd), "edge": edge_charge(folder, vdd, iv),
            "spread": spread_parameters(logs)}


# Transistor side

def sweep_deck(folder, header, netlist):
    control = ["set num_threads=1"]
    for s in range(-16, 17):
        active, plus = dot_product_rows(s)
        control += [f"alterparam active={active}", f"alterparam plus={plus}", "reset", "run",
                    "let split = v(BLB) - v(BL)", f"meas tran diff find split at={MEASURE_NS}n",
                    f'echo "split_{s + 16} = $&diff"', "destroy all"]
    return write_deck("sweep", folder, header, netlist, control)


def column_sweep(text):
    return [echoed(text, f"split_{s + 16}") for s in range(-16, 17)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", help="reuse a parameter file instead of the block runs")
    arguments = parser.parse_args()
    try:
        folder = pathlib.Path(_environment("SIGNOFF_DIR"))
        header, netlist = _environment("SIGNOFF_HEADER"), _environment("SIGNOFF_NETLIST")
        vdd = float(_environment("SIGNOFF_VDD"))
        temperature = float(_environment("SIGNOFF_TEMP"))
        corner = _environment("SIGNOFF_CORNER")

        # Write every deck, run them side by side, then read the block runs
        decks = {"sweep": sweep_deck(folder, header, netlist)}
        if not arguments.parameters:
            decks.update(block_decks(folder, header, netlist, vdd))
        logs = run_decks(decks)
        if arguments.parameters:
            parameters = model.load_parameters(arguments.parameters)
        else:
            parameters = block_parameters(folder, logs, vdd, temperature)
            (folder / "parameters.json").write_text(json.dumps(parameters, indent=1))
        column = model.Column(parameters)
        values = range(-16, 17)
        predicted = [column.split_v(*dot_product_rows(s)) for s in values]
        measured = column_sweep(logs["sweep"])
        lsb = model.typed_lsb()
        error = [(p - m) / lsb for p, m in zip(predicted, measured)]
        for s, p, m, e in zip(values, predicted, measured, error):
            print(f"model bench: s = {s:+3d}  model {1000 * p:8.2f} mV  column {1000 * m:8.2f} mV  {e:+.3f} LSB")
        result = {"corner": corner, "netlist": "extracted column", "s": list(values),
                  "model_mv": [1000 * p for p in predicted], "transistor_mv": [1000 * m for m in measured],
                  "lsb_mv": 1000 * lsb, "bitline_error_lsb": max(abs(e) for e in error), "parameters": parameters}
        (folder / "model.json").write_text(json.dumps(result, indent=1))
        print(f"bitline_error_lsb = {result['bitline_error_lsb']:.4f}")
        print(f"sign_margin_sigma = {column.sign_margin_sigma():.3f}")
        print(f"gain_error_pct = {model_report.gain_error_pct(column):.3f}")
        print(f"cell_sigma_pct = {100 * parameters['spread']['cell_sigma']:.3f}")
        for decision, table in parameters["spread"]["decisions"].items():
            for key, value in table.items():
                print(f"{decision}_{key.removesuffix('_v')}_mv = {1000 * value:.3f}")
        print(f"ktc_uv_rms = {1e6 * column.ktc_v():.1f}")
    except (BenchError, model.ModelError) as failure:
        print(f"model bench: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
