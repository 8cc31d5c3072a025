# Stage switches for stages 2 and 3 and their pumped drivers, drawn from design/stage_switches.spice,
# design/switch_driver.spice and design/switch_driver_pmos.spice. The b half of stage_switches is the
# a half mirrored about the vertical axis, device for device and track for track, so rfp to xa and
# rfn to xb see the same wire and the isolation switches see the same gate lines. The drivers' clamp
# pairs sit side by side in one orientation. Devices stand in rows: sources and drains rise on Metal1
# to Metal2 tracks above a row, gates drop to tracks below it, and Metal3 risers join the tracks.
# Every track and riser on a flying plate loads the 25 fF pump, so the drivers are laid out around
# them: the pumped nets get short tracks at twice the usual pitch, the assist and bypass drivers face
# each other so that each plate meets the other's release across a short jumper, and the gates rise
# straight to the switches they drive.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit
import pya

PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
TRACK_PITCH = 0.45
PIN = 1.0
GATE_DROP = 0.42
CAP_GAP = 2.4
DRIVER_PITCH = 0.9


def via(cell, x, y, bottom, top):
    """kit.via with the metals between its ends padded out to the minimum area."""
    kit.via(cell, x, y, bottom, top)
    order = ["GatPoly"] + kit.METALS
    for name in order[order.index(bottom) + 1:order.index(top)]:
        if name in ("Metal2", "Metal3", "Metal4"):
            kit.rect(cell, name, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


class Device:
    def __init__(self, name, nodes, box, drain, source, gate):
        self.name = name
        self.nodes = nodes
        self.box = box
        self.drain = drain
        self.source = source
        self.gate = gate

    def terminals(self):
        return [(self.nodes[0], self.drain), (self.nodes[2], self.source)]


def mos_cell(layout, devices, name):
    nodes, model, params = devices[name]
    return kit.pcell(layout, PCELLS[model], w=params["w"], l=params["l"], ng=params.get("ng", "1"))


def place_mos(cell, devices, name, x, y, mirror=False):
    """A transistor with its active area's lower left at (x, y), or mirrored about a vertical line so
    that its active area's lower right is at (x, y)."""
    device = mos_cell(cell.layout(), devices, name)
    active = kit.shapes_on(device, "Activ")[0]
    transform = pya.DCplxTrans(1.0, 180 if mirror else 0, mirror, x, y)
    kit.place(cell, device, x, y, 180 if mirror else 0, mirror)
    strips = sorted(kit.shapes_on(device, "Metal1"), key=lambda box: box.left)
    gate = kit.shapes_on(device, "GatPoly")[0]
    return Device(name, devices[name][0], transform * active, transform * strips[0],
                  transform * strips[-1], transform * gate)


def gate_contact(cell, device):
    """Extends the gate poly below the active area to a contact; returns the Metal1 point."""
    gate = device.gate
    x = gate.center().x
    y = gate.bottom - GATE_DROP
    kit.rect(cell, "GatPoly", gate.left, y, gate.right, gate.bottom)
    via(cell, x, y, "GatPoly", "Metal1")
    return x, y


def place_cap(cell, devices, name, x, y):
    """A cap_cmim with its MIM's lower left at (x, y); returns the MIM box."""
    nodes, model, params = devices[name]
    cap = kit.pcell(cell.layout(), "cmim", w=params["w"], l=params["l"])
    kit.place(cell, cap, x, y)
    return pya.DBox(x, y, x + kit.size_um(params, "w"), y + kit.size_um(params, "l"))


def top_plate_via(cell, mim, side):
    """Brings a MIM top plate out past its bottom plate to a Metal3 landing; returns its centre."""
    offset = 1.15
    half = 0.82
    if side in ("top", "bottom"):
        x = mim.center().x
        y = mim.top + offset if side == "top" else mim.bottom - offset
        edge = mim.top - 1.0 if side == "top" else mim.bottom + 1.0
        kit.rect(cell, "TopMetal1", x - half, edge, x + half, y + (half if side == "top" else -half))
    else:
        y = mim.center().y
        x = mim.right + offset if side == "right" else mim.left - offset
        edge = mim.right - 1.0 if side == "right" else mim.left + 1.0
        kit.rect(cell, "TopMetal1", edge, y - half, x + (half if side == "right" else -half), y + half)
    via(cell, x, y, "Metal3", "TopMetal1")
    return x, y


def bottom_plate_via(cell, mim, side, along):
    """A Metal5 tab off a MIM bottom plate with a via down to Metal3; returns its centre."""
    reach = 0.6 + 0.45
    if side in ("top", "bottom"):
        y = mim.top + reach if side == "top" else mim.bottom - reach
        kit.rect(cell, "Metal5", along - 0.4, mim.center().y, along + 0.4, y + (0.4 if side == "top" else -0.4))
        via(cell, along, y, "Metal3", "Metal5")
        return along, y
    x = mim.right + reach if side == "right" else mim.left - reach
    kit.rect(cell, "Metal5", mim.center().x, along - 0.4, x + (0.4 if side == "right" else -0.4), along + 0.4)
    via(cell, x, along, "Metal3", "Metal5")
    return x, along


def tap(cell, kind, x, y):
    """A ptap1 or ntap1 with its active area's lower left at (x, y); returns the Metal1 box."""
    if kind == "ntap1":
        device = kit.pcell(cell.layout(), "ntap1", w="1u", l="0.78u")
    else:
        device = kit.pcell(cell.layout(), "ptap1")
    kit.place(cell, device, x, y)
    metal = kit.shapes_on(device, "Metal1")[0]
    return metal.moved(x, y)


class Channel:
    """Horizontal Metal2 tracks beside a device row, reached by Metal1 stubs."""

    def __init__(self, cell, edge, direction, pitch=None):
        self.cell = cell
        self.edge = edge
        self.direction = direction
        self.pitch = pitch or TRACK_PITCH
        self.stubs = []
        self.risers = []
        self.tracks = {}

    def stub(self, net, x, y):
        self.stubs.append((net, x, y))

    def riser(self, net, x):
        self.risers.append((net, x))

    def build(self, gap=0.7, order=None, rank=None):
        spans = {}
        for net, x, _ in self.stubs:
            spans.setdefault(net, []).append(x)
        for net, x in self.risers:
            spans.setdefault(net, []).append(x)
        intervals = []
        for net, xs in spans.items():
            low, high = min(xs) - 0.145, max(xs) + 0.145
            if high - low < 0.8:
                middle = (low + high) / 2
                low, high = middle - 0.4, middle + 0.4
            intervals.append((low, high, net))
        ends = []
        if rank is None:
            intervals.sort()
        else:
            intervals.sort(key=lambda item: (rank.index(item[2]) if item[2] in rank else len(rank),
                                             item[1] - item[0], item[0]))
        for low, high, net in intervals:
            if order is not None:
                index = order[net]
            else:
                for index, taken in enumerate(ends):
                    if all(end + gap <= low or high + gap <= start for start, end in taken):
                        taken.append((low, high))
                        break
                else:
                    index = len(ends)
                    ends.append([(low, high)])
            y = self.edge + self.direction * index * self.pitch
            self.tracks[net] = y
            kit.rect(self.cell, "Metal2", low, y - 0.1, high, y + 0.1)
        for net, x, y in self.stubs:
            track = self.tracks[net]
            kit.rect(self.cell, "Metal1", x - 0.08, y, x + 0.08, track)
            via(self.cell, x, track, "Metal1", "Metal2")
        for net, x in self.risers:
            via(self.cell, x, self.tracks[net], "Metal2", "Metal3")
        return self.tracks

    def far_edge(self):
        return max(self.tracks.values()) if self.direction > 0 else min(self.tracks.values())


def riser(cell, x, y1, y2):
    low, high = min(y1, y2) - 0.15, max(y1, y2) + 0.15
    if high - low < 0.5:
        low, high = (low + high) / 2 - 0.25, (low + high) / 2 + 0.25
    kit.rect(cell, "Metal3", x - 0.15, low, x + 0.15, high)


def edge_pin(cell, name, x, y, side):
    """A 1 um Metal3 pin whose outer side lies at y (bottom or top edge) or x (left or right)."""
    if side == "bottom":
        box = pya.DBox(x - PIN / 2, y, x + PIN / 2, y + PIN)
    elif side == "top":
        box = pya.DBox(x - PIN / 2, y - PIN, x + PIN / 2, y)
    elif side == "left":
        box = pya.DBox(x, y - PIN / 2, x + PIN, y + PIN / 2)
    else:
        box = pya.DBox(x - PIN, y - PIN / 2, x, y + PIN / 2)
    kit.pin(cell, "Metal3", name, box.left, box.bottom, box.right, box.top)
    return box


def nwell(cell, boxes, taps):
    """One n-well over a PMOS group and its ties.

    A well of 3 um or more each way gets a generated buried layer 1 um inside its edge, and an ntap1's
    own nBuLay that pokes out of it fails NBL.a, so such a well reaches 1.3 um past every tie.
    """
    box = pya.DBox()
    for item in boxes + taps:
        box += item.enlarged(0.31, 0.31)
    if box.width() >= 3.0 and box.height() >= 3.0:
        for item in taps:
            box += item.enlarged(1.3, 1.3)
    kit.rect(cell, "NWell", box.left, box.bottom, box.right, box.top)


def select_p(cell, boxes):
    """One pSD over a PMOS group, so the gaps between the devices' own pSD do not fall under pSD.b."""
    box = pya.DBox()
    for item in boxes:
        box += item
    kit.rect(cell, "pSD", box.left - 0.18, box.bottom - 0.3, box.right + 0.18, box.top + 0.3)


def draw_row(cell, devices, plan, x=0.0, y=0.0):
    """Places a row left to right from a plan of (kind, name or net, gap) and collects its stubs.

    kind is "mos" (a schematic device), "turned" (one mirrored left to right, drain on the right),
    "ptap" or "ntap" (with the net it ties). Returns the devices,
    the upward stubs (net, x, y) of sources, drains and taps, the downward stubs of the gates, and
    the active boxes of each tap.
    """
    placed = {}
    up = []
    down = []
    taps = {}
    for kind, what, gap in plan:
        x += gap
        if kind in ("mos", "turned"):
            if kind == "turned":
                width = item_width(cell.layout(), devices, "mos", what)
                device = place_mos(cell, devices, what, x + width, y, mirror=True)
            else:
                device = place_mos(cell, devices, what, x, y)
            placed[what] = device
            for net, box in device.terminals():
                up.append((net, box.center().x, box.top - 0.05))
            gate_x, gate_y = gate_contact(cell, device)
            down.append((device.nodes[1], gate_x, gate_y))
            x = device.box.right
        else:
            metal = tap(cell, kind + "1", x, y)
            width = 1.0 if kind == "ntap" else 0.78
            taps.setdefault(what, []).append(pya.DBox(x, y, x + width, y + 0.78))
            up.append((what, metal.center().x, metal.top - 0.05))
            x += width
    return placed, up, down, taps


def route_row(cell, up, down, risers, top, bottom, short_first=False):
    """Builds the channels above top and below bottom, with short_first the shortest tracks nearest
    the row; returns (upper, lower) channels."""
    upper = Channel(cell, top + 0.55, 1, DRIVER_PITCH)
    lower = Channel(cell, bottom - 0.55, -1, DRIVER_PITCH)
    for channel, stubs in ((upper, up), (lower, down)):
        nets = set()
        for net, x, y in stubs:
            channel.stub(net, x, y)
            nets.add(net)
        for net in nets:
            if net in risers:
                channel.riser(net, risers[net])
        channel.build(rank=[] if short_first else None)
    return upper, lower


def draw_driver(layout, name, plan, wells, order, caps, bottom_nets, short_first=False):
    """Common frame of both drivers: one routed row, two flying capacitors above it and edge pins.

    caps lists (device, riser net) left to right; wells lists groups of transistors sharing an n-well
    together with the net of its tap. order holds the riser nets left to right in two groups, the
    second against the cell's right side, which faces the neighbouring driver in stage_switches. A
    capacitor whose net is in neither group reaches at least a pin pitch past the left group, so that
    its riser clears the pins.
    """
    devices = kit.schematic(name)
    cell = layout.create_cell(name)
    placed, up, down, taps = draw_row(cell, devices, plan)

    # capacitor columns and risers
    stubs = {}
    for net, x, _ in up + down:
        stubs.setdefault(net, []).append(x)
    spans = {}
    x = 0.5
    for device, net in caps:
        size = kit.size_um(devices[device][2], "w")
        if net not in order[0] + order[1]:
            x = max(x, 0.4 + len(order[0]) * (PIN + 0.3) + 0.5 - size)
        spans[net] = (x, x + size)
        x += size + CAP_GAP
    risers = riser_columns(*order, spans, stubs)

    # n-wells
    for group, net in wells:
        boxes = [placed[item].box for item in group]
        nwell(cell, boxes, taps[net])
        select_p(cell, boxes)

    # channels
    row_top = max(box.top for box in [device.box for device in placed.values()] + sum(taps.values(), []))
    gate_low = min(y for _, _, y in down)
    upper, lower = route_row(cell, up, down, risers, row_top, gate_low - 0.15, short_first)
    reach = {net: [] for net in risers}
    for channel in (upper, lower):
        for net, y in channel.tracks.items():
            if net in reach:
                reach[net].append(y)

    # flying capacitors
    ports = {}
    mim_bottom = upper.far_edge() + 1.45
    tops = []
    for device, net in caps:
        mim = place_cap(cell, devices, device, spans[net][0], mim_bottom)
        reach[net].append(bottom_plate_via(cell, mim, "bottom", risers[net])[1])
        tops.append((devices[device][0][0], top_plate_via(cell, mim, "top")))
    for net, (pad_x, pad_y) in tops:
        ports[net] = edge_pin(cell, net, pad_x, pad_y + 0.82, "top")

    # risers and bottom pins
    edge = lower.far_edge() - 0.75
    for net in bottom_nets:
        ports[net] = edge_pin(cell, net, risers[net], edge, "bottom")
        reach[net].append(edge + PIN / 2)
    for net, ys in reach.items():
        if len(ys) > 1:
            riser(cell, risers[net], min(ys), max(ys))
    return cell, ports


def riser_columns(left, right, spans, stubs):
    """Metal3 columns: the pin nets of the left group at the pin pitch from the cell's left side, those
    of the right group at the same pitch ending over the last of their stubs, or under the second
    capacitor's edge if that comes first. A capacitor net outside both groups has no pin and stands
    under its capacitor as near to its stubs as it can."""
    pitch = PIN + 0.3
    columns = {}
    x = 0.4
    for net in left:
        if net in spans:
            x = max(x, spans[net][0] + 0.5)
        columns[net] = x
        x += pitch
    end = min(max(span[1] for span in spans.values()) - 0.5, max(max(stubs[net]) for net in right) + 0.4)
    for index, net in enumerate(right):
        columns[net] = end - (len(right) - 1 - index) * pitch
    for net, (low, high) in spans.items():
        if net not in columns:
            columns[net] = min(max(min(stubs[net]), low + 0.5), high - 0.5)
    positions = sorted(columns.values())
    if any(second - first < 0.7 for first, second in zip(positions, positions[1:])):
        raise ValueError(f"driver risers too close: {columns}")
    for net, (low, high) in spans.items():
        if not low + 0.5 <= columns[net] <= high - 0.5:
            raise ValueError(f"no room for {net} under its capacitor")
    return columns


def draw_switch_driver(layout):
    plan = [("ptap", "vss", 0.0),
            ("turned", "XMl", 0.5), ("ntap", "gate", 0.95), ("turned", "XMr1", 0.5),  # release, rectifier
            ("mos", "XMc1", 0.95), ("turned", "XMc2", 0.6),  # clamp pair
            ("mos", "XMk", 0.6)]  # plate keeper
    wells = [(["XMr1"], "gate")]
    order = (["vss", "source", "gate"], ["release", "plate"])
    caps = [("XC1", "pump1"), ("XC2", "plate")]
    return draw_driver(layout, "switch_driver", plan, wells, order, caps,
                       ["vss", "source", "release", "plate", "gate"], short_first=True)


def draw_switch_driver_pmos(layout):
    plan = [("ptap", "vss", 0.0),
            ("mos", "XMr1", 0.5), ("mos", "XMe", 0.6),  # rectifier, plate equaliser
            ("mos", "XMc1", 0.95), ("mos", "XMc2", 0.6),  # clamp pair
            ("mos", "XMs1", 0.6), ("mos", "XMs2", 0.6),  # release pair
            ("ntap", "source", 0.5)]
    wells = [(["XMc1", "XMc2", "XMs1", "XMs2"], "source")]
    order = (["vss", "pump1", "source"], ["pump2", "gate"])
    caps = [("XC1", "pump1"), ("XC2", "pump2")]
    return draw_driver(layout, "switch_driver_pmos", plan, wells, order, caps, ["vss", "source", "gate"])


def item_width(layout, devices, kind, what):
    if kind == "mos":
        return kit.shapes_on(mos_cell(layout, devices, what), "Activ")[0].width()
    return 1.0 if kind == "ntap" else 0.78


def draw_half(cell, devices, plan, sign, start, y):
    """Lays a plan out from the axis, leftwards for sign -1 and mirrored rightwards for sign +1;
    returns the devices, the upward and downward stubs and the tap boxes."""
    placed = {}
    up = []
    down = []
    taps = {}
    x = start
    for kind, what, gap, direction in plan:
        x += gap
        width = item_width(cell.layout(), devices, kind, what)
        left = -(x + width) if sign < 0 else x
        if kind == "mos":
            if sign < 0:
                device = place_mos(cell, devices, what, left, y)
            else:
                device = place_mos(cell, devices, what, x + width, y, mirror=True)
            placed[what] = device
            for net, box in device.terminals():
                up.append((net, box.center().x, box.top - 0.05))
            gate_x, gate_y = gate_contact(cell, device)
            down.append((device.nodes[1], gate_x, gate_y))
        else:
            metal = tap(cell, kind + "1", left, y)
            taps.setdefault(what, []).append(pya.DBox(left, y, left + width, y + 0.78))
            if direction == "up":
                up.append((what, metal.center().x, metal.top - 0.05))
            else:
                down.append((what, metal.center().x, metal.bottom + 0.05))
        x += width
    return placed, up, down, taps


def resistor_cell(layout, devices, name):
    """The kit's rhigh, bent into RESISTOR_BENDS + 1 stripes.

    LVS measures each bend as 1.18 um of length, while the model adds only about 0.68 um for it
    from the drawn l and b that the extracted netlist carries. The stripes are cut for the mean of
    the two, so both stay within 0.7% of the schematic's length.
    """
    params = devices[name][2]
    length = kit.size_um(params, "l")
    model_bend = 2 / 1.85 * (kit.size_um(params, "w") - 0.04) + 0.18
    bend = (1.18 + model_bend) / 2
    stripe = round((length - RESISTOR_BENDS * bend) / (RESISTOR_BENDS + 1) / 0.005) * 0.005
    return kit.pcell(layout, "rhigh", w=params["w"], l=f"{stripe:.3f}u", b=str(RESISTOR_BENDS))


def place_resistor(cell, devices, name, x, y):
    """A bent rhigh turned over so that both ends face up, its body's upper left at (x, y)."""
    nodes = devices[name][0]
    resistor = resistor_cell(cell.layout(), devices, name)
    box = resistor.dbbox()
    transform = pya.DCplxTrans(1.0, 180, False, x + box.right, y + box.bottom)
    kit.place(cell, resistor, x + box.right, y + box.bottom, 180)
    ends = sorted((transform * metal for metal in kit.shapes_on(resistor, "Metal1")), key=lambda b: b.left)
    return transform * box, [(nodes[0], ends[0]), (nodes[1], ends[-1])]


RESISTOR_BENDS = 19

# driver row: the assist and bypass pair meet right of the axis, so the assist gate rises under the
# isolation switches; tracks beside and under the switches are listed nearest the switches first
JUNCTION = 4.0
PAIR_GAP = 2.0
JUMPER_SPACING = 3
MIDDLE_ORDER = ["top", "bot", "gate_n", "vss", "gate_p"]
LOWER_ORDER = ["bypass_gate", "vss", "bot", "top", "gate_n", "gate_p"]


def draw_stage_switches(layout):
    devices = kit.schematic("stage_switches")
    cell = layout.create_cell("stage_switches")
    ports = {}

    # isolation switches
    half = {-1: [("mos", "XMqa", 0.5, ""), ("mos", "XMpa", 0.6, ""), ("mos", "XMna", 0.95, ""),
                 ("mos", "XMia", 0.6, ""), ("ptap", "vss", 0.5, "down")],
            1: [("mos", "XMqb", 0.5, ""), ("mos", "XMpb", 0.6, ""), ("mos", "XMnb", 0.95, ""),
                ("mos", "XMib", 0.6, ""), ("ptap", "vss", 0.5, "down")]}
    upper = Channel(cell, 0, 1)
    middle = Channel(cell, 0, -1, DRIVER_PITCH)
    boxes = []
    for sign in (-1, 1):
        placed, up, down, taps = draw_half(cell, devices, half[sign], sign, 0.5, 0.0)
        for stub in up:
            upper.stub(*stub)
        for stub in down:
            middle.stub(*stub)
        pmos = [placed[name].box for name in placed if devices[name][1].endswith("pmos")]
        boxes += pmos
        select_p(cell, pmos)
    centre_tap = tap(cell, "ntap1", -0.5, 0.0)
    middle.stub("top", 0.0, centre_tap.bottom + 0.05)
    nwell(cell, boxes, [pya.DBox(-0.5, 0.0, 0.5, 0.78)])
    row_top = max(box.top for box in boxes)
    upper.edge = row_top + 0.55
    middle.edge = -0.6 - 0.55

    # coupling capacitors
    mim_right = 9.5
    size = kit.size_um(devices["XCa"][2], "w")
    pa_track = upper.edge
    xa_track = upper.edge + TRACK_PITCH
    mim_top = xa_track + 1.5
    for sign, name, plate, out in ((-1, "XCa", "pa", "rfp"), (1, "XCb", "pb", "rfn")):
        left = -mim_right - size if sign < 0 else mim_right
        mim = place_cap(cell, devices, name, left, mim_top - size)
        tab_x, _ = bottom_plate_via(cell, mim, "right" if sign < 0 else "left", pa_track)
        upper.riser(plate, tab_x)
        riser(cell, tab_x, pa_track, pa_track)
        pad_x, pad_y = top_plate_via(cell, mim, "left" if sign < 0 else "right")
        side = "left" if sign < 0 else "right"
        ports[out] = edge_pin(cell, out, pad_x + 0.82 * sign, pad_y, side)
    top_edge = mim_top + 0.6

    # stage nodes up to the top edge
    xa_x = 3.25
    upper.riser("xa", -xa_x)
    upper.riser("xb", xa_x)
    upper.build(order={"pa": 0, "pb": 0, "xa": 1, "xb": 1})
    for sign, net in ((-1, "xa"), (1, "xb")):
        ports[net] = edge_pin(cell, net, sign * xa_x, top_edge, "top")
        riser(cell, sign * xa_x, upper.tracks[net], top_edge - PIN / 2)

    # bypass and keeper under the axis, their drains and sources between the gate stubs above
    tallest = max(kit.size_um(devices[name][2], "w") for name in ("XMbp", "XMkp"))
    row_b = middle.edge - (len(MIDDLE_ORDER) - 1) * middle.pitch - 0.55 - tallest
    bypass = place_mos(cell, devices, "XMbp", -2.51, row_b)
    keeper = place_mos(cell, devices, "XMkp", 3.115, row_b)
    bypass_tap = tap(cell, "ptap1", -1.09, row_b)
    lower = Channel(cell, row_b - 0.18 - GATE_DROP - 0.55, -1, DRIVER_PITCH)
    for device in (bypass, keeper):
        for net, box in device.terminals():
            middle.stub(net, box.center().x, box.top - 0.05)
        lower.stub(device.nodes[1], *gate_contact(cell, device))
    middle.stub("vss", bypass_tap.center().x, bypass_tap.top - 0.05)

    # drivers, turned over so that their phase pins face down, the bypass driver also mirrored to face
    # the assist driver
    driver, driver_ports = draw_switch_driver(layout)
    driver_p, driver_p_ports = draw_switch_driver_pmos(layout)
    frame = driver.dbbox()
    frame_p = driver_p.dbbox()
    pair_left = JUNCTION - PAIR_GAP / 2
    pair_right = JUNCTION + PAIR_GAP / 2
    assist_p_right = pair_left - frame.width() - PAIR_GAP
    instances = [("Xassist_p", driver_p, driver_p_ports, assist_p_right - frame_p.right, False),
                 ("Xassist_n", driver, driver_ports, pair_left - frame.right, False),
                 ("Xbypass", driver, driver_ports, pair_right + frame.right, True)]
    outside = pair_right + frame.width() + 1.0
    through = {"top": assist_p_right + PAIR_GAP / 2, "bot": outside, "vss": outside + PIN + 0.3}
    pins = {}
    for name, child, child_ports, x, turned in instances:
        transform = pya.DCplxTrans(1.0, 180 if turned else 0, not turned, x, 0)
        for port, net in zip(devices_order(child.name), devices[name][0]):
            pins.setdefault(name, {})[port] = (net, transform * child_ports[port])

    # the assist gate straight up to the middle channel, the other nets through the lower one
    descend = {"top": 0.65, "bot": -0.65, "vss": -3.3,
               "gate_n": pins["Xassist_n"]["gate"][1].center().x, "gate_p": 2.0}
    plates = {net for name in pins for port, (net, _) in pins[name].items() if port in ("plate", "release")}
    lower_nets = {"bypass_gate"} | set(descend) | set(through)
    for name in pins:
        lower_nets |= {net for port, (net, _) in pins[name].items() if not port.startswith("phase")}
    lower_nets -= plates
    lower_order = [net for net in LOWER_ORDER if net in lower_nets] + sorted(lower_nets - set(LOWER_ORDER))
    jumper_band = JUMPER_SPACING * TRACK_PITCH + 0.55
    driver_top = lower.edge - (len(lower_order) - 1) * lower.pitch - 0.7 - jumper_band
    driver_pins = {}
    for name, child, child_ports, x, turned in instances:
        y = driver_top + min(box.bottom for box in child_ports.values())
        kit.place(cell, child, x, y, 180 if turned else 0, not turned)
        for port, (net, box) in pins[name].items():
            kind = "phase" if port.startswith("phase") else "plate" if net in plates else "lower"
            driver_pins.setdefault(kind, []).append((net, box.center().x, box.center().y + y))

    # plates joined across the pair, one jumper above the other
    jumpers = Channel(cell, driver_top + 0.55, 1)
    for net, x, y in driver_pins["plate"]:
        jumpers.riser(net, x)
    jumpers.build(order={net: JUMPER_SPACING * index for index, net in enumerate(sorted(plates))})
    for net, x, y in driver_pins["plate"]:
        riser(cell, x, y, jumpers.tracks[net])

    # middle and lower channels
    for net, x in descend.items():
        middle.riser(net, x)
        lower.riser(net, x)
    for net, x, y in driver_pins["lower"]:
        lower.riser(net, x)
    for net, x in through.items():
        lower.riser(net, x)
    middle.build(order={net: index for index, net in enumerate(MIDDLE_ORDER)})
    lower.build(order={net: index for index, net in enumerate(lower_order)})
    for net, x in descend.items():
        riser(cell, x, middle.tracks[net], lower.tracks[net])
    for net, x, y in driver_pins["lower"]:
        riser(cell, x, y, lower.tracks[net])
    for net in ("bot", "top"):
        x = descend[net]
        ports[net] = edge_pin(cell, net, x, top_edge, "top")
        riser(cell, x, middle.tracks[net], top_edge - PIN / 2)

    # phase lines out to the side edges
    driver_bottom = driver_top - max(child.dbbox().height() for _, child, _, _, _ in instances)
    phases = Channel(cell, driver_bottom - 0.6, -1)
    left_edge = ports["rfp"].left
    right_edge = ports["rfn"].right
    for net, x, y in driver_pins["phase"]:
        phases.riser(net, x)
    for net in ("on_a", "on_b"):
        phases.riser(net, left_edge + PIN / 2)
    for net in ("by_a", "by_b"):
        phases.riser(net, right_edge - PIN / 2)
    phases.build(order={"on_a": 0, "by_a": 0, "on_b": 3, "by_b": 3})
    for net, x, y in driver_pins["phase"]:
        riser(cell, x, y, phases.tracks[net])
    for net in ("on_a", "on_b"):
        ports[net] = edge_pin(cell, net, left_edge, phases.tracks[net], "left")
    for net in ("by_a", "by_b"):
        ports[net] = edge_pin(cell, net, right_edge, phases.tracks[net], "right")

    # shunt and its level shifter
    shunt_top = phases.far_edge() - 1.2
    port_names = devices_order("stage_switches")
    ports.update(draw_shunt(cell, devices, shunt_top, through, lower.tracks, port_names))
    return cell, {name: ports[name] for name in port_names}


def devices_order(cell):
    text = (kit.ROOT / "design" / f"{cell}.spice").read_text()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ValueError(cell)


def draw_shunt(cell, devices, top, through, above, port_names):
    """The shunt group, whatever the schematic holds there: a ptap, its NMOS, its PMOS in one n-well
    per bulk node, and its resistors under the row with both ends up.

    through holds the Metal3 x of top, bot and vss coming down from above, at their track heights in
    above. Returns the pins, all on the bottom edge.
    """
    group = [name for name in devices if name not in SWITCH_DEVICES]
    nmos = [name for name in group if devices[name][1].endswith("nmos")]
    pmos = [name for name in group if devices[name][1].endswith("pmos")]
    resistors = [name for name in group if devices[name][1] == "rhigh"]
    unknown = set(group) - set(nmos) - set(pmos) - set(resistors)
    if unknown:
        raise ValueError(f"no place for {sorted(unknown)} in the shunt group")
    layout = cell.layout()

    # row plan
    plan = [("ptap", "vss", 0.0)] + [("mos", name, 0.5 if index == 0 else 0.6) for index, name in enumerate(nmos)]
    wells = {}
    for name in pmos:
        wells.setdefault(devices[name][0][3], []).append(name)
    for index, (bulk, names) in enumerate(wells.items()):
        plan += [("mos", name, (0.95 if index == 0 else 2.5) if position == 0 else 0.6)
                 for position, name in enumerate(names)]
        plan.append(("ntap", bulk, 0.5))
    width = sum(gap + item_width(layout, devices, kind, what) for kind, what, gap in plan)
    upper_nets = {"vss", "top", "bot"} | set(wells)
    for name in nmos + pmos:
        upper_nets |= {devices[name][0][0], devices[name][0][2]}
    tallest = max(kit.size_um(devices[name][2], "w") for name in nmos + pmos)
    row_y = top - (len(upper_nets) - 1) * TRACK_PITCH - 0.55 - tallest

    # transistors
    placed, up, down, taps = draw_row(cell, devices, plan, x=-width / 2, y=row_y)
    for bulk, names in wells.items():
        boxes = [placed[name].box for name in names]
        nwell(cell, boxes, taps[bulk])
        select_p(cell, boxes)

    # resistors, ends up, clear of the gate stubs
    lower_nets = {net for net, _, _ in down}
    for name in resistors:
        lower_nets |= set(devices[name][0][:2])
    lower = Channel(cell, min(y for _, _, y in down) - 0.55, -1)
    resistor_top = lower.edge - (len(lower_nets) - 1) * TRACK_PITCH - 0.6
    widths = [resistor_cell(layout, devices, name).dbbox().width() for name in resistors]
    x = -(sum(widths) + 1.5 * (len(widths) - 1)) / 2
    gates = [gate_x for _, gate_x, _ in down]
    bottom = resistor_top
    for name, body_width in zip(resistors, widths):
        for shift in (0.0, 0.3, -0.3, 0.6, -0.6, 0.9, -0.9):
            ends = (x + shift + 0.25, x + shift + body_width - 0.25)
            if all(abs(end - gate) > 0.55 for end in ends for gate in gates):
                break
        body, ends = place_resistor(cell, devices, name, x + shift, resistor_top)
        bottom = min(bottom, body.bottom)
        for net, metal in ends:
            lower.stub(net, metal.center().x, metal.top - 0.05)
        x += body_width + 1.5
    for stub in down:
        lower.stub(*stub)

    # risers
    upper = Channel(cell, top, -1)
    for stub in up:
        upper.stub(*stub)
    pins = [net for net in port_names if net in upper_nets | lower_nets and net not in ("top", "bot")]
    links = sorted((upper_nets & lower_nets) - set(through))
    spots = dict(through)
    candidates = [-26.0 + 1.3 * step for step in range(41)]
    for net in links + [net for net in pins if net not in spots]:
        spots[net] = next(spot for spot in candidates if all(abs(spot - used) > 1.25 for used in spots.values()))
    for net, x in spots.items():
        if net in upper_nets:
            upper.riser(net, x)
        if net in lower_nets:
            lower.riser(net, x)
    upper.build()
    lower.build()
    edge = bottom - 0.8
    ports = {}
    for net, x in spots.items():
        ys = [track[net] for track in (above, upper.tracks, lower.tracks) if net in track]
        if net in pins:
            ports[net] = edge_pin(cell, net, x, edge, "bottom")
            ys.append(edge + PIN / 2)
        riser(cell, x, min(ys), max(ys))
    return ports


SWITCH_DEVICES = {"XCa", "XCb", "XMia", "XMpa", "XMib", "XMpb", "XMna", "XMnb", "XMqa", "XMqb", "XMkp", "XMbp",
                  "Xassist_n", "Xassist_p", "Xbypass"}


def main():
    folder = kit.ROOT / "build" / "gds"
    for draw in (draw_switch_driver, draw_switch_driver_pmos, draw_stage_switches):
        layout = kit.new_layout()
        cell, _ = draw(layout)
        kit.write(cell, folder / f"{cell.name}.gds")


if __name__ == "__main__":
    main()
