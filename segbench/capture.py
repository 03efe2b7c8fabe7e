"""Capture bench: trim at 27 C, delay table from the ring, 34-trigger capture, reconstruction, model."""

import argparse
from concurrent.futures import ThreadPoolExecutor
import json
import math
import re

import numpy as np

from segtrace.model import ProbeModel, tone
from segtrace.reconstruct import capture_steps, reconstruct
from segtrace.trim import entries_over_span, span_start_ns
from .bench import (
    FIRST_TRIGGER_NS, TRIGGER_PERIOD_NS, VREF, bench_deck, macro_body, measure, ring_table,
    set_temperature, timing_error_ps, tone_on, transient, trim_at_27,
)
from .spice import Corner, Session, SimulationError, run_batch, run_command

CAPTURE_VPLAGE = 1.6
STEPS = 32
LEAD_INS = 1

# a survey of eight ring periods an entry, from 0.6 V to the top of VANALOG at the run's supply,
# places the span and spreads the table's entries over it; five points find the knee at the foot
# of the delay curve, which at ff_hot bends from 3 to 9 ns/V below about 1.2 V
SURVEY_START = 0.6
VANALOG_HEADROOM = 0.9
SURVEY_POINTS = 5
SURVEY_PERIODS = 0
# the curve still bends at the start of the span at tt, so a second entry sits close to the first
# and fixes the interpolation's slope there; evenly spread entries left the instants 74 ps from
# their table times at tt, these about 18 ps (offline, on the path delays of a tt capture), and
# the entry at 0.4 holds the 200 MHz capture's first 5 ns to about 5 ps where 22 ps were seen
TABLE_PLACES = (0.0, 0.1, 0.4, 0.7, 1.0)
TABLE_PERIODS = 3
TONE_PHASE_DEG = 0.0
# the aperture deck's tone, at which the model's sampling instant is measured
APERTURE_HZ = 100e6
# the follower's pull matters most at higher tones, so a second capture of a 200 MHz tone, ten
# periods a trigger, spans one period on the first 5 ns of the same table
SECOND_TONE_MHZ = 200.0


def run_capture(session, steps, tone_hz):
    """Lead-ins, 32 samples, and one more trigger to read the last; VOUT read 1 ns before each pulse.

    Returns the kept readings and the kept sampling instants (switch gate fall minus the
    start of its TRIG edge)."""
    triggers = len(steps) - 1
    tone_on(session, tone_hz, TONE_PHASE_DEG)
    transient(session, FIRST_TRIGGER_NS + triggers * TRIGGER_PERIOD_NS + 30.0)
    readings, sampled = [], []
    for index in range(LEAD_INS + 1, triggers + 1):
        opened = measure(session, f"open{index + 1}", f"when v(xdut.xprobe.phi)={session.vdd / 2} rise={index + 1}")
        readings.append(measure(session, f"vout{index + 1}", f"find v(vout) at={opened - 1e-9:.6e}"))
        sampled.append(measure(session, f"close{index}", f"when v(xdut.xprobe.phi)={session.vdd / 2} fall={index}"))
    triggered = 1e-9 * (FIRST_TRIGGER_NS + TRIGGER_PERIOD_NS * np.arange(LEAD_INS, triggers))
    return np.array(readings), np.array(sampled) - triggered


def require(found, deck, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"the {deck} deck printed no {', '.join(missing)}")
    return [found[name] for name in names]


