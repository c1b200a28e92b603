import math

import numpy as np

from zamtic.measure import MeasureError


def polynomial_fit(x, y, order=5):
    """Coefficients c0 to c[order] of y against x by least squares, with the worst residual."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.shape != y.shape or x.ndim != 1:
        raise MeasureError("a fit needs pairs of x and y")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a fit needs finite values")
    if len(np.unique(np.round(x, 9))) < order + 2:
        raise MeasureError(f"an order {order} fit needs {order + 2} or more distinct levels")
    coefficients = np.polynomial.polynomial.polyfit(x, y, order)
    residual = np.max(np.abs(np.polynomial.polynomial.polyval(x, coefficients) - y))
    return coefficients, residual


def evaluate(coefficients, x):
    return np.polynomial.polynomial.polyval(np.asarray(x, float), coefficients)


def invert(coefficients, y, low, high, points=20001):
    """The x in low to high where the polynomial gives y; the polynomial must be monotonic there."""
    grid = np.linspace(low, high, points)
    values = evaluate(coefficients, grid)
    steps = np.diff(values)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError("the transfer is not monotonic over the range")
    if steps[0] < 0:
        grid, values = grid[::-1], values[::-1]
    y = np.asarray(y, float)
    if np.any(y < values[0]) or np.any(y > values[-1]):
        raise MeasureError("a value lies outside the transfer's range")
    return np.interp(y, values, grid)


def coherent_sine(samples, periods, amplitude):
    """One level a sample of a sine with a whole, prime number of periods in the record."""
    if samples < 8 or not is_prime(periods) or 2 * periods >= samples:
        raise MeasureError(f"{periods} periods in {samples} samples is not a coherent record")
    return amplitude * np.sin(2 * np.pi * periods * np.arange(samples) / samples)


def is_prime(number):
    return number >= 2 and all(number % factor for factor in range(2, math.isqrt(number) + 1))


def harmonic_bins(samples, periods, harmonics):
    """The bin of each harmonic once folded about half the sample rate."""
    bins = []
    for order in harmonics:
        place = (order * periods) % samples
        place = min(place, samples - place)
        if place in (0, periods):
            raise MeasureError(f"harmonic {order} folds onto bin {place}")
        bins.append(place)
    return bins


def spectrum_dbc(record):
    """Power of every bin from 0 to half the sample rate, in dB against the largest non-DC bin."""
    record = np.asarray(record, float)
    if record.ndim != 1 or len(record) < 8 or not np.all(np.isfinite(record)):
        raise MeasureError("a spectrum needs eight or more finite samples")
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    carrier = power[1:].max()
    if carrier <= 0:
        raise MeasureError("the record holds no signal")
    with np.errstate(divide="ignore"):
        return 10 * np.log10(power / carrier)


def coherent_thd(record, periods, harmonics=range(2, 10)):
    """THD in dBc of a coherent record: the harmonics' power against the fundamental's."""
    record = np.asarray(record, float)
    samples = len(record)
    if record.ndim != 1 or samples < 8 or not np.all(np.isfinite(record)):
        raise MeasureError("a THD needs eight or more finite samples")
    if math.gcd(samples, periods) != 1 or 2 * periods >= samples:
        raise MeasureError(f"{periods} periods in {samples} samples is not coherent")
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    fundamental = power[periods]
    if fundamental <= 0 or fundamental < 0.5 * power[1:].max():
        raise MeasureError(f"bin {periods} is not the largest: the record is not the sine expected")
    distortion = sum(power[place] for place in harmonic_bins(samples, periods, harmonics))
    if distortion <= 0:
        raise MeasureError("the harmonics hold no power at all")
    return 10 * math.log10(distortion / fundamental)


def worst_thd(values):
    """The THD nearest its limit, the highest in dBc."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite THD to pick the worst from")
    return float(values.max())


def gain_error_pct(model_gain, transistor_gain):
    """Distance of the model's gain from the transistors', in percent of the transistors'."""
    if not all(map(math.isfinite, (model_gain, transistor_gain))) or transistor_gain == 0:
        raise MeasureError("the gains must be finite and the transistors' not zero")
    return 100 * abs(model_gain - transistor_gain) / abs(transistor_gain)
