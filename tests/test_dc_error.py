import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import dc_error
from measure.dc_error import LSB_V, MeasureError

CASES = Path(__file__).parent / "cases"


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
    shutil.copy(CASES / "edges_close.txt", tmp_path / "edges.txt")
    assert dc_error.conversions(dc_error.read_waves(tmp_path / "codes.txt")) == pairs
    assert dc_error.main(["--waves", str(tmp_path / "codes.txt"), "--conversions", "4"]) == 0
    assert "code_error_lsb = " in capsys.readouterr().out


def test_swapped_polarity_fails(tmp_path, capsys):
    pairs = [(-1.0, 939), (-0.25, 619), (0.25, 405), (1.0, 85)]
    write_waves(tmp_path / "codes.txt", strobes(pairs))
    shutil.copy(CASES / "edges_close.txt", tmp_path / "edges.txt")
    assert dc_error.main(["--waves", str(tmp_path / "codes.txt"), "--conversions", "4"]) == 1
    assert "gain" in capsys.readouterr().err


def test_half_gain_fails(tmp_path, capsys):
    pairs = [(volts, int(512 + 0.5 * volts / LSB_V)) for volts in (-1.0, -0.25, 0.25, 1.0)]
    write_waves(tmp_path / "codes.txt", strobes(pairs))
    shutil.copy(CASES / "edges_close.txt", tmp_path / "edges.txt")
    assert dc_error.main(["--waves", str(tmp_path / "codes.txt"), "--conversions", "4"]) == 1
    assert "gain" in capsys.readouterr().err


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
# edges_close.txt holds a close evaluation (tp at 37.005 ns, tn at 37.025, up at
# 37.045, dn at 37.070, largest step between them 30 ps from 37.030 to 37.060)
# and a far one (tp at 65 ns, tn at 70 ns), both after falling clock edges at
# 31.25 and 62.5 ns.
def read_case(name):
    lines = (CASES / name).read_text().splitlines()
    return lines[0], [[float(word) for word in line.split()] for line in lines[1:]]


def write_rows(path, header, rows):
    path.write_text("\n".join([header] + [" ".join(f"{value:.9e}" for value in row) for row in rows]) + "\n")


def figures_of(path):
    return dc_error.edge_figures(dc_error.edges(dc_error.read_waves(path)))


def test_known_decision_step():
    figures = figures_of(CASES / "edges_close.txt")
    assert figures["close_decisions"] == 1
    assert figures["decision_step_max_ps"] == pytest.approx(30)
    assert figures["close_edge_first_ns"] == pytest.approx(5.755)
    assert figures["close_edge_last_ns"] == pytest.approx(5.775)
    assert figures["edge_first_ns"] == pytest.approx(2.5)
    assert figures["edge_last_ns"] == pytest.approx(7.5)


def test_one_long_step_across_a_decision(tmp_path):
    # Rows from 36.99 to 37.06 ns dropped, so all four edges fall into one step from 36.0 to 37.08 ns.
    header, rows = read_case("edges_close.txt")
    rows = [row for row in rows if not 36.98e-9 < row[0] < 37.07e-9]
    write_rows(tmp_path / "edges.txt", header, rows)
    assert figures_of(tmp_path / "edges.txt")["decision_step_max_ps"] == pytest.approx(1080)


def test_swapped_tp_and_tn(tmp_path):
    header, rows = read_case("edges_close.txt")
    write_rows(tmp_path / "edges.txt", header, [[time, clock, tn, tp, dn, up] for time, clock, tp, tn, up, dn in rows])
    figures = figures_of(tmp_path / "edges.txt")
    assert figures["close_decisions"] == 1
    assert figures["decision_step_max_ps"] == pytest.approx(30)
    assert figures["close_edge_first_ns"] == pytest.approx(5.755)


def test_steps_after_the_decision_are_left_out(tmp_path):
    # A 5 ns step right after dn (37.08 to 42.08 ns) and a 1 ns step before tp do not count.
    header, rows = read_case("edges_close.txt")
    rows = [row for row in rows if row[0] != 37.5e-9]
    rows.insert(next(index for index, row in enumerate(rows) if row[0] > 37.08e-9), [42.08e-9, 1.8, 1.8, 1.8, 0.0, 0.0])
    write_rows(tmp_path / "edges.txt", header, rows)
    assert figures_of(tmp_path / "edges.txt")["decision_step_max_ps"] == pytest.approx(30)


def test_edges_printed_beside_the_codes(tmp_path, capsys):
    write_waves(tmp_path / "codes.txt", strobes([(-1.0, 85), (-0.25, 405), (0.25, 619), (1.0, 939)]))
    shutil.copy(CASES / "edges_close.txt", tmp_path / "edges.txt")
    assert dc_error.main(["--waves", str(tmp_path / "codes.txt"), "--conversions", "4"]) == 0
    output = capsys.readouterr().out
    assert "close_decisions = 1" in output
    assert "decision_step_max_ps = 30.000" in output


def test_no_close_edges_fails(tmp_path):
    header, rows = read_case("edges_close.txt")
    write_rows(tmp_path / "edges.txt", header, [row for row in rows if row[0] > 50e-9 or row[0] == 0])
    with pytest.raises(MeasureError, match="within 200 ps"):
        figures_of(tmp_path / "edges.txt")


def test_missing_edge_file_fails(tmp_path, capsys):
    write_waves(tmp_path / "codes.txt", strobes([(-1.0, 85), (-0.25, 405), (0.25, 619), (1.0, 939)]))
    assert dc_error.main(["--waves", str(tmp_path / "codes.txt"), "--conversions", "4"]) == 1
    assert "edges.txt: no such file" in capsys.readouterr().err


def test_garbled_edge_file_fails(tmp_path, capsys):
    write_waves(tmp_path / "codes.txt", strobes([(-1.0, 85), (-0.25, 405), (0.25, 619), (1.0, 939)]))
    shutil.copy(CASES / "edges_garbled.txt", tmp_path / "edges.txt")
    assert dc_error.main(["--waves", str(tmp_path / "codes.txt"), "--conversions", "4"]) == 1
    assert "edges.txt: unparsed sample line" in capsys.readouterr().err


def test_edge_file_without_phase_detector_fails(tmp_path):
    header, rows = read_case("edges_close.txt")
    write_rows(tmp_path / "edges.txt", " ".join(header.split()[:4]), [row[:4] for row in rows])
    with pytest.raises(MeasureError, match="lacks up"):
        figures_of(tmp_path / "edges.txt")


def test_close_decision_without_dn_fails(tmp_path):
    header, rows = read_case("edges_close.txt")
    rows = [row[:5] + [1.8 if row[0] > 60e-9 and row[5] else 0.0] for row in rows]
    write_rows(tmp_path / "edges.txt", header, rows)
    with pytest.raises(MeasureError, match="no dn edge"):
        figures_of(tmp_path / "edges.txt")
