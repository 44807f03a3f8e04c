#!/usr/bin/env python3
"""Largest terminal voltage of every MOSFET in the channel over its rating, from a run's netlist and saved nodes."""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import netlist
from records import MeasureError, print_figures

# the kit's largest operating voltage by model. it bounds the gate oxide and the channel,
# so gate to source, gate to drain and drain to source are judged. the bulk pairs are left
# out: every body sits on its own rail, and the junctions break down well above these figures
RATINGS_V = {
    "sky130_fd_pr__nfet_01v8": 1.95,
    "sky130_fd_pr__nfet_01v8_lvt": 1.95,
    "sky130_fd_pr__pfet_01v8": 1.95,
    "sky130_fd_pr__pfet_01v8_lvt": 1.95,
    "sky130_fd_pr__pfet_01v8_hvt": 1.95,
    "sky130_fd_pr__nfet_g5v0d10v5": 5.5,
    "sky130_fd_pr__pfet_g5v0d10v5": 5.5,
    "sky130_fd_pr__nfet_05v0_nvt": 5.5,
}
PASSIVE = re.compile(r"sky130_fd_pr__(res_(high|xhigh)_po(_\w+)?|cap_mim_m3_[12])")
PAIRS = (("g", "s"), ("g", "d"), ("d", "s"))
GROUND = ("0", "gnd")


@dataclass
class Device:
    path: str
    model: str
    nodes: dict

    @property
    def rating(self):
        return RATINGS_V[self.model]


def statements(path, skip):
    """Lower-case statements of a file and the files it includes, less comments, .control blocks and the kit's files."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    found = netlist.statements(text)
    if found and found[0].startswith("+"):
        raise MeasureError(f"{path}: a continuation with nothing to continue")
    for statement in found:
        words = statement.split()
        if words[0] in (".include", ".inc"):
            if len(words) < 2:
                raise MeasureError(f"{path}: '{statement}' names no file")
            name = Path(os.path.expandvars(words[1].strip("'\"")))
            name = name if name.is_absolute() else Path(path).parent / name
            if not any(name.resolve().is_relative_to(folder) for folder in skip):
                yield from statements(name, skip)
        elif words[0] != ".lib":
            yield re.sub(r"\s*=\s*", "=", statement)


def read_deck(path, skip=()):
    """The top level's statements and {name: (ports, statements)} of every subcircuit; ngspice keeps a first definition."""
    top, cells, inside, body = [], {}, None, None
    for statement in statements(path, [Path(folder).resolve() for folder in skip]):
        words = statement.split()
        if words[0] == ".subckt":
            if inside is not None:
                raise MeasureError(f"{path}: a .subckt inside {inside}")
            if len(words) < 2:
                raise MeasureError(f"{path}: '{statement}' has no name")
            inside, body = words[1], []
            if inside not in cells:
                cells[inside] = (tuple(positional(words[2:])), body)
        elif words[0] == ".ends":
            if inside is None:
                raise MeasureError(f"{path}: .ends outside a subcircuit")
            inside = None
        elif inside is None:
            top.append(statement)
        else:
            body.append(statement)
    if inside is not None:
        raise MeasureError(f"{path}: subcircuit {inside} has no .ends")
    return top, cells


def positional(words):
    found = []
    for word in words:
        if "=" in word or word == "params:":
            break
        found.append(word)
    return found


def devices(top, cells, instance):
    """Every MOSFET under the top-level instance, its terminals as the nodes that ngspice saves."""
    found = [words for words in map(str.split, top) if words[0] == instance]
    if len(found) != 1:
        raise MeasureError(f"the top level has {len(found)} instances named {instance}")
    words = positional(found[0])
    return list(expand(cells, instance, words[-1], words[1:-1], instance))


