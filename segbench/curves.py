"""Datasheet curves: bench runs outside CI, then one PNG a curve in doc/."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss_cold", "ff_hot")
DATASHEET = "benches/datasheet.toml"
SEGTRACE = "signoff/segtrace.toml"
DRAWN = ("sampler", "follower_pair", "delay_cell")
LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")


def bench_runs():
    """Every run that the curves take, as (folder, configuration, bench, corner, sweep)."""
    runs = []
    for corner in CORNERS:
        runs += [
            (f"track_{corner}", DATASHEET, "track_curve", corner, None),
            (f"flatness_{corner}", SEGTRACE, "flatness", corner, None),
            (f"noise_{corner}", DATASHEET, "noise_split", corner, "temp=125"),
            (f"linearity_{corner}", DATASHEET, "linearity_curve", corner, None),
            (f"loop_{corner}", DATASHEET, "loop_curve", corner, None),
        ]
    runs.append(("delay_tt", SEGTRACE, "delay", "tt", "vplage_set=1.6,1.2"))
    return runs


def simulate(runs_dir, run):
    name, config, bench, corner, sweep = run
    out = runs_dir / name
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", str(out)]
    if sweep:
        command += ["--at", sweep]
    result = subprocess.run(command, capture_output=True, text=True)
    print("\n".join([" ".join(command), result.stdout.strip(), result.stderr.strip()]).strip(), flush=True)
    return name, result.returncode


class Run:
    """One bench run's folder: its log's figures, its written curves and its netlist."""

    def __init__(self, folder, bench=None, where="*"):
        self.name = Path(folder).name
        logs = sorted(Path(folder).glob(f"spec/{bench or '*'}/{where}/run.log"))
        if not logs:
            raise SystemExit(f"no run of {bench or 'a bench'} under {folder}")
        self.path = logs[0].parent
        self.log = logs[0].read_text(errors="replace")
        self.figures = {}
        for line in self.log.splitlines():
            match = FIGURE.match(line)
            if match:
                self.figures[match.group(1)] = float(match.group(2))
        self.extracted = []
        cells = self.path / "cells.spice"
        if cells.exists():
            self.extracted = re.findall(r"^\* (\w+), extracted", cells.read_text(), re.M)

    def figure(self, name):
        if name not in self.figures:
            raise SystemExit(f"{self.path}: no figure {name}")
        return self.figures[name]

    def table(self, name):
        path = self.path / name
        if not path.exists():
            raise SystemExit(f"{self.path}: no curve {name}")
        return np.loadtxt(path, ndmin=2)


def netlist_note(runs):
    extracted = sorted({cell for run in runs for cell in run.extracted})
    if not extracted:
        return "schematic"
    return ", ".join(cell.replace("_", " ") for cell in extracted) + " extracted, other cells schematic"


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def finish(figure, path, source):
    width, height = figure.get_size_inches()
    lines = textwrap.wrap(source, int(width * 19))
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, (0.02 + 0.11 * len(lines)) / height, 1, 1))
    figure.savefig(path, dpi=100)
    print(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


def track_plot(runs_dir, path):
    plt = pyplot()
    figure, axes = plt.subplots(1, 3, figsize=(8, 3), sharey=True)
    runs = []
    for axis, corner in zip(axes, CORNERS):
        run = Run(runs_dir / f"track_{corner}", "track_curve")
        runs.append(run)
        for level, style in (("0.3", ":"), ("1.2", "-"), ("1.4", "--")):
            data = run.table(f"track_vin{level}")
            axis.semilogx(data[:, 0] / 1e9, 20 * np.log10(data[:, 1]), style, color=COLORS[corner], label=f"VIN {level} V")
        axis.axhline(-3, color="0.5", linewidth=0.8)
        axis.axvline(2, color="0.5", linewidth=0.8, linestyle="--")
        axis.set_xlim(0.1, 30)
        axis.set_ylim(-12, 1)
        axis.set_xlabel("frequency (GHz)")
        axis.set_title(f"{corner}, -3 dB at {run.figure('bandwidth_ghz'):.2f} GHz (lowest)")
        axis.legend(loc="lower left")
    axes[0].set_ylabel("hold_main / EMF (dB)")
    finish(figure, path, f"track bench, runs {', '.join(run.name for run in runs)}; {netlist_note(runs)}")


def model_ratio(frequencies, bandwidth_hz, pull_k, follower_s):
    """The model's reading amplitude over the 2.5 MHz tone's, from eight samples 45 degrees apart."""
    from segtrace.model import ProbeModel, tone

    model = ProbeModel(bandwidth_hz=bandwidth_hz, pull_k=pull_k, follower_s=follower_s)
    phases = np.exp(-1j * np.pi / 4 * np.arange(8))

    def amplitude(frequency):
        times = 1e-6 + np.arange(8) / (8 * frequency)
        held = model.tracked(tone(0.1, 1.2, frequency), times)
        return abs(held @ phases) / 4

    slow = amplitude(2.5e6)
    return np.array([amplitude(frequency) / slow for frequency in frequencies])


def flatness_plot(runs_dir, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6, 3.4))
    tones = np.array([42.5, 202.5, 502.5])
    frequencies = np.linspace(50, 500, 46)
    runs = []
    for corner in CORNERS:
        run = Run(runs_dir / f"flatness_{corner}", "flatness")
        track = Run(runs_dir / f"track_{corner}", "track_curve")
        runs += [run, track]
        ratios = [run.figure(name) for name in ("ratio_42", "ratio_202", "ratio_502")]
        pull_k, follower_ps = run.figure("pull_k"), run.figure("follower_ps")
        bandwidth_ghz = track.figure("bandwidth_at_vref_ghz")
        model = model_ratio(frequencies * 1e6, bandwidth_ghz * 1e9, pull_k, follower_ps * 1e-12)
        axis.plot(tones, ratios, "o", color=COLORS[corner], label=f"{corner}, transistors")
        axis.plot(frequencies, model, "-", color=COLORS[corner], linewidth=1,
                  label=f"{corner}, model (k {pull_k:.3f}, {follower_ps:.0f} ps, {bandwidth_ghz:.2f} GHz)")
    for limit in (0.97, 1.03):
        axis.axhline(limit, color="0.5", linewidth=0.8, linestyle="--")
    axis.set_xlabel("tone (MHz)")
    axis.set_ylabel("amplitude over the 2.5 MHz tone's")
    axis.set_ylim(0.94, 1.04)
    axis.legend(fontsize=6.5, ncol=2, loc="lower right")
    names = ", ".join(run.name for run in runs if run.name.startswith("flatness"))
    finish(figure, path, f"flatness bench, runs {names}, with the track bench's bandwidth at VIN 1.2 V; "
                         f"{netlist_note(runs)}; lines from the model")


def read_raw(path):
    """Names and values of a one-point ASCII raw file."""
    lines = Path(path).read_text().splitlines()
    start = lines.index("Variables:") + 1
    end = next(index for index, line in enumerate(lines) if line.startswith("Values:"))
    names = [line.split("\t")[2] for line in lines[start:end]]
    tokens = " ".join(lines[end + 1:]).split()[1:]
    return dict(zip(names, (float(token) for token in tokens)))


CONTRIBUTORS = (
    ("xamp.xnetwork.", "difference network"),
    ("xamp.xopamp.", "opamp"),
    ("xamp.xtrim.", "trim DAC"),
    ("xfollow.", "followers"),
    ("xsample_", "both samplers in hold"),
    ("xbias.", "bias"),
    ("xvref_", "VREF branches"),
    ("xcap_vref", "VREF branches"),
)


def noise_split(run):
    """Input-referred uV rms by contributor, kT/C of both holds first, from the hold-mode summary."""
    raw = read_raw(run.path / "noise_split.raw")
    output = {name[len("v(onoise_total_"):-1]: value for name, value in raw.items()
              if name.startswith("v(onoise_total_")}
    leaves = [name for name in output if not any(other.startswith(name + "_") for other in output)]
    total = raw["v(onoise_total)"]
    summed = math.sqrt(sum(output[name] ** 2 for name in leaves))
    if abs(summed / total - 1) > 0.01:
        raise SystemExit(f"{run.path}: contributors sum to {summed:.4g} V against a total of {total:.4g} V")
    gain = run.figure("ac1.gain")
    split = {"kT/C, both holds": run.figure("ktc_uv")}
    for name in leaves:
        device = name.split(".", 1)[1] if "." in name else name
        group = next((label for prefix, label in CONTRIBUTORS if device.startswith(prefix)), "50 ohm sources")
        split[group] = split.get(group, 0.0) + (output[name] / gain * 1e6) ** 2
    for group in split:
        if group != "kT/C, both holds":
            split[group] = math.sqrt(split[group])
    return split


def noise_plot(runs_dir, path):
    plt = pyplot()
    runs = [Run(runs_dir / f"noise_{corner}", "noise_split") for corner in CORNERS]
    splits = [noise_split(run) for run in runs]
    groups = sorted(splits[0], key=lambda group: -splits[0][group])
    figure, axis = plt.subplots(figsize=(6, 3.4))
    height = 0.25
    for index, (corner, run, split) in enumerate(zip(CORNERS, runs, splits)):
        places = np.arange(len(groups)) + (index - 1) * height
        axis.barh(places, [split.get(group, 0.0) for group in groups], height, color=COLORS[corner],
                  label=f"{corner}: estimate {run.figure('estimate_uv'):.1f} uV")
    axis.set_yticks(np.arange(len(groups)), groups)
    axis.invert_yaxis()
    axis.set_xlabel("input-referred noise per sample at 125 C (uV rms)")
    axis.legend(loc="lower right")
    finish(figure, path, f"noise bench with every device's summary, runs {', '.join(run.name for run in runs)} at 125 C; "
                         f"{netlist_note(runs)}; kT/C by formula, an estimate")
    return dict(zip(CORNERS, splits))


def linearity_plot(runs_dir, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6, 3.2))
    runs = []
    for corner in CORNERS:
        run = Run(runs_dir / f"linearity_{corner}", "linearity_curve")
        runs.append(run)
        data = run.table("linearity_levels")
        axis.plot(data[:, 0], 1e3 * data[:, 1], "o-", color=COLORS[corner], markersize=3,
                  label=f"{corner}: gain {run.figure('gain'):.4f}, {run.figure('deviation_mv'):.2f} mV")
    for limit in (-8, 8):
        axis.axhline(limit, color="0.5", linewidth=0.8, linestyle="--")
    axis.set_xlabel("VIN (V)")
    axis.set_ylabel("VOUT less the best-fit line (mV)")
    axis.set_ylim(-12, 9)
    axis.legend(loc="lower center", ncol=3, fontsize=6)
    finish(figure, path, f"linearity bench, last of four samples a level, runs {', '.join(run.name for run in runs)}; "
                         f"{netlist_note(runs)}")


def aperture_plot(folder, path):
    plt = pyplot()
    run = Run(folder, "aperture")
    data = run.table("aperture_levels")
    order = np.argsort(data[:, 0])
    level = data[order, 0]
    figure, (instant, pedestal) = plt.subplots(1, 2, figsize=(7, 3))
    instant.plot(level, data[order, 1], "o-", label="rising")
    instant.plot(level, data[order, 3], "s-", label="falling")
    instant.set_xlabel("VIN at the crossing (V)")
    instant.set_ylabel("effective instant less gate fall (ps)")
    instant.set_title("aperture on the 100 MHz tone")
    instant.legend()
    pedestal.plot(level, data[order, 5], "o-", color="tab:gray")
    pedestal.set_xlabel("VIN, DC (V)")
    pedestal.set_ylabel("held less VIN (mV)")
    pedestal.set_title("pedestal of the main sampler")
    finish(figure, path, f"aperture bench, run {run.name} at tt, 1 ps steps at 1.2 V "
                         f"(aperture_fine_ps {run.figure('aperture_fine_ps'):.2f}); {netlist_note([run])}")


DELAY_POINT = re.compile(r"^vanalog ([-0-9.e]+) V: ([-0-9.e]+) ns$", re.M)


def delay_plot(runs_dir, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6, 3.2))
    runs = []
    for vplage, use in (("1.6", "capture"), ("1.2", "coarse")):
        run = Run(runs_dir / "delay_tt", "delay", f"*vplage_set_{vplage}")
        runs.append(run)
        run.figure("monotonic_span_ns")
        points = np.array([(float(level), float(delay)) for level, delay in DELAY_POINT.findall(run.log)])
        axis.plot(points[:, 0], points[:, 1], "o-", markersize=3, label=f"VPLAGE {vplage} V ({use})")
    axis.set_xlabel("VANALOG (V)")
    axis.set_ylabel("TRIG to gate fall (ns)")
    axis.legend()
    finish(figure, path, f"delay bench at tt, one trigger a point, run {runs[0].name} at both VPLAGE; "
                         f"{netlist_note(runs)}")


def offset_plot(folder, path):
    """Offset before and after trim per mismatch sample, from a signoff run's values file."""
    plt = pyplot()
    found = sorted(Path(folder).rglob("values.csv"))
    if not found:
        raise SystemExit(f"no values.csv under {folder}")
    readings = {}
    for values in found:
        with open(values, newline="") as handle:
            for row in csv.DictReader(handle):
                if row["row"] in ("offset", "offset_untrimmed"):
                    readings.setdefault(row["row"], {})[row["where"]] = float(row["value"])
    if "offset" not in readings or "offset_untrimmed" not in readings:
        raise SystemExit(f"{folder}: no offset rows in its values")
    temperatures = sorted({temperature(where) for where in readings["offset"]})
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for index, temp in enumerate(temperatures):
        wheres = [where for where in readings["offset"] if temperature(where) == temp]
        after = [readings["offset"][where] for where in wheres]
        before = [readings["offset_untrimmed"].get(where, math.nan) for where in wheres]
        spread = np.linspace(-0.15, 0.15, len(wheres)) if len(wheres) > 1 else np.zeros(1)
        axis.plot(2 * index + spread, before, "o", color="tab:gray", markersize=3,
                  label="before trim (code 16)" if index == 0 else None)
        axis.plot(2 * index + 0.6 + spread, after, "o", color="tab:blue", markersize=3,
                  label="trimmed at 27 C" if index == 0 else None)
    for limit in (-10, 10):
        axis.axhline(limit, color="0.5", linewidth=0.8, linestyle="--")
    axis.set_xticks([2 * index + 0.3 for index in range(len(temperatures))], [f"{temp:g} C" for temp in temperatures])
    axis.set_ylabel("offset at VIN 1.2 V (mV)")
    axis.legend(fontsize=7)
    extracted = sorted({cell for cells in Path(folder).rglob("cells.spice")
                        for cell in re.findall(r"^\* (\w+), extracted", cells.read_text(), re.M)})
    netlist = (", ".join(cell.replace("_", " ") for cell in extracted) + " extracted, other cells schematic"
               if extracted else "schematic")
    samples = len(readings["offset"]) // max(1, len(temperatures))
    finish(figure, path, f"offset bench at tt, {samples} mismatch samples at each temperature, run {Path(folder).name}; "
                         f"{netlist}")


