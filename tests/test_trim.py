import numpy as np
import pytest

from segtrace.trim import (
    TrimError, build_table, entries_over_span, fit_line, parse_reading, span_start_ns, stage_delay_ns, trim_bits,
    trim_code,
)

VREF = 1.2


def reading(vanalog, count, overflow=0, done=1, periods=3):
    return {"vanalog": vanalog, "count": count, "overflow": overflow, "done": done, "periods": periods}


def test_line_fit_recovers_gain_and_offset():
    gain, offset = 0.93, 0.0123
    levels = [(vin, gain * (vin - VREF) + VREF + offset) for vin in (0.9, 1.4)]
    line = fit_line(levels, VREF)
    assert line.gain == pytest.approx(gain, abs=1e-9)
    assert line.offset == pytest.approx(offset, abs=1e-9)
    assert line.to_input(line.to_output(1.05)) == pytest.approx(1.05)


def test_line_fit_sign_of_offset():
    low = fit_line([(0.9, 0.9 - 0.01), (1.4, 1.4 - 0.01)], VREF)
    high = fit_line([(0.9, 0.9 + 0.01), (1.4, 1.4 + 0.01)], VREF)
    assert low.offset == pytest.approx(-0.01)
    assert high.offset == pytest.approx(0.01)


def test_line_fit_order_of_levels_does_not_matter():
    levels = [(0.9, 0.91), (1.4, 1.395)]
    assert fit_line(levels, VREF) == fit_line(levels[::-1], VREF)


@pytest.mark.parametrize("levels", [
    [(0.9, 0.9)],
    [(0.9, 0.9), (1.4, "1.4x")],
    [(0.9, None), (1.4, 1.4)],
    [(0.9, float("nan")), (1.4, 1.4)],
    [(0.9, 0.9), (0.95, 0.95)],
    [(0.9, 0.9), (1.4, 0.9)],
])
def test_line_fit_rejects_bad_levels(levels):
    with pytest.raises(TrimError):
        fit_line(levels, VREF)


def test_trim_code_nulls_offset():
    lsb = 0.0019
    assert trim_code(0.0, lsb) == 16
    assert trim_code(10 * lsb, lsb) == 6
    assert trim_code(-7 * lsb, lsb) == 23
    assert trim_code(10 * lsb, -lsb) == 26


def test_trim_code_out_of_range():
    with pytest.raises(TrimError, match="outside"):
        trim_code(0.045, 0.0019)
    with pytest.raises(TrimError):
        trim_code("garbled", 0.0019)


def test_trim_bits_msb_first():
    assert trim_bits(16) == [1, 0, 0, 0, 0]
    assert trim_bits(1) == [0, 0, 0, 0, 1]
    with pytest.raises(TrimError):
        trim_bits(32)


def ring_readings(delays_ns, vanalog, stages=6, periods=3, count_ns=5.0):
    ring = 2 ** (periods + 3)
    return [reading(v, round(d * stages * ring / count_ns), periods=periods) for v, d in zip(vanalog, delays_ns)]


def test_table_recovers_stage_delay():
    vanalog = np.linspace(0.0, 1.8, 10)
    delays = 3.0 + 2.0 * vanalog + 1.5 * vanalog ** 2
    table = build_table(ring_readings(delays, vanalog, periods=6), vplage=0.0, stages=6)
    assert np.allclose(table.delay_ns, delays, atol=0.03)
    assert table.delay_at(0.9) == pytest.approx(3.0 + 1.8 + 1.5 * 0.81, abs=0.1)


def test_table_reading_order_does_not_matter():
    vanalog = np.linspace(0.0, 1.0, 6)
    readings = ring_readings(4.0 + 8.0 * vanalog, vanalog)
    forward = build_table(readings, 0.0, 6)
    backward = build_table(readings[::-1], 0.0, 6)
    assert np.array_equal(forward.delay_ns, backward.delay_ns)
    assert np.array_equal(forward.vanalog, backward.vanalog)


