"""Whole-circuit decks for the RF benches."""
import os
from pathlib import Path

from . import ngspice, raw, rf, settle, trim

ROOT = Path(__file__).resolve().parent.parent
CHAIN_STAGES = 16
CHAIN_NODES = [f"xdut.xchain.n{index}" for index in range(1, CHAIN_STAGES)]
CORE_NODES = [f"xchain.n{index}" for index in range(1, CHAIN_STAGES)]
# blocks supplied from VOUT alone, with no RF node
DRAW_BLOCKS = ("xpgood", "xclamp", "xmux", "xbuf", "xio")
DRAW_SOURCE = {True: "v.xdut.vdraw", False: "vdraw"}


def normal_top_level(signoff):
    """The top level for normal mode, with $ROOT resolved and the controller's outputs at VSS.

    The controller is unpowered in normal mode, so its outputs sit at VSS. Leaving d_cosim out also keeps it from
    quadrupling the run time of an RF transient. The blocks on VOUT alone take their supply through vdraw, so that a
    run can read their draw.
    """
    path = Path(signoff["SIGNOFF_DIR"]) / "vetrel_normal.sp"
    if not path.exists():
        lines = []
        for line in (ROOT / "cells" / "vetrel.sp").read_text().splitlines():
            words = line.split()
            if words and words[0].lower() == ".include":
                continue
            if words and words[0].lower() == "xlogic":
                outputs = [word for word in words[1:-1] if word.upper().startswith("C_")]
                lines += [f"rlogic{index} {node} VSS 1k" for index, node in enumerate(outputs)]
            elif words and words[0].lower() in DRAW_BLOCKS:
                lines.append(" ".join("VOUT_DRAW" if word == "VOUT" else word for word in words))
            elif words and words[0].lower() == ".ends":
                lines += ["vdraw VOUT VOUT_DRAW 0", line]
            else:
                lines.append(line)
        spare = path.with_suffix(f".{os.getpid()}.{id(lines)}")
        spare.write_text("\n".join(lines).replace("$ROOT", str(ROOT)) + "\n")
        spare.replace(path)
    return path


def head(title, signoff):
    return [title, f".include {signoff['SIGNOFF_HEADER']}", f".include {signoff['SIGNOFF_NETLIST']}"]


def straps(code, vout_node="vout"):
    """Board straps of a trim code: a set bit is tied to VOUT."""
    return [vout_node if bit else "0" for bit in trim.bits(code)]


def circuit(signoff, straps, with_test, vout_node="vout"):
    """The front end in normal mode; the test pads are left open so that their pull-downs hold them."""
    if with_test:
        return [f".include {normal_top_level(signoff)}",
                f"xdut rfin {vout_node} pg atest vdd12 vdd33 tck tdio {' '.join(straps)} 0 vetrel",
                "cpg pg 0 2p"], CHAIN_NODES
    return [f"xtank rfin {vout_node} {' '.join(straps)} 0 tank_trim",
            f"xchain rfin {vout_node} 0 chain",
            f"vdraw {vout_node} vout_draw 0",
            "xpgood vout_draw vref ctap ptap pg 0 pgood",
            "xclamp vout_draw vref ctap gate 0 clamp",
            "cpg pg 0 2p"], CORE_NODES


def rf_part(straps, with_test, vout_node="vout"):
    """The blocks with an RF node, for runs with VOUT held.

    With VOUT held by the bench, the blocks on VOUT alone see no RF, so their draw is taken from the quiescent run and
    they are left out. In normal mode testio holds the test drive's rails and inputs at VSS.
    """
    lines = [f"xtank rfin {vout_node} {' '.join(straps)} 0 tank_trim", f"xchain rfin {vout_node} 0 chain"]
    if with_test:
        lines.append("xdrive 0 0 0 0 rfin 0 testdrive")
    return lines, CORE_NODES


def rf_state(state):
    """The quiescent levels of the RF part's own nodes, named as in rf_part."""
    kept = {}
    for node, volts in state.items():
        bare = node[len("xdut."):] if node.startswith("xdut.") else node
        if bare == "rfin" or bare.startswith(("xtank.", "xdrive.")):
            kept[bare] = volts
    return kept


