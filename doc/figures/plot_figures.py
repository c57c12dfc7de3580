"""Datasheet figures."""
import argparse
import json
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
VALUES = list(range(-16, 17))
CODE_MIN, CODE_MAX = -16, 15
FIGURES = ["code_vs_s", "bitline_vs_s", "code_error_histogram"]
MAX_PNG_BYTES = 200 * 1024
AGREEMENT_LIMIT_LSB = 0.5
COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:orange", "fs": "tab:green"}


class PlotError(Exception):
    """An input that cannot give a figure."""


def say(message):
    print(f"plot_figures: {message}", flush=True)


def ideal_code(s):
    return min(s, CODE_MAX)


# Inputs

def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    say(f"reading {path}")
    return path.read_text()


def read_json(path):
    text = read_text(path)
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise PlotError(f"{path} is not valid JSON ({error})") from None


def number(value, what, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlotError(f"{path}: {what} is {value!r}, not a finite number")
    return float(value)


def numbers(values, what, path, length):
    if not isinstance(values, list) or len(values) != length:
        raise PlotError(f"{path}: {what} must be a list of {length} numbers")
    return [number(value, f"{what}[{index}]", path) for index, value in enumerate(values)]


def field(record, key, path, where="the file"):
    if not isinstance(record, dict) or key not in record:
        raise PlotError(f"{path}: {where} has no {key!r}")
    return record[key]


def read_codes(path):
    """Code of each dot product from the codes line of a dotproduct post.log."""
    lines = [line for line in read_text(path).splitlines() if line.startswith("codes:")]
    if len(lines) != 1:
        raise PlotError(f"{path}: expected one 'codes:' line, found {len(lines)}")

    codes = {}
    for pair in lines[0].split()[1:]:
        s, _, code = pair.partition(":")
        try:
            s, code = int(s), int(code)
        except ValueError:
            raise PlotError(f"{path}: {pair!r} in the codes line is not s:code") from None
        if s in codes:
            raise PlotError(f"{path}: s = {s} appears twice in the codes line")
        if not CODE_MIN <= code <= CODE_MAX:
            raise PlotError(f"{path}: code {code} for s = {s} is outside {CODE_MIN} to {CODE_MAX}")
        codes[s] = code

    # Require every dot product exactly once
    if sorted(codes) != VALUES:
        missing = sorted(set(VALUES) - set(codes))
        extra = sorted(set(codes) - set(VALUES))
        raise PlotError(f"{path}: the codes line must cover s = -16 to 16 (missing {missing}, extra {extra})")
    return [codes[s] for s in VALUES]


def read_model(path):
    """Model and transistor bitline differences over the 33 values."""
    record = read_json(path)
    s = field(record, "s", path)
    if s != VALUES:
        raise PlotError(f"{path}: s must be the integers -16 to 16 in order")
    model = {
        "corner": str(field(record, "corner", path)),
        "netlist": str(field(record, "netlist", path)),
        "model_mv": numbers(field(record, "model_mv", path), "model_mv", path, len(VALUES)),
        "transistor_mv": numbers(field(record, "transistor_mv", path), "transistor_mv", path, len(VALUES)),
        "lsb_mv": number(field(record, "lsb_mv", path), "lsb_mv", path),
        "bitline_error_lsb": number(field(record, "bitline_error_lsb", path), "bitline_error_lsb", path),
    }
    if model["lsb_mv"] <= 0:
        raise PlotError(f"{path}: lsb_mv must be positive, not {model['lsb_mv']}")
    return model


def read_report(path):
    """Code-error histograms, gain error and sign-error rates per corner."""
    record = read_json(path)
    patterns = field(record, "patterns", path)
    seed = field(record, "seed", path)
    if isinstance(patterns, bool) or not isinstance(patterns, int) or patterns <= 0:
        raise PlotError(f"{path}: patterns must be a positive integer, not {patterns!r}")
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise PlotError(f"{path}: seed must be an integer, not {seed!r}")
    corners = field(record, "corners", path)
    if not isinstance(corners, dict) or not corners:
        raise PlotError(f"{path}: corners must name at least one corner")

    report = {"patterns": patterns, "seed": seed, "corners": {}}
    for corner, figures in corners.items():
        where = f"corner {corner}"
        histogram = field(figures, "histogram", path, where)
        if not isinstance(histogram, dict) or not histogram:
            raise PlotError(f"{path}: the histogram of {where} is empty")
        counts = {}
        for error, count in histogram.items():
            try:
                error = int(error)
            except ValueError:
                raise PlotError(f"{path}: code error {error!r} of {where} is not an integer") from None
            if isinstance(count, bool) or not isinstance(count, int) or count < 0:
                raise PlotError(f"{path}: count {count!r} of {where} is not a count")
            counts[error] = count
        if sum(counts.values()) == 0:
            raise PlotError(f"{path}: the histogram of {where} holds no patterns")

        sign_rate = field(figures, "sign_error_rate", path, where)
        report["corners"][corner] = {
            "histogram": counts,
            "gain_error_pct": number(field(figures, "gain_error_pct", path, where), "gain_error_pct", path),
            "plus_one": number(field(sign_rate, "plus_one", path, where), "plus_one", path),
            "minus_one": number(field(sign_rate, "minus_one", path, where), "minus_one", path),
        }
    return report


# Figures

def footer(figure, label, source):
    text = label or f"source: {source}"
    figure.text(0.01, 0.01, text, fontsize=7, color="dimgray", ha="left", va="bottom")


def save(figure, out, name):
    path = pathlib.Path(out) / f"{name}.png"
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)

    # Remove an oversized picture, so that it is never committed by mistake
    size = path.stat().st_size
    if size > MAX_PNG_BYTES:
        path.unlink()
        raise PlotError(f"{path} is {size} bytes, above the limit of {MAX_PNG_BYTES} bytes")
    say(f"wrote {path} ({math.ceil(size / 1024)} KB)")
    return path


