"""Periodic steady state of the rectifier chain with VOUT held."""
from dataclasses import dataclass

import numpy as np

from . import ngspice
from .rf import PERIOD

BOLTZMANN_OVER_Q = 8.617e-5
SLOPE_FACTOR = 0.9
SLOPE_FLOOR = 5e-9
STEP_LIMIT = 0.02
# coupling capacitor, device and well capacitance, wiring
NODE_FARADS = 0.275e-12
WINDOW_CYCLES = 100
# The runs resolve node drift to about 0.05 to 0.18 nA worth of current (reltol 1e-5), so a run counts as settled
# below 0.1 nA, or below 0.5% of the output where that is larger.
DRIFT_FLOOR = 0.1e-9
DRIFT_SHARE = 5e-3
# A run whose drift fell by less than a fifth is left to settle for twice as long, because what remains then
# decays with the chain's own slow time constant, which no preset step reaches.
STALL_SHARE = 0.8
MAX_CYCLES = 1000


@dataclass
class Settled:
    current: float
    drift_worth: float
    runs: int
    values: dict


def measures(nodes, cycles, source="vhold"):
    """Measure lines: mean current into the held source and each node's drift across the last window."""
    end = cycles * PERIOD
    lines = [f".meas tran iout avg i({source}) from={end - WINDOW_CYCLES * PERIOD:.6e} to={end:.6e}"]
    for index, node in enumerate(nodes, 1):
        lines += [f".meas tran early{index} avg v({node}) from={end - 150 * PERIOD:.6e} to={end - 100 * PERIOD:.6e}",
                  f".meas tran late{index} avg v({node}) from={end - 50 * PERIOD:.6e} to={end:.6e}",
                  f".meas tran mean{index} avg v({node}) from={end - WINDOW_CYCLES * PERIOD:.6e} to={end:.6e}"]
    return lines


def diode_currents(output, node_currents):
    """Mean current of each chain device, from the output current and the charge each node gained."""
    currents = [output]
    for gained in node_currents[::-1]:
        currents.append(currents[-1] + gained)
    return np.array(currents[::-1])


def device_slopes(diode, temp_c, scale=1.0):
    """Slope of each device's mean current against its DC drop: its current over n UT, with a floor.

    Near balance the forward and reverse charge of a device cancel, so its net current understates its slope. The
    floor and the scale, fitted from the runs themselves by secant_scale, cover that.
    """
    thermal = SLOPE_FACTOR * BOLTZMANN_OVER_Q * (temp_c + 273.15)
    return scale * np.maximum(np.abs(diode), SLOPE_FLOOR) / thermal


def newton_step(node_currents, slope, limit=STEP_LIMIT):
    """Node voltage changes that balance every device's current, each change within limit."""
    count = len(node_currents)
    jacobian = np.zeros((count, count))
    for row in range(count):
        jacobian[row, row] = -(slope[row] + slope[row + 1])
        if row > 0:
            jacobian[row, row - 1] = slope[row]
        if row < count - 1:
            jacobian[row, row + 1] = slope[row + 1]
    step = np.linalg.solve(jacobian, -np.asarray(node_currents))
    return np.clip(step, -limit, limit)


def secant_scale(before, after, model):
    """Median ratio of the measured slope of each device to the modelled one, between two runs.

    before and after are (drops, currents) of the devices; devices whose drop moved by under 0.2 mV are skipped.
    """
    drops = np.asarray(after[0]) - np.asarray(before[0])
    currents = np.asarray(after[1]) - np.asarray(before[1])
    moved = np.abs(drops) > 0.2e-3
    if not moved.any():
        return 1.0
    ratios = -currents[moved] / drops[moved] / np.asarray(model)[moved]
    return float(np.clip(np.median(ratios), 0.2, 20.0))


def allowed_drift(output):
    return max(DRIFT_FLOOR, DRIFT_SHARE * abs(output))


def settle(make_deck, nodes, vout, folder, name, temp_c, cycles=250, runs=5, log=print):
    """Run, correct the presets, and run again until no node drifts by more than tolerance worth of current.

    make_deck(presets, cycles) returns a deck that holds VOUT at vout and carries measures(nodes, cycles).
    """
    count = len(nodes) + 1
    presets = np.array([vout * index / count for index in range(1, count)])
    scale, previous, worth, last_worth = 1.0, None, float("inf"), float("inf")
    for run in range(1, runs + 1):
        if worth > STALL_SHARE * last_worth:
            cycles = min(2 * cycles, MAX_CYCLES)
        last_worth = worth
        wanted = ["iout"] + [f"{kind}{index}" for index in range(1, count) for kind in ("early", "late", "mean")]
        values = ngspice.run(make_deck(dict(zip(nodes, presets)), cycles), folder, f"{name}_{run}", wanted)
        drift = np.array([values[f"late{index}"] - values[f"early{index}"] for index in range(1, count)])
        node_currents = NODE_FARADS * drift / (WINDOW_CYCLES * PERIOD)
        output = values["iout"]
        worth = float(np.abs(node_currents).max())
        log(f"{name} run {run}: {cycles} cycles, output {output * 1e9:.3f} nA, largest node drift worth {worth * 1e9:.3f} nA")
        if worth <= allowed_drift(output):
            return Settled(output, worth, run, values)
        means = np.array([0.0] + [values[f"mean{index}"] for index in range(1, count)] + [vout])
        diode = diode_currents(output, node_currents)
        now = (np.diff(means), diode)
        if previous is not None:
            scale = secant_scale(previous, now, device_slopes(diode, temp_c))
        previous = now
        presets = means[1:-1] + newton_step(node_currents, device_slopes(diode, temp_c, scale))
    return Settled(output, worth, runs, values)
