#!/usr/bin/env python3
"""Count output bits of a synthesised netlist that no flip-flop drives directly."""

import argparse
import json
import re
import sys


class NetlistError(Exception):
    pass


def read_liberty(text):
    """Pin directions of every cell, and the names of the flip-flop cells."""
    directions, flip_flops = {}, set()
    for chunk in re.split(r"\n\s*cell\s*\(", text)[1:]:
        name = re.match(r'\s*"?([^"\s)]+)"?\s*\)', chunk)
        if not name:
            raise NetlistError("a cell of the liberty file has no readable name")
        pins = {}
        for pin in re.split(r"\n\s*pin\s*\(", chunk)[1:]:
            pin_name = re.match(r'\s*"?([^"\s)]+)"?\s*\)', pin)
            direction = re.search(r'direction\s*:\s*"?(\w+)"?', pin)
            if pin_name and direction:
                pins[pin_name[1]] = direction[1]
        directions[name[1]] = pins
        if re.search(r"\n\s*ff\s*\(", chunk):
            flip_flops.add(name[1])
    if not flip_flops:
        raise NetlistError("the liberty file has no flip-flop cell")
    return directions, flip_flops


def unregistered(netlist, top, ports, directions, flip_flops):
    """Output bits of the given ports that are not driven by a flip-flop's output pin alone."""
    module = netlist.get("modules", {}).get(top)
    if module is None:
        raise NetlistError(f"the netlist has no module {top}")

    drivers = {}
    for name, cell in module.get("cells", {}).items():
        if cell["type"] not in directions:
            raise NetlistError(f"cell {name} is of type {cell['type']}, which the liberty file lacks")
        for pin, bits in cell["connections"].items():
            if directions[cell["type"]].get(pin) == "output":
                for bit in bits:
                    drivers.setdefault(bit, []).append((cell["type"], pin))

    inputs = {bit for port in module["ports"].values() if port["direction"] != "output" for bit in port["bits"]}
    count, total = 0, 0
    for port in ports:
        if port not in module["ports"] or module["ports"][port]["direction"] != "output":
            raise NetlistError(f"the module {top} has no output port {port}")
        for index, bit in enumerate(module["ports"][port]["bits"]):
            total += 1
            found = drivers.get(bit, [])
            direct = isinstance(bit, int) and bit not in inputs and len(found) == 1 and found[0][0] in flip_flops
            if not direct:
                count += 1
                how = "constant" if not isinstance(bit, int) else " and ".join(f"{cell}.{pin}" for cell, pin in found) or "nothing"
                print(f"{port}[{index}] is driven by {how}")
    if total == 0:
        raise NetlistError("the ports have no bits")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True, help="Yosys JSON netlist")
    parser.add_argument("--liberty", required=True, help="liberty file of the cells")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", nargs="+", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.liberty, errors="replace") as handle:
            directions, flip_flops = read_liberty(handle.read())
        with open(args.netlist) as handle:
            netlist = json.load(handle)
        count = unregistered(netlist, args.top, args.ports, directions, flip_flops)
    except (OSError, ValueError, KeyError, TypeError, NetlistError) as error:
        print(f"decoder_structure: {error}", file=sys.stderr)
        return 1
    print(f"unregistered_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
