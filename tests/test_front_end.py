import numpy as np
import pytest

from measure import front_end
from measure.dc_error import LSB_V, MeasureError

CYCLE = 31.25e-9
SLOT = 4.5 * CYCLE
STEP = 0.05e-9
VCOM = 0.6
ARRAY = 1.28e-12
HIGH = 1.8
NAMES = ["time", "i(vsensep)", "i(vsensen)", "v(hand)", "v(samp)", "v(purge)", "v(dac_en)",
         "v(vinp_src)", "v(vinn_src)", "v(topp)", "v(topn)"]


def pulse(time, start, charge, width=2e-9):
    """Triangle of the given charge, exact under the trapezoidal rule on this grid."""
    return charge / (width / 2) * np.clip(1 - np.abs(time - start - width / 2) / (width / 2), 0, None)


def level(time, start, stop):
    return HIGH * ((time >= start) & (time < stop))


def bench_waves(inputs, transfer, parasitic=0.08, tau=lambda volts: 3e-9):
    """Waveforms in the deck's timing: one slot per differential input, the DAC step in slot 0."""
    count = len(inputs)
    time = np.arange(0, count * SLOT + CYCLE, STEP)
    waves = {name: np.zeros_like(time) for name in NAMES}
    waves["time"] = time
    dac_step = -ARRAY * 0.6 * 1023 / 1024
    waves["v(dac_en)"] = level(time, 3e-9, 20e-9)
    waves["i(vsensep)"] += pulse(time, 4e-9, dac_step)
    waves["i(vsensen)"] += pulse(time, 4e-9, -dac_step)
    waves["v(topp)"] += VCOM
    waves["v(topn)"] += VCOM
    for index, volts in enumerate(inputs):
        start = index * SLOT
        waves["v(hand)"] += level(time, start, start + CYCLE - 1e-9)
        waves["v(purge)"] += level(time, start + CYCLE, start + 2 * CYCLE)
        waves["v(samp)"] += level(time, start + 2 * CYCLE, start + 4 * CYCLE)
        inside = (time >= start) & (time < start + SLOT)
        waves["v(vinp_src)"][inside] = VCOM + volts / 2
        waves["v(vinn_src)"][inside] = VCOM - volts / 2
        sampled = transfer(volts)
        tracking = (time >= start + 2 * CYCLE) & (time < start + SLOT)
        for name, sign in (("v(topp)", 1), ("v(topn)", -1)):
            settled = sign * volts / 2
            elapsed = time[tracking] - start - 2 * CYCLE
            waves[name][tracking] = VCOM + settled * (1 - np.exp(-elapsed / tau(settled)))
        # The charge of both sides, handed over in the next slot
        waves["i(vsensep)"] += pulse(time, start + SLOT + 3e-9, -ARRAY * (1 + parasitic) * sampled / 2)
        waves["i(vsensen)"] += pulse(time, start + SLOT + 3e-9, ARRAY * (1 + parasitic) * sampled / 2)
    waves["v(hand)"] += level(time, count * SLOT, count * SLOT + CYCLE - 1e-9)
    return waves


