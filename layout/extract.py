# Chain extraction with its isolated wells

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

PORTS = ["RFIN", "VOUT", "VSS"]
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
CUTS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
TEXTS = [(8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25)]
ACTIV, GATPOLY, CONT, PSD, NWELL, NBULAY, ISOLBOX_MARK = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (32, 0), (99, 31)

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("netlist")
parser.add_argument("--top", default="chain")
args = parser.parse_args()
work = Path(args.netlist).with_suffix("")
work.mkdir(parents=True, exist_ok=True)


def fail(message):
    print(f"extract.py: {message}", file=sys.stderr)
    sys.exit(1)


# flatten the layout, because Magic sees a device only where its layers share a cell
layout = db.Layout()
layout.read(args.gds)
top = layout.cell(args.top)
if top is None:
    fail(f"{args.gds} holds no cell {args.top}")
top.flatten(True)
layout.write(str(work / "flat.gds"))

# take the devices and wiring capacitance from Magic
print("extract.py: Magic extraction")
script = work / "extract.tcl"
script.write_text(f"crashbackups stop\ndrc off\ngds read flat.gds\nload {args.top}\nselect top cell\nexpand\n"
                  "extract do local\nextract all\next2spice lvs\next2spice hierarchy off\n"
                  f"ext2spice cthresh 0\next2spice -o magic.spice\nputs \"EXTRACTED\"\nquit -noprompt\n")
rc = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")
run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, script.name], cwd=work, capture_output=True, text=True)
(work / "magic.log").write_text(run.stdout + run.stderr)
if "EXTRACTED" not in run.stdout or not (work / "magic.spice").exists():
    fail(f"Magic stopped early; see {work / 'magic.log'}")
elements = [line.split(" $")[0] for line in (work / "magic.spice").read_text().splitlines() if re.match(r"[XCRxcr]\S* ", line)]

# trace the well nets in KLayout, since Magic has no isolbox
# Join nBuLay to its NWell ring here, because the kit's KLayout deck leaves it on a net of its own.
print("extract.py: tracing the isolated wells")
trace = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))


def region(number):
    return trace.make_layer(layout.layer(*number), f"drawn{number[0]}_{number[1]}")


def traced(shapes, name):
    trace.register(shapes, name)
    return shapes


activ, psd, nwell, nbulay, gatpoly = (region(number) for number in (ACTIV, PSD, NWELL, NBULAY, GATPOLY))
everything = db.Region(top.bbox().enlarged(1000))
layers = {
    "nbulay": nbulay,
    "nwell": nwell,
    "pwell": traced(nbulay - nwell, "pwell"),
    "substrate": traced(everything - nwell - nbulay, "substrate"),
    "ntap": traced((activ - psd) & nwell, "ntap"),
    "ptap": traced(activ & psd, "ptap"),
    "diffusion": traced(activ - psd - nwell - gatpoly, "diffusion"),
    "poly": gatpoly,
    "cont": region(CONT),
}
metals = [region(number) for number in METALS]
cuts = [region(number) for number in CUTS]
texts = [trace.make_text_layer(layout.layer(*number), f"text{number[0]}") for number in TEXTS]

for a, b in (("nbulay", "nwell"), ("nwell", "ntap"), ("pwell", "ptap"), ("substrate", "ptap")):
    trace.connect(layers[a], layers[b])
for name in ("ntap", "ptap", "diffusion", "poly"):
    trace.connect(layers[name], layers["cont"])
trace.connect(layers["cont"], metals[0])
for index, cut in enumerate(cuts):
    trace.connect(metals[index], cut)
    trace.connect(cut, metals[index + 1])
for metal, text in zip(metals, texts):
    trace.connect(metal, text)
for layer in (*layers.values(), *metals, *cuts):
    trace.connect(layer)
trace.extract_netlist()


# A well that reaches no label keeps a name of its own, so a missing tie shows as an open in the match.
def net_at(layer, shape, where):
    net = trace.probe_net(layer, shape.bbox().center()) if shape else None
    if net is None:
        fail(f"no {where} found")
    return net.name or f"well_{shape.bbox().center().x}_{shape.bbox().center().y}"


# add one isolbox for each drawn isolation ring, sized by its outline
wells = []
pwells, buried = layers["pwell"], nbulay
marks = db.Region(top.begin_shapes_rec(layout.layer(*ISOLBOX_MARK)))
for index, mark in enumerate(marks.each_merged()):
    box = mark.bbox()
    inner = next((shape for shape in pwells.each_merged() if shape.bbox().inside(box)), None)
    under = next((shape for shape in buried.each_merged() if shape.bbox().inside(box)), None)
    outside = db.Polygon(db.Box(box.left - 500, box.bottom - 500, box.left - 400, box.bottom - 400))
    nets = [net_at(layers["pwell"], inner, f"p-well in the isolbox at {box}"), net_at(layers["nbulay"], under, f"nBuLay under the isolbox at {box}"),
            net_at(layers["substrate"], outside, f"substrate beside the isolbox at {box}")]
    wells.append(f"Xwell{index} {' '.join(nets)} isolbox w={box.height() / 1000:g}u l={box.width() / 1000:g}u")
if not wells:
    fail("the layout holds no isolbox")

# check the ports and that every well net is a node of Magic's netlist
nodes = {node for line in elements for node in line.split()[1:3]} | {node for line in elements if line[0] in "Xx" for node in line.split()[1:5]}
for line in wells:
    for node in line.split()[1:4]:
        if node not in nodes and not node.startswith("well_"):
            fail(f"{node} of '{line}' is no node of Magic's netlist")
missing = [port for port in PORTS if port not in nodes]
if missing:
    fail(f"the ports {' '.join(missing)} carry no label that Magic found")

# write the cell with the wells added
Path(args.netlist).write_text("\n".join([f"* {args.top}: Magic's devices and wiring capacitance, isolboxes traced from the drawing",
                                         f".subckt {args.top} {' '.join(PORTS)}", *elements, *wells, f".ends {args.top}", ""]))
SCALE = {"f": 1e-15, "a": 1e-18, "p": 1e-12}
farads = sum(float(value[:-1]) * SCALE[value[-1]] if value[-1] in SCALE else float(value)
             for value in (line.split()[3] for line in elements if line[0] in "Cc"))
print(f"extract.py: wrote {args.netlist}: {sum(line[0] in 'Xx' for line in elements)} devices, {len(wells)} isolboxes, "
      f"{farads * 1e15:.1f} fF of wiring capacitance")
