import numpy as np
import pytest

from segbench.bench import FIRST_TRIGGER_NS, TRIGGER_PERIOD_NS, substitute_params, timing_error_ps, vanalog_pwl
from segbench.spice import Corner, SimulationError, errors, values


def test_values_reads_meas_and_print_lines():
    text = "vout2               =  1.234500e+00\ncapture_mw = 4.1\nnoise: 3 points\nvout2 = 1.5\n"
    assert values(text) == {"vout2": 1.5, "capture_mw": 4.1}


def test_values_skips_garbled_numbers():
    assert values("count = 12x\ndone = 1\n") == {"done": 1.0}


@pytest.mark.parametrize("line", [
    "Error: measure  open3  :  failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08",
    "Error on line 12 :",
    "Unable to open input file x.spice",
])
def test_errors_find_failures(line):
    assert errors("ok line\n" + line + "\n")


def test_errors_ignore_plain_output():
    assert errors("Doing analysis at TEMP = 27.000000\nvout = 1.2\n") == []


def test_substitute_params_sets_each_value():
    text = ".param vanalog_set=0.5 vplage_set=0\n.param periods_set=3\n"
    done = substitute_params(text, {"vplage_set": 1.5, "periods_set": 6})
    assert ".param vanalog_set=0.5 vplage_set=1.5" in done
    assert ".param periods_set=6" in done


def test_substitute_params_missing_param_fails():
    with pytest.raises(SimulationError, match="no .param"):
        substitute_params(".param vanalog_set=0.5\n", {"vplage_set": 1})


def test_vanalog_moves_before_each_trigger():
    steps = [0.1, 0.2, 0.3]
    points = [(float(time[:-1]), float(value)) for time, value in zip(*[iter(vanalog_pwl(steps).split())] * 2)]
    times = [time for time, _ in points]
    assert times == sorted(times)
    for index in (1, 2):
        trigger = FIRST_TRIGGER_NS + index * TRIGGER_PERIOD_NS
        settled = [value for time, value in points if time <= trigger]
        assert settled[-1] == steps[index]
        assert [value for time, value in points if time < trigger - 20.0][-1] == steps[index - 1]


def test_corner_needs_signoff_environment():
    with pytest.raises(SimulationError, match="not run by signoff"):
        Corner({"SIGNOFF_CORNER": "tt"})


def test_timing_error_removes_one_constant():
    table = np.linspace(4.0, 16.0, 32)
    assert timing_error_ps(table + 3.3, table) == pytest.approx(0.0, abs=1e-9)


def test_timing_error_is_half_the_spread_of_the_departures():
    table = np.linspace(4.0, 16.0, 32)
    slope = table + 1.0 + 0.01 * (table - 4.0)
    assert timing_error_ps(slope, table) == pytest.approx(60.0)
    assert timing_error_ps(2 * table, table) == pytest.approx(6000.0)


def test_timing_error_catches_one_late_instant_in_either_place():
    table = np.linspace(4.0, 16.0, 32)
    for index in (0, 31):
        sampled = table.copy()
        sampled[index] += 0.1
        assert timing_error_ps(sampled, table) == pytest.approx(50.0)
        sampled[index] -= 0.2
        assert timing_error_ps(sampled, table) == pytest.approx(50.0)


@pytest.mark.parametrize("sampled", [np.array([1.0, 2.0]), np.array([1.0, np.nan, 3.0]), np.array([])])
def test_timing_error_refuses_missing_or_garbled_instants(sampled):
    with pytest.raises(SimulationError):
        timing_error_ps(sampled, np.array([1.0, 2.0, 3.0]))
