# Shunt clamp layout

import os

import pya

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal2": (10, 0), "psd": (14, 0),
    "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0), "thickox": (44, 0), "via3": (49, 0),
    "metal4": (50, 0), "metal3_text": (30, 25),
}
VIAS = {"via1": ("metal1", "metal2"), "via2": ("metal2", "metal3"), "via3": ("metal3", "metal4")}

# Sizes as in cells/clamp.sp. Strips run left to right across the fingers, one gate net a finger.
# kind, w, l, fingers, strip nets, gate nets
DEVICES = {
    # reference detector
    "det_in": ("nmosHV", 4.5, 2.0, 1, "VSS det_mirror", "VREF"),
    "det_en": ("pmosHV", 0.3, 0.5, 1, "VOUT det_supply", "ok"),
    "det_diode": ("pmosHV", 0.6, 2.0, 1, "det_supply det_mirror", "det_mirror"),
    "det_mirror": ("pmosHV", 0.3, 2.0, 1, "det_supply sense", "det_mirror"),
    "det_sink": ("nmos", 0.45, 3.0, 1, "VSS sense", "VSS"),
    # reference-valid latch
    "set": ("nmos", 0.3, 0.5, 1, "VSS okb", "sense"),
    "keepb_p": ("pmos", 0.15, 40.0, 1, "okb VOUT", "ok"),
    "keepb_n": ("nmosHV", 0.3, 1.0, 1, "VSS okb", "ok"),
    "ok_p": ("pmosHV", 0.3, 4.0, 1, "VOUT ok", "okb"),
    "ok_n": ("nmos", 0.15, 2.0, 1, "VSS ok", "okb"),
    "okb_cap": ("pmosHV", 4.0, 4.0, 2, "VOUT okb VOUT", "VOUT"),
    "ok_cap": ("nmosHV", 2.0, 2.0, 1, "VSS VSS", "ok"),
    # error amplifier, pair and load interdigitated ABBA (A on the reference side)
    "tail": ("nmosHV", 4.0, 2.0, 2, "VSS asource VSS", "VREF"),
    "pair": ("nmos", 4.0, 2.0, 4, "adiode asource drive asource adiode", "VREF CTAP CTAP VREF"),
    "load": ("pmos", 4.0, 2.0, 4, "adiode VOUT drive VOUT adiode", "adiode"),
    "hold": ("pmos", 0.3, 0.5, 1, "VOUT drive", "ok"),
    "hold_cap": ("nmosHV", 12.0, 12.0, 2, "VSS VSS VSS", "drive"),
    "driver": ("pmos", 4.0, 0.5, 1, "VOUT GATE", "drive"),
    # gate stack, each diode in an isolated p-well
    "stack4": ("nmos", 1.5, 0.5, 1, "stack3 GATE", "GATE"),
    "stack3": ("nmos", 1.5, 0.5, 1, "stack2 stack3", "stack3"),
    "stack2": ("nmos", 1.5, 0.5, 1, "stack1 stack2", "stack2"),
    "stack1": ("nmos", 1.5, 0.5, 1, "VSS stack1", "stack1"),
    # shunt
    "shunt": ("nmosHV", 20.0, 0.45, 4, "VSS VOUT VSS VOUT VSS", "GATE"),
    # VREF-free path
    "free1": ("pmosHV", 8.0, 1.0, 2, "VOUT free1 VOUT", "free1"),
    "free2": ("pmosHV", 8.0, 1.0, 2, "free1 free2 free1", "free2"),
    "free3": ("pmosHV", 8.0, 1.0, 2, "free2 vfree free2", "vfree"),
    "free_leak": ("nmos", 0.3, 24.0, 1, "VSS vfree", "VSS"),
    "free_pull": ("nmosHV", 1.5, 1.0, 2, "VSS free_gate VSS", "vfree"),
    "free_load": ("pmosHV", 0.15, 3.0, 1, "free_gate VOUT", "VSS"),
    "free_inject": ("pmos", 1.0, 1.5, 2, "VOUT GATE VOUT", "free_gate"),
    "fall_cap": ("nmosHV", 2.0, 4.0, 1, "fall fall", "VOUT"),
    "fall_diode": ("nmos", 0.3, 1.0, 1, "VSS fall", "fall"),
    "fall_pull": ("nmos", 0.3, 2.0, 1, "fall vfree", "VSS"),
}
PORTS = ["VOUT", "VREF", "CTAP", "GATE", "VSS"]
MATCHED = {"pair", "load"}   # get a dummy gate at each end

