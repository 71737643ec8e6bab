"""Net current into VOUT held at 1.0 V from -18 dBm."""

from .. import decks, ngspice, settle, trim

INPUT_DBM = -18.0


def choose_code(signoff, folder, with_test=True):
    """Sweep the trim codes in AC and keep the one that swings RFIN most."""
    wanted = [f"swing{code}" for code in trim.CODES]
    values = ngspice.run(decks.trim_sweep(signoff, folder, with_test), folder, "trim", wanted)
    swings = {code: values[f"swing{code}"] for code in trim.CODES}
    code = trim.best_code(swings)
    print(f"trim: code {code}, RFIN gain {swings[code]:.3f} (code 0: {swings[0]:.3f}, code 15: {swings[15]:.3f})", flush=True)
    return code


def net_current(signoff, folder, dbm, code, with_test=True, name="held", vout=1.0):
    """Settled chain current less the draw of the blocks on VOUT, and the settled run."""
    make, nodes, draw = decks.held(signoff, dbm, code, with_test, vout=vout, folder=folder)
    result = settle.settle(make, nodes, vout, folder, name, decks.temperature(), log=lambda text: print(text, flush=True))
    if result.drift_worth > settle.allowed_drift(result.current):
        raise ngspice.SimulationError(f"{name}: chain still drifts by {result.drift_worth * 1e9:.3f} nA after {result.runs} runs")
    print(f"{name}: chain {result.current * 1e9:.3f} nA, blocks on VOUT draw {draw * 1e9:.3f} nA", flush=True)
    return result.current - draw, result


def main():
    signoff = ngspice.environment()
    folder = signoff["SIGNOFF_DIR"]
    code = choose_code(signoff, folder)
    net, result = net_current(signoff, folder, INPUT_DBM, code)
    print(f"trim_code = {code}")
    print(f"drift_worth_na = {result.drift_worth * 1e9:.4f}")
    print(f"iout_net_na = {net * 1e9:.4f}")


if __name__ == "__main__":
    ngspice.main("sensitivity", main)
