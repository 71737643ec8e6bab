"""-6 dBm arriving on a charged storage capacitor: settled VOUT and sg13_lv stress."""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import decks, netlist, ngspice, raw, rf
from . import sensitivity

INPUT_DBM = -6.0
CYCLES = 2000
SETTLED_CYCLES = 200
START = 20e-9
UNREFERENCED_VOLTS = 1.40
# a supply of a few hundred nanoamps, as a chain well above sensitivity gives
CHARGE_VOLTS = 1.6
CHARGE_OHMS = 2e6
CHARGE_END = 60e-3
# V/s, which is mV/ms
CHARGE_DRIFT = 1.0
STORAGE = ["cstore vout esr 1n", "resr esr 0 0.1"]
# forward current of the pad's ESD diode to VSS, anode on VSS
ESD_CURRENT = "@d.xtank.xesdlow.diodevss_2kv[id]"


def circuit(code):
    """Tank, chain, test drive, detector and clamp.

    The test mux, buffer and I/O see no RF and nothing but VOUT and unpowered rails, so no terminal pair in them can
    exceed VOUT, which the stress figure includes. Their nanoamp draw is nothing against the clamp current.
    """
    body, nodes = decks.circuit(None, decks.straps(code), False)
    return body + ["xdrive 0 0 0 0 rfin 0 testdrive"], nodes


def lv_pairs(signoff, code):
    library = netlist.subcircuits(Path(signoff["SIGNOFF_NETLIST"]).read_text())
    return netlist.watched_pairs(library, circuit(code)[0])


def charged(signoff, folder, name, code):
    """The state that the clamp holds on a current-limited supply, as the board reaches it before a burst."""
    body, _ = circuit(code)
    lines = decks.head("charged state on a current-limited supply", signoff)
    lines += [".option method=gear reltol=1e-5 abstol=1e-15 trtol=1"] + body + rf.antenna_lines(None) + STORAGE
    lines += [f"vcharge charge 0 pwl(0 0 {decks.QUIESCENT_RAMP:g} {CHARGE_VOLTS})", f"rcharge charge vout {CHARGE_OHMS:g}"]
    lines += [f".tran 1u {CHARGE_END:g} 0 20u",
              f".meas tran vout_early find v(vout) at={CHARGE_END - 2e-3:g}",
              f".meas tran vout_late find v(vout) at={CHARGE_END:g}",
              ".control", "run", "set filetype=ascii", f"write {name}.raw", ".endc", ".end"]
    values = ngspice.run("\n".join(lines) + "\n", folder, name, ["vout_early", "vout_late"])
    drift = (values["vout_late"] - values["vout_early"]) / 2e-3
    print(f"{name}: clamp holds VOUT at {values['vout_late']:.4f} V on {CHARGE_VOLTS} V behind {CHARGE_OHMS / 1e6:g} Mohm, "
          f"drifting {drift:.3f} mV/ms", flush=True)
    if abs(drift) > CHARGE_DRIFT:
        raise ngspice.SimulationError(f"{name}: VOUT still drifts by {drift:.3f} mV/ms at the end of the charge")
    return raw.last_point(decks.quiescent_raw(folder, name))