GAP = 1.2           # between devices of one row
OXIDE_GAP = 1.8     # between thick- and thin-oxide devices
WELL_GAP = 3.0      # between n-wells of other nets, isolated wells and rings
WIDE = {"VOUT": 0.8, "VSS": 0.8}

# Channel tracks from the bottom row up. The detector and latch nodes, held by femtoamps, lie between
# nets that stay low during a VOUT ramp. vfree and free_gate lie between nets that rise with VOUT,
# so that they follow a fast rise as in the schematic. The shield is a grounded line, and drive lies
# beside it so that a VOUT step does not lift it.
TRACKS = ["VSS", "sense", "shield", "drive", "ok", "fall", "GATE", "stack1", "stack2", "stack3", "VREF", "CTAP", "asource",
          "adiode", "det_supply", "det_mirror", "okb", "VOUT", "free_gate", "free1", "vfree", "free2"]
TAP_WIDTH = 0.6
RING_WIDTH = 1.0

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
top = layout.create_cell("clamp")


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, name, x, y, half):
    box(cell, name, x - half, y - half, x + half, y + half)


def via(cell, name, x, y):
    """One via with pads large enough to stand alone (M2.d, M3.d)."""
    square(cell, name, x, y, 0.095)
    for metal in VIAS[name]:
        square(cell, metal, x, y, 0.155 if metal == "metal1" else 0.2)


def contacts(cell, x1, y1, x2, y2):
    """Contacts on a 0.36 um pitch along a tap strip."""
    if x2 - x1 > y2 - y1:
        x, y = x1 + 0.1, (y1 + y2) / 2
        while x + 0.26 <= x2:
            square(cell, "cont", x + 0.08, y, 0.08)
            x += 0.36
    else:
        x, y = (x1 + x2) / 2, y1 + 0.1
        while y + 0.26 <= y2:
            square(cell, "cont", x, y + 0.08, 0.08)
            y += 0.36


def tap(cell, x1, y1, x2, y2, p_type):
    box(cell, "activ", x1, y1, x2, y2)
    box(cell, "metal1", x1, y1, x2, y2)
    if p_type:
        box(cell, "psd", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    contacts(cell, x1, y1, x2, y2)


def pcell(kind, w, l, fingers):
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(fingers)})
    if cell is None:
        raise SystemExit(f"clamp.py: the kit's PCell library gave no {kind}; set KLAYOUT_PATH to the kit's klayout folder")
    return cell


def boxes(cell, name):
    found = {(shape.bbox().left, shape.bbox().bottom, shape.bbox().right, shape.bbox().top)
             for shape in cell.each_shape(layer[name])}
    return [pya.Box(*corners).to_dtype(layout.dbu) for corners in sorted(found)]


