#!/usr/bin/env python3
"""Wiring capacitance at tia_in of the extracted channel, beyond what the switch cell holds itself.

The switch cell's own capacitance between each of its nets and tia_in is taken off, so
each coupling figure is what the rest of the macro adds. Only capacitor elements are summed, so designed
devices such as MIM capacitors are left out. A flat cell names its inner nets by
instance path (xcore_tia_in), so an inner net is taken by its name or by the one name
that ends in _NAME.
"""

import argparse
import os
import re
import sys
from collections import defaultdict

from netlist import net, read_netlist
from records import MeasureError, print_figures

CHANNEL = "cicrx"
CHANNEL_PORTS = ("xdcr", "vout", "vcm", "iref", "rx_gate", "hold", "pd", "trim5", "trim4", "trim3", "trim2",
                 "trim1", "trim0", "strobe", "cmp", "vdd", "vdd5", "vss")
SWITCH = "trsw"
SWITCH_PORTS = ("xdcr", "tia_in", "vpre", "g_s1", "g_s2", "g_sh", "vss")
INPUT = "tia_in"
CONTROLS = ("g_s1", "g_s2", "g_sh", "rx_gate", "hold", "strobe", "pd")
TRIM = ("trim5", "trim4", "trim3", "trim2", "trim1", "trim0")
SUPPLIES = ("vss", "vdd", "vdd5")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
# a scale letter after an exponent (1e-15f) is refused: SPICE would read it as 1e-30
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+))(?:(e[+-]?\d+)|(meg|[tgkmunpfa])f?)?")


def farads(word):
    match = VALUE.fullmatch(word)
    if not match:
        raise ValueError(word)
    number, exponent, scale = match.groups()
    return float(number + (exponent or "")) * SCALE.get(scale, 1.0)


def cell(netlist, name, ports):
    if name not in netlist.cells:
        raise MeasureError(f"no subcircuit {name} in the netlist")
    found = netlist.cells[name]
    if found.ports != ports:
        raise MeasureError(f"{name} has ports {' '.join(found.ports)}, expected {' '.join(ports)}")
    inner = [element.name for element in found.elements if element.letter == "x" and element.model in netlist.cells]
    if inner:
        raise MeasureError(f"{name} is not flat: {', '.join(inner[:5])} instantiate cells of the netlist")
    unread = found.unread()
    if unread:
        raise MeasureError(f"{name}: cannot tell the nodes of {', '.join(unread[:5])}")
    return found


def capacitances(subcircuit):
    """{frozenset of two nets: farads}, every capacitor between them added, either node order."""
    pairs = defaultdict(float)
    for element in subcircuit.elements:
        if element.letter != "c":
            continue
        try:
            if len(element.rest) != 1:
                raise ValueError(" ".join(element.rest))
            value = farads(element.rest[0])
        except ValueError:
            raise MeasureError(f"{subcircuit.name}: cannot read capacitor {element.name} "
                               f"{' '.join(element.nodes)} {' '.join(element.rest)}") from None
        if not value >= 0:
            raise MeasureError(f"{subcircuit.name}: capacitor {element.name} has {value:g} F")
        first, second = (net(node) for node in element.nodes)
        if first != second:
            pairs[frozenset((first, second))] += value
    return pairs


def find_net(subcircuit, name):
    """A port by its own name; an inner net by its name, or the one name ending in _NAME."""
    connected = subcircuit.connected()
    if name in subcircuit.ports:
        candidates = [name] if name in connected else []
    else:
        candidates = sorted(found for found in connected if found == name or found.endswith("_" + name))
    if len(candidates) != 1:
        raise MeasureError(f"{subcircuit.name} has {len(candidates)} nets for {name} "
                           f"({', '.join(candidates) or 'it appears on no element'})")
    return candidates[0]


def figures(netlist):
    channel = cell(netlist, CHANNEL, CHANNEL_PORTS)
    switch = cell(netlist, SWITCH, SWITCH_PORTS)
    channel_pairs, switch_pairs = capacitances(channel), capacitances(switch)
    channel_input, switch_input = find_net(channel, INPUT), find_net(switch, INPUT)

    coupling = {}
    for name in CONTROLS + TRIM:
        total = channel_pairs.get(frozenset((find_net(channel, name), channel_input)), 0.0)
        own = 0.0
        if name in switch.ports:
            own = switch_pairs.get(frozenset((find_net(switch, name), switch_input)), 0.0)
        coupling[name] = (total - own) * 1e15

    found = {f"coupling_{name}_ff": coupling[name] for name in CONTROLS}
    found["coupling_trim_ff"] = max(coupling[name] for name in TRIM)
    found["tia_in_ground_ff"] = sum(channel_pairs.get(frozenset((find_net(channel, supply), channel_input)), 0.0)
                                    for supply in SUPPLIES) * 1e15
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist with cicrx and trsw (default: $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)
    try:
        if not args.netlist:
            raise MeasureError("no netlist given and SIGNOFF_NETLIST is not set")
        found = figures(read_netlist([args.netlist]))
    except MeasureError as error:
        print(f"coupling: error: {error}", file=sys.stderr)
        return 1
    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
