"""Kit cell leakage in ngspice against the Liberty."""
import os
import pathlib
import re
import sys

import numpy as np

from sylmac import rawfile

WINDOW_NS = (100.0, 200.0)
CELLS = {"inv": "sky130_fd_sc_hd__inv_1", "ff": "sky130_fd_sc_hd__dfrtp_1"}
PINS = {"inv": ("A",), "ff": ("RESET_B", "CLK", "D", "Q")}
LETTERS = {"A": "a", "RESET_B": "r", "CLK": "c", "D": "d", "Q": "q"}


class LeakageError(Exception):
    pass


def liberty_path(process, vdd, temperature):
    """Liberty of sky130_fd_sc_hd made at this process, supply and temperature."""
    temp = round(temperature)
    degrees = f"n{-temp}" if temp < 0 else f"{temp:03d}"
    name = f"{process}_{degrees}C_{int(vdd)}v{round(vdd * 100) % 100:02d}"
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"sky130_fd_sc_hd__{name}.lib"
    if not path.exists():
        raise LeakageError(f"no Liberty {path.name} for {process}, {vdd} V, {temperature} C")
    return path


def liberty_leakage(path, cell):
    """Each leakage_power entry of one cell as {when: nW}, and its cell_leakage_power."""
    text = path.read_text()
    unit = re.search(r'leakage_power_unit\s*:\s*"1nW"', text)
    if not unit:
        raise LeakageError(f"{path.name} does not give leakage in nW")
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        raise LeakageError(f"{path.name} has no cell {cell}")
    end = text.find("\n    cell (", start + 1)
    body = text[start:end if end > 0 else len(text)]
    entries = {}
    for match in re.finditer(r"leakage_power \(\) \{(.*?)\}", body, re.S):
        value = re.search(r"value\s*:\s*([-\d.eE+]+)", match.group(1))
        when = re.search(r'when\s*:\s*"([^"]+)"', match.group(1))
        if value and when:
            entries[when.group(1)] = float(value.group(1))
    total = re.search(r"cell_leakage_power\s*:\s*([-\d.eE+]+)", body)
    if not entries or not total:
        raise LeakageError(f"{cell} has no leakage entries in {path.name}")
    return entries, float(total.group(1))


def state_name(kind, when):
    """Deck name of a Liberty state, for example RESET_B&!CLK&D&Q gives r1c0d1q1."""
    levels = {}
    for term in when.split("&"):
        pin = term.lstrip("!")
        levels[pin] = 0 if term.startswith("!") else 1
    if set(levels) != set(PINS[kind]):
        raise LeakageError(f"state {when} does not name the pins {PINS[kind]}")
    return kind + "_" + "".join(f"{LETTERS[pin]}{levels[pin]}" for pin in PINS[kind]), levels


def window_mean(time, values):
    inside = (time >= WINDOW_NS[0] * 1e-9) & (time <= WINDOW_NS[1] * 1e-9)
    if inside.sum() < 5:
        raise LeakageError("the run does not cover the window")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        process = os.environ["SIGNOFF_PROCESS"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"leakage: no run settings ({error})", file=sys.stderr)
        sys.exit(1)
    try:
        path = liberty_path(process, vdd, temperature)
        print(f"leakage: {process}, {vdd} V, {temperature} C against {path.name}")
        waves = rawfile.read(folder / "leakage.raw")
        time = waves.time
        for kind, cell in CELLS.items():
            entries, total = liberty_leakage(path, cell)
            ratios, simulated = [], []
            for when, liberty_nw in entries.items():
                name, levels = state_name(kind, when)
                deck = name.removeprefix("ff_")
                source = f"vpwr_{deck}"
                if kind == "ff":
                    output = float(np.interp(WINDOW_NS[0] * 1e-9, time, waves[f"v(q_{deck})"]))
                    if (output > vdd / 2) != bool(levels["Q"]):
                        raise LeakageError(f"the flop of state {when} holds Q = {output:.2f} V")
                current = waves[f"i({source})"]
                spice_nw = 1e9 * vdd * -window_mean(time, current)
                simulated.append(spice_nw)
                ratios.append(liberty_nw / spice_nw)
                print(f"{name}_nw = {spice_nw:.4g}")
                print(f"{name}_liberty_nw = {liberty_nw:.4g}")
                print(f"{name}_ratio = {liberty_nw / spice_nw:.4g}")
            print(f"{kind}_mean_nw = {np.mean(simulated):.4g}")
            print(f"{kind}_liberty_cell_nw = {total:.4g}")
            print(f"{kind}_ratio_min = {min(ratios):.4g}")
            print(f"{kind}_ratio_max = {max(ratios):.4g}")
    except (LeakageError, rawfile.RawFileError) as error:
        print(f"leakage: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
