"""Current over a range of held VOUT, trim straps on VOUT as on the board.

By default the net current over the cold-start range at -18 dBm. VETREL_SWEEP_DBM and VETREL_SWEEP_VOLTS (comma-separated)
choose another input power and other points, for the records of make sweep-vout and make chain-6dbm.
"""
import dataclasses
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import decks, ngspice, settle
from . import sensitivity

INPUT_DBM = float(os.environ.get("VETREL_SWEEP_DBM", "-18"))
STEPS = ([float(volts) for volts in os.environ["VETREL_SWEEP_VOLTS"].split(",")] if "VETREL_SWEEP_VOLTS" in os.environ
         else [round(0.1 * step, 1) for step in range(1, 11)])


def point(signoff, folder, code, vout):
    name = f"vout_{vout:.2f}"
    make, nodes, draw = decks.held(signoff, INPUT_DBM, code, vout=vout, folder=Path(folder) / name)
    result = settle.settle(make, nodes, vout, Path(folder) / name, name, decks.temperature(),
                           log=lambda text: print(text, flush=True))
    return dataclasses.replace(result, current=result.current - draw), result.current


def main():
    signoff = ngspice.environment()
    folder = signoff["SIGNOFF_DIR"]
    code = sensitivity.choose_code(signoff, folder)
    workers = max(1, min(len(STEPS), int(os.environ.get("VETREL_WORKERS", os.cpu_count() or 1))))
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(lambda vout: point(signoff, folder, code, vout), STEPS))
    print(f"input {INPUT_DBM:g} dBm")
    for vout, (result, chain) in zip(STEPS, results):
        settled = "settled" if result.drift_worth <= settle.allowed_drift(result.current) else "NOT settled"
        print(f"VOUT {vout:.2f} V: {result.current * 1e9:.3f} nA net, {chain * 1e9:.3f} nA from tank, chain and test drive, "
              f"drift worth {result.drift_worth * 1e9:.3f} nA, {settled}")
    print(f"iout_min_na = {min(result.current for result, _ in results) * 1e9:.4f}")


if __name__ == "__main__":
    ngspice.main("vout_sweep", main)
