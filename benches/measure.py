import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not a finite number in {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: empty")
    return np.array(rows).T


def _vectors(*arrays, shortest=2):
    arrays = [np.atleast_1d(array) for array in arrays]
    length = len(arrays[0])
    if length < shortest or any(array.ndim != 1 or len(array) != length for array in arrays):
        raise MeasureError(f"vectors must be one-dimensional, of equal length and at least {shortest} long")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError("vectors hold a value that is not finite")
    return arrays


def _increasing(x, name):
    if not np.all(np.diff(x) > 0):
        raise MeasureError(f"{name} is not increasing")


def settling_time(t, v, t_edge, tol=1e-3, final=None):
    t, v = _vectors(np.asarray(t, float), np.asarray(v, float))
    _increasing(t, "time")
    if not t[0] <= t_edge < t[-1]:
        raise MeasureError(f"edge at {t_edge} lies outside the record {t[0]} to {t[-1]}")
    if final is None:
        final = v[-1]
    band = tol * abs(final)
    if band <= 0:
        raise MeasureError("the settling band is zero")

    after = t >= t_edge
    outside = np.flatnonzero(after & (np.abs(v - final) > band))
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError("the signal never settles")

    # interpolate where the last excursion crosses the band edge
    edge = final + math.copysign(band, v[last] - final)
    fraction = (edge - v[last]) / (v[last + 1] - v[last])
    settled = t[last] + fraction * (t[last + 1] - t[last])
    if t[-1] - settled < 0.05 * (t[-1] - t[0]):
        raise MeasureError("the record ends less than 5% of its length after settling")
    return max(settled - t_edge, 0.0)


def box_drift_ppm(temps, v, t_ref=27.0):
    temps, v = _vectors(np.asarray(temps, float), np.asarray(v, float))
    if temps.min() > -40 or temps.max() < 125:
        raise MeasureError(f"the sweep covers {temps.min()} to {temps.max()} C, not -40 to 125 C")
    reference = np.flatnonzero(np.abs(temps - t_ref) < 1e-6)
    if len(reference) == 0:
        raise MeasureError(f"the sweep has no point at {t_ref} C")
    v_ref = v[reference[0]]
    if v_ref == 0:
        raise MeasureError(f"the value at {t_ref} C is zero")
    return (v.max() - v.min()) / (abs(v_ref) * (temps.max() - temps.min())) * 1e6


def phase_margin(freq, loop_gain):
    freq, loop_gain = _vectors(np.asarray(freq, float), np.asarray(loop_gain, complex))
    _increasing(freq, "frequency")
    if freq[0] <= 0:
        raise MeasureError("frequencies must be positive")
    magnitude = np.abs(loop_gain)
    if magnitude[0] < 1:
        raise MeasureError("the loop gain starts below 1")
    below = np.flatnonzero(magnitude < 1)
    if len(below) == 0:
        raise MeasureError("the loop gain never crosses 1")

    # interpolate log|T| and unwrapped phase against log f
    upper = below[0]
    lower = upper - 1
    log_f = np.log(freq[[lower, upper]])
    log_m = np.log(magnitude[[lower, upper]])
    fraction = -log_m[0] / (log_m[1] - log_m[0])
    crossover = math.exp(log_f[0] + fraction * (log_f[1] - log_f[0]))
    phase = np.unwrap(np.angle(loop_gain[: upper + 1]))[[lower, upper]]
    phase_deg = math.degrees(phase[0] + fraction * (phase[1] - phase[0]))
    margin = 180.0 + phase_deg
    margin = margin - 360.0 * math.ceil((margin - 180.0) / 360.0)
    return crossover, margin


def tian_loop_gain(v_voltage_run, i_voltage_run, v_current_run, i_current_run):
    """Return ratio T, with the closed loop near 1/(1+T).

    The probe is vprobe x y 0 with x on the loop, iprobe 0 x driving into x,
    and i(vprobe) the current of vprobe from x through the source. The voltage
    run has vprobe at AC 1 and iprobe at 0, the current run iprobe at AC 1 and
    vprobe at 0, and each run gives v(x) and i(vprobe).
    """
    v1, i1, v2, i2 = _vectors(*(np.asarray(value, complex) for value in
                                (v_voltage_run, i_voltage_run, v_current_run, i_current_run)),
                            shortest=1)
    combined = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    if np.any(combined == 1):
        raise MeasureError("the probe readings give no finite loop gain")
    return combined / (1 - combined)


def worst(figures, larger_is_worse=True):
    if not figures:
        raise MeasureError("no figures to choose from")
    pick = max if larger_is_worse else min
    name = pick(figures, key=lambda key: figures[key])
    return name, figures[name]


BOLTZMANN_OVER_Q = 8.617333e-5


def vbe_exponent(temps, vbe, vg0=1.125, eta=5.0, t_ref=27.0):
    """Exponent x of the emitter current, I ~ T^x, fitted to the Vbe law

    Vbe(T) = Vg0 - (T/Tr)(Vg0 - Vbe(Tr)) - (eta - x) VT ln(T/Tr).
    """
    temps, vbe = _vectors(np.asarray(temps, float), np.asarray(vbe, float), shortest=3)
    reference = np.flatnonzero(np.abs(temps - t_ref) < 1e-6)
    if len(reference) == 0:
        raise MeasureError(f"the sweep has no point at {t_ref} C")
    kelvin = temps + 273.15
    k_ref = t_ref + 273.15
    bow = vg0 - kelvin / k_ref * (vg0 - vbe[reference[0]]) - vbe
    shape = BOLTZMANN_OVER_Q * kelvin * np.log(kelvin / k_ref)
    return eta - float(np.dot(shape, bow) / np.dot(shape, shape))


def log_slope_ppm(temps, current, t_ref=27.0):
    """d ln I / dT at t_ref in ppm/K, from the two neighbouring points"""
    temps, current = _vectors(np.asarray(temps, float), np.asarray(current, float), shortest=3)
    _increasing(temps, "temperature")
    index = np.flatnonzero(np.abs(temps - t_ref) < 1e-6)
    if len(index) == 0 or index[0] == 0 or index[0] == len(temps) - 1:
        raise MeasureError(f"the sweep has no inner point at {t_ref} C")
    low, high = index[0] - 1, index[0] + 1
    if current[low] <= 0 or current[high] <= 0:
        raise MeasureError("currents must be positive")
    return (math.log(current[high]) - math.log(current[low])) / (temps[high] - temps[low]) * 1e6


def bow_drift_ppm(temps, v, t_ref=27.0):
    """box drift left after the best straight line is removed: what no single-temperature
    slope trim can correct"""
    temps, v = _vectors(np.asarray(temps, float), np.asarray(v, float), shortest=3)
    slope, offset = np.polyfit(temps, v, 1)
    return box_drift_ppm(temps, v - slope * temps - offset + np.interp(t_ref, temps, v), t_ref)


def corner_frequency(freq, response):
    """first frequency where |response| falls 3 dB below its low-frequency value"""
    freq, response = _vectors(np.asarray(freq, float), np.asarray(response, complex))
    _increasing(freq, "frequency")
    magnitude = np.abs(response)
    if magnitude[0] == 0:
        raise MeasureError("the response is zero at the lowest frequency")
    level = magnitude[0] / math.sqrt(2)
    below = np.flatnonzero(magnitude < level)
    if len(below) == 0:
        raise MeasureError("the response never falls 3 dB")
    upper = below[0]
    lower = upper - 1
    fraction = (math.log(magnitude[lower]) - math.log(level)) / (math.log(magnitude[lower]) - math.log(magnitude[upper]))
    return math.exp(math.log(freq[lower]) + fraction * (math.log(freq[upper]) - math.log(freq[lower])))


def gain_margin(freq, loop_gain):
    """Return (frequency, margin in dB) where the phase of T first reaches -180 degrees.

    T is the return ratio of phase_margin, closed loop near 1/(1+T). The phase of the
    first point is taken in (-225, 135], so a loop whose sign is swapped starts at or
    beyond -180 degrees; such a loop, or one that never reaches -180, has no margin.
    """
    freq, loop_gain = _vectors(np.asarray(freq, float), np.asarray(loop_gain, complex))
    _increasing(freq, "frequency")
    if freq[0] <= 0:
        raise MeasureError("frequencies must be positive")
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise MeasureError("the loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase = phase - 360.0 * math.floor((phase[0] + 225.0) / 360.0)
    if phase[0] <= -180.0:
        raise MeasureError("the loop gain starts at or beyond -180 degrees")
    beyond = np.flatnonzero(phase <= -180.0)
    if len(beyond) == 0:
        raise MeasureError("the phase never reaches -180 degrees")

    # interpolate log|T| against log f at the phase crossing
    upper = beyond[0]
    lower = upper - 1
    fraction = (phase[lower] + 180.0) / (phase[lower] - phase[upper])
    log_f = math.log(freq[lower]) + fraction * (math.log(freq[upper]) - math.log(freq[lower]))
    log_m = math.log(magnitude[lower]) + fraction * (math.log(magnitude[upper]) - math.log(magnitude[lower]))
    return math.exp(log_f), float(-20.0 * log_m / math.log(10.0))
