"""Whole-macro testbench and the trim sequence, shared by the capture, offset and coarse commands."""

import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from segtrace.trim import LineFit, TrimError, build_table, fit_line, trim_bits, trim_code, TRIM_MID
from .spice import ROOT, SimulationError, deck_text, measure, run_batch

VREF = 1.2
TRIGGER_PERIOD_NS = 50.0
FIRST_TRIGGER_NS = 5.0
TRIM_LEVELS = (1.0, 1.4)
TRIM_TRIGGERS = 3
# the operating point leaves both holds near ground and VOUT near VREF, so a level 200 mV
# away needs three triggers to settle within 0.1 mV and a reading at VREF only two
VREF_TRIGGERS = 2

# a DC reading may take 1 ns steps: its held level moves by under 0.05 mV against 100 ps steps,
# but the pulse edge moves by about 0.3 ns, so a reading of the tone keeps 100 ps
DC_MAX_STEP_PS = 1000.0

RING_STAGES = 6
REFCLK_NS = 10.0
# the counter reads the gate on both REFCLK edges, so COUNT is in half cycles
COUNT_NS = REFCLK_NS / 2

# one code step of the trim DAC at VOUT, from the amp bench at tt
TRIM_LSB_V = 1.9e-3


def vanalog_pwl(steps, settle_before_ns=20.0, ramp_ns=1.0):
    """One VANALOG value per trigger, moved settle_before_ns ahead of its trigger."""
    points = [(0.0, steps[0])]
    for index in range(1, len(steps)):
        change = FIRST_TRIGGER_NS + index * TRIGGER_PERIOD_NS - settle_before_ns
        points.append((change, steps[index - 1]))
        points.append((change + ramp_ns, steps[index]))
    return " ".join(f"{time:.3f}n {value:.6f}" for time, value in points)


def macro_body(corner, steps, vplage, code=TRIM_MID, vin=VREF, amplitude=0.1, phase_deg=0.0,
               settle_before_ns=20.0, top="segtrace"):
    """The whole macro, or with top="segtrace_sampling" the probe alone, since the ring is off while sampling."""
    bits = trim_bits(code)
    ring_nodesets = "".join(f" v(xdut.xring.stage{stage})={corner.vdd}" for stage in range(RING_STAGES + 1))
    ring_nodesets = f".nodeset{ring_nodesets} v(xdut.ring_out)=0\n" if top == "segtrace" else ""
    trim_sources = "\n".join(
        f"vtrim{4 - index} trim_src{4 - index} 0 dc {bit * corner.vdd}\n"
        f"rtrim{4 - index} trim_src{4 - index} trim{4 - index} 1k" for index, bit in enumerate(bits))
    return f"""
* supplies and bias
vdda vdda 0 dc {corner.vdd}
vddd vddd 0 dc {corner.vddd}
ibias vdda ibias dc 10u

* trigger, 20 MHz through 50 ohm
vtrig trig_src 0 pulse(0 {corner.vdd} {FIRST_TRIGGER_NS}n 200p 200p 10n {TRIGGER_PERIOD_NS}n)
rtrig trig_src trig 50

* input, EMF behind 50 ohm, locked to the trigger
vdc vin_dc 0 dc {vin}
vtone vin_src vin_dc sin(0 {amplitude} 100meg 0 0 {phase_deg})
rin vin_src vin 50
vref vref_src 0 dc {VREF}
rref vref_src vref 50

* delay controls, bench DAC through 1 kohm
vanalog vanalog_src 0 pwl({vanalog_pwl(steps, settle_before_ns)})
ranalog vanalog_src vanalog 1k
vplage vplage_src 0 dc {vplage}
rplage vplage_src vplage 1k

* static trim code and ring off
{trim_sources}
vring ring_src 0 dc 0
rring ring_src ring_en 1k

xdut vdda 0 vddd 0 vin vref ibias trig vanalog vplage trim4 trim3 trim2 trim1 trim0 ring_en vout ring_clk {top}
cload vout 0 10p

* idle state for the operating point: ring stages high, trigger latch clear, no pulse
{ring_nodesets}.nodeset v(xdut.xprobe.xtrigger.q)=0 v(xdut.xprobe.xtrigger.q_b)={corner.vdd} v(xdut.xprobe.start)=0 v(xdut.xprobe.delayed)=0 v(xdut.xprobe.clear_b)={corner.vdd}
+ v(xdut.xprobe.phi)=0 v(xdut.xprobe.phib)={corner.vdd}
"""


def timing_error_ps(sampled_ns, table_ns):
    """Largest departure of the sampling instants from their table times after the best constant.

    The constant is the midrange of the differences, which minimises the largest departure."""
    sampled_ns = np.asarray(sampled_ns, dtype=float)
    table_ns = np.asarray(table_ns, dtype=float)
    if sampled_ns.shape != table_ns.shape or sampled_ns.size < 2:
        raise SimulationError(f"{sampled_ns.size} sampling instants for {table_ns.size} table times")
    if not (np.all(np.isfinite(sampled_ns)) and np.all(np.isfinite(table_ns))):
        raise SimulationError("a sampling instant or table time is not finite")
    departure = sampled_ns - table_ns
    return 1e3 * float(departure.max() - departure.min()) / 2


def set_code(session, code, vdd):
    for index, bit in enumerate(trim_bits(code)):
        session.command(f"alter vtrim{4 - index} dc = {bit * vdd}")


def tone_on(session, frequency_hz=100e6, phase_deg=0.0, amplitude=0.1):
    """The input tone at VREF, locked to the trigger."""
    session.command(f"alter @vtone[sin] = [ 0 {amplitude} {frequency_hz:g} 0 0 {phase_deg:g} ]",
                    f"alter vdc dc = {VREF}")


