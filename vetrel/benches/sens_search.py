"""Sensitivity at 1 nA net into VOUT = 1.0 V, with and without the test circuitry."""
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import ngspice, search, settle
from . import sensitivity

GRID_DBM = (-25.0, -24.0, -23.0, -22.0)
TARGET = 1e-9


def point(signoff, folder, dbm, code, with_test):
    name = f"{'full' if with_test else 'core'}_{-dbm:g}dbm"
    net, _ = sensitivity.net_current(signoff, Path(folder) / name, dbm, code, with_test, name)
    return net


def main():
    signoff = ngspice.environment()
    folder = signoff["SIGNOFF_DIR"]
    codes = {with_test: sensitivity.choose_code(signoff, Path(folder) / ("full" if with_test else "core"), with_test)
             for with_test in (True, False)}
    jobs = [(dbm, with_test) for with_test in (True, False) for dbm in GRID_DBM]
    workers = max(1, min(len(jobs), int(os.environ.get("VETREL_WORKERS", 2))))
    print(f"sens_search: {len(jobs)} settled runs on {workers} workers", flush=True)
    with ThreadPoolExecutor(workers) as pool:
        currents = list(pool.map(lambda job: point(signoff, folder, job[0], codes[job[1]], job[1]), jobs))
    found = {}
    for with_test in (True, False):
        grid = [(dbm, current) for (dbm, test), current in zip(jobs, currents) if test == with_test]
        for dbm, current in grid:
            print(f"{'with' if with_test else 'without'} test circuitry: {dbm:g} dBm, {current * 1e9:.4f} nA", flush=True)
        found[with_test] = search.crossing([dbm for dbm, _ in grid], [current for _, current in grid], TARGET)
    print(f"sens_core_dbm = {found[False]:.3f}")
    print(f"sens_dbm = {found[True]:.3f}")
    print(f"cost_db = {found[True] - found[False]:.3f}")


if __name__ == "__main__":
    ngspice.main("sens_search", main)
