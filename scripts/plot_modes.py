#!/usr/bin/env python3
"""Average power of the channel against frame rate, from the average-power testbench and the flow."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

ANALOG = ("frame_rate_hz", "wake_time_us", "frame_time_us", "sleep_power_uw", "wake_energy_nj",
          "frame_energy_nj", "avg_power_uw")
LOGIC = ("power_leakage_uw", "power_total_uw")
RATES_HZ = np.logspace(0, 3, 61)

# the deck prints five or six digits
AGREEMENT = 1e-4

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class InputError(Exception):
    pass


def read_figures(path, names):
    """Each name printed exactly once as 'name = number' in a run log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise InputError(f"{path}: {match[1]} is printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise InputError(f"{path}: {match[1]} is not a number: {match[2]!r}") from None
        if not math.isfinite(value):
            raise InputError(f"{path}: {match[1]} is {match[2]}")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise InputError(f"{path}: no {', '.join(missing)}")
    return found


def analog_power_uw(rate_hz, analog):
    """Sleep between frames, each frame with its waking; energies in nJ, powers in uW."""
    awake_s = (analog["wake_time_us"] + analog["frame_time_us"]) * 1e-6
    duty = rate_hz * awake_s
    if np.any(duty >= 1):
        raise InputError(f"a frame rate of {np.max(rate_hz):g} Hz leaves no time asleep")
    energy_uj = (analog["wake_energy_nj"] + analog["frame_energy_nj"]) * 1e-3
    return rate_hz * energy_uj + analog["sleep_power_uw"] * (1 - duty)


def logic_power_uw(rate_hz, analog, logic):
    """Clocked while awake, leakage alone with the clock stopped in sleep."""
    awake_s = (analog["wake_time_us"] + analog["frame_time_us"]) * 1e-6
    duty = rate_hz * awake_s
    leakage = logic["power_leakage_uw"]
    return leakage + duty * (logic["power_total_uw"] - leakage)


def check_deck(analog):
    """The curve at the deck's own frame rate must give the deck's own figure."""
    ours = analog_power_uw(analog["frame_rate_hz"], analog)
    printed = analog["avg_power_uw"]
    if abs(ours - printed) > AGREEMENT * abs(printed) + 1e-6:
        raise InputError(f"{ours:.5g} uW at {analog['frame_rate_hz']:g} Hz against the deck's {printed:.5g} uW")
    return ours


def plot(analog, logic, out):
    analog_uw = analog_power_uw(RATES_HZ, analog)
    logic_uw = logic_power_uw(RATES_HZ, analog, logic)
    figure = Figure(figsize=(5.5, 3.6), dpi=110)
    axes = figure.add_subplot()
    axes.loglog(RATES_HZ, analog_uw + logic_uw, color="black", label="channel and logic")
    axes.loglog(RATES_HZ, analog_uw, color="tab:blue", label="analog channel")
    axes.loglog(RATES_HZ, logic_uw, color="tab:orange", label="calibration logic")
    axes.axvline(analog["frame_rate_hz"], color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("frame rate (frames/s)")
    axes.set_ylabel("average power (uW)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("analog", help="run.log of the avg_power testbench at tt")
    parser.add_argument("logic", help="run.log of the flow bench")
    parser.add_argument("out", help="PNG to write")
    args = parser.parse_args(argv)
    try:
        analog = read_figures(args.analog, ANALOG)
        logic = read_figures(args.logic, LOGIC)
        total = check_deck(analog) + logic_power_uw(analog["frame_rate_hz"], analog, logic)
        plot(analog, logic, args.out)
    except InputError as error:
        print(f"plot_modes: {error}", file=sys.stderr)
        return 1
    print(f"average power at {analog['frame_rate_hz']:g} frames/s: {total:.3f} uW, "
          f"of which the logic {total - analog['avg_power_uw']:.3f} uW")
    return 0


if __name__ == "__main__":
    sys.exit(main())
