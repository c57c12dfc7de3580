"""Code-error histograms, gain error and sign errors of the model per corner."""
import argparse
import json
import pathlib
import sys

import numpy as np

from sylmac import model
from sylmac.measure import ideal_code

CORNERS = ("tt", "ss", "ff", "sf", "fs")


def gain_error_pct(column):
    """Code gain against the corner's own DAC unit, from the nominal full-scale split."""
    per_count = (column.split_v(16, 16) - column.split_v(16, 0)) / 32
    return 100 * (column.sampling_gain * per_count / column.unit - 1)


def conversion(column, active, plus, scale, offset, plates, rng):
    spread = column.spread
    sampled = column.sampled_v(active, plus, scale=scale) + column.ktc_v() * rng.standard_normal()
    return model.convert(sampled, column.unit, offset, spread["comparator_noise_v"], rng, plates)


def die(column, rng):
    """One mismatch draw: a current factor per cell, a comparator offset and the DAC plate errors."""
    spread = column.spread
    return (1 + spread["cell_sigma"] * rng.standard_normal(16), spread["offset_sigma_v"] * rng.standard_normal(),
            model.draw_plates(rng))


def random_patterns(column, patterns, rng):
    errors = []
    for _ in range(patterns):
        weights = rng.choice((1, -1), 16)
        inputs = rng.integers(0, 2, 16)
        factors, offset, plates = die(column, rng)
        plus_rows = (weights == 1) & (inputs == 1)
        minus_rows = (weights == -1) & (inputs == 1)
        plus, active = int(plus_rows.sum()), int(inputs.sum())
        scale = (factors[plus_rows].mean() if plus else 1.0, factors[minus_rows].mean() if active > plus else 1.0)
        code = conversion(column, active, plus, scale, offset, plates, rng)
        errors.append(code - ideal_code(plus - (active - plus)))
    return errors


def sign_error_rate(column, sign, dies, rng):
    """One active row holding the sign; a wrong sign is a negative code for +1 or a non-negative one for -1."""
    wrong = 0
    for _ in range(dies):
        factors, offset, plates = die(column, rng)
        code = conversion(column, 1, 1 if sign > 0 else 0, (factors[0], factors[0]), offset, plates, rng)
        wrong += (code < 0) if sign > 0 else (code >= 0)
    return wrong / dies


def corner_report(parameters, patterns, seed):
    column = model.Column(parameters)
    if column.spread is None:
        raise model.ModelError("the parameter file has no spread table")
    rng = np.random.default_rng(seed)
    errors = random_patterns(column, patterns, rng)
    values, counts = np.unique(errors, return_counts=True)
    return {"histogram": {str(int(value)): int(count) for value, count in zip(values, counts)},
            "gain_error_pct": gain_error_pct(column),
            "sign_error_rate": {"plus_one": sign_error_rate(column, 1, patterns, rng),
                                "minus_one": sign_error_rate(column, -1, patterns, rng)},
            "ktc_uv_rms": 1e6 * column.ktc_v(), "spread": column.spread}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder with one model bench run folder per corner")
    parser.add_argument("report", help="JSON file to write")
    parser.add_argument("--patterns", type=int, default=2000)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()
    report = {"command": "make model-report", "patterns": arguments.patterns, "seed": arguments.seed, "corners": {}}
    try:
        for corner in CORNERS:
            path = pathlib.Path(arguments.runs) / corner / "parameters.json"
            print(f"model report: {corner} from {path}", flush=True)
            entry = corner_report(model.load_parameters(path), arguments.patterns, arguments.seed)
            result = json.loads((path.parent / "model.json").read_text())
            entry["bitline_error_lsb"] = result["bitline_error_lsb"]
            report["corners"][corner] = entry
            histogram = " ".join(f"{key}:{count}" for key, count in entry["histogram"].items())
            print(f"model report: {corner} gain error {entry['gain_error_pct']:+.2f} %, code errors {histogram}, "
                  f"sign errors {entry['sign_error_rate']['plus_one']:.4f} at +1 and "
                  f"{entry['sign_error_rate']['minus_one']:.4f} at -1", flush=True)
    except (model.ModelError, OSError, ValueError, KeyError) as error:
        print(f"model report: {error}", file=sys.stderr)
        sys.exit(1)
    pathlib.Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(arguments.report).write_text(json.dumps(report, indent=1))
    print(f"model report: written to {arguments.report}")


if __name__ == "__main__":
    main()