def block_model(corner, code, table, first_vanalog):
    """The model's parameters from block decks at this corner and temperature, none from the capture.

    Gain, offset and bend come from the probe path sampling DC levels with the 27 C code, so the
    pedestal's change with VIN and the offset's drift are in them. The sampling instant is the
    aperture deck's effective instant on the 100 MHz tone after the capture's lead-ins, less the
    table's delay there, and the follower's pull comes from the flatness deck's input steps."""
    first = {"vanalog_set": float(first_vanalog), "vplage_set": CAPTURE_VPLAGE}
    decks = {
        "transfer": {"code": code},
        "aperture": {**first, "code": code, "leadins": LEAD_INS, "full": 0},
        "flatness": {**first, "code": code, "tones": 0},
        "latency": {**first, "leadins": LEAD_INS},
        "track": None, "stability": None, "noise": None,
    }
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        runs = {name: pool.submit(lambda item: run_batch(corner, item[0], bench_deck(corner, *item)),
                                  (name, settings)) for name, settings in decks.items()}
        found = {name: run.result() for name, run in runs.items()}

    gain, offset_mv, bend = require(found["transfer"], "transfer", "transfer_gain", "transfer_offset_mv",
                                    "transfer_bend")
    sample_delay_ns, aperture_ps = require(found["aperture"], "aperture", "sample_delay_ns", "aperture_ps")
    pull_k, follower_ps = require(found["flatness"], "flatness", "pull_k", "follower_ps")
    (first_shift_ps,) = require(found["latency"], "latency", "first_shift_ps")
    (bandwidth_ghz,) = require(found["track"], "track", "bandwidth_at_vref_ghz")
    (closed_loop_mhz,) = require(found["stability"], "stability", "closed_loop_mhz")
    (noise_uv,) = require(found["noise"], "noise", "estimate_uv")
    latency_ns = sample_delay_ns + 1e-3 * aperture_ps - float(table.delay_at(first_vanalog))

    # the tone starts at t = 0 and the trigger period holds whole tone periods
    return first_shift_ps, aperture_ps, ProbeModel(
        gain=gain, offset=offset_mv * 1e-3, vref=VREF, bend=(bend,), noise_v=noise_uv * 1e-6,
        bandwidth_hz=bandwidth_ghz * 1e9,
        settle_tau_s=1 / (2 * math.pi * closed_loop_mhz * 1e6),
        path_ns=latency_ns + FIRST_TRIGGER_NS, aperture_hz=APERTURE_HZ,
        pull_k=pull_k, follower_s=follower_ps * 1e-12,
        table_vanalog=table.vanalog, table_delay_ns=table.delay_ns)


def extracted_cells(netlist):
    return re.findall(r"(?m)^\* (\w+), extracted by Magic", netlist.read_text())


def with_leadins(kept):
    """VANALOG for each trigger: the lead-ins, the kept steps, and one more to read the last."""
    return np.concatenate([[kept[0]] * LEAD_INS, kept, [kept[-1]]])


def capture_at(corner, name, kept, code, tone_hz):
    """A capture on its own ngspice process at the 27 C code from the first one."""
    steps = with_leadins(kept)
    with Session(corner, name, "segtrace capture", macro_body(corner, steps, CAPTURE_VPLAGE, code=code)) as session:
        session.command("save v(vout) v(xdut.xprobe.phi)")
        set_temperature(session, corner.temp)
        return run_capture(session, steps, tone_hz)


def judged(vout, sample_delay_s, kept, table, line, model, tone_hz):
    """Reconstruction of the transistors and of the model on the same table and 27 C line."""
    result = reconstruct(vout, kept, table, line, frequency=tone_hz)
    waveform = tone(frequency=tone_hz, phase=math.radians(TONE_PHASE_DEG))
    modelled = reconstruct(model.render(waveform, kept), kept, table, line, frequency=tone_hz)
    return {
        "result": result, "modelled": modelled,
        "model_diff_mv": 1e3 * float(np.sqrt(np.mean((modelled.vin - result.vin) ** 2))),
        "span_ns": 1e9 * float(sample_delay_s[-1] - sample_delay_s[0]),
        "timing_ps": timing_error_ps(1e9 * sample_delay_s, result.time_ns),
    }


