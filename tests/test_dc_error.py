import numpy as np
import pytest

from measure import dc_error
from measure.dc_error import LSB_V, MeasureError


def write_waves(path, samples):
    names = ["time", "vin", "valid"] + [f"code{bit}" for bit in range(10)]
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in samples]
    path.write_text("\n".join(lines) + "\n")


def strobes(pairs, level=1.8):
    """Waveform rows with one valid strobe per (input, code) pair."""
    rows, time = [], 0.0
    for volts, code in pairs:
        bits = [level * ((code >> bit) & 1) for bit in range(10)]
        for valid in (0.0, level, level, level, 0.0):
            rows.append([time, volts, valid, *bits])
            time += 1e-9
    return rows


# KNOWN ANSWERS
def test_perfect_line_has_no_error():
    inputs = np.array([-1.0, -0.3, 0.2, 0.9])
    codes = 512 + 0.93 * inputs / LSB_V + 3
    worst, gain, _ = dc_error.fit_error(inputs, codes)
    assert worst == pytest.approx(0, abs=1e-9)
    assert gain == pytest.approx(0.93)


def test_one_code_off_by_four():
    # inputs -3, -1, 1, 3 LSB with +4 on the second: residuals -1.6, 2.8, -0.8, -0.4 by hand
    inputs = np.array([-3, -1, 1, 3]) * LSB_V
    codes = 512 + np.array([-3, -1, 1, 3]) + np.array([0, 4, 0, 0])
    worst, _, errors = dc_error.fit_error(inputs, codes)
    assert worst == pytest.approx(2.8)
    assert errors == pytest.approx([-1.6, 2.8, -0.8, -0.4])


def test_worst_is_largest_magnitude_in_either_order():
    inputs = np.array([-3, -1, 1, 3]) * LSB_V
    line = 512 + np.array([-3, -1, 1, 3])
    early_negative = line + np.array([0, -4, 0, 0])
    late_negative = line + np.array([0, 0, -4, 0])
    assert dc_error.fit_error(inputs, early_negative)[0] == pytest.approx(2.8)
    assert dc_error.fit_error(inputs, late_negative)[0] == pytest.approx(2.8)
    # residuals 0, 1.5, -3.0, 1.5 and 1.5, -3.0, 1.5, 0 by hand
    small_then_large = line + np.array([0, 1, -4, 0])
    large_then_small = line + np.array([0, -4, 1, 0])
    assert dc_error.fit_error(inputs, small_then_large)[0] == pytest.approx(3.0)
    assert dc_error.fit_error(inputs, large_then_small)[0] == pytest.approx(3.0)


# WAVEFORM READING
def test_codes_read_from_strobes(tmp_path, capsys):
    pairs = [(-1.0, 85), (-0.25, 405), (0.25, 619), (1.0, 939)]
    write_waves(tmp_path / "codes.txt", strobes(pairs))
    assert dc_error.conversions(dc_error.read_waves(tmp_path / "codes.txt")) == pairs
    assert dc_error.main(["--waves", str(tmp_path / "codes.txt"), "--conversions", "4"]) == 0
    assert "code_error_lsb = " in capsys.readouterr().out


def test_swapped_polarity_fails(tmp_path, capsys):
    pairs = [(-1.0, 939), (-0.25, 619), (0.25, 405), (1.0, 85)]
    write_waves(tmp_path / "codes.txt", strobes(pairs))
    assert dc_error.main(["--waves", str(tmp_path / "codes.txt"), "--conversions", "4"]) == 1
    assert "gain" in capsys.readouterr().err


def test_half_gain_fails(tmp_path):
    pairs = [(volts, int(512 + 0.5 * volts / LSB_V)) for volts in (-1.0, -0.25, 0.25, 1.0)]
    write_waves(tmp_path / "codes.txt", strobes(pairs))
    assert dc_error.main(["--waves", str(tmp_path / "codes.txt"), "--conversions", "4"]) == 1


