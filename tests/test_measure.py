import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.measure import (MeasureError, box_drift_ppm, phase_margin, read_table,
                             settling_time, tian_loop_gain, worst)
from benches import measure

CASES = ROOT / "tests" / "cases"


# read_table

def test_read_table_columns():
    temps, vref, temps_again, vbe = read_table(CASES / "wrdata_sweep.txt", 4)
    assert list(temps) == [-40.0, 27.0, 125.0]
    assert list(temps_again) == list(temps)
    assert vref[1] == pytest.approx(0.6005, abs=1e-12)
    assert vbe[2] == pytest.approx(0.455, abs=1e-12)


@pytest.mark.parametrize("name, columns", [
    ("wrdata_garbled.txt", 4),
    ("wrdata_short_row.txt", 4),
    ("wrdata_empty.txt", 4),
    ("wrdata_sweep.txt", 2),
    ("wrdata_absent.txt", 4),
])
def test_read_table_rejects(name, columns):
    with pytest.raises(MeasureError, match=name):
        read_table(CASES / name, columns)


# settling_time

def step(t, t_edge, tau, start, final):
    return np.where(t < t_edge, start, final + (start - final) * np.exp(-(t - t_edge) / tau))


@pytest.mark.parametrize("start, final", [(0.0, 0.6), (0.9, 0.6)])
def test_settling_exponential(start, final):
    t = np.linspace(0, 100e-6, 20001)
    v = step(t, 10e-6, 2e-6, start, final)
    expected = 2e-6 * math.log(abs(start - final) / (1e-3 * final))
    assert settling_time(t, v, 10e-6, final=final) == pytest.approx(expected, rel=2e-3)
    assert settling_time(t, v, 10e-6) == pytest.approx(expected, rel=2e-3)


def test_settling_takes_the_last_excursion():
    t = np.linspace(0, 100e-6, 20001)
    v = step(t, 10e-6, 2e-6, 0.0, 0.6)
    v[(t > 40e-6) & (t < 41e-6)] += 0.01
    assert settling_time(t, v, 10e-6) == pytest.approx(31e-6, abs=0.01e-6)


def test_settling_rejects():
    t = np.linspace(0, 100e-6, 1001)
    ramp = 0.6 * t / t[-1]
    with pytest.raises(MeasureError, match="5%"):
        settling_time(t, ramp, 10e-6)
    with pytest.raises(MeasureError, match="never settles"):
        settling_time(t, ramp, 10e-6, final=0.3)
    with pytest.raises(MeasureError, match="not increasing"):
        settling_time(t[::-1], ramp, 10e-6)
    with pytest.raises(MeasureError, match="outside"):
        settling_time(t, ramp, 200e-6)
    with pytest.raises(MeasureError):
        settling_time(t, ramp[:-1], 10e-6)


# box_drift_ppm

def sweep_temps():
    return np.sort(np.append(np.arange(-40, 126, 5.0), 27.0))


@pytest.mark.parametrize("slope", [10e-6, -10e-6])
def test_box_drift_linear(slope):
    temps = sweep_temps()
    v = 0.6 * (1 + slope * (temps - 27))
    assert box_drift_ppm(temps, v) == pytest.approx(10.0, rel=1e-9)


def test_box_drift_bow():
    temps = sweep_temps()
    v = 0.6 + 2e-8 * (temps - 27) ** 2
    expected = 2e-8 * 98**2 / (0.6 * 165) * 1e6
    assert box_drift_ppm(temps, v) == pytest.approx(expected, rel=1e-9)


def test_box_drift_from_file():
    temps, vref, _, _ = read_table(CASES / "wrdata_sweep.txt", 4)
    assert box_drift_ppm(temps, vref) == pytest.approx(0.001 / (0.6005 * 165) * 1e6, rel=1e-9)


def test_box_drift_rejects():
    temps = sweep_temps()
    v = 0.6 + 0 * temps
    with pytest.raises(MeasureError, match="not -40 to 125"):
        box_drift_ppm(temps[temps <= 120], v[temps <= 120])
    with pytest.raises(MeasureError, match="not -40 to 125"):
        box_drift_ppm(temps[temps >= -35], v[temps >= -35])
    with pytest.raises(MeasureError, match="no point at 27"):
        box_drift_ppm(temps[temps != 27], v[temps != 27])


# phase_margin

def poles(freq, gain, *corners):
    return gain / np.prod([1 + 1j * freq / corner for corner in corners], axis=0)


def exact_crossover(gain, *corners):
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(poles(np.array([middle]), gain, *corners)[0]) > 1:
            low = middle
        else:
            high = middle
    return low


def test_phase_margin_two_poles():
    freq = np.logspace(0, 8, 161)
    crossover = exact_crossover(1e4, 10.0, 1e5)
    expected = 180 - math.degrees(math.atan(crossover / 10) + math.atan(crossover / 1e5))
    found, margin = phase_margin(freq, poles(freq, 1e4, 10.0, 1e5))
    assert found == pytest.approx(crossover, rel=0.02)
    assert margin == pytest.approx(expected, abs=0.5)
    assert 45 < margin < 60