def temperature(where):
    match = re.search(r"temp=([-0-9.]+)", where)
    return float(match.group(1)) if match else math.nan


def loop_plot(runs_dir, path):
    plt = pyplot()
    figure, axes = plt.subplots(2, 2, figsize=(8, 4.6), sharex=True)
    runs = []
    for corner in CORNERS:
        run = Run(runs_dir / f"loop_{corner}", "loop_curve")
        runs.append(run)
        for column, (loop, margin) in enumerate((("amp", "phase_margin_deg"), ("trim", "trim_phase_margin_deg"))):
            for level, style in (("0.3", "-"), ("1.4", "--")):
                data = run.table(f"{loop}_loop_vin{level}")
                label = f"{corner}, VIN {level} V" + (f" (margin {run.figure(margin):.1f} deg)" if level == "0.3" else "")
                axes[0, column].semilogx(data[:, 0], data[:, 1], style, color=COLORS[corner], label=label)
                axes[1, column].semilogx(data[:, 0], data[:, 3], style, color=COLORS[corner])
    for column, title in enumerate(("output amplifier loop", "trim DAC loop")):
        axes[0, column].set_title(title)
        axes[0, column].axhline(0, color="0.5", linewidth=0.8)
        axes[0, column].set_ylabel("loop gain (dB)")
        axes[0, column].set_ylim(-60, 100)
        axes[1, column].axhline(-180, color="0.5", linewidth=0.8)
        axes[1, column].set_ylabel("phase (deg)")
        axes[1, column].set_ylim(-270, 10)
        axes[1, column].set_xlabel("frequency (Hz)")
        axes[0, column].legend(fontsize=6)
    finish(figure, path, f"stability bench by injection, runs {', '.join(run.name for run in runs)}; "
                         f"{netlist_note(runs)}; margins are the lower of VIN 0.3 and 1.4 V")


