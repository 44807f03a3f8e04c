#!/usr/bin/env python3
"""Write the datasheet's typical curves into doc/ from a sign-off run and a mismatch run."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure
from matplotlib.ticker import FuncFormatter

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import boundary, echo  # noqa: E402
from results_table import drawn  # noqa: E402

COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:orange", "ff_hot": "tab:red",
           "ss_hot_low": "tab:purple"}
FATS_MM = (2, 10, 20)
BAND_HZ = (1e5, 1e9)
NOISE_BAND_HZ = (1e5, 1e8)

# burst bench timing in bench time, as benches/burst.sp drives it
BURST_START_S = 300e-9
BURST_STOP_S = 550e-9
SWITCH_OPEN_S = (200e-9, 570e-9)
BASELINE_S = (280e-9, 300e-9)
RECOVERY_S = (850e-9, 1150e-9)
VIEW_S = (150e-9, 1150e-9)


class InputError(Exception):
    pass


# reading

def need(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"missing input {path}")
    return path


def read_config(path):
    """Corners and spec rows of the sign-off configuration and the file it includes."""
    try:
        config = tomllib.loads(need(path).read_text())
        limits = tomllib.loads(need(config["include"]).read_text()) if "include" in config else {}
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from None
    corners = [corner["name"] for corner in limits.get("corner", []) + config.get("corner", [])]
    if "tt" not in corners:
        raise InputError(f"{path} has no corner tt")
    rows = limits.get("spec", []) + config.get("spec", [])
    return corners, rows


def row_names(rows, figure):
    """Rows that judge a figure at the plain corners, with no swept condition."""
    names = [row["name"] for row in rows if row.get("figure") == figure and "at" not in row]
    if not names:
        raise InputError(f"no spec row has the figure {figure}")
    return names


def row_limit(rows, name, key):
    for row in rows:
        if row["name"] == name and key in row:
            return float(row[key])
    raise InputError(f"spec row {name} has no {key}")


def read_values(path):
    values = []
    with open(need(path), newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise InputError(f"{path}: expected the columns row, where, value, unit, netlist")
        for line in reader:
            try:
                values.append((line["row"], line["where"], float(line["value"])))
            except (TypeError, ValueError):
                raise InputError(f"{path}: {line['row']} at {line['where']} is not a number") from None
    return values


def corner_values(values, names, corners, path):
    """{corner: value} of the first of names that has a value there; every corner must have one."""
    found = {}
    for corner in corners:
        for name in names:
            here = [value for row, where, value in values if row == name and where == corner]
            if here:
                found[corner] = here[0]
                break
        else:
            raise InputError(f"{path}: no value of {' or '.join(names)} at {corner}")
    return found


def samples(values, name, path):
    """{corner: array} of a sampled row, where reads 'CORNER sample N'."""
    found = {}
    for row, where, value in values:
        words = where.split()
        if row == name and len(words) == 3 and words[1] == "sample":
            found.setdefault(words[0], []).append(value)
    if not found:
        raise InputError(f"{path}: no samples of {name}")
    return {corner: np.array(numbers) for corner, numbers in found.items()}


def load(path):
    """Header words and data of a wrdata or savetxt file."""
    with open(need(path)) as stream:
        header = stream.readline().lstrip("#").split()
        try:
            data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise InputError(f"{path}: {error}") from None
    if data.shape[0] < 4 or not np.all(np.isfinite(data)):
        raise InputError(f"{path}: expected 4 rows or more of finite numbers")
    return header, data


def read_columns(path, columns):
    """Columns by header name; wrdata repeats the name of a complex vector, and the first is taken."""
    header, data = load(path)
    if data.shape[1] != len(header):
        raise InputError(f"{path}: {data.shape[1]} columns under the header {' '.join(header)}")
    picked = []
    for column in columns:
        if column not in header:
            raise InputError(f"{path}: no column {column} in the header {' '.join(header)}")
        picked.append(data[:, header.index(column)])
    return picked


def read_record(path):
    """Time, vout, true_mm and found_mm of a model record."""
    header, data = load(path)
    pairs = dict(zip(header[2::2], header[3::2]))
    if header[:2] != ["time_s", "vout_v"] or data.shape[1] != 2:
        raise InputError(f"{path}: expected the columns time_s vout_v")
    try:
        return data[:, 0], data[:, 1], float(pairs["true_mm"]), float(pairs["found_mm"])
    except (KeyError, ValueError):
        raise InputError(f"{path}: the header holds no true_mm and found_mm") from None


def netlist_note(folders):
    """What the transistor runs simulated, from the cell headers that signoff writes in cells.spice."""
    notes = {drawn(need(Path(folder) / "cells.spice")) for folder in folders}
    if len(notes) != 1:
        raise InputError(f"the runs in {', '.join(map(str, folders))} differ in netlist: "
                         + "; ".join(sorted(notes)))
    return notes.pop()


def in_band(path, band_hz, columns):
    frequency, curve = read_columns(path, columns)
    low, high = band_hz
    keep = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    if frequency[keep].size < 2 or frequency[keep][0] > low * 1.01 or frequency[keep][-1] < high * 0.99:
        raise InputError(f"{path}: covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                         f"short of {low:g} to {high:g} Hz")
    if np.any(curve[keep] <= 0):
        raise InputError(f"{path}: holds a magnitude that is not positive")
    return frequency[keep], curve[keep]


def read_burst(path):
    time, vout, vin = read_columns(path, ("time", "v(vout)", "v(xchan.tia_in)"))
    if time[0] > VIEW_S[0] or time[-1] < VIEW_S[1] or np.any(np.diff(time) <= 0):
        raise InputError(f"{path}: time does not rise through {VIEW_S[0] * 1e9:g} to {VIEW_S[1] * 1e9:g} ns")
    return time, vout, vin


def fat_muscle_times(time, vout, true_mm, found_mm):
    """Fat-muscle echo peak from the model's detector, and where it would sit at the true depth.

    The true mark is offset by the depth error at the speed of sound in fat, so the pulse lag of the
    corner is not needed.
    """
    _, found_s = boundary.find_echoes(time, vout)
    return found_s + 2 * (true_mm - found_mm) * 1e-3 / echo.FAT.speed_m_s, found_s


# gathering

def gather(spec, mismatch, config):
    corners, rows = read_config(config)
    values = read_values(spec / "values.csv")
    data = {}

    data["tz"] = {corner: in_band(spec / "ac" / corner / "ac_tz.txt", BAND_HZ, ("frequency", "tz_ohm"))
                  for corner in corners}
    data["tz_note"] = netlist_note([spec / "ac" / corner for corner in corners])
    data["model_tz"] = in_band(spec / "model" / "tt" / "model_tz.txt", BAND_HZ, ("frequency_hz", "model_tz_ohm"))

    data["noise"] = {corner: in_band(spec / "model" / corner / "model_noise.txt", NOISE_BAND_HZ,
                                     ("frequency_hz", "model_noise_a_rthz")) for corner in corners}
    data["noise_8mhz"] = corner_values(values, row_names(rows, "noise.in_8mhz_pa"), corners, spec / "values.csv")
    data["noise_note"] = netlist_note([spec / "noise" / corner for corner in corners])

    recovery_rows = row_names(rows, "burst.settle_err_mv")
    recovery = corner_values(values, recovery_rows, corners, spec / "values.csv")
    others = [corner for corner in corners if corner != "tt"]
    shown = ["tt", max(others, key=recovery.get)] if others else ["tt"]
    data["burst"] = {corner: read_burst(spec / "burst" / corner / "burst_wave.txt") for corner in shown}
    data["recovery"] = recovery
    data["recovery_limit_mv"] = row_limit(rows, recovery_rows[0], "max")
    data["burst_note"] = netlist_note([spec / "burst" / corner for corner in shown])

    mismatch_values = read_values(mismatch / "values.csv")
    data["residual"] = samples(mismatch_values, "cal_residual", mismatch / "values.csv")
    data["residual_limit_mv"] = row_limit(rows, "cal_residual", "max")
    data["residual_note"] = netlist_note(sorted((mismatch / "cal").glob("*_sample_*")) or [mismatch / "cal"])

    data["records"] = {}
    for fat_mm in FATS_MM:
        path = spec / "model" / "tt" / f"model_record_{fat_mm}mm.txt"
        time, vout, true_mm, found_mm = read_record(path)
        try:
            marks = fat_muscle_times(time, vout, true_mm, found_mm)
        except ValueError as error:
            raise InputError(f"{path}: {error}") from None
        data["records"][fat_mm] = (time, vout, true_mm, found_mm, *marks)
    return data


# plots

def note(figure, text):
    figure.text(0.99, 0.01, text, ha="right", va="bottom", fontsize=7, color="0.4")


def plot_transimpedance(data, path):
    figure = Figure(figsize=(7, 4.2), dpi=100)
    axis = figure.subplots()
    for corner, (frequency, tz) in data["tz"].items():
        axis.semilogx(frequency, 20 * np.log10(tz), color=COLOURS.get(corner), linewidth=1, label=corner)
    frequency, tz = data["model_tz"]
    axis.semilogx(frequency, 20 * np.log10(tz), "--", color="0.5", linewidth=1.2, label="model, tt")
    axis.set_xlim(*BAND_HZ)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Tz| (dBohm)")
    axis.set_title("transimpedance, xdcr current to vout, C0 17.5 pF", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="lower left")
    note(figure, f"solid: {data['tz_note']}; dashed: model")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)


def plot_noise(data, path):
    figure = Figure(figsize=(7, 4.2), dpi=100)
    axis = figure.subplots()
    for corner, (frequency, noise) in data["noise"].items():
        axis.loglog(frequency, noise * 1e12, color=COLOURS.get(corner), linewidth=1, label=corner)
        axis.plot(8e6, data["noise_8mhz"][corner], "o", color=COLOURS.get(corner), markersize=5,
                  markerfacecolor="none")
    axis.plot([], [], "o", color="0.3", markerfacecolor="none", label=".noise bench, 8 MHz")
    axis.set_xlim(*NOISE_BAND_HZ)
    axis.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axis.yaxis.set_minor_formatter(FuncFormatter(lambda value, _: f"{value:g}" if f"{value:g}"[0] in "25" else ""))
    axis.tick_params(axis="y", which="minor", labelsize=8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input current noise (pA/rtHz)")
    axis.set_title("input-referred current noise density", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="upper left")
    note(figure, f"lines: model; points: {data['noise_note']}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)


def baseline(time, vout):
    keep = (time >= BASELINE_S[0]) & (time <= BASELINE_S[1])
    return np.trapezoid(vout[keep], time[keep]) / (time[keep][-1] - time[keep][0])


def plot_burst(data, path):
    figure = Figure(figsize=(7, 6), dpi=100)
    output, tia_in, error = figure.subplots(3, 1, sharex=True)
    limit = data["recovery_limit_mv"]
    for axis in (output, tia_in, error):
        axis.axvspan(*((edge - BURST_START_S) * 1e9 for edge in SWITCH_OPEN_S), color="0.92")
        axis.axvspan(0, (BURST_STOP_S - BURST_START_S) * 1e9, color="tab:orange", alpha=0.15)
        axis.grid(True, linewidth=0.3)
    error.axvspan(*((edge - BURST_START_S) * 1e9 for edge in RECOVERY_S), color="tab:green", alpha=0.12)
    window = [(edge - BURST_START_S) * 1e9 for edge in RECOVERY_S]
    error.hlines((-limit, limit), *window, color="tab:red", linewidth=1)
    error.text(window[0], limit, f" limit {limit:g} mV", color="tab:red", fontsize=7, va="bottom")
    error.text(window[0], -2.9 * limit, " recovery window", color="tab:green", fontsize=7, va="bottom")

    for corner, (time, vout, vin) in data["burst"].items():
        keep = (time >= VIEW_S[0]) & (time <= VIEW_S[1])
        shown = (time[keep] - BURST_START_S) * 1e9
        label = f"{corner}, recovery {data['recovery'][corner]:.2g} mV"
        colour = COLOURS.get(corner)
        output.plot(shown, vout[keep], color=colour, linewidth=0.8, label=label)
        tia_in.plot(shown, vin[keep], color=colour, linewidth=0.8)
        error.plot(shown, (vout[keep] - baseline(time, vout)) * 1e3, color=colour, linewidth=0.8)

    output.set_ylabel("vout (V)")
    output.legend(fontsize=7, loc="upper right")
    tia_in.set_ylabel("tia_in (V)")
    error.set_ylabel("vout - baseline (mV)")
    error.set_ylim(-3 * limit, 3 * limit)
    error.set_xlabel("time from the start of the burst (ns)")
    output.set_title("two 8 MHz cycles, 0 to 5 V on xdcr (shaded), switch open (grey)", fontsize=10)
    note(figure, data["burst_note"])
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(path)


def plot_residual(data, path):
    figure = Figure(figsize=(7, 3.2), dpi=100)
    axis = figure.subplots()
    limit = data["residual_limit_mv"]
    corners = [corner for corner in COLOURS if corner in data["residual"]]
    corners += sorted(set(data["residual"]) - set(corners))
    for index, corner in enumerate(corners):
        residual = np.sort(data["residual"][corner])
        spread = np.linspace(-0.15, 0.15, residual.size)
        axis.plot(residual, index + spread, "o", color=COLOURS.get(corner), markersize=4,
                  markerfacecolor="none")
    axis.axvline(limit, color="tab:red", linewidth=1)
    axis.text(limit, len(corners) - 0.5, f" limit {limit:g} mV", color="tab:red", fontsize=8, va="top")
    labels = [f"{corner}\n{data['residual'][corner].size} samples" for corner in corners]
    axis.set_yticks(range(len(corners)), labels)
    axis.set_ylim(-0.5, len(corners) - 0.5)
    axis.set_xlim(0, 1.15 * limit)
    axis.set_xlabel("|vout - vcm| after calibration (mV)")
    axis.set_title("calibration residual over mismatch, comparator offset included", fontsize=10)
    axis.grid(True, axis="x", linewidth=0.3)
    note(figure, data["residual_note"])
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)


def plot_records(data, path):
    figure = Figure(figsize=(7, 5.5), dpi=100)
    axes = figure.subplots(len(FATS_MM), 1, sharex=True)
    for axis, fat_mm in zip(axes, FATS_MM):
        time, vout, true_mm, found_mm, true_s, found_s = data["records"][fat_mm]
        axis.plot(time * 1e6, (vout - np.median(vout)) * 1e3, color="0.3", linewidth=0.5)
        axis.axvline(true_s * 1e6, color="tab:blue", linewidth=1, label=f"true {true_mm:.3f} mm")
        axis.axvline(found_s * 1e6, color="tab:red", linewidth=1, linestyle="--", label=f"found {found_mm:.3f} mm")
        axis.set_ylabel("mV")
        axis.set_title(f"fat {fat_mm} mm", fontsize=9, loc="left")
        axis.legend(loc="upper right", fontsize=7, frameon=False)
    axes[-1].set_xlabel("time after the burst (us)")
    figure.suptitle("pulse-echo records at tt, vout less its median, fat-muscle boundary marked", fontsize=10)
    note(figure, "model")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="?", default="build/signoff/cicrx/spec",
                        help="spec folder of a sign-off run (default %(default)s)")
    parser.add_argument("mismatch", nargs="?", default="build/mismatch/spec",
                        help="spec folder of the mismatch run (default %(default)s)")
    parser.add_argument("--config", default="signoff/cicrx.toml", help="sign-off configuration (default %(default)s)")
    parser.add_argument("--out", default="doc", help="folder for the PNGs (default %(default)s)")
    args = parser.parse_args(argv)

    # every input is read before the first plot is written
    try:
        data = gather(Path(args.spec), Path(args.mismatch), Path(args.config))
        out = Path(args.out)
        plots = ((plot_transimpedance, "datasheet_tz.png"), (plot_noise, "datasheet_noise.png"),
                 (plot_burst, "datasheet_burst.png"), (plot_residual, "datasheet_residual.png"),
                 (plot_records, "datasheet_records.png"))
        for plot, name in plots:
            plot(data, out / name)
            print(out / name)
    except (InputError, OSError) as error:
        print(f"plot_datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