def set_temperature(session, temp):
    session.command(f"option temp={temp}")
    session.temp = temp


def stop_at_pulse(session, pulse):
    """A stop condition as that acquisition pulse opens; returns its number for delete."""
    last_trigger_s = 1e-9 * (FIRST_TRIGGER_NS + (pulse - 1) * TRIGGER_PERIOD_NS)
    session.command(f"stop when time > {last_trigger_s:.6e} when v(xdut.xprobe.phi) > {session.vdd / 2}")
    return re.findall(r"^\s*(\d+)\s+stop when", session.command("status"), re.M)[-1]


def resume_until(session, pulse):
    """Continue the stopped transient until that acquisition pulse opens."""
    stop = stop_at_pulse(session, pulse)
    text = session.command("resume")
    session.command(f"delete {stop}")
    if not re.search(rf"^\s*{stop} : condition met", text, re.M):
        raise SimulationError(f"acquisition pulse {pulse} did not open after the resume")


def transient(session, stop_ns, until_pulse=None, max_step_ps=100.0):
    """A transient from t=0 that must report the session's temperature.

    With until_pulse, the run ends as that acquisition pulse opens, or at stop_ns if it never does.
    """
    stop = stop_at_pulse(session, until_pulse) if until_pulse else None
    text = session.command(f"tran 20p {stop_ns:.3f}n 0 {max_step_ps:g}p")
    if stop:
        session.command(f"delete {stop}")

    # ngspice reports a run ended by a stop condition as non-convergence, so only that one passes
    if "without convergence" in text and not re.search(rf"^\s*{stop} : condition met", text, re.M):
        raise SimulationError(f"the transient to {stop_ns:.1f} ns did not converge")
    seen = re.findall(r"TEMP = (-?[\d.]+)", text)
    if not seen or abs(float(seen[-1]) - session.temp) > 1e-6:
        raise SimulationError(f"temperature {session.temp} C did not take effect: {seen}")


def read_after(session, triggers, longest_delay_ns=30.0, max_step_ps=100.0):
    """Run triggers+1 acquisition pulses and read VOUT 1 ns before each pulse opens."""
    stop_ns = FIRST_TRIGGER_NS + triggers * TRIGGER_PERIOD_NS + longest_delay_ns
    transient(session, stop_ns, until_pulse=triggers + 1, max_step_ps=max_step_ps)
    readings, opens = [], []
    for index in range(2, triggers + 2):
        reading, opened = vout_before(session, index)
        readings.append(reading)
        opens.append(opened)
    return np.array(readings), np.array(opens)


def vout_before(session, pulse):
    """VOUT 1 ns before that acquisition pulse opens, and the opening time."""
    opened = measure(session, f"open{pulse}", f"when v(xdut.xprobe.phi)={session.vdd / 2} rise={pulse}")
    return measure(session, f"vout{pulse}", f"find v(vout) at={opened - 1e-9:.6e}"), opened


def dc_reading(session, vin, triggers=TRIM_TRIGGERS, max_step_ps=DC_MAX_STEP_PS):
    session.command(f"alter vdc dc = {vin}")
    readings, _ = read_after(session, triggers, max_step_ps=max_step_ps)
    return float(readings[-1])


def trim_code_at_27(session, vdd, lsb=TRIM_LSB_V):
    """Two DC levels at code 16 and 27 C, and the code from their fit."""
    session.command("alter @vtone[sin] = [ 0 0 100meg 0 0 0 ]")
    set_temperature(session, 27.0)
    set_code(session, TRIM_MID, vdd)
    levels = [(vin, dc_reading(session, vin)) for vin in TRIM_LEVELS]
    untrimmed = fit_line(levels, VREF)
    return trim_code(untrimmed.offset, lsb), untrimmed


def trim_at_27(session, vdd, lsb=TRIM_LSB_V):
    """The code from two DC levels at 27 C, set, and one check at 1.2 V."""
    code, untrimmed = trim_code_at_27(session, vdd, lsb)
    set_code(session, code, vdd)
    checked = dc_reading(session, VREF, VREF_TRIGGERS) - VREF
    return code, untrimmed, LineFit(untrimmed.gain, checked, VREF)


def substitute_params(text, settings):
    for name, value in settings.items():
        pattern = re.compile(rf"(\.param\s+(?:.*\s)?{name}\s*=\s*)(\S+)", re.I)
        text, count = pattern.subn(lambda match: f"{match[1]}{value}", text, count=1)
        if count != 1:
            raise SimulationError(f"the deck has no .param {name}")
    return text


def bench_deck(corner, name, settings=None):
    """A committed bench deck run outside signoff, at this corner, with some .params set."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    title, body = text.split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    if settings:
        body = substitute_params(body, settings)
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    return deck_text(corner, title, body, assemblies=[])


def ring_reading(corner, name, vanalog, vplage, periods):
    found = run_batch(corner, name, bench_deck(
        corner, "ring", {"vanalog_set": vanalog, "vplage_set": vplage, "periods_set": periods}))
    missing = [key for key in ("count", "overflow", "done") if key not in found]
    if missing:
        raise SimulationError(f"ring deck at VANALOG {vanalog} printed no {', '.join(missing)}")
    return {"vanalog": vanalog, "count": found["count"], "overflow": found["overflow"],
            "done": found["done"], "periods": periods}


def ring_table(corner, vplage, vanalog_grid, periods, workers=5, name="ring"):
    """One ring deck a table entry, each a single-threaded ngspice run, several at once."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        readings = list(pool.map(lambda entry: ring_reading(corner, f"{name}{entry[0]}", entry[1], vplage, periods),
                                 enumerate(vanalog_grid)))
    return readings, build_table(readings, vplage, RING_STAGES, COUNT_NS)