class Device:
    """One kit device with its gate heads and pins, drawn in its own cell with the pins below it (y < 0)."""

    def __init__(self, name, well=None, isolated=False):
        kind, w, l, fingers, strips, gates = DEVICES[name]
        self.name, self.l, self.well, self.isolated = name, l, well, isolated
        self.strip_nets = strips.split()
        gates = gates.split()
        self.gate_nets = gates * fingers if len(gates) == 1 else gates
        self.body = pcell(kind, w, l, fingers)
        self.strips = boxes(self.body, "metal1")
        self.fingers = boxes(self.body, "gatpoly")
        if len(self.strips) != fingers + 1 or len(self.fingers) != fingers or len(self.strip_nets) != fingers + 1:
            raise SystemExit(f"clamp.py: {name} has {len(self.strips)} strips and {len(self.fingers)} fingers")
        self.activ = self.body.dbbox_per_layer(layer["activ"])
        poly = self.body.dbbox_per_layer(layer["gatpoly"])
        self.head = (poly.bottom - 0.30, poly.bottom)
        self.far = poly.top
        self.left, self.right = self.activ.left - 0.8, self.activ.right + 0.8
        if name in MATCHED:
            self.left, self.right = self.left - l - 0.1, self.right + l + 0.1
        if isolated:
            self.tie = (self.far + 0.3, self.far + 0.7)
            self.interior = pya.DBox(self.activ.left - 0.9, self.head[0] - 0.2, self.activ.right + 0.7, self.tie[1] + 0.7)
            self.left, self.right = self.interior.left - 1.05, self.interior.right + 1.05
        self.cell = layout.create_cell(f"clamp_{name}")

    def draw(self, to_tap, tap_nets):
        """Draw the device; returns its pins as (x, y, net) in its own frame."""
        cell = self.cell
        cell.insert(pya.DCellInstArray(self.body.cell_index(), pya.DTrans()))
        pins = []

        # put a dummy gate beside each outer finger of a matched device, tied to its bulk
        if self.name in MATCHED:
            bulk = "VOUT" if DEVICES[self.name][0].startswith("p") else "VSS"
            for x1 in (self.activ.left - 0.1 - self.l, self.activ.right + 0.1):
                box(cell, "gatpoly", x1, self.head[0], x1 + self.l, self.fingers[0].top)
                square(cell, "cont", x1 + self.l / 2, sum(self.head) / 2, 0.08)
                square(cell, "metal1", x1 + self.l / 2, sum(self.head) / 2, 0.155)
                pins.append((x1 + self.l / 2, sum(self.head) / 2, bulk))

        # join each run of fingers on one gate net under one poly head
        head_y = sum(self.head) / 2
        start = 0
        for index in range(1, len(self.fingers) + 1):
            if index < len(self.fingers) and self.gate_nets[index] == self.gate_nets[start]:
                continue
            run = self.fingers[start:index]
            x1, x2 = run[0].left, run[-1].right
            if self.l >= 1.0:
                pin_x = run[(len(run) - 1) // 2].center().x
            elif start == 0:
                pin_x = self.activ.left - 0.5
                x1 = pin_x - 0.15
            else:
                raise SystemExit(f"clamp.py: {self.name} splits short gates into runs")
            box(cell, "gatpoly", x1, self.head[0], x2, self.head[1])
            square(cell, "cont", pin_x, head_y, 0.08)
            square(cell, "metal1", pin_x, head_y, 0.155)
            pins.append((pin_x, head_y, self.gate_nets[start]))
            start = index

        # tie an isolated p-well or an own n-well to the source strip
        if self.isolated:
            tap(cell, self.activ.left, self.tie[0], self.activ.right, self.tie[1], p_type=True)
            to_tap, tap_nets = self.tie[0] + 0.1, {self.strip_nets[0]}
            well = pcell_isolbox(self.interior)
            cell.insert(pya.DCellInstArray(well.cell_index(), pya.DTrans(self.interior.left, self.interior.bottom)))
            pins.append((self.interior.right + 0.54, self.interior.bottom - 0.54, "VOUT"))
        elif self.well and self.well != "VOUT":
            tie = (to_tap, to_tap + TAP_WIDTH)
            tap(cell, self.activ.left, tie[0], self.activ.right, tie[1], p_type=False)
            box(cell, "nwell", self.activ.left - 0.8, self.head[0] - 0.3, self.activ.right + 0.8, tie[1] + 0.5)
            to_tap, tap_nets = tie[0] + 0.1, {self.well}

        # take every strip to its pin, and tap-net strips to the tap strip too
        for strip, net in zip(self.strips, self.strip_nets):
            x = strip.center().x
            if net in tap_nets:
                box(cell, "metal1", strip.left, strip.top - 0.1, strip.right, to_tap)
            if net not in tap_nets or net != "VSS" or self.isolated:
                y = strip.bottom + 0.155
                square(cell, "metal1", x, y, 0.155)
                pins.append((x, y, net))
        return pins


def pcell_isolbox(interior):
    length, width = round(interior.width() + 2.1, 2), round(interior.height() + 2.1, 2)
    cell = layout.create_cell("isolbox", "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u", "cont_ring": "O"})
    if cell is None:
        raise SystemExit("clamp.py: the kit's PCell library gave no isolbox")
    return cell



class Row:
    """Devices side by side with their pins facing the channel."""

    def __init__(self, above):
        self.above = above
        self.devices = []

    def add(self, *names, role="plain"):
        for name in names:
            well = DEVICES[name][4].split()[0] if role == "own" else "VOUT" if self.above else None
            device = Device(name, well, isolated=role == "isolated")
            device.role = role
            self.devices.append(device)


top_row = Row(above=True)
bottom_row = Row(above=False)


# device groups, placed left to right in the order of these calls

def vref_free():
    top_row.add("free3", "free2", role="own")
    top_row.add("free1", "free_inject")
    bottom_row.add("fall_cap", "fall_diode", "fall_pull", "free_leak", "free_pull")


def driver():
    top_row.add("driver")


def free_gate_load():
    top_row.add("free_load")


def shunt():
    bottom_row.add("shunt", role="ring")


