"""Metered top level for the power bench."""
import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SUPPLIES = ("VDD", "VDDL", "VWL", "VREF")
BENCH_INCLUDE = ".include $ROOT/spice/sylmac.spice"


class MeterError(Exception):
    pass


def meter_name(instance, supply):
    return f"vmeter_{instance.lower().removeprefix('x')}_{supply.lower()}"


def metered_top(text):
    """Copy of the top level in which each instance takes its supplies through its own 0 V source."""
    lines, meters, instance = [], [], None
    inside = False
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and words[1] == "sylmac":
            inside = True
        elif keyword == ".ends" and inside:
            if not meters:
                raise MeterError("no instance of the top level takes a supply")
            lines.append("")
            lines.append("* supply meters")
            lines += [f"{name} {supply} {supply}_{block} 0" for name, supply, block in meters]
            inside = False
        elif inside and keyword.startswith("x"):
            instance = words[0]
        elif inside and not keyword.startswith("+"):
            instance = None

        # Move the supply pins of an instance onto its own nets
        if inside and instance and (keyword.startswith("x") or keyword.startswith("+")):
            block = instance.lower().removeprefix("x")
            for supply in SUPPLIES:
                pattern = rf"(?<=\s){supply}(?=\s|$)"
                if re.search(pattern, line):
                    line = re.sub(pattern, f"{supply}_{block}", line)
                    if not any(name == meter_name(instance, supply) for name, _, _ in meters):
                        meters.append((meter_name(instance, supply), supply, block))
        lines.append(line)
    if not meters:
        raise MeterError("no .subckt sylmac in the top level")
    return "* SYLMAC top level with a 0 V meter on each block's supply pins (written by sylmac/metered.py)\n" \
        + "\n".join(lines[1:] if lines and lines[0].startswith("*") else lines) + "\n", meters


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    folder = ROOT / "build" / "spice"
    try:
        text, meters = metered_top((ROOT / "spice" / "sylmac.spice").read_text())
        bench = (ROOT / "benches" / "include" / "sylmac_bench.spice").read_text()
        if bench.count(BENCH_INCLUDE) != 1:
            raise MeterError(f"the whole-circuit bench include has no single line '{BENCH_INCLUDE}'")
    except MeterError as error:
        print(f"metered: {error}", file=sys.stderr)
        sys.exit(1)

    # Write the metered top level and a bench include that uses it
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sylmac_metered.spice").write_text(text)
    bench = bench.replace(BENCH_INCLUDE, ".include $ROOT/build/spice/sylmac_metered.spice")
    (folder / "sylmac_bench_metered.spice").write_text(
        "* Whole circuit in its bench, top level metered (written by sylmac/metered.py)\n" + bench.partition("\n")[2])
    print(f"metered: wrote build/spice/sylmac_metered.spice with {len(meters)} meters")


if __name__ == "__main__":
    main()
