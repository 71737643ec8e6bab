import numpy as np
import pytest

from vetrel import settle


def test_diode_currents_add_node_charge_from_the_top():
    # output 10 nA; node 2 gains 1 nA, node 1 loses 2 nA
    currents = settle.diode_currents(10e-9, np.array([-2e-9, 1e-9]))
    assert currents == pytest.approx([9e-9, 11e-9, 10e-9])


def test_newton_step_balances_a_linear_chain():
    # three devices, each linear about the preset with the slope that its own current implies
    thermal = settle.SLOPE_FACTOR * settle.BOLTZMANN_OVER_Q * 300.15
    volts = np.array([0.0, 0.30, 0.70, 1.0])
    diode = np.array([12e-9, 8e-9, 10e-9])
    slope = diode / thermal

    def device_currents(v):
        return diode - slope * (np.diff(v) - np.diff(volts))

    node_currents = diode[:-1] - diode[1:]
    settled = volts.copy()
    settled[1:3] += settle.newton_step(node_currents, settle.device_slopes(diode, 27.0))
    balanced = device_currents(settled)
    assert balanced == pytest.approx([balanced[0]] * 3, rel=1e-9)
    assert settled[1] > volts[1]


def test_newton_step_sign_follows_the_drift():
    # node 1 gains charge: its preset must rise
    diode = np.array([11e-9, 10e-9])
    step = settle.newton_step(np.array([1e-9]), settle.device_slopes(diode, 27.0))
    assert step[0] > 0


def test_newton_step_is_limited():
    step = settle.newton_step(np.array([1e-6]), settle.device_slopes(np.array([5e-9, 5e-9]), 27.0))
    assert step[0] == pytest.approx(settle.STEP_LIMIT)


def test_secant_scale_known_answer():
    # the devices are three times steeper than the model says
    model = np.array([1e-7, 2e-7])
    before = (np.array([0.10, 0.20]), np.array([10e-9, 10e-9]))
    after = (np.array([0.101, 0.199]), before[1] - 3 * model * np.array([0.001, -0.001]))
    assert settle.secant_scale(before, after, model) == pytest.approx(3.0)


def test_secant_scale_is_clipped_and_skips_still_devices():
    model = np.array([1e-7])
    assert settle.secant_scale((np.array([0.1]), np.array([1e-9])), (np.array([0.1]), np.array([5e-9])), model) == 1.0
    steep = (np.array([0.101]), np.array([1e-9 - 1e3 * 1e-7 * 0.001]))
    assert settle.secant_scale((np.array([0.1]), np.array([1e-9])), steep, model) == 20.0


def test_allowed_drift_floor_and_share():
    assert settle.allowed_drift(1e-9) == pytest.approx(0.1e-9)
    assert settle.allowed_drift(-600e-9) == pytest.approx(3e-9)


def test_settle_stops_when_drift_is_small(tmp_path, monkeypatch):
    calls = []

    def fake_run(deck, folder, name, wanted):
        calls.append(name)
        values = {"iout": 5e-9}
        for index in (1, 2):
            values.update({f"early{index}": 0.3 * index, f"late{index}": 0.3 * index, f"mean{index}": 0.3 * index})
        return values

    monkeypatch.setattr(settle.ngspice, "run", fake_run)
    result = settle.settle(lambda presets, cycles: "", ["a", "b"], 1.0, tmp_path, "t", 27.0, log=lambda text: None)
    assert result.current == pytest.approx(5e-9)
    assert result.runs == 1 and calls == ["t_1"]


def drifting_run(deck, folder, name, wanted):
    """A run whose nodes drift by 10 mV every time."""
    values = {"iout": 5e-9}
    for index in (1, 2):
        values.update({f"early{index}": 0.3, f"late{index}": 0.31, f"mean{index}": 0.3})
    return values


def test_settle_reports_drift_it_could_not_remove(tmp_path, monkeypatch):
    monkeypatch.setattr(settle.ngspice, "run", drifting_run)
    result = settle.settle(lambda presets, cycles: "", ["a", "b"], 1.0, tmp_path, "t", 27.0, runs=2, log=lambda text: None)
    assert result.runs == 2 and result.drift_worth > settle.allowed_drift(5e-9)


def test_settle_runs_longer_when_drift_stalls(tmp_path, monkeypatch):
    cycles_seen = []
    monkeypatch.setattr(settle.ngspice, "run", drifting_run)
    settle.settle(lambda presets, cycles: cycles_seen.append(cycles) or "", ["a", "b"], 1.0, tmp_path, "t", 27.0,
                  runs=4, log=lambda text: None)
    assert cycles_seen == [250, 250, 500, 1000]