def gate_stack():
    bottom_row.add("stack4", "stack3", "stack2", "stack1", role="isolated")


def amplifier():
    top_row.add("hold", "load")
    bottom_row.add("pair", "tail", "hold_cap")


def latch():
    top_row.add("ok_p", "okb_cap", "keepb_p")
    bottom_row.add("keepb_n", "ok_cap", "ok_n", "set")


def detector():
    top_row.add("det_en", "det_diode", "det_mirror")
    bottom_row.add("det_sink", "det_in")


GROUPS = (vref_free, driver, free_gate_load, shunt, gate_stack, amplifier, latch, detector)
for group in GROUPS:
    group()
placed = [device.name for row in (top_row, bottom_row) for device in row.devices]
if sorted(placed) != sorted(DEVICES):
    raise SystemExit(f"clamp.py: devices placed and listed differ: {' '.join(sorted(set(placed) ^ set(DEVICES)))}")

# place each row left to right, with wider gaps between oxides and between wells
# A top-row device named in ALIGN is moved right to within about a device margin (under 1 um) of its
# bottom-row partner's left edge, so that the detector's mirror sits above the sink and the set device
# and sense stays a short track.
ALIGN = {"det_en": "set"}
for row in (bottom_row, top_row):
    x = 0.0
    previous = None
    for device in row.devices:
        device.thick = DEVICES[device.name][0].endswith("HV")
        if device.name in ALIGN:
            partner = next(d for d in bottom_row.devices if d.name == ALIGN[device.name])
            x = max(x, partner.x + partner.left + device.left - (GAP if previous else 0.0))
        if previous:
            if device.role != "plain" or previous.role != "plain":
                x += WELL_GAP
            elif device.thick != previous.thick:
                x += OXIDE_GAP
            else:
                x += GAP
        device.drop = 2.2 if device.role == "ring" else 1.6 if device.role == "isolated" else 0.0
        device.x = x - device.left + (1.5 if device.role == "ring" else 0.0)
        x += device.right - device.left + (3.0 if device.role == "ring" else 0.0)
        previous = device
    row.length = x


def runs(devices, key):
    """Runs of neighbouring devices for which key holds."""
    found, current = [], []
    for device in devices:
        if key(device):
            current.append(device)
        elif current:
            found.append(current)
            current = []
    return found + ([current] if current else [])


# set the channel's height by its tracks
nets = []
for device in (d for row in (top_row, bottom_row) for d in row.devices):
    for net in device.strip_nets + device.gate_nets + (["VOUT"] if device.isolated else []):
        if net not in nets:
            nets.append(net)
unknown = [net for net in nets if net not in TRACKS]
nets.append("shield")
if unknown:
    raise SystemExit(f"clamp.py: no channel track for {' '.join(unknown)}")
tracks = {}
cursor = 0.8
for net in (net for net in TRACKS if net in nets):
    width = WIDE.get(net, 0.3)
    tracks[net] = (cursor + width / 2, width)
    cursor += width + 0.35
CHANNEL = cursor + 0.5
print(f"clamp.py: {len(placed)} devices, {len(tracks)} channel tracks, channel {CHANNEL:.1f} um")

# Keep the tap strips 1.3 um beyond the gates, so that the thick-oxide marker stays 0.27 um off them (TGO.b).
top_tap = CHANNEL + 0.5 + max(d.far - d.head[0] for d in top_row.devices) + 1.3
bottom_tap = -0.5 - max((d.interior.top + 2.0 if d.isolated else d.far) - d.head[0] + d.drop
                        for d in bottom_row.devices) - 1.3 - RING_WIDTH

# draw the devices, the top row as drawn and the bottom row mirrored
pins = []
for row in (top_row, bottom_row):
    for device in row.devices:
        x = device.x
        if row.above:
            y = CHANNEL + 0.5 - device.head[0]
            found = device.draw(top_tap - y, {"VOUT"} if device.role == "plain" else set())
            pins += [(x + px, y + py, net, False) for px, py, net in found]
            transform = pya.DTrans(x, y)
        else:
            y = device.head[0] - 0.5 - device.drop
            found = device.draw(y - bottom_tap, {"VSS"})
            pins += [(x + px, y - py, net, device.role == "ring" and net == "VOUT") for px, py, net in found]
            transform = pya.DTrans(pya.DTrans.M0, x, y)
        top.insert(pya.DCellInstArray(device.cell.cell_index(), transform))
        device.pin_y = y

