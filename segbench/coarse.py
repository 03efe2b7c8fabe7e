"""Coarse bench: VOUT read at the last entries of the coarse table, against the input at each sample."""

import math

import numpy as np

from segtrace.trim import TrimError
from .bench import (
    FIRST_TRIGGER_NS, TRIGGER_PERIOD_NS, VREF, macro_body, ring_table, set_temperature, tone_on,
    transient, trim_at_27,
)
from .spice import Corner, Session, measure, run_command

COARSE_VPLAGE = 1.2
TABLE_VANALOG = np.linspace(0.0, 1.2, 7)
# one count is 0.10 ns of stage delay at PERIODS 0, against entries 5 ns or more apart
TABLE_PERIODS = 0
ENTRIES = 4
TONE_HZ = 100e6
TONE_AMPLITUDE = 0.1
TONE_PHASE_DEG = 0.0

# VANALOG moves 5 ns before each trigger, after the last pulse of a 40 ns delay has ended;
# the first trigger at an entry absorbs the settling and only the second is read
SETTLE_BEFORE_NS = 5.0


def main():
    corner = Corner()
    _, table = ring_table(corner, COARSE_VPLAGE, TABLE_VANALOG, TABLE_PERIODS)
    if len(table.vanalog) < ENTRIES:
        raise TrimError(f"the coarse table has {len(table.vanalog)} entries, fewer than {ENTRIES}")
    entries = table.vanalog[-ENTRIES:]
    steps = np.concatenate([[entries[0]], np.repeat(entries, 2), [entries[-1]]])

    body = macro_body(corner, steps, COARSE_VPLAGE, settle_before_ns=SETTLE_BEFORE_NS, top="segtrace_sampling")
    with Session(corner, "coarse", "segtrace coarse", body) as session:
        session.command("save v(vout) v(xdut.xprobe.phi)")
        code, _, line = trim_at_27(session, corner.vdd)
        set_temperature(session, corner.temp)
        tone_on(session, frequency_hz=TONE_HZ, phase_deg=TONE_PHASE_DEG, amplitude=TONE_AMPLITUDE)
        triggers = len(steps) - 1
        transient(session, FIRST_TRIGGER_NS + triggers * TRIGGER_PERIOD_NS + 48.0)
        errors = []
        for entry in range(ENTRIES):
            trigger = 2 * entry + 2
            sampled = measure(session, f"close{trigger}", f"when v(xdut.xprobe.phi)={session.vdd / 2} fall={trigger + 1}")
            opened = measure(session, f"open{trigger}", f"when v(xdut.xprobe.phi)={session.vdd / 2} rise={trigger + 2}")
            vout = measure(session, f"vout{trigger}", f"find v(vout) at={opened - 1e-9:.6e}")
            expected = VREF + TONE_AMPLITUDE * math.sin(2 * math.pi * TONE_HZ * sampled + math.radians(TONE_PHASE_DEG))
            errors.append(float(line.to_input(vout)) - expected)

    print(f"trim_code = {code}")
    print(f"coarse_last_ns = {table.delay_ns[-1]:.3f}")
    print(f"coarse_error_pct = {100 * max(abs(error) for error in errors) / (2 * TONE_AMPLITUDE):.4f}")


if __name__ == "__main__":
    run_command(main, "coarse")
