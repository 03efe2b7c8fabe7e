"""Production trim: gain and offset from two DC levels, TRIM code, delay table."""

from dataclasses import dataclass
import math

import numpy as np

TRIM_MID = 16
TRIM_MAX = 31
COUNT_MAX = 0xFFFF


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class LineFit:
    gain: float
    offset: float
    vref: float

    def to_input(self, vout):
        return (np.asarray(vout, dtype=float) - self.vref - self.offset) / self.gain + self.vref

    def to_output(self, vin):
        return self.gain * (np.asarray(vin, dtype=float) - self.vref) + self.vref + self.offset


def _number(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{what}: not a number: {value!r}") from None
    if not math.isfinite(number):
        raise TrimError(f"{what}: not finite: {value!r}")
    return number


def fit_line(levels, vref):
    """VOUT = g (VIN - VREF) + VREF + o from exactly two (vin, vout) pairs."""
    if len(levels) != 2:
        raise TrimError(f"two DC levels are needed, got {len(levels)}")
    (vin1, vout1), (vin2, vout2) = [
        (_number(vin, "trim level vin"), _number(vout, "trim level vout")) for vin, vout in levels
    ]
    vref = _number(vref, "vref")
    if abs(vin2 - vin1) < 0.1:
        raise TrimError(f"trim levels {vin1} V and {vin2} V are too close for a gain fit")
    gain = (vout2 - vout1) / (vin2 - vin1)
    if not 0.5 < gain < 2.0:
        raise TrimError(f"gain {gain:.3f} is outside 0.5 to 2, so the readings are not of the probe")
    offset = vout1 - vref - gain * (vin1 - vref)
    return LineFit(gain, offset, vref)


def trim_code(offset, lsb, code_now=TRIM_MID):
    """Code that nulls the offset, with lsb the VOUT shift of one code step (signed)."""
    offset = _number(offset, "offset")
    lsb = _number(lsb, "lsb")
    if abs(lsb) < 1e-5:
        raise TrimError(f"trim lsb {lsb} V is too small to trim with")
    code = code_now - round(offset / lsb)
    if not 0 <= code <= TRIM_MAX:
        raise TrimError(f"offset {offset * 1e3:.1f} mV needs code {code}, outside 0 to {TRIM_MAX}")
    return int(code)


def trim_bits(code):
    if not 0 <= code <= TRIM_MAX:
        raise TrimError(f"trim code {code} outside 0 to {TRIM_MAX}")
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


@dataclass(frozen=True)
class CounterReading:
    vanalog: float
    count: int
    overflow: int
    done: int
    periods: int


def parse_reading(record):
    """One counter reading from a mapping of its printed fields; garbled fields raise."""
    fields = {}
    for key in ("vanalog", "count", "overflow", "done", "periods"):
        if key not in record:
            raise TrimError(f"counter reading lacks {key}: {record!r}")
        fields[key] = record[key]
    vanalog = _number(fields["vanalog"], "vanalog")
    integers = {}
    for key in ("count", "overflow", "done", "periods"):
        value = _number(fields[key], key)
        if value != int(value):
            raise TrimError(f"counter reading {key} is not an integer: {fields[key]!r}")
        integers[key] = int(value)
    if not 0 <= integers["count"] <= COUNT_MAX:
        raise TrimError(f"count {integers['count']} outside 0 to {COUNT_MAX}")
    for flag in ("overflow", "done"):
        if integers[flag] not in (0, 1):
            raise TrimError(f"{flag} must be 0 or 1, got {integers[flag]}")
    if not 0 <= integers["periods"] <= 7:
        raise TrimError(f"periods {integers['periods']} outside 0 to 7")
    return CounterReading(vanalog, **integers)


def _pchip_slopes(x, y):
    """Fritsch-Carlson slopes, so the interpolant never overshoots between entries."""
    step = np.diff(x)
    secant = np.diff(y) / step
    if len(x) == 2:
        return np.array([secant[0], secant[0]])
    slopes = np.zeros_like(y)
    for k in range(1, len(x) - 1):
        if secant[k - 1] * secant[k] > 0:
            left, right = 2 * step[k] + step[k - 1], step[k] + 2 * step[k - 1]
            slopes[k] = (left + right) / (left / secant[k - 1] + right / secant[k])
    for end, (h0, h1, d0, d1) in ((0, (step[0], step[1], secant[0], secant[1])),
                                  (-1, (step[-1], step[-2], secant[-1], secant[-2]))):
        slope = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
        if slope * d0 <= 0:
            slope = 0.0
        elif d0 * d1 <= 0 and abs(slope) > 3 * abs(d0):
            slope = 3 * d0
        slopes[end] = slope
    return slopes


@dataclass(frozen=True)
class DelayTable:
    """Delay against VANALOG, interpolated by a monotone cubic between the ring's entries."""
    vplage: float
    vanalog: np.ndarray
    delay_ns: np.ndarray

    def delay_at(self, vanalog):
        vanalog = np.asarray(vanalog, dtype=float)
        x, y = self.vanalog, self.delay_ns
        if np.any(vanalog < x[0] - 1e-9) or np.any(vanalog > x[-1] + 1e-9):
            raise TrimError(f"VANALOG outside the table's {x[0]} to {x[-1]} V")
        slopes = _pchip_slopes(x, y)
        k = np.clip(np.searchsorted(x, vanalog, side="right") - 1, 0, len(x) - 2)
        h = x[k + 1] - x[k]
        t = (vanalog - x[k]) / h
        return ((2 * t ** 3 - 3 * t ** 2 + 1) * y[k] + (t ** 3 - 2 * t ** 2 + t) * h * slopes[k]
                + (-2 * t ** 3 + 3 * t ** 2) * y[k + 1] + (t ** 3 - t ** 2) * h * slopes[k + 1])

    def vanalog_for(self, delay_ns):
        delay_ns = np.asarray(delay_ns, dtype=float)
        if np.any(delay_ns < self.delay_ns[0] - 1e-9) or np.any(delay_ns > self.delay_ns[-1] + 1e-9):
            raise TrimError(f"delay outside the table's {self.delay_ns[0]:.2f} to {self.delay_ns[-1]:.2f} ns")
        grid = np.linspace(self.vanalog[0], self.vanalog[-1], 4001)
        return np.interp(delay_ns, self.delay_at(grid), grid)


def stage_delay_ns(reading, stages, count_ns):
    """Ring period over the stage count: one slow plus one fast edge of a delay cell."""
    if reading.overflow:
        raise TrimError(f"counter overflow at VANALOG {reading.vanalog} V")
    if not reading.done:
        raise TrimError(f"counter gave no DONE at VANALOG {reading.vanalog} V")
    if reading.count == 0:
        raise TrimError(f"zero count at VANALOG {reading.vanalog} V")
    ring_periods = 2 ** (reading.periods + 3)
    return reading.count * count_ns / ring_periods / stages


def build_table(readings, vplage, stages, count_ns=5.0, period_ns=50.0, margin_ns=10.0):
    """Delay against VANALOG for one VPLAGE, ending where the delay leaves the trigger period."""
    parsed = sorted((parse_reading(record) for record in readings), key=lambda r: r.vanalog)
    if len(parsed) < 2:
        raise TrimError("a delay table needs at least two readings")
    limit = period_ns - margin_ns
    vanalog, delay = [], []
    for reading in parsed:
        value = stage_delay_ns(reading, stages, count_ns)
        if delay and value <= delay[-1]:
            raise TrimError(
                f"delay does not increase from VANALOG {vanalog[-1]} V ({delay[-1]:.3f} ns) "
                f"to {reading.vanalog} V ({value:.3f} ns)")
        if value > limit:
            break
        vanalog.append(reading.vanalog)
        delay.append(value)
    if len(delay) < 2:
        raise TrimError(f"fewer than two table entries lie within {limit} ns")
    return DelayTable(float(vplage), np.array(vanalog), np.array(delay))


def span_start_ns(survey, span_ns, share=0.9, margin_ns=0.5, guard_ns=0.5):
    """Delay at which the capture span starts, past the knee at the foot of the delay curve.

    The span starts at the first survey entry whose step to the next is at least share of the
    steepest, or as high as it still fits under the survey's last entry, whichever is lower. Where
    the curve bends at its foot (fast and hot), a few entries cannot follow it, and the span moves
    up onto the straighter part; where it is steepest at its foot (slow and cold), it starts there."""
    span_ns = _number(span_ns, "span")
    slopes = np.diff(survey.delay_ns) / np.diff(survey.vanalog)
    first = int(np.argmax(slopes >= share * slopes.max()))
    latest = survey.delay_ns[-1] - span_ns - margin_ns - guard_ns
    if latest < survey.delay_ns[0]:
        raise TrimError(f"the survey reaches {survey.delay_ns[-1]:.2f} ns, short of "
                        f"{survey.delay_ns[0] + span_ns + margin_ns + guard_ns:.2f} ns")
    return float(min(survey.delay_ns[first], latest))


def entries_over_span(survey, span_ns, places, margin_ns=0.5, resolution_v=1e-3, start_ns=None):
    """VANALOG of table entries over the capture span, placed in delay.

    places is a count of entries spread evenly in delay, or the fractions of the span, from 0 to
    1, at which to put them. The survey is a coarse table of the same VPLAGE (few ring periods an
    entry); the entries start at start_ns (by default its first entry) and end margin_ns past the
    span, so that a fine table built on them still covers the span after the survey's counting
    error."""
    if np.ndim(places) == 0:
        if places < 2:
            raise TrimError(f"a table needs at least two entries, asked for {places}")
        fractions = np.linspace(0.0, 1.0, int(places))
    else:
        fractions = np.asarray(places, dtype=float)
        if fractions.size < 2 or fractions[0] != 0 or fractions[-1] != 1 or np.any(np.diff(fractions) <= 0):
            raise TrimError(f"entry places must rise from 0 to 1, got {list(fractions)}")
    start = survey.delay_ns[0] if start_ns is None else _number(start_ns, "span start")
    if start < survey.delay_ns[0]:
        raise TrimError(f"the span starts at {start:.2f} ns, before the survey's {survey.delay_ns[0]:.2f} ns")
    end = start + _number(span_ns, "span") + margin_ns
    if end > survey.delay_ns[-1]:
        raise TrimError(f"the survey reaches {survey.delay_ns[-1]:.2f} ns, short of {end:.2f} ns")
    vanalog = np.round(survey.vanalog_for(start + (end - start) * fractions) / resolution_v) * resolution_v
    if start_ns is None:
        vanalog[0] = survey.vanalog[0]
    if np.any(np.diff(vanalog) <= 0):
        raise TrimError("table entries closer than the VANALOG resolution")
    return vanalog