def test_phase_margin_negative_and_swapped_sign():
    freq = np.logspace(0, 8, 161)
    crossover = exact_crossover(1e4, 10.0, 2e4, 2e4)
    expected = 180 - math.degrees(math.atan(crossover / 10) + 2 * math.atan(crossover / 2e4))
    _, margin = phase_margin(freq, poles(freq, 1e4, 10.0, 2e4, 2e4))
    assert expected < 0
    assert margin == pytest.approx(expected, abs=0.5)

    _, good = phase_margin(freq, poles(freq, 1e4, 10.0, 1e5))
    _, swapped = phase_margin(freq, -poles(freq, 1e4, 10.0, 1e5))
    assert swapped == pytest.approx(good - 180, abs=1e-9)


def test_phase_margin_rejects():
    freq = np.logspace(0, 8, 161)
    with pytest.raises(MeasureError, match="starts below 1"):
        phase_margin(freq, poles(freq, 0.5, 10.0))
    with pytest.raises(MeasureError, match="never crosses"):
        phase_margin(freq, 10 + 0 * freq)
    with pytest.raises(MeasureError, match="not increasing"):
        phase_margin(freq[::-1], poles(freq, 1e4, 10.0)[::-1])



# gain_margin

def test_gain_margin_three_equal_poles():
    # the phase reaches -180 degrees where each pole gives 60, at sqrt(3) times the corner,
    # and |T| there is 2 / 8, a margin of 4
    freq = np.logspace(0, 8, 161)
    found, margin = measure.gain_margin(freq, poles(freq, 2.0, 1e3, 1e3, 1e3))
    assert found == pytest.approx(math.sqrt(3) * 1e3, rel=0.01)
    assert margin == pytest.approx(20 * math.log10(4), abs=0.1)
    _, doubled = measure.gain_margin(freq, poles(freq, 4.0, 1e3, 1e3, 1e3))
    assert doubled == pytest.approx(margin - 20 * math.log10(2), abs=0.1)


def test_gain_margin_of_an_integrating_loop():
    # an integrator with two poles at 1e4 and 1e5 reaches -180 degrees at sqrt(1e9)
    freq = np.logspace(0, 8, 321)
    loop = 1e4 / (1j * freq) / ((1 + 1j * freq / 1e4) * (1 + 1j * freq / 1e5))
    found, margin = measure.gain_margin(freq, loop)
    expected = abs(1e4 / (1j * 31622.8) / ((1 + 3.16228j) * (1 + 0.316228j)))
    assert found == pytest.approx(math.sqrt(1e9), rel=0.01)
    assert margin == pytest.approx(-20 * math.log10(expected), abs=0.1)


def test_gain_margin_rejects():
    freq = np.logspace(0, 8, 161)
    with pytest.raises(MeasureError, match="never reaches -180"):
        measure.gain_margin(freq, poles(freq, 1e4, 10.0, 1e5))
    with pytest.raises(MeasureError, match="starts at or beyond -180"):
        measure.gain_margin(freq, -poles(freq, 2.0, 1e3, 1e3, 1e3))
    with pytest.raises(MeasureError, match="not increasing"):
        measure.gain_margin(freq[::-1], poles(freq, 2.0, 1e3, 1e3, 1e3)[::-1])
    with pytest.raises(MeasureError, match="not finite"):
        loop = poles(freq, 2.0, 1e3, 1e3, 1e3)
        loop[40] = np.nan
        measure.gain_margin(freq, loop)
    with pytest.raises(MeasureError, match="equal length"):
        measure.gain_margin(freq, poles(freq, 2.0, 1e3, 1e3, 1e3)[:-1])


# tian_loop_gain

def probe_runs(freq, transconductance):
    """Amplifier gm from y to o, Rf from o to x, probe vprobe x y, input load at y.

    Returns v(x) and i(vprobe) of the voltage run and of the current run.
    """
    output_conductance, feedback_conductance, input_conductance, input_capacitance = 2e-6, 1e-5, 1e-6, 1e-12
    readings = []
    for f in freq:
        load = input_conductance + 2j * math.pi * f * input_capacitance
        for source_volts, source_amps in ((1, 0), (0, 1)):
            # unknowns v(o), v(x), v(y), i(vprobe)
            matrix = np.array([
                [output_conductance + feedback_conductance, -feedback_conductance, transconductance, 0],
                [-feedback_conductance, feedback_conductance, 0, 1],
                [0, 0, load, -1],
                [0, 1, -1, 0],
            ], complex)
            solution = np.linalg.solve(matrix, np.array([0, source_amps, 0, source_volts], complex))
            readings.append((solution[1], solution[3]))
    readings = np.array(readings).reshape(len(freq), 2, 2)
    return readings[:, 0, 0], readings[:, 0, 1], readings[:, 1, 0], readings[:, 1, 1]


