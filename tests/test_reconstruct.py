import numpy as np
import pytest

from segtrace.reconstruct import capture_steps, fit_sine, reconstruct
from segtrace.trim import DelayTable, LineFit, TrimError

VREF = 1.2


def table_with_slope(slope_ns_per_v=10.0, start_ns=4.0):
    vanalog = np.linspace(0.0, 2.0, 9)
    return DelayTable(0.0, vanalog, start_ns + slope_ns_per_v * vanalog + 2.0 * vanalog ** 2)


def synthetic_capture(table, line, amplitude=0.1, phase=0.7, path_ns=3.3):
    vanalog = capture_steps(table, 32, span_ns=12.0)
    time_s = (table.delay_at(vanalog) + path_ns) * 1e-9
    vin = VREF + amplitude * np.sin(2 * np.pi * 100e6 * time_s + phase)
    return vanalog, line.to_output(vin)


def test_reconstruct_recovers_amplitude_after_gain_and_offset():
    table = table_with_slope()
    line = LineFit(gain=0.9, offset=0.015, vref=VREF)
    vanalog, vout = synthetic_capture(table, line)
    result = reconstruct(vout, vanalog, table, line)
    assert result.amplitude_ratio == pytest.approx(1.0, abs=1e-6)
    assert result.rms_error_pct < 1e-6
    assert result.span_ns == pytest.approx(12.0)
    assert result.fit.mean == pytest.approx(VREF, abs=1e-6)


def test_reconstruct_catches_a_wrong_gain():
    table = table_with_slope()
    vanalog, vout = synthetic_capture(table, LineFit(0.5, 0.0, VREF))
    result = reconstruct(vout, vanalog, table, LineFit(1.0, 0.0, VREF))
    assert result.amplitude_ratio == pytest.approx(0.5, abs=1e-6)


def test_reconstruct_catches_a_wrong_delay_table():
    table = table_with_slope()
    vanalog, vout = synthetic_capture(table, LineFit(1.0, 0.0, VREF))
    doubled = DelayTable(0.0, table.vanalog, 2 * table.delay_ns)
    result = reconstruct(vout, vanalog, doubled, LineFit(1.0, 0.0, VREF))
    assert result.rms_error_pct > 20


def test_reconstruct_catches_reversed_time_axis():
    table = table_with_slope()
    line = LineFit(1.0, 0.0, VREF)
    vanalog, vout = synthetic_capture(table, line)
    right = reconstruct(vout, vanalog, table, line)
    with pytest.raises(TrimError):
        reconstruct(vout, vanalog[::-1], table, line)
    mirrored = reconstruct(vout[::-1], vanalog, table, line)
    assert right.fit.phase != pytest.approx(mirrored.fit.phase, abs=0.1)


def test_reconstruct_noise_shows_as_rms_error():
    table = table_with_slope()
    line = LineFit(1.0, 0.0, VREF)
    vanalog, vout = synthetic_capture(table, line)
    noise = np.random.default_rng(7).normal(0.0, 0.004, vout.size)
    result = reconstruct(vout + noise, vanalog, table, line)
    assert result.rms_error_pct == pytest.approx(2.0, rel=0.35)


def test_fit_sine_known_answer():
    time_s = np.linspace(0, 12e-9, 32)
    values = 1.1 + 0.05 * np.sin(2 * np.pi * 100e6 * time_s - 1.0)
    fit = fit_sine(time_s, values, 100e6)
    assert fit.amplitude == pytest.approx(0.05)
    assert fit.phase == pytest.approx(-1.0)
    assert fit.mean == pytest.approx(1.1)


@pytest.mark.parametrize("vout", [
    np.full(31, 1.2),
    np.array([1.2] * 31 + [np.nan]),
])
def test_reconstruct_rejects_missing_or_garbled_readings(vout):
    table = table_with_slope()
    vanalog = capture_steps(table, 32, span_ns=12.0)
    with pytest.raises(TrimError):
        reconstruct(vout, vanalog, table, LineFit(1.0, 0.0, VREF))


def test_capture_steps_outside_table():
    with pytest.raises(TrimError, match="short of"):
        capture_steps(table_with_slope(), 32, span_ns=100.0)
