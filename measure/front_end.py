"""Front-end transfer from the charge that each top plate hands to Vcom after sampling."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.dc_error import LSB_V, MeasureError, read_waves

HALF_SCALE_V = 1.2
REFERENCE_STEP_V = 0.6
CONVERSION_S = 500e-9
SINE_HZ = 0.95e6
DAC_OVER_ARRAY = 1023 / 1024
SETTLED_MARGIN_S = 2e-9
TAU_MIN_STEP_V = 0.05
ARRAY_CU = 32

COLUMNS = {
    "time": "time",
    "sense_p": "i(vsensep)",
    "sense_n": "i(vsensen)",
    "hand": "v(hand)",
    "samp": "v(samp)",
    "dac_en": "v(dac_en)",
    "in_p": "v(vinp_src)",
    "in_n": "v(vinn_src)",
    "top_p": "v(topp)",
    "top_n": "v(topn)",
}


def signals(waves):
    if missing := [name for name in COLUMNS.values() if name not in waves]:
        raise MeasureError(f"the waveform file lacks {', '.join(missing)}")
    found = {key: waves[name] for key, name in COLUMNS.items()}
    if np.any(np.diff(found["time"]) <= 0):
        raise MeasureError("time does not increase")
    return found


def crossings(time, wave, level, rising):
    """Times at which wave crosses level in one direction, linearly interpolated."""
    above = wave > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_at(time, wave, when):
    return np.interp(when, time, wave)


def integral(time, wave, start, stop):
    """Trapezoidal integral of wave from start to stop, with the ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"integration window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, wave)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def charges(found, expected):
    """Charge per side of the full-scale DAC step and of each hand-off, in coulombs."""
    time = found["time"]
    high = found["hand"].max()
    if high < 0.5:
        raise MeasureError("the hand-off switch never closes")
    level = 0.5 * high
    sampled = crossings(time, found["samp"], level, rising=False)
    opened = crossings(time, found["hand"], 0.9 * high, rising=False)
    dac_up = crossings(time, found["dac_en"], level, rising=True)
    dac_down = crossings(time, found["dac_en"], 0.9 * high, rising=False)
    if len(sampled) != expected:
        raise MeasureError(f"{len(sampled)} samples were taken, {expected} expected")
    if len(dac_up) != 1 or len(dac_down) != 1:
        raise MeasureError("the full-scale DAC step must rise and fall once")
    if not opened.size or dac_down[0] > opened[0] or dac_up[0] > sampled[0]:
        raise MeasureError("the full-scale DAC step must fall before the first hand-off switch opens")

    dac_window = (dac_up[0] - SETTLED_MARGIN_S, dac_down[0] - 0.1e-9)
    full_scale = [integral(time, found[side], *dac_window) for side in ("sense_p", "sense_n")]
    hand_offs = []
    for when in sampled:
        later = opened[opened > when]
        if not later.size:
            raise MeasureError(f"no hand-off follows the sample at {when * 1e9:.2f} ns")
        window = (when + SETTLED_MARGIN_S, later[0] - 0.1e-9)
        hand_offs.append([integral(time, found[side], *window) for side in ("sense_p", "sense_n")])
    return sampled, np.array(full_scale), np.array(hand_offs)


def array_capacitance(full_scale):
    """Capacitance of one array seen at the top plate, from the DAC step of both sides."""
    up, down = full_scale
    if up * down >= 0:
        raise MeasureError("the DAC step moved both sides the same way, so a reference or a sense is swapped")
    return (up - down) / (2 * REFERENCE_STEP_V) / DAC_OVER_ARRAY


def line_fit(inputs, values):
    """Gain, offset and the largest deviation from the least-squares line, in the units of values."""
    gain, offset = np.polyfit(inputs, values, 1)
    deviation = values - (gain * inputs + offset)
    return gain, offset, float(np.max(np.abs(deviation)))


def sine_fit(times, values, frequency):
    """Four-parameter least-squares sine fit: amplitude, frequency, offset and residuals."""
    omega = 2 * np.pi * frequency
    for iteration in range(50):
        basis = np.column_stack((np.cos(omega * times), np.sin(omega * times), np.ones_like(times)))
        # The first pass holds the frequency, the later ones linearise around it.
        if iteration > 0:
            slope = times * (-cos_part * np.sin(omega * times) + sin_part * np.cos(omega * times))
            basis = np.column_stack((basis, slope))
        solution = np.linalg.lstsq(basis, values, rcond=None)[0]
        cos_part, sin_part, offset = solution[:3]
        if len(solution) == 4:
            omega += solution[3]
            if abs(solution[3]) < 1e-12 * omega:
                break
    else:
        raise MeasureError("the sine fit did not converge")
    model = cos_part * np.cos(omega * times) + sin_part * np.sin(omega * times) + offset
    return np.hypot(cos_part, sin_part), omega / (2 * np.pi), offset, values - model


def sndr_db(amplitude, residuals):
    noise = np.mean(residuals**2)
    if noise <= 0:
        raise MeasureError("the sine samples fit exactly, so the SNDR is not defined")
    return 10 * np.log10(amplitude**2 / 2 / noise)


