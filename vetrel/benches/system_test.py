"""Whole circuit in test mode with the controller in the loop."""
import os
from pathlib import Path

from .. import decks, ngspice

START_VOLTS = 0.92
CODE = 15
DECK = decks.ROOT / "benches" / "system_test.sp"
CONTROLLER = decks.ROOT / "build" / "rtl" / "test_controller.vvp"
START_LINE = f".ic v(VOUT)={START_VOLTS:g}"
TOP_LINE = ".include cells/vetrel.sp"
FIGURES = ["count_error_cycles", "rout_error_pct", "rout_mohm"]


def test_top_level(folder):
    """The top level with the controller in cosimulation, from a link to its build in the run folder."""
    link = folder / "controller.vvp"
    if not CONTROLLER.exists():
        raise ngspice.SimulationError(f"{CONTROLLER} is missing, run make all")
    if not link.exists():
        os.symlink(CONTROLLER, link)
    logic = (decks.ROOT / "cells" / "test_logic.sp").read_text()
    built = f"$ROOT/{CONTROLLER.relative_to(decks.ROOT)}"
    if built not in logic:
        raise ValueError(f"test_logic.sp does not load the controller from {built}")
    logic = logic.replace(built, f"./{link.name}")
    top = [line for line in (decks.ROOT / "cells" / "vetrel.sp").read_text().splitlines()
           if not line.lower().startswith(".include")]
    path = folder / "vetrel_test.sp"
    path.write_text(logic + "\n" + "\n".join(top) + "\n")
    return path


def start_line(state):
    """One .ic card that starts every node of the die where the quiescent run left it."""
    kept = {node: volts for node, volts in state.items()
            if node.startswith("xdut.") and node != "xdut.vout_draw"}
    kept["vout"] = START_VOLTS
    return ".ic " + " ".join(f"v({node})={volts:.6g}" for node, volts in kept.items())


def deck(signoff, top, state):
    lines = DECK.read_text().splitlines()
    for needed in (TOP_LINE, START_LINE):
        if lines.count(needed) != 1:
            raise ValueError(f"{DECK} has no single line '{needed}'")
    body = []
    for line in lines[1:]:
        if line == TOP_LINE:
            body += decks.head("", signoff)[1:] + [f".include {top}"]
        elif line == START_LINE:
            body.append(start_line(state))
        else:
            body.append(line)
    return "\n".join([lines[0]] + body) + "\n"


def main():
    signoff = ngspice.environment()
    folder = Path(signoff["SIGNOFF_DIR"])

    # bring the die up on VOUT alone, as the chain leaves it before the tester starts
    state = decks.quiescent(signoff, folder, "quiescent_test", CODE, START_VOLTS)
    top = test_top_level(folder)

    # run the tester's sequence from that state
    values = ngspice.run(deck(signoff, top, state), folder, "test", FIGURES)
    for name in FIGURES:
        print(f"{name} = {values[name]:.6g}")


if __name__ == "__main__":
    ngspice.main("system_test", main)