def plot_code_vs_s(run, out, label):
    codes = {corner: read_codes(pathlib.Path(run) / "spec" / "dotproduct" / corner / "post.log")
             for corner in CORNERS}

    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    axes.plot(VALUES, [ideal_code(s) for s in VALUES], color="0.75", linewidth=5, label="ideal, min(s, 15)")
    for corner in CORNERS:
        axes.plot(VALUES, codes[corner], marker="o", markersize=3, linewidth=1, color=COLOURS.get(corner),
                  label=corner)
    axes.set_xlabel("dot product s")
    axes.set_ylabel("output code")
    axes.set_xlim(-16.5, 16.5)
    axes.set_ylim(CODE_MIN - 0.5, CODE_MAX + 0.5)
    axes.set_xticks(range(-16, 17, 4))
    axes.set_yticks(range(-16, 16, 4))
    axes.grid(True, linewidth=0.5, alpha=0.5)
    axes.legend(loc="upper left", fontsize=8)
    axes.set_title("Output code against dot product, every corner")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, label, pathlib.Path(run) / "spec" / "dotproduct")
    return save(figure, out, "code_vs_s")


def plot_bitline_vs_s(model_path, out, label):
    model = read_model(model_path)
    difference = [(m - t) / model["lsb_mv"] for m, t in zip(model["model_mv"], model["transistor_mv"])]
    say(f"largest model error {max(abs(d) for d in difference):.3f} LSB, "
        f"file gives {model['bitline_error_lsb']:.3f} LSB")

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2),
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(VALUES, model["transistor_mv"], marker="o", markersize=3, linewidth=1, color="black",
               label=f"transistors, {model['netlist']}")
    upper.plot(VALUES, model["model_mv"], marker="x", markersize=4, linewidth=1, color="tab:blue",
               linestyle="--", label="model")
    upper.set_ylabel("V(BLB) - V(BL) (mV)")
    upper.grid(True, linewidth=0.5, alpha=0.5)
    upper.legend(loc="upper left", fontsize=8)
    upper.set_title(f"Differential bitline voltage, {model['corner']}")

    # Show the difference against the specification's agreement limit
    lower.plot(VALUES, difference, marker="o", markersize=3, linewidth=1, color="tab:blue")
    for limit in (-AGREEMENT_LIMIT_LSB, AGREEMENT_LIMIT_LSB):
        lower.axhline(limit, color="tab:red", linestyle=":", linewidth=1)
    lower.axhline(0, color="gray", linewidth=0.5)
    lower.set_ylabel("model - transistors (LSB)")
    lower.set_xlabel("dot product s")
    lower.set_xlim(-16.5, 16.5)
    lower.set_xticks(range(-16, 17, 4))
    span = max(AGREEMENT_LIMIT_LSB * 1.2, max(abs(d) for d in difference) * 1.1)
    lower.set_ylim(-span, span)
    lower.grid(True, linewidth=0.5, alpha=0.5)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, label, model_path)
    return save(figure, out, "bitline_vs_s")


