import math

import numpy as np
import pytest

from segtrace.model import ProbeModel, ktc_noise_v, tone
from segtrace.reconstruct import capture_steps, reconstruct
from segtrace.trim import DelayTable, fit_line

VREF = 1.2


def model_with_table(**settings):
    vanalog = np.linspace(0.0, 2.0, 9)
    delay = 4.0 + 9.0 * vanalog + 1.5 * vanalog ** 2
    return ProbeModel(table_vanalog=vanalog, table_delay_ns=delay, **settings), DelayTable(0.0, vanalog, delay)


def trim_and_capture(model, table, waveform, rng=None):
    levels = [(vin, float(model.transfer(vin))) for vin in (0.9, 1.4)]
    line = fit_line(levels, VREF)
    vanalog = capture_steps(table, 32, span_ns=12.0)
    vout = model.render(waveform, vanalog, rng=rng)
    return reconstruct(vout, vanalog, table, line)


def test_known_sine_recovered_through_gain_offset_and_delay():
    model, table = model_with_table(gain=0.92, offset=-0.021, path_ns=2.7)
    result = trim_and_capture(model, table, tone(phase=0.4))
    assert result.amplitude_ratio == pytest.approx(1.0, abs=1e-6)
    assert result.rms_error_pct < 1e-6
    expected_phase = 0.4 + 2 * math.pi * 100e6 * 2.7e-9
    assert math.cos(result.fit.phase - expected_phase) == pytest.approx(1.0, abs=1e-9)


def test_bandwidth_attenuates_by_first_order_pole():
    model, table = model_with_table(bandwidth_hz=200e6)
    result = trim_and_capture(model, table, tone())
    assert result.amplitude_ratio == pytest.approx(1 / math.sqrt(1 + 0.5 ** 2), rel=2e-3)


def test_slow_settling_lowers_amplitude():
    fast, table = model_with_table(settle_tau_s=1e-9)
    slow, _ = model_with_table(settle_tau_s=100e-9)
    assert trim_and_capture(fast, table, tone()).amplitude_ratio == pytest.approx(1.0, abs=1e-4)
    assert trim_and_capture(slow, table, tone()).amplitude_ratio < 0.95


def test_noise_shows_in_rms_error():
    model, table = model_with_table(noise_v=0.004)
    result = trim_and_capture(model, table, tone(), rng=np.random.default_rng(3))
    assert result.rms_error_pct == pytest.approx(2.0, rel=0.35)


def test_bend_is_not_removed_by_two_level_trim():
    model, table = model_with_table(bend=(0.2,))
    result = trim_and_capture(model, table, tone())
    assert result.rms_error_pct > 0.1


def test_ktc_of_two_150ff_capacitors_at_125c():
    assert ktc_noise_v(150e-15, 125) == pytest.approx(271e-6, rel=0.01)
    assert ktc_noise_v(250e-15, 125) == pytest.approx(210e-6, rel=0.01)


def reconstruct_with_ideal_line(model, table):
    vanalog = capture_steps(table, 32, span_ns=12.0)
    return reconstruct(model.render(tone(), vanalog), vanalog, table, fit_line([(1.0, 1.0), (1.4, 1.4)], VREF))


def test_gain_error_of_the_model_shows_through_the_trim_line():
    ideal, table = model_with_table()
    low, _ = model_with_table(gain=0.9)
    assert reconstruct_with_ideal_line(ideal, table).amplitude_ratio == pytest.approx(1.0, abs=1e-6)
    assert reconstruct_with_ideal_line(low, table).amplitude_ratio == pytest.approx(0.9, abs=1e-6)


def test_offset_of_the_model_shows_through_the_trim_line():
    ideal, table = model_with_table()
    shifted, _ = model_with_table(offset=0.020)
    difference = reconstruct_with_ideal_line(shifted, table).vin - reconstruct_with_ideal_line(ideal, table).vin
    assert difference == pytest.approx(np.full(32, 0.020), abs=1e-9)


def test_parameters_survive_a_round_trip():
    model, _ = model_with_table(gain=0.97, offset=-0.004, bend=(0.02,), bandwidth_hz=3e9, path_ns=4.5,
                                pull_k=0.2, follower_s=150e-12, aperture_hz=100e6)
    copy = ProbeModel.from_dict(model.to_dict())
    vanalog = np.linspace(0.1, 1.9, 7)
    assert copy.render(tone(), vanalog) == pytest.approx(model.render(tone(), vanalog), abs=1e-12)


def fitted_tone(model, frequency_hz, phase=0.3):
    """Amplitude and phase of the model's held samples of a 100 mV tone, against the tone at the
    model's nominal instant (table delay plus path_ns)."""
    vanalog = np.linspace(0.0, 2.0, 400)
    waveform = tone(frequency=frequency_hz, phase=phase)
    held = model.render(waveform, vanalog) - VREF
    nominal = (DelayTable(0.0, model.table_vanalog, model.table_delay_ns).delay_at(vanalog) + model.path_ns) * 1e-9
    angle = 2 * np.pi * frequency_hz * nominal + phase
    basis = np.column_stack([np.sin(angle), np.cos(angle)])
    (in_phase, quadrature), *_ = np.linalg.lstsq(basis, held, rcond=None)
    return math.hypot(in_phase, quadrature) / 0.1, math.atan2(quadrature, in_phase)


def test_pull_follows_its_first_order_response():
    model, _ = model_with_table(pull_k=0.19, follower_s=130e-12)
    for frequency in (42.5e6, 202.5e6, 502.5e6):
        expected = 1 + 0.19 * 2j * math.pi * frequency * 130e-12 / (1 + 2j * math.pi * frequency * 130e-12)
        amplitude, phase = fitted_tone(model, frequency)
        assert amplitude == pytest.approx(abs(expected), abs=2e-4)
        assert phase == pytest.approx(np.angle(expected), abs=2e-3)
    assert fitted_tone(model, 502.5e6)[0] == pytest.approx(1.030, abs=2e-3)


def test_pull_doubles_with_k():
    one, _ = model_with_table(pull_k=0.1, follower_s=180e-12)
    two, _ = model_with_table(pull_k=0.2, follower_s=180e-12)
    gain_one = fitted_tone(one, 502.5e6)[0] - 1
    gain_two = fitted_tone(two, 502.5e6)[0] - 1
    assert gain_two / gain_one == pytest.approx(2.0, rel=0.1)


def test_measured_instant_is_kept_at_the_aperture_tone():
    # the aperture instant already holds the track lag and the pull's delay, so at that tone the
    # model's sample is the input at path_ns, scaled by the poles' magnitudes alone
    model, _ = model_with_table(bandwidth_hz=2.5e9, pull_k=0.32, follower_s=180e-12, aperture_hz=100e6)
    amplitude, phase = fitted_tone(model, 100e6)
    pull = model.pull_response(100e6)
    assert phase == pytest.approx(0.0, abs=1e-4)
    assert amplitude == pytest.approx(abs(pull) / math.sqrt(1 + (100e6 / 2.5e9) ** 2), abs=2e-4)


def test_measured_instant_without_aperture_tone_takes_both_delays():
    model, _ = model_with_table(bandwidth_hz=2.5e9, pull_k=0.32, follower_s=180e-12)
    pull = model.pull_response(100e6)
    expected = np.angle(pull) - math.atan(100e6 / 2.5e9)
    assert fitted_tone(model, 100e6)[1] == pytest.approx(expected, abs=2e-4)