def deck(signoff, code, pairs, state, presets=(), charging=False):
    body, nodes = circuit(code)
    vout = state["vout"]
    end = CYCLES * rf.PERIOD + START
    lines = decks.head(f"-6 dBm arrival from VOUT = {vout:.4f} V", signoff)
    # Gear here: trap stopped on 'timestep too small' at slow_cold, and the stress and clamp currents dwarf its error.
    lines += [".option method=gear interp"] + body + rf.antenna_lines(INPUT_DBM, start=START) + STORAGE
    if charging:
        lines += [f"vcharge charge 0 {CHARGE_VOLTS}", f"rcharge charge vout {CHARGE_OHMS:g}"]
    chain = {node: vout * index / (len(nodes) + 1) for index, node in enumerate(nodes, 1)}
    lines.append(decks.preset_line(state, {"vout": vout, **chain, **dict(presets)}))
    # The stress and the clamp current are large, so a step of T/50 serves here.
    lines.append(f".tran {rf.PERIOD / 40:.6e} {end:.6e} 0 {rf.PERIOD / 50:.6e}")
    settled = end - SETTLED_CYCLES * rf.PERIOD
    lines += [f".meas tran vout_max max v(vout) from={settled:.6e} to={end:.6e}",
              f".meas tran vout_peak max v(vout) from={START:.6e} to={end:.6e}",
              f".meas tran vout_min min v(vout) from={START:.6e} to={end:.6e}",
              f".meas tran vout_start avg v(vout) from={settled - 50 * rf.PERIOD:.6e} to={settled:.6e}",
              f".meas tran vout_end avg v(vout) from={end - 50 * rf.PERIOD:.6e} to={end:.6e}",
              f".meas tran rfin_max max v(rfin) from={START:.6e} to={end:.6e}",
              f".meas tran rfin_min min v(rfin) from={START:.6e} to={end:.6e}",
              f".meas tran esd_peak max {ESD_CURRENT} from={START:.6e} to={end:.6e}"]
    watched = sorted({node for pair in pairs for node in pair if node != "0"} | {"vout", "rfin"})
    lines += [".control", "save " + " ".join(f"v({node})" for node in watched) + f" {ESD_CURRENT}", "run"]
    lines += netlist.pair_measures(pairs) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def arrival(signoff, folder, name, code, pairs, state, presets=(), charging=False):
    wanted = ["vout_max", "vout_peak", "vout_min", "vout_start", "vout_end", "rfin_max", "rfin_min", "esd_peak"]
    wanted += [f"{kind}{index}" for index in range(len(pairs)) for kind in ("high", "low")]
    values = ngspice.run(deck(signoff, code, pairs, state, presets, charging), folder, name, wanted, minutes=80)
    worst, pair = netlist.stress(values, pairs)
    if values["vout_peak"] > worst:
        worst, pair = values["vout_peak"], ("vout", "0")
    slope = (values["vout_end"] - values["vout_start"]) / ((SETTLED_CYCLES - 50) * rf.PERIOD) * 1e-3
    print(f"{name}: VOUT {values['vout_min']:.3f} to {values['vout_peak']:.3f} V, RFIN {values['rfin_min']:.3f} to "
          f"{values['rfin_max']:.3f} V, pad ESD diode to VSS peaks at {values['esd_peak'] * 1e3:.3f} mA, "
          f"worst lv pair {pair[0]} to {pair[1]} at {worst:.3f} V", flush=True)
    return values, worst, slope


def main():
    signoff = ngspice.environment()
    folder = signoff["SIGNOFF_DIR"]
    code = sensitivity.choose_code(signoff, folder)
    pairs = lv_pairs(signoff, code)
    print(f"overvoltage: watching {len(pairs)} sg13_lv terminal pairs", flush=True)

    # Run the charged case beside the one with the reference not yet started.
    def charged_case():
        return arrival(signoff, folder, "charged", code, pairs, charged(signoff, folder, "charge_up", code),
                       charging=True)

    def unreferenced_case():
        # leave the supply unsettled: the clamp winds up against the held 1.40 V, and its nodes are preset below
        state = decks.quiescent(signoff, folder, "held_up", code, UNREFERENCED_VOLTS, body=circuit(code)[0],
                                settled=False)
        # Clear the reference and the clamp's reference-valid latch, as before the reference has started.
        unstarted = [("vref", 0.0), ("xclamp.sense", 0.0), ("xclamp.ok", 0.0), ("xclamp.okb", UNREFERENCED_VOLTS)]
        return arrival(signoff, folder, "unreferenced", code, pairs, state, unstarted)

    with ThreadPoolExecutor(2) as pool:
        charged_run = pool.submit(charged_case)
        cold = pool.submit(unreferenced_case)
        values, worst, slope = charged_run.result()
    print(f"rfin_max_v = {values['rfin_max']:.4f}")
    print(f"rfin_min_v = {values['rfin_min']:.4f}")
    print(f"esd_peak_ma = {values['esd_peak'] * 1e3:.4f}")
    print(f"vout_min_v = {values['vout_min']:.4f}")
    print(f"vout_peak_v = {values['vout_peak']:.4f}")
    print(f"vout_slope_mv_us = {slope:.4f}")
    print(f"lv_stress_v = {worst:.4f}")
    print(f"vout_max_v = {values['vout_max']:.4f}")

    # A failed unreferenced run leaves its own figures unprinted, so that only its rows fail.
    try:
        cold_values, cold_worst, _ = cold.result()
    except ngspice.SimulationError as error:
        print(f"overvoltage: unreferenced run failed, no cold_ figures: {error}", file=sys.stderr)
        return
    print(f"cold_rfin_max_v = {cold_values['rfin_max']:.4f}")
    print(f"cold_esd_peak_ma = {cold_values['esd_peak'] * 1e3:.4f}")
    print(f"cold_vout_max_v = {cold_values['vout_max']:.4f}")
    print(f"cold_lv_stress_v = {cold_worst:.4f}")


if __name__ == "__main__":
    ngspice.main("overvoltage", main)
