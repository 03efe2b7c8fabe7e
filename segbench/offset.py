"""Offset bench: trim at 27 C, then the offset at the run's temperature in the same session."""

import re

import numpy as np

from segtrace.trim import TRIM_MID, fit_line, trim_code
from .bench import (DC_MAX_STEP_PS, FIRST_TRIGGER_NS, TRIGGER_PERIOD_NS, TRIM_LEVELS, TRIM_LSB_V, VREF,
                    VREF_TRIGGERS, dc_reading, macro_body, set_code, set_temperature, transient)
from .capture import CAPTURE_VPLAGE
from .spice import Corner, Session, SimulationError, measure, run_command

# a mid capture step; the delay does not matter at a DC input
VANALOG = 0.5

# the trimmed reading follows the mid-code one in the same run, and the code step carries over a few
# acquisitions through the followers, so a third trigger keeps it within 0.08 mV of a reading
# taken from its own operating point
TRIMMED_TRIGGERS = 3


def reading_before(session, pulse):
    """VOUT 1 ns before that acquisition pulse opens."""
    opened = measure(session, f"open{pulse}", f"when v(xdut.xprobe.phi)={session.vdd / 2} rise={pulse}")
    return measure(session, f"vout{pulse}", f"find v(vout) at={opened - 1e-9:.6e}")


def resume_until(session, pulse):
    """Continue the stopped transient until that acquisition pulse opens."""
    last_trigger_s = 1e-9 * (FIRST_TRIGGER_NS + (pulse - 1) * TRIGGER_PERIOD_NS)
    session.command(f"stop when time > {last_trigger_s:.6e} when v(xdut.xprobe.phi) > {session.vdd / 2}")
    stop = re.findall(r"^\s*(\d+)\s+stop when", session.command("status"), re.M)[-1]
    text = session.command("resume")
    session.command(f"delete {stop}")
    if not re.search(rf"^\s*{stop} : condition met", text, re.M):
        raise SimulationError(f"acquisition pulse {pulse} did not open after the resume")


def main():
    corner = Corner()
    steps = np.full(8, VANALOG)
    body = macro_body(corner, steps, CAPTURE_VPLAGE, top="segtrace_sampling")
    with Session(corner, "offset", "segtrace offset", body) as session:
        session.command("save v(vout) v(xdut.xprobe.phi)")

        # 27 C trim, two levels at mid code, each from its own operating point
        # the trim's 1.2 V check is left out, since no row judges it and the 27 C run of each sample
        # reads the same offset
        session.command("alter @vtone[sin] = [ 0 0 100meg 0 0 0 ]")
        set_temperature(session, 27.0)
        set_code(session, TRIM_MID, corner.vdd)
        levels = [(vin, dc_reading(session, vin)) for vin in TRIM_LEVELS]
        code = trim_code(fit_line(levels, VREF).offset, TRIM_LSB_V)

        # mid code from the operating point at the run's temperature, then the trimmed code in the same run
        set_temperature(session, corner.temp)
        session.command(f"alter vdc dc = {VREF}")
        untrimmed_pulse = VREF_TRIGGERS + 1
        trimmed_pulse = untrimmed_pulse + TRIMMED_TRIGGERS
        stop_ns = FIRST_TRIGGER_NS + trimmed_pulse * TRIGGER_PERIOD_NS
        transient(session, stop_ns, until_pulse=untrimmed_pulse, max_step_ps=DC_MAX_STEP_PS)
        untrimmed_mv = 1e3 * (reading_before(session, untrimmed_pulse) - VREF)
        set_code(session, code, corner.vdd)
        resume_until(session, trimmed_pulse)
        offset_mv = 1e3 * (reading_before(session, trimmed_pulse) - VREF)
    print(f"trim_code = {code}")
    print(f"untrimmed_mv = {untrimmed_mv:.4f}")
    print(f"offset_mv = {offset_mv:.4f}")


if __name__ == "__main__":
    run_command(main, "offset")