def layout_pictures(layout_dir, doc_dir):
    """One picture a drawn cell, from its GDS through KLayout's own view (runs under KLayout's Python)."""
    import klayout.lay as lay

    for cell_name in DRAWN:
        view = lay.LayoutView()
        view.load_layout(str(Path(layout_dir) / f"{cell_name}.gds"), True)
        view.load_layer_props(str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_PROPERTIES))
        view.max_hier()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        cell_box = view.active_cellview().cell.dbbox()
        box = cell_box.enlarged(0.03 * cell_box.width(), 0.03 * cell_box.width())
        view.zoom_box(box)
        width = 900
        height = max(200, min(900, int(width * box.height() / box.width())))
        path = Path(doc_dir) / f"layout_{cell_name}.png"
        view.save_image(str(path), width, height)
        print(f"wrote {path} ({os.path.getsize(path) // 1024} kB), {cell_box.width():.2f} by {cell_box.height():.2f} um")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m segbench.curves")
    parser.add_argument("--runs", default="build/signoff/curves", help="folder of the curves' bench runs")
    parser.add_argument("--aperture", default="build/signoff/aperture", help="the aperture run of datasheet-runs")
    parser.add_argument("--offset", default="build/signoff/segtrace", help="a signoff run that holds the offset rows")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--plot-only", action="store_true", help="plot from the runs already there")
    parser.add_argument("--layouts", action="store_true", help="only draw the layouts, under KLayout's Python")
    arguments = parser.parse_args()
    doc = Path(arguments.doc)

    if arguments.layouts:
        layout_pictures("build/layout", doc)
        return

    # signoff sim exits 1 where a row is missed as well as where a run fails, so a run is
    # judged by what the plots find in it: every figure and curve that they need must be there
    runs_dir = Path(arguments.runs)
    if not arguments.plot_only:
        with ThreadPoolExecutor(max_workers=2) as pool:
            for name, code in pool.map(lambda run: simulate(runs_dir, run), bench_runs()):
                if code:
                    print(f"{name}: signoff sim exited {code}")

    track_plot(runs_dir, doc / "track_response.png")
    flatness_plot(runs_dir, doc / "equivalent_time_response.png")
    for corner, split in noise_plot(runs_dir, doc / "noise_budget.png").items():
        print(f"{corner}: " + ", ".join(f"{group} {value:.1f}" for group, value in split.items()))
    linearity_plot(runs_dir, doc / "transfer_error.png")
    delay_plot(runs_dir, doc / "delay_curves.png")
    loop_plot(runs_dir, doc / "loop_gain.png")

    missing = []
    for name, plot, source in (("aperture", aperture_plot, arguments.aperture), ("offset", offset_plot, arguments.offset)):
        try:
            plot(Path(source), doc / f"{name}.png")
        except SystemExit as error:
            missing.append(f"{name}: {error}")

    python = os.environ.get("PYTHON_EXE", "python3")
    if subprocess.run([python, "-m", "segbench.curves", "--layouts", "--doc", str(doc)]).returncode:
        missing.append(f"layouts: {python} could not draw them")
    if missing:
        sys.exit("not drawn: " + "; ".join(missing))


if __name__ == "__main__":
    main()
