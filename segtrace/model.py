"""Behavioural model of the probe's errors and noise, for captures too long for transistors.

A sample is the input seen through the track-mode pole at the sampling instant, pulled by the
follower, with the pedestal-free transfer g (v - VREF) + VREF + o plus a polynomial bend, kT/C
and post-hold noise, and the output amplifier's incomplete settling from the previous reading.

The follower's gate pulls its isolated hold node by k of what the follower output, a pole t
behind the hold, still has to move when the switch opens: held = v + k (v - v_f)."""

from dataclasses import asdict, dataclass, field
import math

import numpy as np

from .trim import DelayTable

BOLTZMANN = 1.380649e-23


def ktc_noise_v(capacitance_f, temp_c, samplers=2):
    """kT/C of the main and replica hold capacitors, both sampled each trigger."""
    return math.sqrt(samplers * BOLTZMANN * (temp_c + 273.15) / capacitance_f)


@dataclass
class ProbeModel:
    gain: float = 1.0
    offset: float = 0.0
    vref: float = 1.2
    bend: tuple = ()
    noise_v: float = 0.0
    bandwidth_hz: float = math.inf
    settle_tau_s: float = 0.0
    settle_time_s: float = 47e-9
    path_ns: float = 0.0
    aperture_hz: float = 0.0
    pull_k: float = 0.0
    follower_s: float = 0.0
    table_vanalog: np.ndarray = field(default_factory=lambda: np.array([0.0, 1.0]))
    table_delay_ns: np.ndarray = field(default_factory=lambda: np.array([0.0, 10.0]))

    def to_dict(self):
        record = asdict(self)
        record["bend"] = list(self.bend)
        record["table_vanalog"] = [float(value) for value in self.table_vanalog]
        record["table_delay_ns"] = [float(value) for value in self.table_delay_ns]
        return record

    @classmethod
    def from_dict(cls, record):
        record = dict(record)
        record["bend"] = tuple(record.get("bend", ()))
        record["table_vanalog"] = np.asarray(record["table_vanalog"], float)
        record["table_delay_ns"] = np.asarray(record["table_delay_ns"], float)
        return cls(**record)

    def sampling_time_s(self, vanalog):
        """The model's instant for each VANALOG.

        path_ns is the measured effective instant, which already holds the track lag and the
        pull's delay at the tone of aperture_hz. The track pole's delay there is added back and the
        pull's taken out, so that both poles below act in full and the instant is not counted twice."""
        table = DelayTable(0.0, np.asarray(self.table_vanalog, float), np.asarray(self.table_delay_ns, float))
        return (table.delay_at(vanalog) + self.path_ns) * 1e-9 + self.instant_shift_s()

    def track_tau_s(self):
        return 0.0 if math.isinf(self.bandwidth_hz) else 1 / (2 * math.pi * self.bandwidth_hz)

    def pull_response(self, frequency_hz):
        """Held over tracked for a tone: 1 + k jwt / (1 + jwt)."""
        jwt = 2j * math.pi * np.asarray(frequency_hz, dtype=float) * self.follower_s
        return 1 + self.pull_k * jwt / (1 + jwt)

    def instant_shift_s(self):
        if self.aperture_hz <= 0:
            return 0.0
        omega = 2 * math.pi * self.aperture_hz
        track_delay = math.atan(omega * self.track_tau_s()) / omega
        pull_advance = float(np.angle(self.pull_response(self.aperture_hz))) / omega
        return track_delay - pull_advance

    def tracked(self, waveform, time_s):
        """The hold node at the sampling instant after release: the input through the track-mode
        pole, plus the follower's pull, with the follower a second pole behind the hold.

        Both are convolutions with the poles' impulse responses over ten time constants, so the
        result is exact for any smooth waveform that has run that long."""
        track = self.track_tau_s()
        follower = self.follower_s if self.pull_k else 0.0
        if track == 0 and follower == 0:
            return waveform(time_s)
        step = min(tau for tau in (track, follower) if tau > 0) / 40
        lag = np.arange(int(np.ceil(10 * (track + follower) / step)) + 1) * step
        hold_weight = _pole_weights(track, lag)
        samples = waveform(np.asarray(time_s)[..., None] - lag)
        held = samples @ hold_weight
        if follower == 0:
            return held
        follower_weight = np.convolve(hold_weight, _pole_weights(follower, lag))[:lag.size]
        follower_weight /= follower_weight.sum()
        return held + self.pull_k * (held - samples @ follower_weight)

    def transfer(self, vin):
        x = np.asarray(vin, dtype=float) - self.vref
        bent = sum(coefficient * x ** (power + 2) for power, coefficient in enumerate(self.bend))
        return self.gain * x + bent + self.vref + self.offset

    def render(self, waveform, vanalog, trigger_period_s=50e-9, rng=None, start_vout=None):
        """VOUT readings for one trigger per VANALOG step; waveform(t) is the input in volts.

        The input repeats each trigger, so the sampling time is taken from the trigger edge."""
        vanalog = np.asarray(vanalog, dtype=float)
        held = self.transfer(self.tracked(waveform, self.sampling_time_s(vanalog)))
        if self.noise_v and rng is not None:
            held = held + rng.normal(0.0, self.noise_v, held.shape)
        if self.settle_tau_s <= 0:
            return held
        remain = math.exp(-self.settle_time_s / self.settle_tau_s)
        readings = np.empty_like(held)
        previous = held[0] if start_vout is None else start_vout
        for index, value in enumerate(held):
            previous = value + (previous - value) * remain
            readings[index] = previous
        return readings


def _pole_weights(tau, lag):
    """Discrete impulse response of a first-order pole on an even lag grid, summing to one."""
    weight = np.zeros(lag.size)
    if tau == 0:
        weight[0] = 1.0
        return weight
    weight = np.exp(-lag / tau)
    weight[[0, -1]] /= 2
    return weight / weight.sum()


def tone(amplitude=0.1, mean=1.2, frequency=100e6, phase=0.0):
    return lambda time_s: mean + amplitude * np.sin(2 * np.pi * frequency * np.asarray(time_s) + phase)


def droop(mean=1.2, depth=0.08, start_s=3e-9, fall_s=0.3e-9, recover_s=6e-9, ring_hz=180e6, ring_s=4e-9):
    """A supply droop that repeats every trigger: a fast fall, an exponential recovery and a
    decaying ring at the supply network's resonance."""
    def waveform(time_s):
        after = np.maximum(np.asarray(time_s, dtype=float) - start_s, 0.0)
        edge = 1 - np.exp(-after / fall_s)
        dip = depth * edge * np.exp(-after / recover_s)
        ring = 0.5 * depth * edge * np.exp(-after / ring_s) * np.sin(2 * np.pi * ring_hz * after)
        return mean - dip + ring
    return waveform