def test_table_ends_before_trigger_period_less_margin():
    vanalog = np.linspace(0.0, 2.0, 11)
    delays = 5.0 + 25.0 * vanalog
    table = build_table(ring_readings(delays, vanalog, periods=5), 0.0, 6)
    assert table.delay_ns[-1] <= 40.0
    assert table.vanalog[-1] == pytest.approx(1.4)


def test_stage_delay_uses_periods_and_stages():
    one = parse_reading(reading(0.5, 480, periods=0))
    assert stage_delay_ns(one, stages=6, count_ns=10.0) == pytest.approx(100.0)
    two = parse_reading(reading(0.5, 480, periods=1))
    assert stage_delay_ns(two, stages=6, count_ns=10.0) == pytest.approx(50.0)


def test_table_rejects_overflow():
    vanalog = [0.0, 0.5, 1.0]
    readings = ring_readings([5.0, 10.0, 15.0], vanalog)
    readings[1]["overflow"] = 1
    with pytest.raises(TrimError, match="overflow"):
        build_table(readings, 0.0, 6)


def test_table_rejects_missing_done():
    readings = ring_readings([5.0, 10.0, 15.0], [0.0, 0.5, 1.0])
    readings[2]["done"] = 0
    with pytest.raises(TrimError, match="DONE"):
        build_table(readings, 0.0, 6)


def test_table_rejects_step_that_does_not_increase():
    readings = ring_readings([5.0, 10.0, 9.0, 15.0], [0.0, 0.5, 1.0, 1.5])
    with pytest.raises(TrimError, match="does not increase"):
        build_table(readings, 0.0, 6)


@pytest.mark.parametrize("field, value", [
    ("count", "12a"), ("count", -1), ("count", 70000), ("count", 12.5),
    ("done", 2), ("overflow", "x"), ("periods", 9), ("vanalog", ""),
])
def test_table_rejects_garbled_reading(field, value):
    readings = ring_readings([5.0, 10.0, 15.0], [0.0, 0.5, 1.0])
    readings[1][field] = value
    with pytest.raises(TrimError):
        build_table(readings, 0.0, 6)


def test_table_rejects_reading_with_a_field_missing():
    readings = ring_readings([5.0, 10.0, 15.0], [0.0, 0.5, 1.0])
    del readings[0]["count"]
    with pytest.raises(TrimError, match="lacks count"):
        build_table(readings, 0.0, 6)


def test_table_interpolation_between_sparse_entries():
    def curve(v):
        return 8.4 + 5.0 * v + 4.0 * v ** 2 - 1.5 * v ** 3

    vanalog = np.linspace(0.0, 1.35, 10)
    table = build_table(ring_readings(curve(vanalog), vanalog, periods=7), 1.6, 6)
    fine = np.linspace(0.0, 1.35, 200)
    assert np.max(np.abs(table.delay_at(fine) - curve(fine))) < 0.01
    assert np.all(np.diff(table.delay_at(fine)) > 0)
    assert table.vanalog_for(curve(0.77)) == pytest.approx(0.77, abs=2e-3)


def survey_of(curve, vanalog, periods=0):
    return build_table(ring_readings(curve(vanalog), vanalog, periods=periods), 1.6, 6)


def test_entries_spread_evenly_in_delay_over_the_span():
    def curve(v):
        return 5.0 + 8.0 * v + 3.0 * v ** 2
    survey = survey_of(curve, np.linspace(0.2, 1.8, 9), periods=7)
    entries = entries_over_span(survey, 12.0, 5)
    assert entries[0] == pytest.approx(0.2)
    delays = curve(entries)
    assert delays[-1] - delays[0] == pytest.approx(12.5, abs=0.02)
    assert np.diff(delays) == pytest.approx(np.full(4, 12.5 / 4), abs=0.02)


