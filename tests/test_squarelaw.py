# ==============================================================================
# test_squarelaw.py   Tests of the square-law fit and power-point error
# ==============================================================================

import numpy as np
import pytest

from valdetect.squarelaw import (FitError, equivalent_dbm, errors_db, fit_responsivity,
                                 minus40_equivalent, worst)

POWERS = np.arange(-30.0, -9.0, 2.0)
RESPONSIVITY = 2.2                       # V/mW, about the typical core


def square_law(powers=POWERS, responsivity=RESPONSIVITY):
    return responsivity * 10 ** (np.asarray(powers) / 10)


def test_known_square_law_recovered_exactly():
    output = square_law()
    fitted = fit_responsivity(POWERS, output)
    assert fitted == pytest.approx(RESPONSIVITY, rel=1e-12)
    assert np.max(np.abs(errors_db(POWERS, output, fitted))) < 1e-9


def test_factor_of_two_at_one_point_is_caught():
    output = square_law()
    output[-1] *= 2
    fitted = fit_responsivity(POWERS, output)
    error, index = worst(errors_db(POWERS, output, fitted))
    assert index == POWERS.size - 1
    assert error == pytest.approx(10 * np.log10(2) * (1 - 1 / POWERS.size), rel=1e-9)


def test_linear_law_is_not_square_law():
    # output proportional to amplitude, not power
    output = np.sqrt(square_law())
    fitted = fit_responsivity(POWERS, output)
    assert abs(worst(errors_db(POWERS, output, fitted))[0]) > 4


def test_swapped_sign_fails():
    with pytest.raises(FitError, match="not positive"):
        fit_responsivity(POWERS, -square_law())


def test_one_point_of_wrong_sign_fails():
    output = square_law()
    output[0] = -output[0]
    with pytest.raises(FitError, match="-30 dBm"):
        fit_responsivity(POWERS, output)


@pytest.mark.parametrize("errors", [[0.3, -0.8, 0.1], [0.1, -0.8, 0.3], [-0.8, 0.3, 0.1]])
def test_worst_keeps_sign_whatever_the_order(errors):
    assert worst(errors)[0] == -0.8


@pytest.mark.parametrize("errors", [[0.5, 0.9], [0.9, 0.5]])
def test_worst_of_two_unequal_values_in_both_orders(errors):
    assert worst(errors)[0] == 0.9


def test_empty_and_unequal_inputs_fail():
    with pytest.raises(FitError):
        fit_responsivity([], [])
    with pytest.raises(FitError):
        fit_responsivity(POWERS, square_law()[:-1])
    with pytest.raises(FitError):
        worst([])


def test_equivalent_power():
    assert equivalent_dbm(RESPONSIVITY * 1e-4, RESPONSIVITY) == pytest.approx(-40)
    assert equivalent_dbm(-RESPONSIVITY * 1e-5, RESPONSIVITY) == pytest.approx(-50)
    assert equivalent_dbm(0.0, RESPONSIVITY) == -120.0
    with pytest.raises(FitError):
        equivalent_dbm(1e-3, 0.0)


# ------------------------------------------------------------------------------
# -40 dBm equivalent
# ------------------------------------------------------------------------------

def test_minus40_equivalent_of_known_square_law():
    powers = np.arange(-32.0, -7.0, 2.0)
    assert minus40_equivalent(powers, square_law(powers)) == pytest.approx(RESPONSIVITY * 1e-4,
                                                                            rel=1e-12)


def test_minus40_equivalent_uses_only_the_two_lowest_points():
    powers = np.arange(-32.0, -7.0, 2.0)
    output = square_law(powers)
    output[2:] *= 1.5                    # expansion above -30 dBm is ignored
    assert minus40_equivalent(powers, output) == pytest.approx(RESPONSIVITY * 1e-4, rel=1e-12)


def test_minus40_equivalent_catches_a_factor_of_two():
    output = square_law([-32.0, -30.0]) * [2.0, 2.0]
    assert minus40_equivalent([-32, -30], output) == pytest.approx(2 * RESPONSIVITY * 1e-4,
                                                                   rel=1e-12)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_minus40_equivalent_in_both_orders(order):
    powers = np.array([-32.0, -30.0])
    output = square_law(powers) * [1.1, 0.9]
    expected = RESPONSIVITY * 1e-4 * np.sqrt(1.1 * 0.9)
    assert minus40_equivalent(powers[order], output[order]) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("powers", [[-30.0, -20.0], [-32.0, -32.0, -30.0], [-32.0]])
def test_minus40_equivalent_needs_each_low_point_once(powers):
    with pytest.raises(FitError, match="exactly one point"):
        minus40_equivalent(powers, square_law(powers))


def test_minus40_equivalent_refuses_a_negative_response():
    with pytest.raises(FitError, match="not positive"):
        minus40_equivalent([-32, -30], -square_law([-32.0, -30.0]))
