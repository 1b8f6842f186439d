# ==============================================================================
# test_powerpoint.py   Tests of waveform reading and period means
# ==============================================================================

import numpy as np
import pytest

from valdetect.powerpoint import (peak_to_peak, period_mean, settled_mean, settling_db,
                                  whole_periods)
from valdetect.waveform import WaveformError, read_table

CASES = "tests/cases"
FREQUENCY = 79e9


def rf_record(offset, amplitude=1e-3, periods=40, points=37):
    # uneven steps, as ngspice writes them
    time = np.linspace(0, periods / FREQUENCY, periods * points + 1)
    time[1:-1] += 0.2 / (FREQUENCY * points) * np.sin(np.arange(1, time.size - 1))
    value = (offset + amplitude * np.sin(2 * np.pi * FREQUENCY * time)
             + 0.3 * amplitude * np.cos(4 * np.pi * FREQUENCY * time + 0.4))
    return time, value


def test_mean_of_known_signal():
    time, value = rf_record(2.2e-3)
    assert period_mean(time, value, FREQUENCY, 10) == pytest.approx(2.2e-3, rel=1e-4)


def test_factor_of_two_in_frequency_is_caught():
    # a window of 7 periods at twice the frequency is 3.5 true periods
    time, value = rf_record(0.0, amplitude=1.0)
    assert abs(period_mean(time, value, FREQUENCY, 7)) < 1e-4
    assert abs(period_mean(time, value, 2 * FREQUENCY, 7)) > 0.05


def test_swapped_time_edges_fail():
    time, value = rf_record(1.0)
    with pytest.raises(WaveformError):
        period_mean(time[::-1], value[::-1], FREQUENCY, 5)


def test_window_longer_than_record_fails():
    time, value = rf_record(1.0, periods=4)
    with pytest.raises(WaveformError):
        period_mean(time, value, FREQUENCY, 5)


def test_settled_signal_passes_and_settling_one_fails():
    time, value = rf_record(1e-3)
    mean, change = settled_mean(time, value, FREQUENCY, 10, tolerance=1e-6)
    assert mean == pytest.approx(1e-3, rel=1e-4)
    assert abs(change) < 1e-6

    settling = value + 1e-4 * np.exp(-time / 0.1e-9)
    with pytest.raises(WaveformError, match="not settled"):
        settled_mean(time, settling, FREQUENCY, 10, tolerance=1e-6)


def test_settled_mean_ends_where_asked():
    # a step at 20 periods: settled before it, and not settled across it
    time, value = rf_record(1e-3)
    stepped = value + 1e-4 * (time > 20 / FREQUENCY)
    mean, _ = settled_mean(time, stepped, FREQUENCY, 5, tolerance=1e-6, end=20 / FREQUENCY)
    assert mean == pytest.approx(1e-3, rel=1e-4)
    with pytest.raises(WaveformError, match="not settled"):
        settled_mean(time, stepped, FREQUENCY, 5, tolerance=1e-6, end=25 / FREQUENCY)


def test_settling_db():
    # a 1 % step at 20 periods reads 0.043 dB across it and none before it
    time, value = rf_record(1e-3)
    stepped = value + 1e-5 * (time > 20 / FREQUENCY)
    mean, change = settling_db(time, stepped, FREQUENCY, 5, end=25 / FREQUENCY)
    assert mean == pytest.approx(1.01e-3, rel=1e-4)
    assert change == pytest.approx(10 * np.log10(1.01), rel=1e-2)
    assert settling_db(time, stepped, FREQUENCY, 5, end=20 / FREQUENCY)[1] < 1e-3
    # windows of opposite sign
    flipped = value * np.where(time > 20 / FREQUENCY, -1, 1)
    assert settling_db(time, flipped, FREQUENCY, 5, end=25 / FREQUENCY)[1] == np.inf


def test_whole_periods():
    assert whole_periods(158 / FREQUENCY, FREQUENCY, "start") == 158
    with pytest.raises(WaveformError, match="whole number"):
        whole_periods(158.5 / FREQUENCY, FREQUENCY, "start")


def test_read_table(tmp_path):
    table = read_table(f"{CASES}/wave_good.txt", ["time", "v(out)"])
    assert table["time"].size == 4
    assert table["v(out)"][2] == pytest.approx(2.5e-3)


@pytest.mark.parametrize("name, message", [
    ("wave_missing.txt", "no such"),
    ("wave_empty.txt", "empty"),
    ("wave_header_only.txt", "no data"),
    ("wave_truncated.txt", "columns"),
    ("wave_garbled.txt", "not a number"),
    ("wave_nan.txt", "not a finite"),
])
def test_bad_tables_fail(name, message):
    with pytest.raises(WaveformError, match=message):
        read_table(f"{CASES}/{name}")


def test_missing_column_fails():
    with pytest.raises(WaveformError, match="no column"):
        read_table(f"{CASES}/wave_good.txt", ["v(missing)"])


def test_peak_to_peak_of_known_ripple():
    # 17 MHz ripple of 0.4 mV peak to peak on 50 uV, read over 100 ns
    time = np.linspace(0, 300e-9, 3001)
    value = 50e-6 + 0.2e-3 * np.sin(2 * np.pi * 17e6 * time)
    assert peak_to_peak(time, value, 150e-9, 250e-9) == pytest.approx(0.4e-3, rel=1e-3)
    assert peak_to_peak(time, np.full(time.size, 50e-6), 150e-9, 250e-9) == 0


def test_peak_to_peak_reads_only_its_window():
    # a step outside the window is not read, one inside it is
    time = np.linspace(0, 300e-9, 3001)
    value = np.where(time < 100e-9, 1.0, 0.0)
    assert peak_to_peak(time, value, 150e-9, 250e-9) == 0
    assert peak_to_peak(time, value, 50e-9, 250e-9) == pytest.approx(1.0)


def test_peak_to_peak_window_must_fit():
    time = np.linspace(0, 300e-9, 3001)
    value = np.zeros(time.size)
    with pytest.raises(WaveformError):
        peak_to_peak(time, value, 250e-9, 350e-9)
    with pytest.raises(WaveformError):
        peak_to_peak(time, value, 200e-9, 100e-9)
