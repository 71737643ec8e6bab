"""Cold start at -6 dBm on the board's 1 nF: VOUT and sg13_lv stress until the clamp's latch has set.

The chain is a current source with its -6 dBm current against VOUT at each corner, so that the run can last the
tens of milliseconds that the reference-valid latch may take to set. The detector and the clamp run as on the board,
the test mux in normal mode.
"""
import os
from pathlib import Path

from .. import decks, netlist, ngspice, raw

# Current of tank, chain and test drive into a held VOUT at -6 dBm (A), trim code of most RFIN swing at 1.0 V,
# from doc/records/chain_6dbm.txt (make chain-6dbm). Below 1.1 V, where the held runs at slow_cold stop on 'timestep
# too small', the 1.1 V figure is used, which understates the rise rate early in the start.
CHAIN_AMPS = {
    "tt": [(1.1, 27.002e-6), (1.2, 26.822e-6), (1.3, 26.630e-6), (1.4, 26.430e-6), (1.5, 26.226e-6), (1.6, 26.014e-6)],
    "slow_cold": [(1.1, 24.744e-6), (1.2, 24.586e-6), (1.3, 24.405e-6), (1.4, 24.244e-6), (1.5, 24.049e-6),
                  (1.6, 23.854e-6)],
    "fast_hot": [(1.1, 29.438e-6), (1.2, 29.231e-6), (1.3, 28.991e-6), (1.4, 28.777e-6), (1.5, 28.529e-6),
                 (1.6, 28.295e-6)],
}
END = 40e-3
# VOUT counts as settled when it moves by less than this over the last 5 ms
SETTLED_VOLTS = 2e-3
# the specification's settled limit at -6 dBm
ABOVE_VOLTS = 1.32
BODY = ["cstore vout esr 1n", "resr esr 0 0.1", "rload vout 0 1g",
        "vsense_clamp vout vout_clamp 0",
        "xpgood vout vref ctap ptap pg 0 pgood",
        "xclamp vout_clamp vref ctap gate 0 clamp",
        "xmux vout vref ptap gate 0 0 0 0 0 mout 0 testmux",
        "xpg_pad pg 0 cparasitic c=100f"]


def chain_source(corner):
    if corner not in CHAIN_AMPS:
        raise ngspice.SimulationError(f"no -6 dBm chain current is recorded for corner {corner}")
    points = CHAIN_AMPS[corner]
    table = ", ".join(f"{volts:g}, {amps:.4g}" for volts, amps in [(-1.0, points[0][1])] + points + [(3.0, points[-1][1])])
    return f"bchain 0 vout i = pwl(v(vout), {table})"


def lv_pairs(signoff):
    library = netlist.subcircuits(Path(signoff["SIGNOFF_NETLIST"]).read_text())
    return netlist.watched_pairs(library, BODY)


def deck(signoff, corner, pairs):
    lines = decks.head("cold start at -6 dBm on 1 nF", signoff)
    lines += [".option abstol=1e-15 trtol=1 reltol=1e-5", chain_source(corner)] + BODY
    # every node starts from the operating point with VOUT at 0 V, as on a board that has sat unlit
    lines += [".ic v(vout)=0", f".tran 1u {END:g} 0 20u",
              f".meas tran vout_peak max v(vout) from=0 to={END:g}",
              f".meas tran vout_late find v(vout) at={END - 5e-3:g}",
              f".meas tran vout_end find v(vout) at={END:g}",
              f".meas tran shunt_end find i(vsense_clamp) at={END:g}"]
    watched = sorted({node for pair in pairs for node in pair if node != "0"} | {"vout", "xclamp.ok"})
    lines += [".control", "set num_threads=1", "save " + " ".join(f"v({node})" for node in watched) + " i(vsense_clamp)",
              "run", "set filetype=ascii", "write cold_start.raw v(vout) v(xclamp.ok)"]
    lines += netlist.pair_measures(pairs) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def latch_set(time, vout, ok):
    """First time at which the latch's ok node stands above half of VOUT, with VOUT above 0.2 V."""
    found = next((when for when, volts, level in zip(time, vout, ok) if level > 0.5 * volts > 0.1), None)
    if found is None:
        raise ngspice.SimulationError("the reference-valid latch did not set within the run")
    return found


def time_above(time, vout, volts):
    """Total time for which VOUT stands above volts, each step counted by its starting point."""
    return sum(later - now for now, later, level in zip(time, time[1:], vout) if level > volts)


def main():
    signoff = ngspice.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    pairs = lv_pairs(signoff)
    wanted = ["vout_peak", "vout_late", "vout_end", "shunt_end"]
    wanted += [f"{kind}{index}" for index in range(len(pairs)) for kind in ("high", "low")]
    values = ngspice.run(deck(signoff, corner, pairs), signoff["SIGNOFF_DIR"], "cold_start", wanted, minutes=30)
    worst, pair = netlist.stress(values, pairs)
    drift = values["vout_end"] - values["vout_late"]
    if abs(drift) > SETTLED_VOLTS:
        raise ngspice.SimulationError(f"VOUT still moves by {drift * 1e3:.2f} mV over the last 5 ms")
    wave = raw.columns((Path(signoff["SIGNOFF_DIR"]) / "cold_start.raw").read_text())
    time, vout = wave["time"], wave["v(vout)"]
    print(f"cold_start: {len(pairs)} sg13_lv terminal pairs watched, worst {pair[0]} to {pair[1]}")
    print(f"latch_set_ms = {latch_set(time, vout, wave['v(xclamp.ok)']) * 1e3:.3f}")
    print(f"above_1v32_ms = {time_above(time, vout, ABOVE_VOLTS) * 1e3:.3f}")
    print(f"vout_peak_v = {values['vout_peak']:.4f}")
    print(f"vout_end_v = {values['vout_end']:.4f}")
    print(f"shunt_end_ua = {values['shunt_end'] * 1e6:.3f}")
    print(f"lv_stress_v = {worst:.4f}")


if __name__ == "__main__":
    ngspice.main("cold_start", main)
