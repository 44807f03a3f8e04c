"""Readers for the files that the benches write with wrdata and echo."""

import argparse
import os
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def arguments(description, stem, argv=None):
    """--parameters and --wave, by default STEM_params.txt and STEM_wave.txt in $SIGNOFF_DIR."""
    parser = argparse.ArgumentParser(description=description)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("--parameters", default=os.path.join(folder, f"{stem}_params.txt"))
    parser.add_argument("--wave", default=os.path.join(folder, f"{stem}_wave.txt"))
    return parser.parse_args(argv)


def read_parameters(path, names):
    """{name: float} from 'name value' pairs, every one of names present."""
    try:
        words = Path(path).read_text().split()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(words) % 2:
        raise MeasureError(f"{path}: expected name value pairs, got {len(words)} words")
    found = {}
    for name, text in zip(words[::2], words[1::2]):
        try:
            found[name] = float(text)
        except ValueError:
            raise MeasureError(f"{path}: {name} = {text!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return found


def read_record(path, names):
    """{name: array} from wrdata with wr_vecnames and wr_singlescale set; time first and increasing."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            data = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not header or header[0] != "time" or data.shape[1] != len(header) or data.shape[0] < 4:
        raise MeasureError(f"{path}: expected a header starting with time and 4 rows or more, got {header} and shape {data.shape}")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in ("time", *names) if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    if np.any(np.diff(columns["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: columns[name.lower()] for name in ("time", *names)}


def print_figures(found):
    """Each figure as 'name = number', the form that signoff reads."""
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
