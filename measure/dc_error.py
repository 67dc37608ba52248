"""Code error of the DC benches after a gain and offset fit."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

FULL_SCALE_V = 2.4
CODES = 1024
LSB_V = FULL_SCALE_V / CODES
BITS = 10
CLOCK_PERIOD_S = 31.25e-9
CLOSE_SKEW_S = 200e-12


class MeasureError(Exception):
    pass


def read_waves(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; the deck must write it with wrdata")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no samples")
    names = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed sample line ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of other lengths")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a sample is not a number")
    return {name: rows[:, column] for column, name in enumerate(names)}


def conversions(waves):
    """(input in volts, code) of each valid strobe, read at the middle of the strobe."""
    wanted = ["time", "vin", "valid"] + [f"code{bit}" for bit in range(BITS)]
    if missing := [name for name in wanted if name not in waves]:
        raise MeasureError(f"the waveform file lacks {', '.join(missing)}")
    time, valid = waves["time"], waves["valid"]
    threshold = 0.5 * valid.max()
    if threshold < 0.3:
        raise MeasureError("valid never rises")
    high = valid > threshold
    edges = np.flatnonzero(np.diff(high.astype(int)))
    found = []
    for rise, fall in zip(edges[::2] + 1, edges[1::2] + 1):
        if not high[rise]:
            raise MeasureError("valid starts high, so the waveform began inside a strobe")
        middle = np.searchsorted(time, 0.5 * (time[rise] + time[fall]))
        bits = [waves[f"code{bit}"][middle] > threshold for bit in range(BITS)]
        found.append((waves["vin"][middle], sum(int(bit) << index for index, bit in enumerate(bits))))
    return found


def vector(waves, name):
    """A vector by its bare node name, so v(xadc.xcomparator.tp) is found as tp."""
    for key, values in waves.items():
        if key.removeprefix("v(").removesuffix(")").split(".")[-1] == name:
            return values
    raise MeasureError(f"the edge file lacks {name}")


def half_level(values, name):
    if values.max() < 0.6:
        raise MeasureError(f"{name} never rises in the edge file")
    return 0.5 * values.max()


def rising(time, values, level, start, stop):
    """First rising crossing of level in [start, stop), linearly interpolated."""
    inside = np.flatnonzero((time[1:] >= start) & (time[:-1] < stop) & (values[:-1] < level) & (values[1:] >= level))
    if len(inside) == 0:
        return None
    index = inside[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def largest_step(time, start, stop):
    """Largest time step that overlaps [start, stop]."""
    inside = (time[1:] > start) & (time[:-1] < stop)
    return np.diff(time)[inside].max()


def edges(waves):
    """tp and tn edges of every evaluation that has both, in seconds after the falling clock edge.

    A close evaluation (edges within 200 ps) also gets the largest step from its first detector edge to its later phase-detector output.
    """
    time = waves["time"]
    names = ("clk_cmp", "tp", "tn", "up", "dn")
    clock, tp, tn, up, dn = (vector(waves, name) for name in names)
    clock_level, tp_level, tn_level, up_level, dn_level = (half_level(vector(waves, name), name) for name in names)
    high = clock > clock_level
    starts = np.flatnonzero(~high[:-1] & high[1:]) + 1
    stops = np.flatnonzero(high[:-1] & ~high[1:]) + 1
    found = []
    for start in time[starts]:
        later = time[stops][time[stops] > start]
        stop = later[0] if len(later) else time[-1]
        edge_p = rising(time, tp, tp_level, start, stop)
        edge_n = rising(time, tn, tn_level, start, stop)
        if edge_p is None or edge_n is None:
            continue
        clock_edge = np.floor(start / CLOCK_PERIOD_S) * CLOCK_PERIOD_S
        evaluation = {"tp": edge_p - clock_edge, "tn": edge_n - clock_edge}
        if abs(edge_p - edge_n) < CLOSE_SKEW_S:
            first = min(edge_p, edge_n)
            edge_up = rising(time, up, up_level, first, stop)
            edge_dn = rising(time, dn, dn_level, first, stop)
            if edge_up is None or edge_dn is None:
                raise MeasureError(f"the evaluation at {start * 1e9:.2f} ns has close tp and tn edges but no {'up' if edge_up is None else 'dn'} edge after them")
            evaluation["step"] = largest_step(time, first, max(edge_up, edge_dn))
        found.append(evaluation)
    return found


def edge_figures(found):
    """Count of close decisions, where their edges fall, and the largest step across a decision."""
    close = [evaluation for evaluation in found if "step" in evaluation]
    if not close:
        raise MeasureError("no evaluation has both edges within 200 ps")
    times = [evaluation[name] for evaluation in close for name in ("tp", "tn")]
    return {
        "close_decisions": len(close),
        "close_edge_first_ns": min(times) * 1e9,
        "close_edge_last_ns": max(times) * 1e9,
        "decision_step_max_ps": max(evaluation["step"] for evaluation in close) * 1e12,
        "edge_first_ns": min(min(evaluation["tp"], evaluation["tn"]) for evaluation in found) * 1e9,
        "edge_last_ns": max(max(evaluation["tp"], evaluation["tn"]) for evaluation in found) * 1e9,
    }


def fit_error(inputs, codes):
    """Worst code error in LSB after a least-squares gain and offset fit, and the fitted gain in codes per LSB."""
    inputs, codes = np.asarray(inputs, float), np.asarray(codes, float)
    if len(inputs) < 3:
        raise MeasureError(f"{len(inputs)} conversions are too few for a gain and offset fit")
    gain, offset = np.polyfit(inputs / LSB_V, codes, 1)
    errors = codes - (gain * inputs / LSB_V + offset)
    worst = int(np.argmax(np.abs(errors)))
    return abs(errors[worst]), gain, errors


def read_conversions(path, expected):
    found = conversions(read_waves(path))
    if len(found) != expected:
        raise MeasureError(f"{path}: {len(found)} conversions were read, {expected} expected")
    return found


def compare(found, other):
    """Codes of two runs side by side, and the largest difference."""
    for number, ((volts, code), (other_volts, other_code)) in enumerate(zip(found, other), 1):
        if abs(volts - other_volts) > 0.1 * LSB_V:
            raise MeasureError(f"conversion {number} has inputs {volts:.5f} and {other_volts:.5f} V, so the runs differ in more than the step")
        print(f"conversion {number}: input {volts * 1e3:9.2f} mV  codes {code:4d} {other_code:4d}")
    print(f"code_shift_max = {max(abs(code - other_code) for (_, code), (_, other_code) in zip(found, other))}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--waves", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "codes.txt"))
    parser.add_argument("--conversions", type=int, required=True, help="conversions that the deck makes")
    parser.add_argument("--against", help="waveform file of another run of the same deck, whose codes must match")
    parser.add_argument("--edges", help="clk_cmp, tp, tn, up and dn of the same run, edges.txt beside the waveform file by default")
    args = parser.parse_args(argv)
    edge_path = Path(args.edges) if args.edges else Path(args.waves).with_name("edges.txt")
    try:
        found = read_conversions(args.waves, args.conversions)
        if args.against:
            return compare(found, read_conversions(args.against, args.conversions))
        figures = edge_figures(edges(read_waves(edge_path)))
        inputs, codes = zip(*found)
        worst, gain, errors = fit_error(inputs, codes)
        # A gain far from one means a broken array or a swapped polarity, which the fit must not hide.
        if not 0.8 < gain < 1.2:
            raise MeasureError(f"the fitted gain is {gain:.3f} codes per LSB, so the transfer is broken")
    except MeasureError as error:
        print(f"dc_error: {error}", file=sys.stderr)
        return 1
    for number, (volts, code, error) in enumerate(zip(inputs, codes, errors), 1):
        print(f"conversion {number}: input {volts * 1e3:9.2f} mV  code {code:4d}  error {error:+.2f} LSB")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"gain_codes_per_lsb = {gain:.4f}")
    print(f"code_error_lsb = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
