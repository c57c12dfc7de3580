"""Pin stimulus for the whole-circuit benches."""
import argparse
import json
import pathlib
import random

PERIOD_NS = 20.0
FIRST_EDGE_NS = 20.0
EDGE_NS = 0.15
WRITE_CYCLES = 3
CONVERSION_CYCLES = 10
DONE_CYCLE = 8
RIPPLE_V = 0.1
RIPPLE_PERIOD_NS = 50.0
RIPPLE_EDGE_NS = 0.5
CODE_HOLD_NS = 10.0
STANDBY_IDLE_CYCLES = 3

INPUTS = ["RST_N", "START", "WE", "WDIN"] + [f"WADDR{bit}" for bit in range(4)] + [f"X{row}" for row in range(16)]


class Program:
    """Operations in order, turned into clock edges and input levels."""

    def __init__(self, reset_cycles=1, lead_cycles=0):
        self.edges = []
        self.levels = []
        self.conversions = []
        self.writes = []
        self.weights = [None] * 16
        self.pauses = []
        self.ripple = []
        self.time = FIRST_EDGE_NS
        self.stop = None
        for _ in range(reset_cycles):
            self._edge({"RST_N": 0})
        for _ in range(lead_cycles + 1):
            self._edge({})

    def _edge(self, levels):
        self.edges.append(self.time)
        state = {name: 0 for name in INPUTS}
        state["RST_N"] = 1
        state.update(levels)
        self.levels.append(state)
        self.time += PERIOD_NS

    def idle(self, cycles):
        for _ in range(cycles):
            self._edge({})

    def pause(self, duration_ns):
        # Hold CLK low in idle, then resume on the same phase
        self.pauses.append((self.time - PERIOD_NS / 2, duration_ns))
        self.time += duration_ns

    def write(self, row, weight):
        levels = {"WE": 1, "WDIN": 1 if weight > 0 else 0}
        for bit in range(4):
            levels[f"WADDR{bit}"] = (row >> bit) & 1
        self.writes.append({"row": row, "weight": weight, "edge_ns": self.time})
        self._edge(levels)
        self.idle(WRITE_CYCLES - 1)
        self.weights[row] = weight

    def convert(self, rows, ripple_phase_ns=None, measured=True):
        if any(self.weights[row] is None for row in rows):
            raise ValueError("a conversion reads a row that was never written")
        levels = {"START": 1}
        for row in rows:
            levels[f"X{row}"] = 1
        plus = sum(1 for row in rows if self.weights[row] > 0)
        start = self.time
        self.conversions.append({
            "rows": sorted(rows),
            "weights": list(self.weights),
            "s": 2 * plus - len(rows),
            "start_ns": start,
            "evaluation_ns": start + PERIOD_NS / 2,
            "sample_ns": start + 2 * PERIOD_NS,
            "done_ns": start + DONE_CYCLE * PERIOD_NS,
            "ripple_phase_ns": ripple_phase_ns,
            "measured": measured,
        })
        if ripple_phase_ns is not None:
            self.ripple.append((start - 2 * PERIOD_NS, start + 4 * PERIOD_NS, start + ripple_phase_ns))
        self._edge(levels)
        self.idle(CONVERSION_CYCLES - 1)

    def end_after_done(self, hold_ns=PERIOD_NS):
        # Stop hold_ns after the last DONE; the codes are read 3 ns after it
        self.stop = self.conversions[-1]["done_ns"] + hold_ns

    def stop_ns(self):
        return self.stop if self.stop is not None else self.time + PERIOD_NS

    def clock_pwl(self):
        points = [(0.0, 0)]
        for edge in self.edges:
            points += [(edge - EDGE_NS / 2, 0), (edge + EDGE_NS / 2, 1),
                       (edge + PERIOD_NS / 2 - EDGE_NS / 2, 1), (edge + PERIOD_NS / 2 + EDGE_NS / 2, 0)]
        return points

    def ripple_pwl(self):
        """Square ripple of +-RIPPLE_V/2 inside each rippled window, with its own phase; zero elsewhere."""
        points = [(0.0, 0.0)]
        for begin, end, origin in self.ripple:
            points.append((begin - RIPPLE_EDGE_NS, 0.0))
            time = begin
            while time < end:
                high = ((time - origin) % RIPPLE_PERIOD_NS) < RIPPLE_PERIOD_NS / 2
                level = RIPPLE_V / 2 if high else -RIPPLE_V / 2
                phase = (time - origin) % (RIPPLE_PERIOD_NS / 2)
                step = min(RIPPLE_PERIOD_NS / 2 - phase, end - time)
                points += [(time + RIPPLE_EDGE_NS, level), (time + step, level)]
                time += step
            points.append((end + RIPPLE_EDGE_NS, 0.0))
        return points

    def input_pwl(self, name):
        # Inputs move on the falling edge before the rising edge that samples them
        points = [(0.0, self.levels[0][name])]
        previous = self.levels[0][name]
        for edge, state in zip(self.edges, self.levels):
            level = state[name]
            if level != previous:
                change = edge - PERIOD_NS / 2
                points += [(change - EDGE_NS / 2, previous), (change + EDGE_NS / 2, level)]
                previous = level
        return points