def main():
    options = argparse.ArgumentParser(description="capture a tone at the run's corner")
    options.add_argument("--tone-mhz", type=float, default=100.0)
    options.add_argument("--span-ns", type=float, default=12.0)
    options.add_argument("--second-tone-mhz", type=float, default=SECOND_TONE_MHZ,
                         help="a second capture over one period of this tone on the same table, 0 for none")
    options = options.parse_args()
    tone_hz = options.tone_mhz * 1e6
    second_hz = options.second_tone_mhz * 1e6

    corner = Corner()
    survey_vanalog = np.linspace(SURVEY_START, corner.vdd - VANALOG_HEADROOM, SURVEY_POINTS)
    _, survey = ring_table(corner, CAPTURE_VPLAGE, survey_vanalog, SURVEY_PERIODS, name="survey")
    start_ns = span_start_ns(survey, options.span_ns)
    entries = entries_over_span(survey, options.span_ns, TABLE_PLACES, start_ns=start_ns)
    _, table = ring_table(corner, CAPTURE_VPLAGE, entries, TABLE_PERIODS)
    kept = capture_steps(table, STEPS, span_ns=options.span_ns)
    steps = with_leadins(kept)
    kept_second = capture_steps(table, STEPS, span_ns=1e9 / second_hz) if second_hz else None

    with ThreadPoolExecutor(max_workers=2) as pool:
        with Session(corner, "capture", "segtrace capture", macro_body(corner, steps, CAPTURE_VPLAGE)) as session:
            session.command("save v(vout) v(xdut.xprobe.phi)")
            code, untrimmed, line = trim_at_27(session, corner.vdd)
            model_run = pool.submit(block_model, corner, code, table, kept[0])
            second_run = (pool.submit(capture_at, corner, "capture_second", kept_second, code, second_hz)
                          if second_hz else None)
            set_temperature(session, corner.temp)
            vout, sample_delay_s = run_capture(session, steps, tone_hz)
        first_shift_ps, aperture_ps, model = model_run.result()
        second = second_run.result() if second_run else None

    first = judged(vout, sample_delay_s, kept, table, line, model, tone_hz)
    result, modelled = first["result"], first["modelled"]
    extracted = extracted_cells(corner.netlist)
    record = {
        "corner": corner.name, "temp": corner.temp, "tone_hz": tone_hz, "code": code, "extracted": extracted,
        "gain": line.gain, "offset_v": line.offset, "untrimmed_offset_v": untrimmed.offset,
        "survey": {"vanalog": list(survey.vanalog), "delay_ns": list(survey.delay_ns)},
        "table": {"vanalog": list(table.vanalog), "delay_ns": list(table.delay_ns)},
        "vanalog": list(kept), "vout": list(vout), "time_ns": list(result.time_ns), "vin": list(result.vin),
        "model_vin": list(modelled.vin), "fit": [result.fit.amplitude, result.fit.phase, result.fit.mean],
        "sample_delay_ns": list(sample_delay_s * 1e9), "model": model.to_dict(),
    }
    if second:
        other = judged(*second, kept_second, table, line, model, second_hz)
        record["second"] = {
            "tone_hz": second_hz, "vanalog": list(kept_second), "vout": list(second[0]),
            "time_ns": list(other["result"].time_ns), "vin": list(other["result"].vin),
            "model_vin": list(other["modelled"].vin), "sample_delay_ns": list(second[1] * 1e9),
        }
    (corner.folder / "capture.json").write_text(json.dumps(record, indent=1))

    print(f"extracted: {', '.join(extracted) or 'none'}")
    print(f"trim_code = {code}")
    print(f"amplitude_ratio = {result.amplitude_ratio:.5f}")
    print(f"rms_error_pct = {result.rms_error_pct:.4f}")
    print(f"span_ns = {first['span_ns']:.4f}")
    print(f"table_span_ns = {result.span_ns:.4f}")
    print(f"timing_error_ps = {first['timing_ps']:.2f}")
    print(f"first_shift_ps = {first_shift_ps:.2f}")
    print(f"model_gain = {model.gain:.5f}")
    print(f"model_offset_mv = {1e3 * model.offset:.4f}")
    print(f"aperture_ps = {aperture_ps:.2f}")
    print(f"model_latency_ns = {model.path_ns - FIRST_TRIGGER_NS:.4f}")
    print(f"model_pull_k = {model.pull_k:.4f}")
    print(f"model_follower_ps = {1e12 * model.follower_s:.1f}")
    print(f"model_diff_mv = {first['model_diff_mv']:.4f}")
    if second:
        print(f"second_amplitude_ratio = {other['result'].amplitude_ratio:.5f}")
        print(f"second_rms_error_pct = {other['result'].rms_error_pct:.4f}")
        print(f"second_timing_error_ps = {other['timing_ps']:.2f}")
        print(f"second_model_diff_mv = {other['model_diff_mv']:.4f}")


if __name__ == "__main__":
    run_command(main, "capture")
