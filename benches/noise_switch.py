#!/usr/bin/env python3
"""Input-referred noise of the noise bench, with the switch's share replaced by 4kT Ron.

The kit's fully-on nfet_g5v0d10v5 reports negative thermal noise, so the
contributions of the switch's devices are summed and taken out of the output
noise. What is left is referred to the input through the bench's own gain, and
the switch's 4kT Ron current noise in series with C0 is added back.

The switch's devices are found in the run's netlists (cells.spice and the deck
run.sp, next to the wave). Where the channel is hierarchical down to the switch
instance, they are every device under xchan.xsw, whatever their names.
Where the channel is a flat extracted cell, its devices are renumbered and its
nets named by path (xsw_mid), so they are the devices on the one net of
that cell whose name ends in xsw_mid.
"""

import sys
from pathlib import Path

import numpy as np

from netlist import net, read_netlist
from records import MeasureError, arguments, print_figures, read_parameters

PARAMETERS = ("freq_hz", "switch_in_a")
SWITCH = ("xchan", "xsw")
MID = "mid"
NETLISTS = ("cells.spice", "run.sp")
TOTALS = ("onoise_spectrum", "onoise_total", "inoise_spectrum", "inoise_total")
SUM_TOLERANCE = 1e-6


def read_raw(path):
    """{name: array} from an ascii raw file of real vectors, as ngspice's write gives it."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    header = {}
    for line in lines:
        if line in ("Variables:", "Values:"):
            break
        name, _, value = line.partition(":")
        header[name.strip()] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        words = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (KeyError, ValueError, IndexError):
        raise MeasureError(f"{path}: not an ascii raw file") from None
    if header.get("Flags", "").lower() != "real":
        raise MeasureError(f"{path}: expected real vectors, got flags {header.get('Flags')!r}")
    if len(words) != points * (count + 1) or points < 1:
        raise MeasureError(f"{path}: expected {points} points of {count} values, got {len(words)} words")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise MeasureError(f"{path}: holds a value that is not a number") from None
    if np.any(table[:, 0] != np.arange(points)):
        raise MeasureError(f"{path}: points out of order")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    return {name: table[:, index + 1] for index, name in enumerate(names)}


def device_totals(vectors):
    """Names of the per-device output noise vectors, without their components.

    ngspice adds a component to its device's name after a dot (mosfets) or an
    underscore (resistors, diodes), and a component's own part holds no dot.
    """
    names = set(vectors)
    contributions = [name for name in vectors if name.startswith("onoise") and name not in TOTALS]

    def component(name):
        for cut, letter in enumerate(name):
            if letter in "._" and name[:cut] in names and "." not in name[cut + 1:]:
                return True
        return False

    return [name for name in contributions if not component(name)]


def device_path(name):
    """Instance path and device of a noise vector: onoise.m.xchan.x0.mnfet gives (xchan, x0, mnfet)."""
    _, _, rest = name[len("onoise") + 1:].partition(".")
    return tuple(rest.lower().split(".")) if rest else ()


def switch_devices(netlist):
    """The switch's mid net (None where the instance path holds) and its devices' instance paths."""
    cell, path = netlist.top, ()
    for name in SWITCH:
        instance = cell.instance(name)
        if instance is None:
            break
        if instance.model not in netlist.cells:
            raise MeasureError(f"{'.'.join(path + (name,))} is a {instance.model}, which no netlist defines")
        cell, path = netlist.cells[instance.model], path + (name,)
    if path == SWITCH:
        return None, [SWITCH]
    if not path:
        raise MeasureError(f"no instance {SWITCH[0]} at the top level of the netlists")

    # flat below path
    suffix = f"{SWITCH[-1]}_{MID}"
    candidates = sorted(name for name in cell.connected() if name == suffix or name.endswith("_" + suffix))
    if len(candidates) != 1:
        raise MeasureError(f"{cell.name} at {'.'.join(path)} is flat and has {len(candidates)} nets ending in "
                           f"{suffix} ({', '.join(candidates) or 'none'}), so the switch can't be found")
    unread = cell.unread()
    if unread:
        raise MeasureError(f"{cell.name}: cannot tell the nodes of {', '.join(unread[:5])}")
    devices = [element.name for element in cell.elements
               if element.letter != "c" and candidates[0] in map(net, element.nodes)]
    if not devices:
        raise MeasureError(f"{cell.name}: no device on {candidates[0]}")
    return candidates[0], [path + (name,) for name in devices]


def switch_contributions(totals, mid, devices):
    """The device totals that are the switch's. Where the switch was found by its mid net, every
    device must have one and none may sit under the switch's instance path, or the wave is not
    this netlist's."""
    paths = {name: device_path(name) for name in totals}
    found = [name for name in totals if any(paths[name][:len(device)] == device for device in devices)]
    if mid is None:
        if not found:
            raise MeasureError(f"no noise contribution under {'.'.join(SWITCH)}")
        return found
    stale = [name for name in totals if paths[name][:len(SWITCH)] == SWITCH]
    if stale:
        raise MeasureError(f"the netlist's channel is flat, but the wave has {len(stale)} devices under {'.'.join(SWITCH)}")
    missing = [".".join(device) for device in devices if not any(paths[name][:len(device)] == device for name in found)]
    if missing:
        raise MeasureError(f"no noise contribution from {', '.join(missing[:5])} on {mid}")
    return found


def figures(vectors, freq_hz, switch_in_a, switch=(None, [SWITCH])):
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise MeasureError(f"no vector {name}")
    point = np.flatnonzero(np.isclose(vectors["frequency"], freq_hz, rtol=1e-9, atol=0))
    if point.size != 1:
        raise MeasureError(f"no single point at {freq_hz:g} Hz")
    point = point[0]

    totals = device_totals(vectors)
    output = vectors["onoise_spectrum"][point]
    summed = sum(vectors[name][point] for name in totals)
    spread = sum(abs(vectors[name][point]) for name in totals)
    if not totals or abs(summed - output) > SUM_TOLERANCE * spread:
        raise MeasureError(f"the {len(totals)} device contributions sum to {summed:.6g}, not to the output noise {output:.6g}")
    switch = switch_contributions(totals, *switch)

    gain_sq = output / vectors["inoise_spectrum"][point]
    rest_sq = (output - sum(vectors[name][point] for name in switch)) / gain_sq
    if not gain_sq > 0 or not rest_sq > 0:
        raise MeasureError(f"gain squared {gain_sq:.6g} and noise without the switch {rest_sq:.6g} must be positive")
    return {"in_8mhz_pa": np.sqrt(rest_sq + switch_in_a**2) * 1e12}


def main(argv=None):
    args = arguments(__doc__.split("\n")[0], "noise", argv)
    folder = Path(args.wave).parent
    try:
        values = read_parameters(args.parameters, PARAMETERS)
        vectors = read_raw(args.wave)
        switch = switch_devices(read_netlist([folder / name for name in NETLISTS]))
        found = figures(vectors, values["freq_hz"], values["switch_in_a"], switch)
    except MeasureError as error:
        print(f"noise_switch: error: {error}", file=sys.stderr)
        return 1
    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