def expand(cells, path, name, nodes, prefix):
    if name not in cells:
        raise MeasureError(f"{path}: no subcircuit {name}")
    ports, body = cells[name]
    if len(ports) != len(nodes):
        raise MeasureError(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {name}")
    outside = dict(zip(ports, nodes))

    def node(local):
        if local in outside:
            return outside[local]
        return "0" if local in GROUND else f"{prefix}.{local}"

    for statement in body:
        words = statement.split()
        here, letter = f"{prefix}.{words[0]}", words[0][0]
        if letter in "crl":
            continue
        if letter == "x":
            words = positional(words)
            model, terminals = words[-1], words[1:-1]
            if model in cells and model not in RATINGS_V and not PASSIVE.fullmatch(model):
                yield from expand(cells, here, model, [node(local) for local in terminals], here)
                continue
        elif letter == "m" and len(positional(words)) == 6:
            model, terminals = words[5], words[1:5]
        else:
            raise MeasureError(f"{here}: an element of a kind that the check does not read: '{statement}'")
        if model in RATINGS_V:
            if len(terminals) != 4:
                raise MeasureError(f"{here}: a {model} with {len(terminals)} terminals")
            yield Device(here, model, dict(zip("dgsb", map(node, terminals))))
        elif not PASSIVE.fullmatch(model):
            raise MeasureError(f"{here}: no rating for the model '{model}'")


def read_raw(path):
    """{node: array} of the real vectors in an ngspice raw file, binary or ascii; v(n) is stored as n."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    binary, ascii_ = data.find(b"\nBinary:\n"), data.find(b"\nValues:\n")
    cut = min(place for place in (binary, ascii_, len(data)) if place >= 0)
    lines = data[:cut].decode(errors="replace").splitlines()
    header = dict(line.partition(":")[::2] for line in lines if ":" in line and not line.startswith("\t"))
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1].lower() for index in range(count)]
    except (KeyError, ValueError, IndexError):
        raise MeasureError(f"{path}: not an ngspice raw file") from None
    if header.get("Flags", "").strip().lower() != "real":
        raise MeasureError(f"{path}: expected real vectors, got flags {header.get('Flags', '').strip()!r}")
    if cut == binary:
        body = data[cut + len(b"\nBinary:\n"):]
        if len(body) != 8 * count * points:
            raise MeasureError(f"{path}: {len(body)} bytes for {points} points of {count} values")
        table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    elif cut == ascii_:
        words = data[cut + len(b"\nValues:\n"):].split()
        if len(words) != points * (count + 1):
            raise MeasureError(f"{path}: {len(words)} words for {points} points of {count} values")
        try:
            table = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
        except ValueError:
            raise MeasureError(f"{path}: a value that is not a number") from None
    else:
        raise MeasureError(f"{path}: no Binary: or Values: section")
    if points < 2 or names[0] != "time" or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: expected a transient with time first and increasing")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    stripped = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in names]
    return {name: table[:, index] for index, name in enumerate(stripped)}


def worst(found, record):
    """(ratio, device, pair, volts, time) of the device whose largest terminal voltage is nearest its rating."""
    missing = sorted({node for device in found for node in device.nodes.values() if node not in GROUND and node not in record})
    if missing:
        raise MeasureError(f"no saved voltage for {len(missing)} nodes: {', '.join(missing[:8])}")
    if not found:
        raise MeasureError("the channel holds no MOSFET")

    def volts(node):
        return np.zeros_like(record["time"]) if node in GROUND else record[node]

    best = None
    for device in found:
        for first, second in PAIRS:
            across = np.abs(volts(device.nodes[first]) - volts(device.nodes[second]))
            peak = int(np.argmax(across))
            ratio = across[peak] / device.rating
            if best is None or ratio > best[0]:
                best = (ratio, device, first + second, across[peak], record["time"][peak])
    return best


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("--netlist", default=os.path.join(folder, "run.sp"))
    parser.add_argument("--raw", default=os.path.join(folder, "channel_nodes.raw"))
    parser.add_argument("--top", default="xchan")
    parser.add_argument("--nodes", action="store_true", help="print the .save lines that the check needs, and stop")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    kit = [os.environ["PDK_ROOT"]] if os.environ.get("PDK_ROOT") else []
    try:
        found = devices(*read_deck(args.netlist, kit), args.top)
        if args.nodes:
            nodes = sorted({node for device in found for node in device.nodes.values() if node not in GROUND})
            for start in range(0, len(nodes), 4):
                print(".save " + " ".join(f"v({node})" for node in nodes[start:start + 4]))
            return 0
        ratio, device, pair, volts, time = worst(found, read_raw(args.raw))
    except MeasureError as error:
        print(f"device_stress: error: {error}", file=sys.stderr)
        return 1
    terminals = " ".join(f"{terminal}={device.nodes[terminal]}" for terminal in pair)
    print(f"device_stress: {len(found)} devices, worst {device.path} ({device.model}) v{pair} {volts:.3f} V "
          f"of {device.rating} V at {time * 1e9:.2f} ns, {terminals}", file=sys.stderr)
    print_figures({"stress_ratio": ratio})
    return 0


if __name__ == "__main__":
    sys.exit(main())
