"""Whole circuit in normal mode: RF charges the storage capacitor until power-good rises."""

from .. import decks, ngspice, rf, settle
from . import sensitivity

INPUT_DBM = -18.0
START_VOLTS = 0.88
CYCLES = 2000
RISE_VOLTS = 0.25
RISE_SHARE = 0.5
STOP_VOLTS = 0.9
LOAD_OHMS = 1e9
BOARD_FARADS = 1e-9
PG_BOARD_LOAD = "cpg pg 0 2p"
PG_BOARD_FARADS = 2e-12


def estimate_current(signoff, folder, code):
    """One unsettled held run at 0.95 V: enough to size the scaled capacitor."""
    make, nodes, draw = decks.held(signoff, INPUT_DBM, code, vout=0.95, folder=folder)
    presets = {node: 0.95 * index / (len(nodes) + 1) for index, node in enumerate(nodes, 1)}
    values = ngspice.run(make(presets, 250), folder, "estimate", ["iout"])
    return values["iout"] - draw


def storage_farads(current, seconds):
    """Capacitor that the net current lifts by RISE_VOLTS in the given time, within 0.5 to 200 pF."""
    if current <= 0:
        raise ValueError(f"the chain delivers {current * 1e9:.3f} nA at 0.95 V, so nothing charges")
    return min(max(current * seconds / RISE_VOLTS, 0.5e-12), 200e-12)


def scaled_pg_load(body, farads):
    """The circuit's lines with the board's load on PG scaled by the storage capacitor's ratio to 1 nF."""
    if body.count(PG_BOARD_LOAD) != 1:
        raise ValueError(f"the circuit has no single line '{PG_BOARD_LOAD}' to scale")
    # Scale the PG load with the storage, because 2 pF on PG beside a few picofarads of storage
    # pulls VOUT down by a third as PG rises, where the board's 1 nF loses 2 mV.
    return [f"cpg pg 0 {PG_BOARD_FARADS * farads / BOARD_FARADS:.4e}" if line == PG_BOARD_LOAD else line
            for line in body]


def deck(signoff, code, farads, state):
    body, nodes = decks.circuit(signoff, decks.straps(code), True)
    body = scaled_pg_load(body, farads)
    end = CYCLES * rf.PERIOD
    lines = decks.head("normal mode charge to power-good", signoff)
    lines += [".option method=trap"] + body + rf.antenna_lines(INPUT_DBM)
    lines += [f"cstore vout esr {farads:.4e}", "resr esr 0 0.1", f"rload vout 0 {LOAD_OHMS:g}"]
    chain = {node: START_VOLTS * index / (len(nodes) + 1) for index, node in enumerate(nodes, 1)}
    lines.append(decks.preset_line(state, {"vout": START_VOLTS, **chain}))
    lines.append(f".tran {rf.PERIOD / 20:.6e} {end:.6e} 0 {rf.PERIOD / 50:.6e}")
    # Stop once PG is well up, because the rest of the run would only ride the clamp.
    lines += [".control", "save v(vout) v(pg)", f"stop when v(pg) > {STOP_VOLTS}", "run",
              "let half = v(pg) - 0.5 * v(vout)",
              f"meas tran pg_low max v(pg) from=0 to={10 * rf.PERIOD:.6e}",
              "meas tran tpg when half=0 rise=1",
              "meas tran pg_rise find v(vout) when half=0 rise=1",
              "let vout_end = v(vout)[length(v(vout)) - 1]",
              "let cycles_run = time[length(time) - 1] / " + f"{rf.PERIOD:.6e}",
              "echo vout_end = $&vout_end", "echo cycles_run = $&cycles_run",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    signoff = ngspice.environment()
    folder = signoff["SIGNOFF_DIR"]
    code = sensitivity.choose_code(signoff, folder)
    current = estimate_current(signoff, folder, code) - 0.95 / LOAD_OHMS
    farads = storage_farads(current, RISE_SHARE * CYCLES * rf.PERIOD)
    print(f"system: {current * 1e9:.2f} nA net at 0.95 V, storage capacitor scaled to {farads * 1e12:.2f} pF", flush=True)
    state = decks.quiescent(signoff, folder, "quiescent_start", code, START_VOLTS)
    values = ngspice.run(deck(signoff, code, farads, state), folder, "charge",
                         ["pg_low", "tpg", "pg_rise", "vout_end", "cycles_run"])
    print(f"system: PG low at start {values['pg_low']:.3f} V, rises at {values['tpg'] * 1e6:.3f} us, "
          f"run stopped after {values['cycles_run']:.0f} cycles at VOUT {values['vout_end']:.3f} V")
    if values["pg_low"] > 0.2:
        raise ngspice.SimulationError(f"PG starts at {values['pg_low']:.3f} V, not low")
    print(f"storage_pf = {farads * 1e12:.3f}")
    print(f"pg_rise_v = {values['pg_rise']:.4f}")


if __name__ == "__main__":
    ngspice.main("system", main)
