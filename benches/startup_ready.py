#!/usr/bin/env python3
"""Start-up figures from the record of the startup bench.

ready_us runs from the later supply reaching 90% of its nominal value to the
last moment the channel was not ready before the burst. Ready means the
switch is open (g_s1 and g_s2 low, g_sh high), vcm has settled, calibration
is done and vout sits at vcm. The gate and input extremes cover the whole
record, burst included.
"""

import sys

import numpy as np

from records import MeasureError, arguments, print_figures, read_parameters, read_record


class NotReady(Exception):
    """The record is sound, but the channel never became ready before the burst."""

PARAMETERS = ("t_burst_s", "vdd_v", "vdd5_v")
NAMES = ("vdd", "vdd5", "vcm", "vout", "g_s1", "g_s2", "g_sh", "tia_in", "cal_done")
GATE_OFF_V = 0.4
SHUNT_ON_SHARE = 0.9
SUPPLY_SHARE = 0.9
VCM_SETTLED_V = 2e-3
VOUT_CENTRED_V = 10e-3


def first_time_above(time, signal, level):
    above = np.flatnonzero(signal >= level)
    if above.size == 0:
        raise MeasureError(f"the signal never reaches {level:g}")
    return time[above[0]]


def ready_time(record, t_burst_s, vdd_v, vdd5_v):
    time = record["time"]
    if not time[0] < t_burst_s <= time[-1]:
        raise MeasureError(f"the burst at {t_burst_s:g} s lies outside the record")
    before = time <= t_burst_s
    later = max(first_time_above(time, record["vdd"], SUPPLY_SHARE * vdd_v),
                first_time_above(time, record["vdd5"], SUPPLY_SHARE * vdd5_v))
    vcm_final = record["vcm"][before][-1]
    ready = ((record["g_s1"] < GATE_OFF_V) & (record["g_s2"] < GATE_OFF_V)
             & (record["g_sh"] > SHUNT_ON_SHARE * vdd5_v)
             & (np.abs(record["vcm"] - vcm_final) < VCM_SETTLED_V)
             & (np.abs(record["vout"] - record["vcm"]) < VOUT_CENTRED_V)
             & (record["cal_done"] > vdd_v / 2))
    window = before & (time >= later)
    if not np.any(window):
        raise MeasureError("the later supply reaches 90% only after the burst")
    not_ready = np.flatnonzero(window & ~ready)
    if not_ready.size and not_ready[-1] == np.flatnonzero(window)[-1]:
        raise NotReady("the channel is still not ready when the burst starts")
    settled = time[not_ready[-1] + 1] if not_ready.size else later
    return settled - later


def extremes(record):
    return {
        "g_s1_max_v": float(np.max(record["g_s1"])),
        "g_s2_max_v": float(np.max(record["g_s2"])),
        "vin_max_v": float(np.max(record["tia_in"])),
        "vin_min_v": float(np.min(record["tia_in"])),
    }


def figures(record, t_burst_s, vdd_v, vdd5_v):
    return {"ready_us": ready_time(record, t_burst_s, vdd_v, vdd5_v) * 1e6, **extremes(record)}


def main(argv=None):
    args = arguments(__doc__.split("\n")[0], "startup", argv)
    try:
        values = read_parameters(args.parameters, PARAMETERS)
        record = read_record(args.wave, NAMES)
        found = extremes(record)
        try:
            found = {"ready_us": ready_time(record, values["t_burst_s"], values["vdd_v"], values["vdd5_v"]) * 1e6, **found}
        except NotReady as error:
            # the extremes still stand; ready_us is left out, so its row is not met
            print(f"startup_ready: {error}", file=sys.stderr)
    except MeasureError as error:
        print(f"startup_ready: error: {error}", file=sys.stderr)
        return 1
    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
