# ==============================================================================
# test_model_fits.py   Tests of the model fits, settling and run figures
# ==============================================================================

import numpy as np
import pytest

from valdetect.scalars import read_printed, read_values
from valdetect.settling import time_constant
from valdetect.squarelaw import FitError, dbm_to_mw, expansion_fit, level_error_db
from valdetect.waveform import WaveformError

RESPONSIVITY = 0.16                      # V/mW at the core
EXPANSION = 1.5                          # 1/mW
TAU = 135e-9


def expanded(power_dbm, responsivity=RESPONSIVITY, expansion=EXPANSION):
    power = dbm_to_mw(power_dbm)
    return responsivity * power * (1 + expansion * power)


# ------------------------------------------------------------------------------
# Expansion fit
# ------------------------------------------------------------------------------

def test_known_expansion_recovered():
    powers = [-30, -10]
    responsivity, expansion = expansion_fit(powers, expanded(powers))
    assert responsivity == pytest.approx(RESPONSIVITY, rel=1e-9)
    assert expansion == pytest.approx(EXPANSION, rel=1e-9)


def test_pure_square_law_has_no_expansion():
    powers = [-30, -10]
    responsivity, expansion = expansion_fit(powers, expanded(powers, expansion=0))
    assert expansion == pytest.approx(0, abs=1e-9)
    assert responsivity == pytest.approx(RESPONSIVITY, rel=1e-9)


def test_points_in_either_order_agree():
    forward = expansion_fit([-30, -10], expanded([-30, -10]))
    backward = expansion_fit([-10, -30], expanded([-10, -30]))
    assert backward == pytest.approx(forward, rel=1e-9)


def test_doubled_top_point_moves_the_prediction():
    responsivity, expansion = expansion_fit([-30, -10], expanded([-30, -10]) * [1, 2])
    middle = responsivity * dbm_to_mw(-20) * (1 + expansion * dbm_to_mw(-20))
    assert abs(level_error_db(middle, expanded(-20))) > 0.3


def test_linear_law_misses_the_middle():
    # output proportional to amplitude, read through the two end points
    powers = np.array([-30, -10])
    responsivity, expansion = expansion_fit(powers, np.sqrt(expanded(powers, expansion=0)))
    middle = responsivity * dbm_to_mw(-20) * (1 + expansion * dbm_to_mw(-20))
    assert level_error_db(middle, np.sqrt(expanded(-20, expansion=0))) > 4


@pytest.mark.parametrize("powers, outputs", [
    ([-30], [1e-3]),
    ([-30, -30], [1e-3, 2e-3]),
    ([-30, -10], [-1e-3, 2e-3]),
    ([-30, -10, -20], [1e-3, 2e-3, 3e-3]),
])
def test_bad_points_are_refused(powers, outputs):
    with pytest.raises(FitError):
        expansion_fit(powers, outputs)


# ------------------------------------------------------------------------------
# Level error
# ------------------------------------------------------------------------------

def test_level_error_sign_and_size():
    assert level_error_db(2e-3, 1e-3) == pytest.approx(10 * np.log10(2))
    assert level_error_db(1e-3, 2e-3) == pytest.approx(-10 * np.log10(2))


@pytest.mark.parametrize("output, reference", [(0.0, 1e-3), (1e-3, -1e-3)])
def test_level_error_refuses_non_positive(output, reference):
    with pytest.raises(FitError):
        level_error_db(output, reference)


# ------------------------------------------------------------------------------
# Settling time constant
# ------------------------------------------------------------------------------

def step_response(tau=TAU, step_time=50e-9, amplitude=2.3e-3, stop=2e-6, points=4001):
    time = np.linspace(0, stop, points)
    rise = np.where(time > step_time, 1 - np.exp(-(time - step_time) / tau), 0)
    return time, 0.1e-3 + amplitude * rise


def test_known_time_constant():
    time, value = step_response()
    assert time_constant(time, value, 50e-9) == pytest.approx(TAU, rel=2e-3)


def test_double_time_constant_reads_double():
    time, value = step_response(tau=2 * TAU, stop=4e-6)
    assert time_constant(time, value, 50e-9) == pytest.approx(2 * TAU, rel=2e-3)


def test_falling_step():
    time, value = step_response(amplitude=-2.3e-3)
    assert time_constant(time, value, 50e-9) == pytest.approx(TAU, rel=2e-3)


def test_unsettled_record_is_refused():
    time, value = step_response(stop=300e-9)
    with pytest.raises(WaveformError):
        time_constant(time, value, 50e-9)


@pytest.mark.parametrize("case", ["flat", "short", "step_outside", "reversed"])
def test_garbled_records_are_refused(case):
    time, value = step_response()
    step_time = 50e-9
    if case == "flat":
        value = np.full_like(value, 1e-3)
    elif case == "short":
        time, value = time[:2], value[:2]
    elif case == "step_outside":
        step_time = 3e-6
    elif case == "reversed":
        time = time[::-1]
    with pytest.raises(WaveformError):
        time_constant(time, value, step_time)


# ------------------------------------------------------------------------------
# Figures printed in a log
# ------------------------------------------------------------------------------

def test_printed_figures_are_read(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("Doing analysis at TEMP = 27\nresponsivity = 1.4923\nerror_m20_db = 0.1297\n")
    values = read_printed(log, ["responsivity", "error_m20_db"])
    assert values == {"responsivity": 1.4923, "error_m20_db": 0.1297}


@pytest.mark.parametrize("text", [
    "responsivity = 1.49\n",
    "responsivity = 1.49\nerror_m20_db = 0.1\nerror_m20_db = 0.2\n",
    "responsivity = 1.49\nerror_m20_db = nan\n",
    "responsivity = 1.49\nerror_m20_db = fast\n",
])
def test_missing_repeated_or_garbled_figures_are_refused(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(WaveformError):
        read_printed(log, ["responsivity", "error_m20_db"])


def test_missing_log_is_refused(tmp_path):
    with pytest.raises(WaveformError):
        read_printed(tmp_path / "command.log", ["responsivity"])


# ------------------------------------------------------------------------------
# Values of a sign-off run
# ------------------------------------------------------------------------------

HEADER = "row,where,value,unit,netlist\n"


def test_run_values_are_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "model_agreement,tt,0.1296,dB,schematic\n"
                    "model_agreement,fast_hot,0.0942,dB,schematic\n"
                    "residual_zero_mismatch,tt sample 1,-46.87,dBm,schematic\n")
    values, units = read_values(path)
    assert values == {"model_agreement": {"tt": 0.1296, "fast_hot": 0.0942},
                      "residual_zero_mismatch": {"tt sample 1": -46.87}}
    assert units == {"model_agreement": "dB", "residual_zero_mismatch": "dBm"}


@pytest.mark.parametrize("body", [
    "model_agreement,tt,0.13,dB,schematic\nmodel_agreement,tt,0.14,dB,schematic\n",
    "model_agreement,tt,nan,dB,schematic\n",
    "model_agreement,tt,,dB,schematic\n",
    "model_agreement,tt,0.13,dB,schematic\nmodel_agreement,fast_hot,0.09,mV,schematic\n",
])
def test_repeated_garbled_or_mixed_values_are_refused(tmp_path, body):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + body)
    with pytest.raises(WaveformError):
        read_values(path)


def test_missing_or_headless_values_are_refused(tmp_path):
    with pytest.raises(WaveformError):
        read_values(tmp_path / "values.csv")
    path = tmp_path / "values.csv"
    path.write_text("model_agreement,tt,0.13,dB,schematic\n")
    with pytest.raises(WaveformError):
        read_values(path)
