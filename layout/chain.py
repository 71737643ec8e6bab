# Rectifier chain layout

import os

import pya

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal2": (10, 0), "psd": (14, 0),
    "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "metal1_text": (8, 25), "metal2_text": (10, 25), "metal3_text": (30, 25), "metal4_text": (50, 25), "metal5_text": (67, 25),
}
VIAS = {"via1": ("metal1", "metal2"), "via2": ("metal2", "metal3"), "via3": ("metal3", "metal4"), "via4": ("metal4", "metal5")}

PITCH = 15.0       # column pitch, one odd and one even stage a column
COLUMNS = 8
TOP_SHIFT = -7.8   # puts each odd cathode over the next anode below it
TOP_Y = 45.9       # mirror line of the odd row, 2 um of channel between the rows' isolation rings
RING_INNER = (-10.5, -3.6, 120.5, 52.5)
RING_WIDTH = 1.0

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cell, name, x, y, pad=0.3):
    """One 0.19 um via at (x, y) with square pads on the metals either side."""
    box(cell, name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in VIAS[name]:
        box(cell, metal, x - pad, y - pad, x + pad, y + pad)


def stack(cell, x, y, first="via1", last="via4"):
    names = list(VIAS)
    for name in names[names.index(first):names.index(last) + 1]:
        via(cell, name, x, y)


def label(cell, name, text, x, y):
    cell.shapes(layer[name]).insert(pya.DText(text, x, y))


def pcell(name, **parameters):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        raise SystemExit(f"chain.py: the kit's PCell library gave no {name}; set KLAYOUT_PATH to the kit's klayout folder")
    return cell


# make the kit devices, one PCell at a time
# The isolbox is the smallest that keeps nBuLay 1.24 um around the device and its tie (nmosi.b).
nmos = pcell("nmos", w="8u", l="0.35u", ng="2")
isolbox = pcell("isolbox", w="7.4u", l="5.7u", cont_ring="O")
cmim = pcell("cmim", w="12.9u", l="12.9u")

# build one stage: the coupling cap, and beside it the device in its own isolated p-well
stage = layout.create_cell("stage")
stage.insert(pya.DCellInstArray(cmim.cell_index(), pya.DTrans(0, 0)))
stage.insert(pya.DCellInstArray(isolbox.cell_index(), pya.DTrans(1.05, 15.6)))
stage.insert(pya.DCellInstArray(nmos.cell_index(), pya.DTrans(1.67, 16.22)))

# join both gates in one head, tied to the outer (source) strips
box(stage, "gatpoly", 2.01, 20.40, 3.09, 20.70)
for x in (2.105, 2.835):
    box(stage, "cont", x, 20.47, x + 0.16, 20.63)
box(stage, "metal1", 1.74, 20.42, 3.94, 20.68)
box(stage, "metal1", 1.74, 20.17, 1.90, 20.47)
box(stage, "metal1", 3.20, 20.17, 3.36, 20.47)

# bring the anode out on Metal2 to the left edge
via(stage, "via1", 1.885, 20.55, pad=0.15)
box(stage, "metal2", -0.6, 20.40, 2.03, 20.70)

# take the cathode from the drain strip over to the cap's top plate
box(stage, "metal1", 2.44, 16.35, 2.66, 16.75)
via(stage, "via1", 2.55, 16.55, pad=0.15)
box(stage, "metal2", 2.40, 16.40, 7.80, 16.70)
stack(stage, 7.5, 16.55, "via2", "via4")
box(stage, "metal5", 6.9, 14.8, 8.1, 16.9)
box(stage, "topvia1", 7.29, 15.0, 7.71, 15.42)
box(stage, "topmetal1", 6.5, 12.0, 8.5, 15.9)

# lift the deep n-well ring to the VOUT strip on Metal4
via(stage, "via1", 2.5, 21.44)
stack(stage, 2.5, 21.44, "via2", "via3")

# tie the p-well beside the device, joined to the gate head
tie = layout.create_cell("pwell_tie")
box(tie, "activ", 3.67, 16.22, 3.97, 20.22)
box(tie, "psd", 3.64, 16.19, 4.00, 20.25)
for step in range(11):
    y = 16.32 + 0.34 * step
    box(tie, "cont", 3.74, y, 3.90, y + 0.16)
box(tie, "metal1", 3.70, 16.27, 3.94, 20.68)

# place sixteen stages: odd ones mirrored on top with caps on RFIN, even ones below with caps on VSS, devices facing
chain = layout.create_cell("chain")
for column in range(COLUMNS):
    x = column * PITCH
    places = {2 * column + 1: pya.DTrans(pya.DTrans.M0, x + TOP_SHIFT, TOP_Y), 2 * column + 2: pya.DTrans(x, 0)}
    for number, place in places.items():
        chain.insert(pya.DCellInstArray(stage.cell_index(), place))
        chain.insert(pya.DCellInstArray(tie.cell_index(), place))

# surround the chain with a grounded guard ring
left, bottom_edge, right_edge, top_edge = RING_INNER
outer = pya.DBox(left - RING_WIDTH, bottom_edge - RING_WIDTH, right_edge + RING_WIDTH, top_edge + RING_WIDTH)
ring = pya.Region(outer.to_itype(layout.dbu)) - pya.Region(pya.DBox(*RING_INNER).to_itype(layout.dbu))
chain.shapes(layer["activ"]).insert(ring)
chain.shapes(layer["metal1"]).insert(ring)
chain.shapes(layer["psd"]).insert(ring.sized(30))
middle = RING_WIDTH / 2
for x in (left - middle, right_edge + middle):
    y = bottom_edge
    while y + 0.16 <= top_edge:
        box(chain, "cont", x - 0.08, y, x + 0.08, y + 0.16)
        y += 0.36
for y in (bottom_edge - middle, top_edge + middle):
    x = left
    while x + 0.16 <= right_edge:
        box(chain, "cont", x, y - 0.08, x + 0.16, y + 0.08)
        x += 0.36

# run RFIN short and wide along the top caps, and VSS along the bottom caps over the ring
last = (COLUMNS - 1) * PITCH
box(chain, "metal5", left - RING_WIDTH, TOP_Y + 0.6, last + TOP_SHIFT + 13.5, TOP_Y + 4.6)
box(chain, "metal5", left - RING_WIDTH, -4.6, right_edge + RING_WIDTH, -0.6)
x = left - middle
while x <= right_edge + middle:
    stack(chain, x, bottom_edge - middle)
    x += 5.0

# tie the first anode to VSS
box(chain, "metal2", left - RING_WIDTH + 0.1, TOP_Y - 20.70, TOP_SHIFT, TOP_Y - 20.40)
via(chain, "via1", left - middle, TOP_Y - 20.55, pad=0.15)

# join the stages, each node straight across the channel between the rows
for column in range(COLUMNS):
    x = column * PITCH
    odd = 2 * column + 1

    # take the odd cathode down to the even anode
    box(chain, "metal3", x - 0.45, 20.55, x - 0.15, TOP_Y - 16.55)
    via(chain, "via2", x - 0.3, 20.55)
    label(chain, "metal3_text", f"n{odd}", x - 0.3, 23.0)

    # take the even cathode up to the next odd anode, the last one to VOUT
    if column < COLUMNS - 1:
        box(chain, "metal3", x + 7.35, 16.55, x + 7.65, TOP_Y - 20.55)
        via(chain, "via2", x + 7.5, TOP_Y - 20.55)
        label(chain, "metal3_text", f"n{odd + 1}", x + 7.5, 23.0)
    else:
        box(chain, "metal3", x + 7.35, 16.55, x + 7.65, 22.95)
        via(chain, "via3", x + 7.5, 22.95)

# tie every deep n-well to VOUT with one Metal4 strip along the channel
box(chain, "metal4", TOP_SHIFT - 0.6, 21.14, last + 8.0, TOP_Y - 21.14)

# label the ports
label(chain, "metal5_text", "RFIN", left - middle, TOP_Y + 2.6)
label(chain, "metal4_text", "VOUT", last + 7.5, 22.95)
label(chain, "metal1_text", "VSS", left - middle, 10.0)

# write the GDS
path = globals().get("out") or os.environ.get("CHAIN_GDS", "build/layout/chain.gds")
os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
layout.write(path)
print(f"chain.py: wrote {path}")
