"""Stress bench: the largest voltages across the hv devices of the whole macro during a capture."""

import re
from pathlib import Path

import numpy as np

from .bench import FIRST_TRIGGER_NS, TRIGGER_PERIOD_NS, macro_body, tone_on, transient
from .spice import Corner, Session, SimulationError, run_command

CAPTURE_VPLAGE = 1.6
VANALOG_STEPS = (0.6, 0.6, 1.2, 1.8)

# a device line of ngspice's expanded listing: number, name, drain, gate, source, bulk, model
_DEVICE = re.compile(r"^\s*\d+\s*:\s*(n\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+:sg13g2_hv_([np])mos_psp\b", re.M)
TERMINALS = ("drain", "gate", "source", "bulk")
PAIRS = {"gate_source": ("gate", "source"), "gate_drain": ("gate", "drain"), "drain_source": ("drain", "source")}


def hv_devices(listing):
    """Each hv MOS of an expanded listing as (name, kind, {terminal: node})."""
    devices = [(name, kind, dict(zip(TERMINALS, nodes)))
               for name, *nodes, kind in _DEVICE.findall(listing)]
    if not devices:
        raise SimulationError("the expanded listing holds no hv MOS device")
    return devices


def stress(devices, waveforms):
    """The largest magnitude of each terminal pair over the run, with the device that reaches it.

    waveforms maps a node to its samples on a shared time base; ground is node 0."""
    worst = {pair: (0.0, None) for pair in PAIRS}
    for name, _, nodes in devices:
        for pair, (first, second) in PAIRS.items():
            try:
                across = np.abs(np.asarray(waveforms[nodes[first]]) - np.asarray(waveforms[nodes[second]]))
            except KeyError as missing:
                raise SimulationError(f"no waveform for node {missing} of {name}") from None
            if across.size == 0 or not np.all(np.isfinite(across)):
                raise SimulationError(f"empty or broken waveform across {pair} of {name}")
            if across.max() > worst[pair][0]:
                worst[pair] = (float(across.max()), name)
    return worst


def read_columns(path, names):
    """Waveforms from an ngspice wrdata file, a time and a value column for each vector."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * len(names):
        raise SimulationError(f"{Path(path).name} has {table.shape[1]} columns for {len(names)} vectors")
    return {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def main():
    corner = Corner()
    body = macro_body(corner, list(VANALOG_STEPS), CAPTURE_VPLAGE)
    with Session(corner, "stress", "segtrace device stress", body) as session:
        session.command("save all")
        tone_on(session)
        transient(session, FIRST_TRIGGER_NS + len(VANALOG_STEPS) * TRIGGER_PERIOD_NS)
        devices = hv_devices(session.command("listing e"))
        nodes = sorted({node for _, _, terminals in devices for node in terminals.values()} - {"0"})
        waveforms = {}
        for start in range(0, len(nodes), 40):
            names = nodes[start:start + 40]
            path = corner.folder / f"stress{start // 40}.txt"
            session.command(f"wrdata {path} " + " ".join(f"v({name})" for name in names))
            waveforms.update(read_columns(path, names))
        if nodes:
            waveforms["0"] = np.zeros_like(waveforms[nodes[0]])

    worst = stress(devices, waveforms)
    print(f"hv_devices = {len(devices)}")
    for pair, (volts, name) in worst.items():
        print(f"# {pair} highest on {name}")
        print(f"{pair}_max_v = {volts:.4f}")


if __name__ == "__main__":
    run_command(main, "stress")
