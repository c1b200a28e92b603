import math

import numpy as np
import pytest

from zamtic import distortion
from zamtic.measure import MeasureError


def test_fifth_order_fit_returns_known_coefficients():
    x = np.linspace(-0.165, 0.165, 11)
    known = np.array([0.002, 1.98, 0.01, -0.06, 0.5, -0.34])
    coefficients, residual = distortion.polynomial_fit(x, np.polynomial.polynomial.polyval(x, known))
    assert coefficients == pytest.approx(known, rel=1e-6, abs=1e-9)
    assert residual < 1e-12


def test_fit_keeps_the_sign_of_the_third_order():
    x = np.linspace(-0.15, 0.15, 9)
    coefficients, _ = distortion.polynomial_fit(x, 2 * x + 0.05 * x ** 3)
    assert coefficients[3] == pytest.approx(0.05, rel=1e-6)


def test_fit_needs_enough_levels():
    with pytest.raises(MeasureError):
        distortion.polynomial_fit([0.0, 0.1, 0.2, 0.3, 0.4, 0.5], [0, 1, 2, 3, 4, 5])
    with pytest.raises(MeasureError):
        distortion.polynomial_fit(np.linspace(-1, 1, 9), [0.0] * 8 + [math.nan])


def test_third_harmonic_of_a_coherent_sine():
    phase = 2 * np.pi * 31 * np.arange(1024) / 1024
    record = 0.3 * np.sin(phase) + 0.3e-3 * np.sin(3 * phase + 0.4)
    assert distortion.coherent_thd(record, 31) == pytest.approx(-60.0, abs=1e-6)


def test_second_and_third_harmonics_add_in_power():
    phase = 2 * np.pi * 7 * np.arange(64) / 64
    record = np.sin(phase) + 0.01 * np.cos(2 * phase) + 0.01 * np.sin(3 * phase)
    assert distortion.coherent_thd(record, 7) == pytest.approx(10 * math.log10(2e-4), abs=1e-6)


def test_thd_of_a_cubic_transfer():
    b1, b3, amplitude = 2.0, -2.0, 0.15
    x = distortion.coherent_sine(1024, 31, amplitude)
    expected = 20 * math.log10(abs(b3) * amplitude ** 3 / 4 / (b1 * amplitude + 0.75 * b3 * amplitude ** 3))
    assert distortion.coherent_thd(b1 * x + b3 * x ** 3, 31) == pytest.approx(expected, abs=1e-6)


def test_thd_rejects_a_record_that_is_not_the_sine():
    with pytest.raises(MeasureError):
        distortion.coherent_thd(np.sin(2 * np.pi * 32 * np.arange(1024) / 1024), 31)
    with pytest.raises(MeasureError):
        distortion.coherent_thd(np.sin(2 * np.pi * 32 * np.arange(1024) / 1024), 32)
    broken = np.sin(2 * np.pi * 31 * np.arange(1024) / 1024)
    broken[5] = math.nan
    with pytest.raises(MeasureError):
        distortion.coherent_thd(broken, 31)


def test_coherent_sine_needs_a_prime_number_of_periods():
    assert distortion.coherent_sine(1024, 31, 0.15).max() == pytest.approx(0.15, rel=1e-3)
    with pytest.raises(MeasureError):
        distortion.coherent_sine(1024, 32, 0.15)


def test_a_harmonic_on_the_fundamental_fails():
    with pytest.raises(MeasureError):
        distortion.harmonic_bins(8, 3, range(2, 8))


@pytest.mark.parametrize("values", [[-62.0, -45.5], [-45.5, -62.0]])
def test_worst_thd_is_the_highest(values):
    assert distortion.worst_thd(values) == -45.5


def test_worst_thd_of_nothing_fails():
    with pytest.raises(MeasureError):
        distortion.worst_thd([])


@pytest.mark.parametrize("model, transistor, expected", [(1.98, 2.0, 1.0), (2.0, 1.98, 100 * 0.02 / 1.98)])
def test_gain_error_in_both_orders(model, transistor, expected):
    assert distortion.gain_error_pct(model, transistor) == pytest.approx(expected, rel=1e-9)


def test_gain_error_needs_a_transistor_gain():
    with pytest.raises(MeasureError):
        distortion.gain_error_pct(2.0, 0.0)
    with pytest.raises(MeasureError):
        distortion.gain_error_pct(math.nan, 2.0)


def test_inverse_of_a_falling_transfer():
    coefficients = np.array([0.01, -2.0, 0.0, 0.1])
    x = distortion.invert(coefficients, distortion.evaluate(coefficients, [0.05, -0.12]), -0.2, 0.2)
    assert x == pytest.approx([0.05, -0.12], abs=1e-7)
