"""Reconstruction of an equivalent-time capture on the delay table's time axis."""

from dataclasses import dataclass

import numpy as np

from .trim import TrimError


@dataclass(frozen=True)
class SineFit:
    amplitude: float
    phase: float
    mean: float
    frequency: float

    def __call__(self, time_s):
        return self.mean + self.amplitude * np.sin(2 * np.pi * self.frequency * np.asarray(time_s) + self.phase)


@dataclass(frozen=True)
class Reconstruction:
    time_ns: np.ndarray
    vin: np.ndarray
    fit: SineFit
    amplitude_ratio: float
    rms_error_pct: float
    span_ns: float


def fit_sine(time_s, values, frequency):
    time_s = np.asarray(time_s, dtype=float)
    values = np.asarray(values, dtype=float)
    if time_s.shape != values.shape or time_s.size < 4:
        raise TrimError(f"a sine fit needs four or more equal-length samples, got {time_s.size}")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(time_s)):
        raise TrimError("a sine fit was given a sample that is not finite")
    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.sin(omega * time_s), np.cos(omega * time_s), np.ones_like(time_s)])
    (a, b, c), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return SineFit(float(np.hypot(a, b)), float(np.arctan2(b, a)), float(c), float(frequency))


def reconstruct(vout, vanalog, table, line, frequency=100e6, input_pkpk=0.2):
    """Readings to input volts at table times, with the 100 MHz fit and its figures.

    rms_error_pct is the rms residual from the best-fit sine as a share of the input's
    pk-pk, so amplitude and mean are judged by their own rows."""
    vout = np.asarray(vout, dtype=float)
    vanalog = np.asarray(vanalog, dtype=float)
    if vout.shape != vanalog.shape:
        raise TrimError(f"{vout.size} readings for {vanalog.size} VANALOG steps")
    time_ns = table.delay_at(vanalog)
    if np.any(np.diff(time_ns) <= 0):
        raise TrimError("capture steps are not in increasing delay")
    vin = line.to_input(vout)
    fit = fit_sine(time_ns * 1e-9, vin, frequency)
    residual = vin - fit(time_ns * 1e-9)
    return Reconstruction(
        time_ns=time_ns,
        vin=vin,
        fit=fit,
        amplitude_ratio=2 * fit.amplitude / input_pkpk,
        rms_error_pct=100 * float(np.sqrt(np.mean(residual ** 2))) / input_pkpk,
        span_ns=float(time_ns[-1] - time_ns[0]),
    )


def capture_steps(table, count=32, span_ns=None):
    """VANALOG settings for count steps of equal delay from the table's start."""
    start, end = table.delay_ns[0], table.delay_ns[-1]
    if span_ns is not None:
        if start + span_ns > end:
            raise TrimError(f"the table spans {end - start:.2f} ns, short of {span_ns} ns")
        end = start + span_ns
    return table.vanalog_for(np.linspace(start, end, count))
