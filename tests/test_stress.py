import numpy as np
import pytest

from segbench.spice import SimulationError
from segbench.stress import hv_devices, read_columns, stress

LISTING = """
   836 : n.xdut.xbias.xmn0.nsg13_hv_nmos ibias ibias 0 0 xdut.xbias.xmn0:sg13g2_hv_nmos_psp w=2e-06 l=2e-06
   840 : n.xdut.xamp.xmp1.nsg13_hv_pmos out gate vdda vdda xdut.xamp.xmp1:sg13g2_hv_pmos_psp w=4e-06
   841 : r.xdut.xnet.r1 a b 1000
"""


def test_listing_gives_each_hv_device_with_its_terminals():
    devices = hv_devices(LISTING)
    assert [(name, kind) for name, kind, _ in devices] == [
        ("n.xdut.xbias.xmn0.nsg13_hv_nmos", "n"), ("n.xdut.xamp.xmp1.nsg13_hv_pmos", "p")]
    assert devices[1][2] == {"drain": "out", "gate": "gate", "source": "vdda", "bulk": "vdda"}


def test_listing_without_devices_fails():
    with pytest.raises(SimulationError):
        hv_devices("   841 : r.xdut.xnet.r1 a b 1000\n")


def test_worst_pair_and_its_device():
    devices = hv_devices(LISTING)
    waveforms = {"0": np.zeros(3), "ibias": np.array([0.5, 0.6, 0.6]), "out": np.array([0.2, 3.3, 1.0]),
                 "gate": np.array([3.6, 0.0, 1.0]), "vdda": np.full(3, 3.3)}
    worst = stress(devices, waveforms)
    assert worst["gate_source"] == (pytest.approx(3.3), "n.xdut.xamp.xmp1.nsg13_hv_pmos")
    assert worst["gate_drain"] == (pytest.approx(3.4), "n.xdut.xamp.xmp1.nsg13_hv_pmos")
    assert worst["drain_source"] == (pytest.approx(3.1), "n.xdut.xamp.xmp1.nsg13_hv_pmos")
    # the same stress in the other order of devices
    assert stress(devices[::-1], waveforms) == worst


def test_a_node_without_waveform_fails():
    devices = hv_devices(LISTING)
    with pytest.raises(SimulationError):
        stress(devices, {"0": np.zeros(2), "ibias": np.zeros(2)})


def test_wrdata_columns_and_a_short_file(tmp_path):
    path = tmp_path / "stress.txt"
    path.write_text("0 1.0 0 2.0\n1e-9 1.5 1e-9 2.5\n")
    waveforms = read_columns(path, ["a", "b"])
    assert list(waveforms["b"]) == [2.0, 2.5]
    with pytest.raises(SimulationError):
        read_columns(path, ["a", "b", "c"])