def exact_return_ratio(freq, transconductance):
    go, gf, gi, ci = 2e-6, 1e-5, 1e-6, 1e-12
    load = gi + 2j * np.pi * np.asarray(freq) * ci
    return transconductance * gf / (go * load + go * gf + load * gf)


def test_tian_known_loop():
    freq = np.logspace(0, 9, 28)
    loop = tian_loop_gain(*probe_runs(freq, 1e-3))
    expected = exact_return_ratio(freq, 1e-3)
    assert np.allclose(loop, expected, rtol=1e-9)
    assert loop[0].real == pytest.approx(1e-3 * 1e-5 / (2e-6 * 1e-6 + 2e-6 * 1e-5 + 1e-6 * 1e-5), rel=1e-6)


def test_tian_sign_convention():
    freq = np.logspace(0, 6, 7)
    positive_feedback = tian_loop_gain(*probe_runs(freq, -1e-3))
    assert positive_feedback[0].real < 0
    v1, i1, v2, i2 = probe_runs(freq, 1e-3)
    reversed_current = tian_loop_gain(v1, -i1, v2, -i2)
    assert not np.allclose(reversed_current, exact_return_ratio(freq, 1e-3), rtol=0.1)


def test_tian_rejects_unequal_lengths():
    with pytest.raises(MeasureError):
        tian_loop_gain([1, 2], [1], [1, 2], [1, 2])


# worst

@pytest.mark.parametrize("figures", [
    {"pm_ptat": 62.0, "pm_ctat1": 55.0},
    {"pm_ctat1": 55.0, "pm_ptat": 62.0},
])
def test_worst_smallest_in_both_orders(figures):
    assert worst(figures, larger_is_worse=False) == ("pm_ctat1", 55.0)
    assert worst(figures) == ("pm_ptat", 62.0)


def test_worst_of_nothing():
    with pytest.raises(MeasureError):
        worst({})


def vbe_law(temps, x, vg0=1.125, eta=5.0, vbe_ref=0.65, t_ref=27.0):
    kelvin = np.asarray(temps, float) + 273.15
    k_ref = t_ref + 273.15
    return (vg0 - kelvin / k_ref * (vg0 - vbe_ref)
            - (eta - x) * measure.BOLTZMANN_OVER_Q * kelvin * np.log(kelvin / k_ref))


@pytest.mark.parametrize("x", [1.0, 0.0, -0.4, 2.0])
def test_vbe_exponent_known_answer(x):
    temps = np.arange(-40.0, 126.0, 1.0)
    assert measure.vbe_exponent(temps, vbe_law(temps, x)) == pytest.approx(x, abs=1e-6)


def test_vbe_exponent_needs_reference_point():
    temps = np.arange(-40.0, 126.0, 10.0) + 1.0
    with pytest.raises(measure.MeasureError):
        measure.vbe_exponent(temps, vbe_law(temps, 1.0))


def test_log_slope_known_answer():
    temps = np.arange(-40.0, 126.0, 1.0)
    current = 2e-6 * np.exp(3000e-6 * (temps - 27.0))
    assert measure.log_slope_ppm(temps, current) == pytest.approx(3000, rel=1e-6)
    falling = 2e-6 * np.exp(-1500e-6 * (temps - 27.0))
    assert measure.log_slope_ppm(temps, falling) == pytest.approx(-1500, rel=1e-6)


def test_log_slope_rejects_bad_input():
    temps = np.arange(-40.0, 126.0, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.log_slope_ppm(temps, -np.ones_like(temps))
    with pytest.raises(measure.MeasureError):
        measure.log_slope_ppm(temps[::-1], np.ones_like(temps))


def test_bow_drift_ignores_a_straight_line():
    temps = np.arange(-40.0, 126.0, 1.0)
    line = 0.6 + 50e-6 * (temps - 27.0)
    bow = 1e-7 * (temps - 42.5) ** 2
    assert measure.bow_drift_ppm(temps, line) == pytest.approx(0, abs=1e-9)
    expected = (bow.max() - bow.min()) / 0.6 / 165 * 1e6
    assert measure.bow_drift_ppm(temps, line + bow) == pytest.approx(expected, rel=0.05)
    assert measure.bow_drift_ppm(temps, line - bow) == pytest.approx(expected, rel=0.05)


def test_corner_frequency_of_a_single_pole():
    freq = np.logspace(1, 7, 301)
    for pole in (3e3, 80e3):
        response = 4.0 / (1 + 1j * freq / pole)
        assert measure.corner_frequency(freq, response) == pytest.approx(pole, rel=0.01)
        assert measure.corner_frequency(freq, -response) == pytest.approx(pole, rel=0.01)


def test_corner_frequency_needs_a_fall():
    freq = np.logspace(1, 3, 21)
    with pytest.raises(measure.MeasureError):
        measure.corner_frequency(freq, np.ones_like(freq))
    with pytest.raises(measure.MeasureError):
        measure.corner_frequency(freq[::-1], 1 / (1 + 1j * freq / 100))
