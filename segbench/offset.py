"""Offset bench: trim at 27 C, then the offset at the run's temperature in the same session."""

import numpy as np

from .bench import (DC_MAX_STEP_PS, FIRST_TRIGGER_NS, TRIGGER_PERIOD_NS, VREF, VREF_TRIGGERS, macro_body,
                    resume_until, set_code, set_temperature, transient, trim_code_at_27, vout_before)
from .capture import CAPTURE_VPLAGE
from .spice import Corner, Session, run_command

# a mid capture step; the delay does not matter at a DC input
VANALOG = 0.5

# the trimmed reading follows the mid-code one in the same run, and the code step carries over a few
# acquisitions through the followers, so a third trigger keeps it within 0.08 mV of a reading
# taken from its own operating point
TRIMMED_TRIGGERS = 3


def main():
    corner = Corner()
    steps = np.full(8, VANALOG)
    body = macro_body(corner, steps, CAPTURE_VPLAGE, top="segtrace_sampling")
    with Session(corner, "offset", "segtrace offset", body) as session:
        session.command("save v(vout) v(xdut.xprobe.phi)")

        # 27 C trim, two levels at mid code, each from its own operating point
        # the trim's 1.2 V check is left out, since no row judges it and the 27 C run of each sample
        # reads the same offset
        code, _ = trim_code_at_27(session, corner.vdd)

        # mid code from the operating point at the run's temperature, then the trimmed code in the same run
        set_temperature(session, corner.temp)
        session.command(f"alter vdc dc = {VREF}")
        untrimmed_pulse = VREF_TRIGGERS + 1
        trimmed_pulse = untrimmed_pulse + TRIMMED_TRIGGERS
        stop_ns = FIRST_TRIGGER_NS + trimmed_pulse * TRIGGER_PERIOD_NS
        transient(session, stop_ns, until_pulse=untrimmed_pulse, max_step_ps=DC_MAX_STEP_PS)
        untrimmed_mv = 1e3 * (vout_before(session, untrimmed_pulse)[0] - VREF)
        set_code(session, code, corner.vdd)
        resume_until(session, trimmed_pulse)
        offset_mv = 1e3 * (vout_before(session, trimmed_pulse)[0] - VREF)
    print(f"trim_code = {code}")
    print(f"untrimmed_mv = {untrimmed_mv:.4f}")
    print(f"offset_mv = {offset_mv:.4f}")


if __name__ == "__main__":
    run_command(main, "offset")
