#!/usr/bin/env python3
"""Synthesized sar_control as a SPICE subcircuit of kit cells."""

import argparse
import re
import sys
from pathlib import Path

CELLS = "sky130_fd_sc_hd"
GROUND_PINS = ("VGND", "VNB")
POWER_PINS = ("VPWR", "VPB")


class NetlistError(Exception):
    """A netlist that this script cannot turn into SPICE."""


def kit_pins(path, wanted):
    """Pin order of each wanted cell, from the kit's SPICE library."""
    pins = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in wanted:
            pins[words[1]] = words[2:]
    missing = sorted(set(wanted) - set(pins))
    if missing:
        raise NetlistError(f"the kit has no SPICE subcircuit for {', '.join(missing)}")
    return pins


def wrapper(path):
    """Port order and interface buffers of the d_cosim wrapper's sar_control."""
    ports, buffers = None, []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "sar_control"]:
            ports = words[2:]
        elif words and re.match(r"x(in|out)_\w+$", words[0]):
            buffers.append(line.strip())
    if not ports or ports[-2:] != ["VDDL", "VSS"]:
        raise NetlistError(f"no sar_control subcircuit ending in VDDL VSS in {path}")
    return ports, buffers


def statements(text):
    """Statements of a flat Verilog netlist, without comments and attributes."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return [" ".join(part.split()) for part in text.split(";") if part.strip()]


def pin_connections(body):
    """Pin-to-net pairs of one instance's named connections; unconnected pins are left out."""
    connections = {}
    pattern = re.compile(r"\s*\.(\w+)\s*\(\s*(\\\S+\s*(?:\[\d+\])?|[A-Za-z_][\w$]*\s*(?:\[\d+\])?)?\s*\)\s*(,|$)")
    position = 0
    while position < len(body):
        match = pattern.match(body, position)
        if not match:
            raise NetlistError(f"cannot read the connection at '{body[position:position + 40]}'")
        pin, net = match.group(1), match.group(2)
        if net:
            connections[pin] = re.sub(r"\s+", "", net)
        position = match.end()
    return connections


def parse(text, top):
    """Ports with their widths and the kit cell instances of module top."""
    ports, widths, instances = [], {}, []
    inside = False
    for statement in statements(text):
        words = statement.split()
        if words[0] == "module":
            inside = re.match(rf"module\s+{top}\s*(\(|$)", statement) is not None
            continue
        if words[0] == "endmodule":
            inside = False
        if not inside or words[0] == "endmodule":
            continue
        if words[0] in ("input", "output"):
            match = re.match(r"(input|output)\s+(?:wire\s+)?(?:\[(\d+):(\d+)\]\s+)?(\w+)$", statement)
            if not match:
                raise NetlistError(f"cannot read the port declaration '{statement}'")
            direction, high, low, name = match.groups()
            ports.append((direction, name))
            widths[name] = (int(high), int(low)) if high else None
            continue
        if words[0] == "wire":
            continue
        if words[0] == "assign":
            raise NetlistError(f"the netlist has an assign ('{statement}'), which this script does not map")
        match = re.match(rf"({CELLS}__\w+)\s+(\\\S+|\w+)\s*\((.*)\)$", statement)
        if not match:
            raise NetlistError(f"cannot read the statement '{statement[:80]}'")
        cell, name, body = match.groups()
        try:
            connections = pin_connections(body)
        except NetlistError as error:
            raise NetlistError(f"instance {name}: {error}") from None
        instances.append((cell, name, connections))
    if not ports:
        raise NetlistError(f"no module {top} in the netlist")
    return ports, widths, instances


def bits(name, width):
    if width is None:
        return [name]
    high, low = width
    step = 1 if high >= low else -1
    return [f"{name}[{index}]" for index in range(low, high + step, step)]


def spice_name(net):
    """A SPICE-safe name for an inner net."""
    plain = re.sub(r"[^A-Za-z0-9_]", "_", net.lstrip("\\"))
    return "n_" + plain.strip("_")


def convert(verilog, cosim, library, top="sar_control"):
    ports, widths, instances = parse(Path(verilog).read_text(), top)
    order, buffers = wrapper(cosim)

    # Map port bits to the wrapper's buffered nets
    nets = {}
    for direction, name in ports:
        for bit in bits(name, widths[name]):
            flat = bit.replace("[", "").replace("]", "")
            nets[bit] = f"in_{flat}" if direction == "input" else f"out_{flat}"
    flat_ports = [net[3:] if net.startswith("in_") else net[4:] for net in nets.values()]
    if sorted(flat_ports) != sorted(order[:-2]):
        raise NetlistError("the synthesized ports differ from the wrapper's")
    driven = {net for net in nets.values() if net.startswith("out_")}

    # Connect every kit cell
    pins = kit_pins(library, {cell for cell, _, _ in instances})
    names, lines, seen = set(), [], set()
    for cell, instance, connections in instances:
        name = "x" + spice_name(instance)[2:]
        if name in names:
            raise NetlistError(f"two instances map to {name}")
        names.add(name)
        words = [name]
        for pin in pins[cell]:
            if pin in GROUND_PINS:
                words.append("VSS")
            elif pin in POWER_PINS:
                words.append("VDDL")
            elif pin in connections:
                net = connections[pin]
                words.append(nets.get(net) or spice_name(net))
                seen.add(words[-1])
            else:
                words.append(spice_name(f"{instance}_{pin}_open"))
        unknown = set(connections) - set(pins[cell])
        if unknown:
            raise NetlistError(f"instance {instance} connects pins {sorted(unknown)} that {cell} lacks")
        lines.append(" ".join(words + [cell]))
    if driven - seen:
        raise NetlistError(f"outputs {sorted(driven - seen)} are driven by no cell")
    return order, buffers, lines


def write(target, verilog, cosim, library):
    order, buffers, lines = convert(verilog, cosim, library)
    inputs = [line for line in buffers if line.startswith("xin_")]
    outputs = [line for line in buffers if line.startswith("xout_")]
    text = [
        f"* Generated by flow/synth_to_spice.py from {verilog}; do not edit.",
        "* sar_control as synthesized by the OpenROAD flow's synth stage, with the d_cosim wrapper's buffers",
        "",
        f".include $PDK_ROOT/sky130A/libs.ref/{CELLS}/spice/{CELLS}.spice",
        "",
        ".subckt sar_control " + " ".join(order),
        "",
        "* Input buffers",
        *inputs,
        "",
        f"* Logic, {len(lines)} cells",
        *lines,
        "",
        "* Output buffers",
        *outputs,
        "",
        ".ends sar_control",
        "",
    ]
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join(text))
    return len(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="netlist of the synth stage, for example 1_2_yosys.v")
    parser.add_argument("target", help="SPICE file to write")
    parser.add_argument("--cosim", default="benches/include/sar_control_cosim.spice")
    parser.add_argument("--library", required=True, help="the kit's sky130_fd_sc_hd.spice")
    arguments = parser.parse_args()
    try:
        count = write(arguments.target, arguments.verilog, arguments.cosim, arguments.library)
    except (NetlistError, OSError) as error:
        print(f"synth_to_spice: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"synth_to_spice: wrote {arguments.target}, {count} kit cells")


if __name__ == "__main__":
    main()