def plot_code_error_histogram(report_path, out, label):
    report = read_report(report_path)
    corners = [corner for corner in CORNERS if corner in report["corners"]]
    corners += [corner for corner in report["corners"] if corner not in CORNERS]
    errors = sorted({error for corner in corners for error in report["corners"][corner]["histogram"]})

    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    width = 0.8 / len(corners)
    for index, corner in enumerate(corners):
        figures = report["corners"][corner]
        histogram = figures["histogram"]
        total = sum(histogram.values())
        say(f"{corner}: {total} patterns, gain error {figures['gain_error_pct']:+.2f} %, sign error rate "
            f"{figures['plus_one']:.3g} at s = +1 and {figures['minus_one']:.3g} at s = -1")
        if total != report["patterns"]:
            say(f"note: the histogram of {corner} holds {total} patterns, the report says {report['patterns']}")

        # Place the corners side by side around each code error
        offset = (index - (len(corners) - 1) / 2) * width
        shares = [100.0 * histogram.get(error, 0) / total for error in errors]
        axes.bar([error + offset for error in errors], shares, width=width, color=COLOURS.get(corner),
                 label=f"{corner}, gain error {figures['gain_error_pct']:+.1f} %")
    axes.set_yscale("log")
    axes.set_xticks(errors)
    axes.set_xlabel("code error (codes)")
    axes.set_ylabel("share of patterns (%)")
    axes.grid(True, axis="y", linewidth=0.5, alpha=0.5)
    axes.legend(fontsize=8)
    axes.set_title(f"Model code error, {report['patterns']} patterns, seed {report['seed']}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, label, report_path)
    return save(figure, out, "code_error_histogram")


# Command line

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet figures.")
    parser.add_argument("--run", default="build/signoff/sylmac",
                        help="folder of a signoff run of signoff/sylmac.toml")
    parser.add_argument("--model", help="model bench output (default RUN/spec/model/tt/model.json)")
    parser.add_argument("--report", default="build/model/report.json", help="report of make model-report")
    parser.add_argument("--out", default="doc/figures", help="folder for the PNG files")
    parser.add_argument("--only", nargs="+", choices=FIGURES, default=FIGURES, help="figures to draw")
    parser.add_argument("--run-label", default="",
                        help="source line at the foot of the figures from the run folder and the model bench")
    parser.add_argument("--report-label", default="", help="source line at the foot of the histogram")
    options = parser.parse_args(arguments)
    model = options.model or pathlib.Path(options.run) / "spec" / "model" / "tt" / "model.json"

    try:
        for name in options.only:
            say(f"drawing {name}")
            if name == "code_vs_s":
                plot_code_vs_s(options.run, options.out, options.run_label)
            elif name == "bitline_vs_s":
                plot_bitline_vs_s(model, options.out, options.run_label)
            else:
                plot_code_error_histogram(options.report, options.out, options.report_label)
    except PlotError as error:
        print(f"plot_figures: error: {error}", file=sys.stderr)
        return 1
    say("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