def trim_sweep(signoff, folder, with_test=True, vout=1.0):
    """AC deck that prints the RFIN swing for every code with VOUT held.

    The operating point starts from the quiescent state, because at fast_hot it did not converge from nothing.
    """
    state = quiescent(signoff, folder, f"quiescent_trim_{'full' if with_test else 'core'}", 0, vout, with_test)
    guess = {node: volts for node, volts in state.items() if node not in ANTENNA_NODES + ("vout",)}
    lines = head("trim sweep", signoff)
    body, _ = circuit(signoff, ["t0", "t1", "t2", "t3"], with_test)
    lines += body
    lines.append(".nodeset " + " ".join(f"v({node})={volts:.6g}" for node, volts in guess.items()))
    lines += [f"vhold vout 0 {vout}", "vant ant 0 dc 0 ac 1", f"rant ant lin {rf.SOURCE_OHMS}",
              f"lboard lin lmid {rf.INDUCTOR}", f"rboard lmid rfin {rf.INDUCTOR_OHMS}"]
    lines += [f"vt{bit} t{bit} 0 0" for bit in range(4)]
    lines += [".control"]
    for code in trim.CODES:
        for bit, level in enumerate(trim.bits(code)):
            lines.append(f"alter vt{bit} dc = {level * vout}")
        lines += [f"ac lin 1 {rf.FREQUENCY:.6g} {rf.FREQUENCY:.6g}", f"let swing{code} = mag(v(rfin))",
                  f"echo swing{code} = $&swing{code}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


QUIESCENT_RAMP = 2e-3
QUIESCENT_END = 10e-3
QUIESCENT_TRIES = 3
QUIESCENT_WINDOW = 1e-3
QUIESCENT_DRIFT = 0.1e-9


def quiescent(signoff, folder, name, code, vout, with_test=True, body=None, settled=True):
    """Every node voltage after VOUT has ramped up slowly with no RF and the detector has started.

    The RF decks preset every node from it. An operating point of the whole circuit alone fails at slow_cold, and a
    start-up inside an RF run would take milliseconds of RF cycles. body replaces the circuit of circuit(). With
    settled, the run is lengthened until the supply current stops moving.
    """
    if body is None:
        body, _ = circuit(signoff, straps(code), with_test)

    # run longer while the supply current still moves, for example while the clamp's latch sets at slow_cold
    for attempt in range(QUIESCENT_TRIES):
        end = QUIESCENT_END * 2 ** attempt
        lines = head(f"quiescent state at VOUT = {vout} V", signoff)
        lines += [".option method=gear reltol=1e-5 abstol=1e-15 trtol=1"] + body + rf.antenna_lines(None)
        lines += [f"vhold vout 0 pwl(0 0 {QUIESCENT_RAMP:g} {vout})", f".tran 1u {end:g} 0 20u",
                  ".control", "run", "set filetype=ascii", f"write {name}.raw", ".endc", ".end"]
        ngspice.run("\n".join(lines) + "\n", folder, name)
        text = quiescent_raw(folder, name)
        state = raw.last_point(text)
        if abs(state.get("vout", -1.0) - vout) > 1e-3:
            raise ngspice.SimulationError(f"{name}: VOUT ended at {state.get('vout')} V, not {vout} V")
        supply = raw.current_at(text, "vhold", end)
        drift = abs(supply - raw.current_at(text, "vhold", end - QUIESCENT_WINDOW))
        print(f"{name}: {end * 1e3:g} ms, supply {-supply * 1e9:.3f} nA, moved {drift * 1e9:.3f} nA in the last "
              f"{QUIESCENT_WINDOW * 1e3:g} ms", flush=True)
        if not settled or drift <= max(QUIESCENT_DRIFT, 0.01 * abs(supply)):
            return state
    raise ngspice.SimulationError(f"{name}: the supply current still moved by {drift * 1e9:.3f} nA at {end * 1e3:g} ms")


def quiescent_raw(folder, name):
    return (Path(folder) / f"{name}.raw").read_text()


def quiescent_draw(folder, name, with_test):
    """Current that the blocks on VOUT alone draw at the end of a quiescent run."""
    return raw.last_current(quiescent_raw(folder, name), DRAW_SOURCE[with_test])


ANTENNA_NODES = ("ant", "lin", "lmid")


def preset_line(state, presets, skip=ANTENNA_NODES):
    """One .ic card: the quiescent state, overridden by the presets.

    Nodes inside the chain are left to the operating point, so that each coupling capacitor's inner node follows its
    preset chain node instead of its quiescent level.
    """
    merged = {node: volts for node, volts in state.items()
              if node not in skip and not node.startswith(("xdut.xchain.", "xchain."))}
    merged.update(presets)
    return ".ic " + " ".join(f"v({node})={volts:.6g}" for node, volts in merged.items())


def held(signoff, dbm, code, with_test=True, vout=1.0, folder=None):
    """Transient deck maker for settle.settle, and the draw of the blocks left out.

    RF is on and VOUT held, and the RF part is preset from the quiescent state of the whole circuit.
    """
    body, nodes = rf_part(straps(code), with_test)
    folder = folder or signoff["SIGNOFF_DIR"]
    name = f"quiescent_{'full' if with_test else 'core'}_{vout:g}"
    state = rf_state(quiescent(signoff, folder, name, code, vout, with_test))
    draw = quiescent_draw(folder, name, with_test)

    def make(presets, cycles):
        lines = head(f"held VOUT at {dbm} dBm, code {code}", signoff)
        lines += [".option method=trap reltol=1e-5 vntol=1e-7"] + body + rf.antenna_lines(dbm) + [f"vhold vout 0 {vout}"]
        lines.append(preset_line(state, presets, ANTENNA_NODES + ("vout",)))
        lines.append(f".tran {rf.PERIOD / 50:.6e} {cycles * rf.PERIOD:.6e} 0 {rf.PERIOD / 100:.6e}")
        lines += settle.measures(list(presets), cycles)
        lines += [".end"]
        return "\n".join(lines) + "\n"

    return make, nodes, draw


def temperature():
    return float(os.environ.get("SIGNOFF_TEMP", "27"))