# BAD INPUT
def test_missing_file_fails(tmp_path, capsys):
    assert dc_error.main(["--waves", str(tmp_path / "absent.txt"), "--conversions", "4"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    (tmp_path / "codes.txt").write_text("time vin valid\n0.0 0.1 zz\n")
    assert dc_error.main(["--waves", str(tmp_path / "codes.txt"), "--conversions", "4"]) == 1
    assert "unparsed" in capsys.readouterr().err


def test_missing_conversion_fails(tmp_path, capsys):
    write_waves(tmp_path / "codes.txt", strobes([(-1.0, 85), (0.0, 512), (1.0, 939)]))
    assert dc_error.main(["--waves", str(tmp_path / "codes.txt"), "--conversions", "4"]) == 1
    assert "3 conversions were read, 4 expected" in capsys.readouterr().err


def test_missing_vector_fails(tmp_path):
    (tmp_path / "codes.txt").write_text("time vin\n0 0\n1 0\n")
    with pytest.raises(MeasureError, match="lacks valid"):
        dc_error.conversions(dc_error.read_waves(tmp_path / "codes.txt"))


# HALF-STEP COMPARISON
def test_same_codes_compare_clean(tmp_path, capsys):
    pairs = [(-1.0, 85), (-0.25, 405), (0.25, 619), (1.0, 939)]
    write_waves(tmp_path / "step.txt", strobes(pairs))
    write_waves(tmp_path / "half.txt", strobes(pairs))
    arguments = ["--waves", str(tmp_path / "step.txt"), "--against", str(tmp_path / "half.txt"), "--conversions", "4"]
    assert dc_error.main(arguments) == 0
    assert "code_shift_max = 0" in capsys.readouterr().out


def test_moved_code_is_reported(tmp_path, capsys):
    pairs = [(-1.0, 85), (-0.25, 405), (0.25, 619), (1.0, 939)]
    moved = [(-1.0, 85), (-0.25, 402), (0.25, 619), (1.0, 940)]
    write_waves(tmp_path / "step.txt", strobes(pairs))
    write_waves(tmp_path / "half.txt", strobes(moved))
    arguments = ["--waves", str(tmp_path / "step.txt"), "--against", str(tmp_path / "half.txt"), "--conversions", "4"]
    assert dc_error.main(arguments) == 0
    output = capsys.readouterr().out
    assert "codes  405  402" in output
    assert "code_shift_max = 3" in output


def test_other_inputs_fail(tmp_path, capsys):
    write_waves(tmp_path / "step.txt", strobes([(-1.0, 85), (-0.25, 405), (0.25, 619), (1.0, 939)]))
    write_waves(tmp_path / "half.txt", strobes([(-1.0, 85), (-0.2, 405), (0.25, 619), (1.0, 939)]))
    arguments = ["--waves", str(tmp_path / "step.txt"), "--against", str(tmp_path / "half.txt"), "--conversions", "4"]
    assert dc_error.main(arguments) == 1
    assert "conversion 2 has inputs" in capsys.readouterr().err


# EDGES AND STEP
def write_edges(path, evaluations, step=10e-12, coarse_step=1e-9):
    """clk_cmp, tp and tn ramps, one evaluation a clock period, each (tp edge, tn edge) in seconds after the falling clock edge.

    The time points are step apart within 0.5 ns of either edge and coarse_step apart elsewhere.
    """
    period = dc_error.CLOCK_PERIOD_S
    times = []
    for number, edge_times in enumerate(evaluations):
        base = (number + 1) * period
        marks = list(np.arange(base, base + period, coarse_step))
        for edge in edge_times:
            marks += list(np.arange(base + edge - 0.5e-9, base + edge + 0.5e-9, step))
        times += marks
    time = np.unique(np.round(np.array(times), 15))
    rows = []
    for moment in time:
        number = int(np.floor(moment / period)) - 1
        offset = moment - (number + 1) * period
        tp_edge, tn_edge = evaluations[number]
        clock = 1.8 if 0.3e-9 <= offset < 15e-9 else 0.0
        tp = 1.8 if offset >= tp_edge and clock else 0.0
        tn = 1.8 if offset >= tn_edge and clock else 0.0
        rows.append([moment, clock, tp, tn])
    lines = ["time v(clk_cmp) v(xadc.xcomparator.tp) v(xadc.xcomparator.tn)"]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_close_edges_and_their_step(tmp_path):
    write_edges(tmp_path / "edges.txt", [(6.10e-9, 6.12e-9), (5.0e-9, 7.5e-9), (6.20e-9, 6.05e-9)])
    figures = dc_error.edge_figures(dc_error.edges(dc_error.read_waves(tmp_path / "edges.txt")))
    assert figures["close_decisions"] == 2
    assert figures["close_edge_first_ns"] == pytest.approx(6.05, abs=0.011)
    assert figures["close_edge_last_ns"] == pytest.approx(6.20, abs=0.011)
    assert figures["close_edge_step_max_ps"] == pytest.approx(10, abs=0.5)
    assert figures["edge_first_ns"] == pytest.approx(5.0, abs=0.011)
    assert figures["edge_last_ns"] == pytest.approx(7.5, abs=0.011)


def test_edges_printed_beside_the_codes(tmp_path, capsys):
    write_waves(tmp_path / "codes.txt", strobes([(-1.0, 85), (-0.25, 405), (0.25, 619), (1.0, 939)]))
    write_edges(tmp_path / "edges.txt", [(6.10e-9, 6.12e-9)], step=20e-12)
    assert dc_error.main(["--waves", str(tmp_path / "codes.txt"), "--conversions", "4"]) == 0
    output = capsys.readouterr().out
    assert "close_decisions = 1" in output
    assert "close_edge_step_max_ps = 20.0" in output


def test_no_close_edges_fails(tmp_path):
    write_edges(tmp_path / "edges.txt", [(5.0e-9, 7.5e-9)])
    with pytest.raises(MeasureError, match="within 200 ps"):
        dc_error.edge_figures(dc_error.edges(dc_error.read_waves(tmp_path / "edges.txt")))