def write_waves(path, waves):
    rows = np.column_stack([waves[name] for name in NAMES])
    lines = [" ".join(NAMES)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


STATIC = np.linspace(-1.07, 1.07, 5)
SINE_PHASES = 2 * np.pi * 0.95e6 * 500e-9 * np.arange(40) + 0.3


# KNOWN ANSWERS
def test_linear_front_end_gives_parasitic_gain():
    inputs = np.concatenate((STATIC, 1.07 * np.sin(SINE_PHASES)))
    waves = bench_waves(inputs, lambda volts: volts, parasitic=0.08)
    figures, _ = front_end.analyse(front_end.signals(waves), 5, 40, VCOM)
    assert figures["gain"] == pytest.approx(1.08, abs=1e-6)
    assert figures["top_parasitic_pct"] == pytest.approx(8.0, abs=1e-4)
    assert figures["input_range_v"] == pytest.approx(1.2 / 1.08, abs=1e-6)
    assert figures["static_deviation_lsb"] == pytest.approx(0, abs=1e-4)
    assert figures["array_cap_ff"] == pytest.approx(1280, abs=0.01)


def test_tracking_plates_come_off_the_gain_but_not_the_parasitic():
    # 6 % of parasitic less the 3 Cu of tracking plates samples 0.96375 of the array
    inputs = np.concatenate((STATIC, 1.07 * np.sin(SINE_PHASES)))
    waves = bench_waves(inputs, lambda volts: volts, parasitic=0.06 - 3 / 32)
    figures, _ = front_end.analyse(front_end.signals(waves), 5, 40, VCOM, tracking_cu=3)
    assert figures["gain"] == pytest.approx(0.96625, abs=1e-6)
    assert figures["top_parasitic_pct"] == pytest.approx(6.0, abs=1e-4)
    assert figures["input_range_v"] == pytest.approx(1.2 / 0.96625, abs=1e-6)


def test_cubic_bow_deviation():
    bow = 0.002  # volts of cubic term at 1 V
    waves = bench_waves(np.concatenate((STATIC, 1.07 * np.sin(SINE_PHASES))),
                        lambda volts: volts + bow * volts**3, parasitic=0.0)
    figures, _ = front_end.analyse(front_end.signals(waves), 5, 40, VCOM)
    # For a symmetric set the line takes sum(v^4)/sum(v^2) = 0.973 of the cubic, so the worst
    # residual is at 0.535 V: 0.002 * (0.1531 - 0.5206) V, 0.3136 LSB.
    slope = np.sum(STATIC**4) / np.sum(STATIC**2)
    expected = np.max(np.abs(bow * (STATIC**3 - slope * STATIC))) / LSB_V
    assert expected == pytest.approx(0.3136, abs=1e-3)
    assert figures["static_deviation_lsb"] == pytest.approx(expected, rel=1e-4)
    assert figures["poly_c3_per_v2"] == pytest.approx(bow, rel=1e-4)


def test_third_harmonic_sets_sndr():
    # 40 samples hold 19 periods, so the third harmonic falls on its own bin. The free frequency of
    # the fit still takes up about 0.2 dB of it.
    amplitude = 1.07
    harmonic = amplitude * 10 ** (-60 / 20)
    sine = amplitude * np.sin(SINE_PHASES) + harmonic * np.sin(3 * SINE_PHASES)
    waves = bench_waves(np.concatenate((STATIC, sine)), lambda volts: volts, parasitic=0.0)
    figures, _ = front_end.analyse(front_end.signals(waves), 5, 40, VCOM)
    assert figures["sndr_db"] == pytest.approx(60.0, abs=0.3)
    assert figures["sine_amplitude_v"] == pytest.approx(amplitude, rel=1e-3)
    assert figures["sine_frequency_mhz"] == pytest.approx(0.95, rel=1e-3)


def test_tracking_time_constant_follows_input():
    inputs = np.concatenate((STATIC, 1.07 * np.sin(SINE_PHASES)))
    waves = bench_waves(inputs, lambda volts: volts, tau=lambda volts: 2e-9 + 1e-9 * volts)
    figures, table = front_end.analyse(front_end.signals(waves), 5, 40, VCOM)
    assert figures["tau_ns"] == pytest.approx(2.0, abs=0.02)
    assert figures["tau_c1_ns_per_v"] == pytest.approx(1.0, abs=0.05)
    assert figures["tau_max_ns"] == pytest.approx(2.535, abs=0.02)


# SWAPPED AND GARBLED INPUTS
def test_swapped_inputs_fail():
    waves = bench_waves(np.concatenate((STATIC, np.sin(SINE_PHASES))), lambda volts: volts)
    waves["v(vinp_src)"], waves["v(vinn_src)"] = waves["v(vinn_src)"].copy(), waves["v(vinp_src)"].copy()
    with pytest.raises(MeasureError, match="swapped"):
        front_end.analyse(front_end.signals(waves), 5, 40, VCOM)


def test_dac_step_of_one_sign_fails():
    waves = bench_waves(np.concatenate((STATIC, np.sin(SINE_PHASES))), lambda volts: volts)
    waves["i(vsensen)"] = -waves["i(vsensen)"]
    with pytest.raises(MeasureError, match="same way"):
        front_end.analyse(front_end.signals(waves), 5, 40, VCOM)


def test_wrong_sample_count_fails():
    waves = bench_waves(np.concatenate((STATIC, np.sin(SINE_PHASES))), lambda volts: volts)
    with pytest.raises(MeasureError, match="45 samples were taken, 46 expected"):
        front_end.analyse(front_end.signals(waves), 6, 40, VCOM)


def test_missing_column_fails():
    waves = bench_waves(STATIC, lambda volts: volts)
    del waves["v(topn)"]
    with pytest.raises(MeasureError, match="lacks v\\(topn\\)"):
        front_end.signals(waves)


def test_missing_file_fails(tmp_path, capsys):
    assert front_end.main(["--waves", str(tmp_path / "none.txt"), "--static", "5", "--sine", "40"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "front_end.txt"
    path.write_text(" ".join(NAMES) + "\n1 2 3\n")
    assert front_end.main(["--waves", str(path), "--static", "5", "--sine", "40"]) == 1
    assert "front_end:" in capsys.readouterr().err


def test_figures_printed(tmp_path, capsys):
    path = tmp_path / "front_end.txt"
    write_waves(path, bench_waves(np.concatenate((STATIC, 1.07 * np.sin(SINE_PHASES))), lambda volts: volts))
    assert front_end.main(["--waves", str(path), "--static", "5", "--sine", "40"]) == 0
    out = capsys.readouterr().out
    assert "static_deviation_lsb = " in out
    assert "gain = 1.08" in out
