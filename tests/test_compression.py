# ----------------------------------------------------------------------
# test_compression.py  tone amplitude, tone delay and compression
# ----------------------------------------------------------------------

import numpy as np
import pytest

from mestau import (MeasurementError, crossing_delay, dbm_from_peak, input_p1db,
                    peak_from_dbm, read_wrdata, tone_amplitude)

PS = 1e-12
F0 = 2e9
PERIOD = 1 / F0
RC = 50 * PS


def uneven_time(stop, step, seed=3):
    """Time points with steps from 0.5 to 1.5 times step, fixed seed."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.5, int(stop / step * 1.2))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def tone(time, delay=0.0, peak=1.0):
    return peak * np.sin(2 * np.pi * F0 * (time - delay))


# ----------------------------------------------------------------------
# tone_amplitude
# ----------------------------------------------------------------------

def test_amplitude_ignores_offset_and_harmonics():
    time = uneven_time(10e-9, 5 * PS)
    omega = 2 * np.pi * F0
    v = (0.2 + 0.13 * np.sin(omega * time + 0.4) + 0.05 * np.sin(2 * omega * time)
         + 0.02 * np.cos(3 * omega * time))

    assert tone_amplitude(time, v, F0, 10) == pytest.approx(0.13, rel=2e-3, abs=0)


def test_amplitude_from_last_periods_only():
    time = uneven_time(10e-9, 5 * PS)
    peak = np.where(time < 6e-9, 0.5, 0.1)
    v = tone(time, peak=peak)

    assert tone_amplitude(time, v, F0, 8) == pytest.approx(0.1, rel=2e-3, abs=0)
    mixed = (5.5e-9 * 0.5 + 4e-9 * 0.1) / 9.5e-9
    assert tone_amplitude(time, v, F0, 19) == pytest.approx(mixed, rel=0.01, abs=0)


def test_amplitude_of_ngspice_lag(cases):
    data = read_wrdata(cases / "wrdata_tran.txt", ["v(in)", "v(out)"])
    expected = 0.3 / np.sqrt(1 + (2 * np.pi * F0 * RC) ** 2)

    assert tone_amplitude(data["time"], data["v(in)"], F0, 3) == pytest.approx(0.3, rel=2e-3, abs=0)
    measured = tone_amplitude(data["time"], data["v(out)"], F0, 3)
    assert measured == pytest.approx(expected, rel=5e-3, abs=0)


@pytest.mark.parametrize("stop, step, periods, message", [
    (2e-9, 5 * PS, 5, "shorter than 5 periods"),
    (10e-9, 40 * PS, 5, "coarser than"),
    (10e-9, 5 * PS, 0, "at least 1"),
    (10e-9, 5 * PS, 2.0, "whole number"),
])
def test_amplitude_refuses(stop, step, periods, message):
    time = np.arange(0, stop + step / 2, step)
    with pytest.raises(MeasurementError, match=message):
        tone_amplitude(time, tone(time), F0, periods)


def test_amplitude_refuses_garbled():
    time = uneven_time(10e-9, 5 * PS)
    v = tone(time)
    with pytest.raises(MeasurementError, match="lengths differ"):
        tone_amplitude(time[:-1], v, F0, 4)
    with pytest.raises(MeasurementError, match="increasing"):
        tone_amplitude(time[::-1], v, F0, 4)
    with pytest.raises(MeasurementError, match="positive"):
        tone_amplitude(time, v, -F0, 4)
    v[-10] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        tone_amplitude(time, v, F0, 4)
    with pytest.raises(MeasurementError, match="at least 2"):
        tone_amplitude([], [], F0, 4)
    with pytest.raises(MeasurementError, match="at least 2"):
        crossing_delay([], [], [], F0, 4)
    with pytest.raises(MeasurementError, match="at least 2"):
        input_p1db([], [])


# ----------------------------------------------------------------------
# crossing_delay
# ----------------------------------------------------------------------

@pytest.mark.parametrize("delay, expected", [
    (30 * PS, 30 * PS),
    (0.3 * PERIOD, 0.3 * PERIOD),
    (0.0, 0.0),
    (-0.1 * PERIOD, 0.9 * PERIOD),    # a lead comes back near a whole period
    (1.2 * PERIOD, 0.2 * PERIOD),     # a delay beyond one period loses a period
])
def test_crossing_delay_wrap_rule(delay, expected):
    time = uneven_time(10e-9, 5 * PS)
    measured = crossing_delay(time, tone(time), tone(time, delay), F0, 8)
    assert measured == pytest.approx(expected, abs=0.01 * PS)


def test_inverted_output_adds_half_period():
    time = uneven_time(10e-9, 5 * PS)
    measured = crossing_delay(time, tone(time), -tone(time, 30 * PS), F0, 8)
    assert measured == pytest.approx(30 * PS + PERIOD / 2, abs=0.01 * PS)


def test_crossing_delay_over_last_periods():
    time = uneven_time(10e-9, 5 * PS)
    delay = np.where(time < 5e-9, 10 * PS, 40 * PS)
    assert crossing_delay(time, tone(time), tone(time, delay), F0, 6) == pytest.approx(
        40 * PS, abs=0.01 * PS)
    assert crossing_delay(time, tone(time), tone(time, delay), F0, 12) == pytest.approx(
        (2 * 10 + 10 * 40) / 12 * PS, abs=0.01 * PS)


def test_crossing_delay_of_ngspice_lag(cases):
    data = read_wrdata(cases / "wrdata_tran.txt", ["v(in)", "v(out)"])
    omega = 2 * np.pi * F0
    expected = np.arctan(omega * RC) / omega

    measured = crossing_delay(data["time"], data["v(in)"], data["v(out)"], F0, 3)
    assert measured == pytest.approx(expected, abs=0.2 * PS)
    assert crossing_delay(data["time"], data["v(out)"], data["v(in)"], F0, 3) == pytest.approx(
        PERIOD - expected, abs=0.2 * PS)


def test_delay_near_whole_period_refused():
    time = uneven_time(10e-9, 2 * PS)
    drifting = np.sin(2 * np.pi * F0 * 1.002 * time - 2 * np.pi * F0 * 1.002 * 4 * PS)
    with pytest.raises(MeasurementError, match="straddling a whole period"):
        crossing_delay(time, tone(time), drifting, F0, 16)


def test_crossing_delay_refuses():
    time = uneven_time(10e-9, 5 * PS)
    reference = tone(time)
    with pytest.raises(MeasurementError, match="periods of f0 apart"):
        crossing_delay(time, reference, tone(time, 20 * PS), 2.5e9, 8)
    with pytest.raises(MeasurementError, match="0 reference crossings"):
        crossing_delay(time, reference, np.full(len(time), 0.1), F0, 8)
    with pytest.raises(MeasurementError, match="needed"):
        crossing_delay(time, reference, tone(time, 20 * PS), F0, 30)
    with pytest.raises(MeasurementError, match="at least 2"):
        crossing_delay(time, reference, tone(time, 20 * PS), F0, 1)
    with pytest.raises(MeasurementError, match="lengths differ"):
        crossing_delay(time, reference, reference[:-1], F0, 8)
    missing = tone(time, 20 * PS)
    missing[(time > 7.1e-9) & (time < 8.1e-9)] = -0.5
    with pytest.raises(MeasurementError, match="misses a rising crossing"):
        crossing_delay(time, reference, missing, F0, 8)


# ----------------------------------------------------------------------
# input_p1db
# ----------------------------------------------------------------------

def cubic_sweep(p1db_dbm, gain=0.5, step_db=0.25):
    """Fundamental of y = a1 x - a3 x^3, whose 1 dB point is known exactly."""
    peak_1db = peak_from_dbm(p1db_dbm)
    a3 = (1 - 10 ** (-1 / 20)) * 4 / 3 * gain / peak_1db ** 2
    pin = np.arange(-35, p1db_dbm + 4, step_db)
    peak = peak_from_dbm(pin)
    return pin, dbm_from_peak(gain * peak - 0.75 * a3 * peak ** 3)


@pytest.mark.parametrize("p1db", [-12.0, -3.5])
def test_p1db_of_cubic(p1db):
    pin, pout = cubic_sweep(p1db)
    assert input_p1db(pin, pout) == pytest.approx(p1db, abs=0.02)


def test_p1db_of_measured_tones():
    time = uneven_time(6e-9, 5 * PS)
    gain, p1db = 0.5, -10.0
    a3 = (1 - 10 ** (-1 / 20)) * 4 / 3 * gain / peak_from_dbm(p1db) ** 2
    pin = np.arange(-30.0, -5.0, 0.5)
    pout = []
    for level in pin:
        x = tone(time, peak=peak_from_dbm(level))
        pout.append(dbm_from_peak(tone_amplitude(time, gain * x - a3 * x ** 3, F0, 8)))
    assert input_p1db(pin, pout) == pytest.approx(p1db, abs=0.05)


def test_p1db_interpolates_first_straddle():
    pin = [-30, -20, -10, 0, 10]
    gain = np.array([10, 10, 9.5, 8, 10.5])
    assert input_p1db(pin, pin + gain) == pytest.approx(-10 + 10 / 3, abs=1e-12)


def test_p1db_gain_from_lowest_input():
    pin = np.array([-30, -20, -10, 0])
    gain = np.array([12, 11.2, 10.8, 10.5])
    assert input_p1db(pin, pin + gain) == pytest.approx(-15, abs=1e-12)


@pytest.mark.parametrize("pin, pout, message", [
    ([-30, -20, -10], [-36, -26, -16.5], "never by 1"),
    ([-10, -20, -30], [-17, -26, -36], "increasing"),
    ([-30, -20, -20], [-36, -26, -28], "increasing"),
    ([-30, -20, -10], [-36, np.nan, -18], "NaN"),
    ([-30, -20, -10], [-36, -26], "lengths differ"),
    ([-30], [-36], "at least 2"),
])
def test_p1db_refuses(pin, pout, message):
    with pytest.raises(MeasurementError, match=message):
        input_p1db(pin, pout)


# ----------------------------------------------------------------------
# dBm and peak voltage
# ----------------------------------------------------------------------

def test_dbm_known_values():
    assert dbm_from_peak(np.sqrt(0.2)) == pytest.approx(0.0, abs=1e-12)
    assert dbm_from_peak(1.0, r_ohm=50.0) == pytest.approx(10.0, abs=1e-12)
    assert peak_from_dbm(-20.0) == pytest.approx(0.0447214, rel=1e-6, abs=0)
    assert peak_from_dbm(-12.0) == pytest.approx(0.112335, rel=1e-5, abs=0)


def test_dbm_round_trip():
    levels = np.array([-40.0, -12.0, 3.0])
    np.testing.assert_allclose(dbm_from_peak(peak_from_dbm(levels, 75.0), 75.0), levels,
                               atol=1e-12)


@pytest.mark.parametrize("call, message", [
    (lambda: dbm_from_peak(0.0), "positive"),
    (lambda: dbm_from_peak(-0.1), "positive"),
    (lambda: dbm_from_peak(0.1, r_ohm=0.0), "positive"),
    (lambda: dbm_from_peak(np.nan), "NaN"),
    (lambda: peak_from_dbm(-10.0, r_ohm=-50.0), "positive"),
    (lambda: peak_from_dbm([np.inf]), "NaN"),
])
def test_dbm_refuses(call, message):
    with pytest.raises(MeasurementError, match=message):
        call()