def _pwl_text(fields):
    """PWL time-value fields as continuation lines, six a line."""
    return "\n".join("+ " + " ".join(fields[start:start + 6]) for start in range(0, len(fields), 6))


def _logic_fields(points):
    return [f"{time:.3f}n {{vdd}}" if level else f"{time:.3f}n 0" for time, level in points]


def write_program(program, name, folder):
    """Write the PWL sources and the schedule of one bench."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* Pin stimulus of the {name} bench",
             "* Generated by python3 -m sylmac.stimulus; edit sylmac/stimulus.py, not this file.", ""]
    for pin, points in [("CLK", program.clock_pwl())] + [(pin, program.input_pwl(pin)) for pin in INPUTS]:
        lines.append(f"vpin_{pin} SRC_{pin} 0 pwl(")
        lines.append(_pwl_text(_logic_fields(points)))
        lines.append("+ )")
        lines.append(f"rpin_{pin} SRC_{pin} {pin} 1k")
    lines.append("vpin_ripple vdd_ripple 0 pwl(")
    lines.append(_pwl_text([f"{time:.3f}n {level:.4f}" for time, level in program.ripple_pwl()]))
    lines.append("+ )")
    lines.append(f".param tstop={program.stop_ns():.1f}n")
    (folder / f"{name}.spice").write_text("\n".join(lines) + "\n")
    schedule = {"bench": name, "period_ns": PERIOD_NS, "stop_ns": program.stop_ns(),
                "conversions": program.conversions, "writes": program.writes,
                "weights": program.weights, "pauses": program.pauses}
    (folder / f"{name}.json").write_text(json.dumps(schedule, indent=1) + "\n")


def checkerboard(row, inverse=False):
    weight = 1 if row % 2 == 0 else -1
    return -weight if inverse else weight


def function_program():
    program = Program()
    for inverse in (False, True):
        for row in range(16):
            program.write(row, checkerboard(row, inverse))
        for row in range(16):
            program.convert([row])
    program.end_after_done()
    return program


def dot_product_rows(s):
    """Active rows and +1 rows of one dot product: even s on all 16 inputs, odd s on 15."""
    if not -16 <= s <= 16:
        raise ValueError(f"dot product {s} out of range")
    active = 16 if s % 2 == 0 else 15
    return active, (active + s) // 2


def dotproduct_program():
    # Even s uses all 16 inputs, odd s rows 0 to 14; one write before every value
    program = Program()
    for row in range(16):
        program.write(row, -1)
    for s in range(-16, 17):
        active, plus = dot_product_rows(s)
        if active == 16:
            target = [1 if row < plus - 1 else -1 for row in range(15)] + [1 if plus > 0 else -1]
        else:
            target = [1 if row < plus else -1 for row in range(15)] + [program.weights[15]]
        rows = list(range(active))
        changed = [row for row in range(16) if target[row] != program.weights[row]]
        if len(changed) > 1:
            raise AssertionError(f"s = {s} needs {len(changed)} writes")
        row = changed[0] if changed else 15
        program.write(row, target[row])
        program.convert(rows)
        if program.conversions[-1]["s"] != s:
            raise AssertionError(f"dot product {program.conversions[-1]['s']} where {s} was planned")
    program.end_after_done()
    return program


def latency_program():
    program = Program()
    for row in range(16):
        program.write(row, 1 if row < 8 else -1)
    for rows in ([], [0], [8], list(range(7)), list(range(8, 16)), list(range(8)), list(range(16))):
        program.convert(rows)
    program.end_after_done()
    return program


POWER_PATTERNS = ("all_plus", "all_minus", "checkerboard", "random_all", "random_half")


def power_program(pattern="checkerboard", seed=5):
    # Every input active with s = 0 by default, the pattern that draws most
    generator = random.Random(seed)
    program = Program()
    if pattern not in POWER_PATTERNS:
        raise ValueError(f"unknown power pattern {pattern}")
    for row in range(16):
        if pattern == "all_plus":
            weight = 1
        elif pattern == "all_minus":
            weight = -1
        elif pattern == "checkerboard":
            weight = checkerboard(row)
        else:
            weight = generator.choice((-1, 1))
        program.write(row, weight)
    for _ in range(8):
        if pattern == "random_half":
            program.convert([row for row in range(16) if generator.random() < 0.5])
        else:
            program.convert(list(range(16)))
    return program


def standby_program(stop_ns=2000.0):
    # The standby deck sets the checkerboard by .ic, because sixteen writes through the
    # synthesized logic cost about four times the rest of the run. One conversion with every
    # input active then lowers each cell's load gate as use does, so the window holds its slow
    # return to the hold level.
    program = Program()
    program.weights = [checkerboard(row) for row in range(16)]
    program.convert(list(range(16)))
    program.idle(STANDBY_IDLE_CYCLES)
    program.pause(stop_ns)
    program.stop = program.pauses[-1][0] + stop_ns
    return program


def readback_program(pause_ns=2000.0):
    program = Program()
    for row in range(16):
        program.write(row, checkerboard(row))
    program.idle(2)
    program.pause(pause_ns)
    program.idle(1)
    for row in range(16):
        program.convert([row])
    program.end_after_done()
    return program


def ripple_program():
    # s = 0, +8 and -8 with all 16 inputs, each clean and then at four ripple phases
    program = Program()
    for row in range(16):
        program.write(row, 1 if row < 8 else -1)
    for changes in ([], [(row, 1) for row in range(8, 12)], [(row, -1) for row in range(4, 12)]):
        for row, weight in changes:
            program.write(row, weight)

        # Lead with one unmeasured conversion, because a conversion that follows writes samples up to
        # 2.5 mV away from one that follows a conversion, and every measured one must share its history.
        program.convert(list(range(16)), measured=False)
        for phase in (None, 0.0, 12.5, 25.0, 37.5):
            program.convert(list(range(16)), phase)
    program.end_after_done()
    return program


def sign_mismatch_program():
    # One row each for s = +1 and s = -1, the highest common mode at the sign decision.
    # The run ends once the second code is out, because the mismatch row runs it many times.
    program = Program()
    program.write(0, 1)
    program.write(1, -1)
    program.convert([0])
    program.convert([1])
    program.end_after_done(CODE_HOLD_NS)
    return program


PROGRAMS = {
    "function": function_program,
    "dotproduct": dotproduct_program,
    "latency": latency_program,
    "power": power_program,
    "standby": standby_program,
    "readback": readback_program,
    "ripple": ripple_program,
    "sign_mismatch": sign_mismatch_program,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="output folder, for example build/stimulus")
    parser.add_argument("benches", nargs="*", default=sorted(PROGRAMS))
    arguments = parser.parse_args()
    for name in arguments.benches:
        program = PROGRAMS[name]()
        write_program(program, name, arguments.folder)
        print(f"stimulus {name}: {len(program.conversions)} conversions, {len(program.writes)} writes, "
              f"{program.stop_ns():.0f} ns")


if __name__ == "__main__":
    main()