# cover each run of thick-oxide devices
for row in (top_row, bottom_row):
    for run in runs(row.devices, lambda device: device.thick):
        x1, x2 = run[0].x + run[0].left - 0.7, run[-1].x + run[-1].right + 0.7
        if row.above:
            box(top, "thickox", x1, CHANNEL, x2, top_tap - 0.3)
        else:
            box(top, "thickox", x1, bottom_tap + RING_WIDTH + 0.3, x2, 0.0)

# join the VOUT wells of neighbouring PMOS, each run with its tap strip
for run in runs(top_row.devices, lambda device: device.role == "plain"):
    x1, x2 = run[0].x + run[0].left, run[-1].x + run[-1].right
    box(top, "nwell", x1, CHANNEL + 0.2, x2, top_tap + TAP_WIDTH + 0.5)
    tap(top, x1 + 0.5, top_tap, x2 - 0.5, top_tap + TAP_WIDTH, p_type=False)

# ring the shunt with grounded p+, its bottom side the guard ring's
for device in (d for d in bottom_row.devices if d.role == "ring"):
    inner = pya.DBox(device.x + device.left - 1.3, bottom_tap + RING_WIDTH, device.x + device.right + 1.3,
                     -0.5 - device.drop + 0.6)
    for x1, x2 in ((inner.left - RING_WIDTH, inner.left), (inner.right, inner.right + RING_WIDTH)):
        tap(top, x1, inner.bottom, x2, inner.top + RING_WIDTH, p_type=True)
    tap(top, inner.left, inner.top, inner.right, inner.top + RING_WIDTH, p_type=True)

# guard ring around the whole clamp, its bottom side the bottom row's tap strip
left, right = -3.0, max(top_row.length, bottom_row.length) + 3.0
ring_top = top_tap + TAP_WIDTH + 3.0
tap(top, left, bottom_tap, right, bottom_tap + RING_WIDTH, p_type=True)
tap(top, left, ring_top, right, ring_top + RING_WIDTH, p_type=True)
tap(top, left, bottom_tap + RING_WIDTH, left + RING_WIDTH, ring_top, p_type=True)
tap(top, right - RING_WIDTH, bottom_tap + RING_WIDTH, right, ring_top, p_type=True)

# run every top pin to its track on Metal2 and every bottom pin on Metal4, the shunt's drain wider
# A track's via gets no pads, because pads on neighbouring tracks would close in to 0.2 um (M3.b).
for x, y, net, wide in pins:
    track_y, _ = tracks[net]
    half = 0.25 if wide else 0.15
    if y > track_y:
        via(top, "via1", x, y)
        box(top, "metal2", x - half, y, x + half, track_y - 0.15)
        square(top, "via2", x, track_y, 0.095)
    else:
        for name in VIAS:
            via(top, name, x, y)
        box(top, "metal4", x - half, y, x + half, track_y + 0.15)
        square(top, "via3", x, track_y, 0.095)

# draw the tracks, VSS out to the guard ring's sides
for net, (track_y, width) in tracks.items():
    if net == "shield":
        x1, x2 = left + RING_WIDTH / 2, right - RING_WIDTH / 2
        for x in (x1, x2):
            via(top, "via1", x, track_y)
            via(top, "via2", x, track_y)
        box(top, "metal3", x1 - 0.2, track_y - width / 2, x2 + 0.2, track_y + width / 2)
        continue
    xs = [x for x, _, pin_net, _ in pins if pin_net == net]
    x1, x2 = min(xs) - 0.2, max(xs + [min(xs) + 0.6]) + 0.2
    if net == "VSS":
        x1, x2 = left + RING_WIDTH / 2, right - RING_WIDTH / 2
        for x in (x1, x2):
            via(top, "via1", x, track_y)
            via(top, "via2", x, track_y)
        x1, x2 = x1 - 0.2, x2 + 0.2
    box(top, "metal3", x1, track_y - width / 2, x2, track_y + width / 2)

# label the ports on their tracks
for net in PORTS:
    track_y, _ = tracks[net]
    xs = [x for x, _, pin_net, _ in pins if pin_net == net]
    top.shapes(layer["metal3_text"]).insert(pya.DText(net, (min(xs) + max(xs)) / 2, track_y))

# write the GDS
path = globals().get("out") or os.environ.get("CLAMP_GDS", "build/layout/clamp.gds")
os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
layout.write(path)
print(f"clamp.py: wrote {path}, {top.dbbox().width():.1f} um by {top.dbbox().height():.1f} um")
