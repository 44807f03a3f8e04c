"""The model at one corner: block simulations, the model's bandwidth and noise against the
transistors', and the boundary found in rendered echo records."""

import sys
from dataclasses import asdict

import numpy as np

from model import blocks, boundary, calibration, echo, spice
from model.channel import Channel, ParameterError

# the noise testbench's own reader, which replaces the switch's share by 4kT Ron
sys.path.insert(0, str(spice.ROOT / "benches"))
import noise_switch  # noqa: E402
from records import MeasureError, read_parameters  # noqa: E402

CHANNEL_DECK = "benches/ac.sp"
NOISE_DECK = "benches/noise.sp"
RECORD_SEED = 1
RECORD_FATS_MM = (2, 10, 20)


def calibrated(parameters):
    """The channel with the output offset that the start-up search leaves at this corner."""
    channel = Channel(parameters)
    offset_mid_v = channel.output_v(calibration.MID_CODE)
    lsb_v = -parameters.dac_step_a * parameters.rf_ohm
    code = int(calibration.search(offset_mid_v, lsb_v, parameters.comparator_offset_v))
    residual_v = float(calibration.vout(code, offset_mid_v, lsb_v))
    return Channel(parameters, offset_v=residual_v), offset_mid_v, code


def error_pct(model, transistors):
    """|model - transistors| over the transistors' figure, in percent."""
    if not transistors > 0 or not np.isfinite(model):
        raise ValueError(f"cannot compare the model's {model!r} with the transistors' {transistors!r}")
    return abs(model - transistors) / transistors * 100


def transistor_noise_pa(folder):
    """Input-referred noise at 8 MHz of the channel's .noise run written in folder, in pA/rtHz."""
    values = read_parameters(folder / "noise_params.txt", noise_switch.PARAMETERS)
    vectors = noise_switch.read_raw(folder / "noise_wave.txt")
    return noise_switch.figures(vectors, values["freq_hz"], values["switch_in_a"])["in_8mhz_pa"]


def write_curves(folder, channel, transistor_f, transistor_tz):
    f = np.logspace(4, 9, 301)
    np.savetxt(folder / "model_tz.txt", np.column_stack([f, np.abs(channel.tz(f))]),
               header="frequency_hz model_tz_ohm", fmt="%.6e")
    np.savetxt(folder / "model_noise.txt", np.column_stack([f, np.sqrt(channel.noise_a2hz(f))]),
               header="frequency_hz model_noise_a_rthz", fmt="%.6e")
    np.savetxt(folder / "transistor_tz.txt", np.column_stack([transistor_f, transistor_tz]),
               header="frequency_hz transistor_tz_ohm", fmt="%.6e")


def write_records(folder, channel, lag_s):
    for fat_mm in RECORD_FATS_MM:
        t, vout, truth = echo.render_record(channel, fat_mm, RECORD_SEED)
        found = boundary.find_boundary(t, vout, lag_s)
        np.savetxt(folder / f"model_record_{fat_mm}mm.txt", np.column_stack([t, vout]), fmt="%.6e",
                   header=f"time_s vout_v true_mm {truth['boundary_mm']:.4f} found_mm {found:.4f}")


def main():
    corner = spice.Corner()
    parameters, fit_error_db = blocks.parameters(corner)

    transistors = spice.simulate(CHANNEL_DECK, corner)
    if "bw_mhz" not in transistors:
        raise spice.SimulationError("the channel's ac run printed no bw_mhz")
    transistor_f, transistor = spice.read_spectrum(corner.folder / "ac_tz.txt", ["tz_ohm"])
    spice.simulate(NOISE_DECK, corner)
    transistor_pa = transistor_noise_pa(corner.folder)

    channel, offset_mid_v, code = calibrated(parameters)
    model_mhz = channel.bandwidth_hz() / 1e6
    transistor_mhz = transistors["bw_mhz"]
    lag_s = boundary.pulse_lag_s(channel)
    errors_mm = boundary.boundary_errors_mm(channel, seed=RECORD_SEED, lag_s=lag_s)

    with open(corner.folder / "model_parameters.txt", "w") as stream:
        for name, value in asdict(parameters).items():
            stream.write(f"{name} {value:.6e}\n")
    write_curves(corner.folder, channel, transistor_f, np.abs(transistor["tz_ohm"]))
    write_records(corner.folder, channel, lag_s)

    noise_pa = np.sqrt(channel.noise_a2hz(np.array([8e6]))[0]) * 1e12
    figures = {
        "bw_error_pct": error_pct(model_mhz, transistor_mhz),
        "noise_error_pct": error_pct(noise_pa, transistor_pa),
        "boundary_error_mm": float(np.max(errors_mm)),
        "model_bw_mhz": model_mhz,
        "transistor_bw_mhz": transistor_mhz,
        "transistor_noise_pa": transistor_pa,
        "gbw_mhz": parameters.gain_bandwidth_hz / 1e6,
        "second_pole_mhz": parameters.second_pole_hz / 1e6,
        "zero_mhz": parameters.zero_hz / 1e6,
        "fit_error_db": fit_error_db,
        "rf_kohm": parameters.rf_ohm / 1e3,
        "cf_pf": parameters.cf_f * 1e12,
        "c_input_pf": (parameters.c_pair_f + parameters.c_switch_f + parameters.c_dac_f) * 1e12,
        "ron_ohm": parameters.ron_ohm,
        "en_white_nv": np.sqrt(parameters.en_white_v2hz) * 1e9,
        "en_corner_khz": parameters.en_corner_hz / 1e3,
        "in_8mhz_pa": noise_pa,
        "offset_before_mv": offset_mid_v * 1e3,
        "trim_code": code,
        "residual_mv": channel.offset_v * 1e3,
        "pulse_lag_ns": lag_s * 1e9,
    }
    for fat_mm, error_mm in zip(boundary.FATS_MM, errors_mm):
        figures[f"boundary_error_fat{fat_mm}_mm"] = error_mm
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, ParameterError, boundary.EchoNotFound, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
