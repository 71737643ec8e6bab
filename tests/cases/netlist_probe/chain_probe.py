# Chain netlist probe

import re
from pathlib import Path

from vetrel import ngspice


def body():
    paths = ngspice.environment()
    text = Path(paths["SIGNOFF_NETLIST"]).read_text()

    # count the definitions that the bench is handed
    for name in ("chain", "chain_stage"):
        pattern = r"(?im)^\s*\.subckt\s+" + name + r"\s"
        print(f"{name}_definitions = {len(re.findall(pattern, text))}")
    extracted = re.search(r"(?m)^\* chain, extracted by", text)
    print(f"extracted_chain = {int(bool(extracted))}")

    # simulate the chain and one extracted wire, which its schematic lacks
    deck = "\n".join([
        "chain netlist probe",
        f".include {paths['SIGNOFF_HEADER']}",
        f".include {paths['SIGNOFF_NETLIST']}",
        "xdut rfin vout 0 chain",
        "xstage 0 k ph nw 0 chain_stage",
        "vout vout 0 1.0",
        "vnw nw 0 1.0",
        "vph ph 0 0",
        "vin rfin 0 dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "op",
        "ac lin 1 920meg 920meg",
        "let cin_ff = imag(-i(vin))/(2*pi*920e6)*1e15",
        'echo "cin_ff = $&cin_ff"',
        "let wire_ff = @c.xdut.c1[capacitance]*1e15",
        'echo "wire_ff = $&wire_ff"',
        ".endc",
        ".end",
    ])
    values = ngspice.run(deck, paths["SIGNOFF_DIR"], "probe", ["cin_ff", "wire_ff"], minutes=5)
    log = (Path(paths["SIGNOFF_DIR"]) / "probe.log").read_text()
    print(f"redefinitions = {log.count('redefinition of .subckt')}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


ngspice.main("chain_probe", body)