def tracking_tau(time, top, start, stop, vcom):
    """Time constant of the last part of the top plate's settling, from 20 % to 2 % of the step."""
    inside = (time >= start) & (time <= stop)
    settled = top[inside][-1]
    step = settled - vcom
    if abs(step) < TAU_MIN_STEP_V:
        return None
    error = np.abs(settled - top[inside]) / abs(step)
    times = time[inside]
    marks = []
    for fraction in (0.2, 0.02):
        above = np.flatnonzero(error > fraction)
        if not above.size or above[-1] + 1 >= len(times):
            return None
        last = above[-1]
        part = (error[last] - fraction) / (error[last] - error[last + 1])
        marks.append(times[last] + part * (times[last + 1] - times[last]))
    return (marks[1] - marks[0]) / np.log(10)


def analyse(found, static_count, sine_count, vcom, tracking_cu=0):
    sampled, full_scale, hand_offs = charges(found, static_count + sine_count)
    capacitance = array_capacitance(full_scale)
    equivalent = (hand_offs[:, 0] - hand_offs[:, 1]) / capacitance
    common = 0.5 * (hand_offs[:, 0] + hand_offs[:, 1]) / capacitance
    inputs = sample_at(found["time"], found["in_p"] - found["in_n"], sampled)
    static_in, static_out = inputs[:static_count], equivalent[:static_count]
    if np.ptp(static_in) < 1.0:
        raise MeasureError(f"the static inputs span only {np.ptp(static_in):.3f} V")

    gain, offset, deviation = line_fit(static_in, static_out)
    if not 0.8 < gain < 1.3:
        raise MeasureError(f"the fitted gain is {gain:.3f}, so the transfer is broken or a side is swapped")
    cubic = np.polyfit(static_in, static_out, 3)[::-1]
    centre = int(np.argmin(np.abs(static_in)))

    sine_times = np.arange(sine_count) * CONVERSION_S
    amplitude, frequency, _offset, residuals = sine_fit(sine_times, equivalent[static_count:], SINE_HZ)

    # Time constants of both sides, against the side's own input less vcom
    time = found["time"]
    opened = crossings(time, found["samp"], 0.5 * found["samp"].max(), rising=True)
    taus = []
    for index in range(static_count):
        start = opened[opened < sampled[index]][-1]
        for side, sign in (("top_p", 1), ("top_n", -1)):
            tau = tracking_tau(time, found[side], start, sampled[index] - 0.1e-9, vcom)
            if tau is not None:
                taus.append((sign * static_in[index] / 2, tau))
    if len(taus) < 4:
        raise MeasureError("too few static steps to read the tracking time constant")
    tau_in, tau_s = np.array(taus).T
    tau_poly = np.polyfit(tau_in, tau_s, 2)[::-1]

    figures = {
        "static_deviation_lsb": deviation / LSB_V,
        "gain": gain,
        "offset_mv": offset * 1e3,
        "pedestal_mv": common[:static_count][centre] * 1e3,
        "poly_c0_mv": cubic[0] * 1e3,
        "poly_c1": cubic[1],
        "poly_c2_per_v": cubic[2],
        "poly_c3_per_v2": cubic[3],
        "input_range_v": HALF_SCALE_V / gain,
        # The tracking plates sample no charge, so they come off the gain.
        "top_parasitic_pct": (gain - 1 + tracking_cu / ARRAY_CU) * 100,
        "array_cap_ff": abs(capacitance) * 1e15,
        "sndr_db": sndr_db(amplitude, residuals),
        "sine_amplitude_v": amplitude,
        "sine_frequency_mhz": frequency / 1e6,
        "tau_ns": tau_poly[0] * 1e9,
        "tau_c1_ns_per_v": tau_poly[1] * 1e9,
        "tau_c2_ns_per_v2": tau_poly[2] * 1e9,
        "tau_max_ns": tau_s.max() * 1e9,
    }
    table = {"inputs": inputs, "equivalent": equivalent, "common": common, "taus": taus}
    return figures, table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--waves", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "front_end.txt"))
    parser.add_argument("--static", type=int, required=True, help="static samples that the deck takes first")
    parser.add_argument("--sine", type=int, required=True, help="sine samples that follow")
    parser.add_argument("--tracking-cu", type=float, default=0, help="unit capacitors whose bottom plates track the input")
    parser.add_argument("--vcom", type=float, default=float(os.environ.get("SIGNOFF_VCOM", 0.6)))
    args = parser.parse_args(argv)
    try:
        figures, table = analyse(signals(read_waves(Path(args.waves))), args.static, args.sine, args.vcom, args.tracking_cu)
    except MeasureError as error:
        print(f"front_end: {error}", file=sys.stderr)
        return 1
    for number, (volts, value) in enumerate(zip(table["inputs"], table["equivalent"]), 1):
        kind = "static" if number <= args.static else "sine"
        print(f"sample {number} ({kind}): input {volts * 1e3:9.3f} mV  sampled {value * 1e3:9.3f} mV")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