def test_entries_follow_a_steeper_curve_to_lower_vanalog():
    def shallow(v):
        return 5.0 + 8.0 * v
    def steep(v):
        return 5.0 + 16.0 * v
    grid = np.linspace(0.2, 2.0, 10)
    shallow_entries = entries_over_span(survey_of(shallow, grid, periods=7), 12.0, 4)
    steep_entries = entries_over_span(survey_of(steep, grid, periods=7), 12.0, 4)
    assert steep_entries[-1] == pytest.approx(0.2 + 12.5 / 16, abs=2e-3)
    assert shallow_entries[-1] == pytest.approx(0.2 + 12.5 / 8, abs=2e-3)


def test_entries_need_a_survey_that_covers_the_span():
    def curve(v):
        return 5.0 + 4.0 * v
    with pytest.raises(TrimError, match="short of"):
        entries_over_span(survey_of(curve, np.linspace(0.2, 1.6, 8), periods=7), 12.0, 4)


def test_entries_need_two_or_more():
    def curve(v):
        return 5.0 + 10.0 * v
    with pytest.raises(TrimError):
        entries_over_span(survey_of(curve, np.linspace(0.2, 1.6, 8), periods=7), 12.0, 1)


def test_entries_at_given_places_in_delay():
    def curve(v):
        return 5.0 + 10.0 * v
    survey = survey_of(curve, np.linspace(0.2, 2.0, 10), periods=7)
    entries = entries_over_span(survey, 12.0, [0.0, 0.1, 0.7, 1.0])
    delays = curve(entries)
    assert delays - delays[0] == pytest.approx([0.0, 1.25, 8.75, 12.5], abs=0.02)


def test_entry_places_must_rise_from_zero_to_one():
    def curve(v):
        return 5.0 + 10.0 * v
    survey = survey_of(curve, np.linspace(0.2, 2.0, 10), periods=7)
    for places in ([0.0, 0.7, 0.1, 1.0], [0.1, 0.5, 1.0], [0.0, 0.5, 0.9], [0.0]):
        with pytest.raises(TrimError):
            entries_over_span(survey, 12.0, places)


def knee(v):
    """Shaped like the path delay at ff_hot: 3 ns/V at 0.6 V, rising towards 9.2 ns/V."""
    return 10.0 + 9.2 * (v - 0.6) - 6.2 * 0.45 * (1.0 - np.exp(-(v - 0.6) / 0.45))


def test_span_starts_past_the_knee():
    survey = survey_of(knee, np.linspace(0.6, 2.7, 5))
    start = span_start_ns(survey, 12.0)
    assert survey.delay_ns[0] + 1.0 < start <= survey.delay_ns[-1] - 13.0 + 1e-9
    entries = entries_over_span(survey, 12.0, [0.0, 0.1, 0.7, 1.0], start_ns=start)
    assert entries[0] > 1.0
    assert knee(entries[-1]) - knee(entries[0]) == pytest.approx(12.5, abs=0.25)


def test_span_starts_at_the_foot_where_it_is_steepest():
    def concave(v):
        return 16.0 + 10.6 * (v - 0.6) - 1.2 * (v - 0.6) ** 2
    survey = survey_of(concave, np.linspace(0.6, 2.1, 5))
    assert span_start_ns(survey, 12.0) == pytest.approx(survey.delay_ns[0])


def test_span_start_needs_room_for_the_span():
    def curve(v):
        return 5.0 + 8.0 * v
    with pytest.raises(TrimError, match="short of"):
        span_start_ns(survey_of(curve, np.linspace(0.6, 2.1, 5)), 12.0)


def test_entries_from_a_given_start():
    def curve(v):
        return 5.0 + 10.0 * v
    survey = survey_of(curve, np.linspace(0.2, 2.0, 10), periods=7)
    entries = entries_over_span(survey, 12.0, [0.0, 0.1, 0.7, 1.0], start_ns=10.0)
    assert curve(entries) - 10.0 == pytest.approx([0.0, 1.25, 8.75, 12.5], abs=0.02)
    with pytest.raises(TrimError, match="before the survey"):
        entries_over_span(survey, 12.0, 4, start_ns=4.0)
