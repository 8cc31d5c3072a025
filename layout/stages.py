# CCDD stages and the coupling and shunt of stage 1, drawn from design/ccdd_stage_low.spice,
# design/ccdd_stage_high.spice and design/stage_one.spice. Each cell is mirrored about x = 0,
# with xa and its devices on the left. The xa and xb pins of a stage and of stage_one take the
# same x, so stage_one stacks directly under ccdd_stage_low with the two pairs of pins meeting.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import pya

import kit

PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV",
          "sg13_hv_pmos": "pmosHV", "cap_cmim": "cmim"}

# stage node pins, shared by both cells
NODE_PIN_INNER = 1.0
NODE_PIN_OUTER = 2.0
PIN = 1.0


def device(layout, params, model):
    if model == "cap_cmim":
        return kit.pcell(layout, "cmim", w=params["w"], l=params["l"])
    return kit.pcell(layout, PCELLS[model], model=model, w=params["w"], l=params["l"],
                     ng=params.get("ng", "1"))


def matched(devices, first, second):
    if devices[first][1:] != devices[second][1:]:
        raise ValueError(f"{first} and {second} must be the same device to be drawn mirrored")
    return devices[first]


def extents(cell, layer_name):
    """Boxes of one layer sorted left to right."""
    return sorted(kit.shapes_on(cell, layer_name), key=lambda box: box.left)


def place_half(parent, child, x, y, side):
    """Places child at x on the right (side 1), or its mirror image at -x on the left (side -1)."""
    if side > 0:
        return kit.place(parent, child, x, y)
    return kit.place(parent, child, -x, y, rotation=180, mirror=True)


def contact_pad(cell, x, y):
    """Poly contact with a Metal1 landing big enough for a Via1 above."""
    kit.rect(cell, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    kit.rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    kit.rect(cell, "Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)


def draw_ccdd(layout, name):
    devices = kit.schematic(name)
    _, n_model, n_params = matched(devices, "XMn1", "XMn2")
    _, p_model, p_params = matched(devices, "XMp1", "XMp2")
    cell = layout.create_cell(name)
    nmos = device(layout, n_params, n_model)
    pmos = device(layout, p_params, p_model)

    # device outlines in their own frames
    n_active = extents(nmos, "Activ")[0]
    p_active = extents(pmos, "Activ")[0]
    n_source, n_drain = extents(nmos, "Metal1")
    p_source, p_drain = extents(pmos, "Metal1")
    n_gate = extents(nmos, "GatPoly")[0]
    p_gate = extents(pmos, "GatPoly")[0]

    # drains on the outer side under the node pins, sources on the centre line
    drain_x = (NODE_PIN_INNER + NODE_PIN_OUTER) / 2
    n_x = drain_x - n_drain.center().x
    p_x = n_x + n_gate.center().x - p_gate.center().x
    half = max(NODE_PIN_OUTER, p_x + p_active.right + 0.31)
    source_edge = max(n_x + n_source.right, p_x + p_source.right)
    if n_x + n_active.left < 0.105:
        raise ValueError("the two NMOS of the pair overlap on the centre line")

    # rows from the bottom edge
    tie_y = 0.11
    n_y = 1.3
    low_pad_y = n_y + n_active.height() + 0.355
    high_pad_y = low_pad_y + 0.55
    p_y = high_pad_y + 0.5
    p_top = p_y + p_active.height()
    well_tie_y = p_top + 0.35
    top = well_tie_y + 0.78 + 0.24

    # substrate ties
    tie = kit.pcell(layout, "ptap1", w=f"{2 * half - 0.2:.3f}u", l="0.78u")
    kit.place(cell, tie, -half + 0.1, tie_y)

    for side in (-1, 1):
        # XMn1 and XMp1 on the left, XMn2 and XMp2 on the right
        place_half(cell, nmos, n_x, n_y, side)
        place_half(cell, pmos, p_x, p_y, side)

        # one gate from NMOS to PMOS
        gate_left = n_x + n_gate.left
        gate_right = n_x + n_gate.right
        kit.rect(cell, "GatPoly", side * gate_left, n_y + n_active.height(),
                 side * gate_right, p_y)

        # drains joined through the gap
        drain_left = n_x + n_drain.left
        drain_right = n_x + n_drain.right
        kit.rect(cell, "Metal1", side * drain_left, n_y, side * drain_right, p_top)

        # cross-coupling: this gate to the far drain, one Metal2 run per side of equal length.
        # The left run sits lower so that the two runs can pass each other.
        pad_x = side * (gate_left - 0.13)
        pad_y = low_pad_y if side < 0 else high_pad_y
        far_drain = -side * drain_x
        contact_pad(cell, pad_x, pad_y)
        kit.via(cell, pad_x, pad_y, "Metal1", "Metal2")
        kit.via(cell, far_drain, pad_y, "Metal1", "Metal2")
        kit.wire(cell, "Metal2", [(pad_x, pad_y), (far_drain, pad_y)], 0.2)

        # node drop to the bottom edge
        kit.via(cell, side * drain_x, n_y + 0.35, "Metal1", "Metal2", rows=2)
        kit.rect(cell, "Metal2", side * drain_x - 0.2, n_y + 0.6, side * drain_x + 0.2, 0.2)
        kit.via(cell, side * drain_x, PIN / 2, "Metal2", "Metal3", columns=2, rows=2)

    # sources on the centre line
    kit.rect(cell, "Metal1", -source_edge, n_y, source_edge, n_y + n_active.height())
    kit.rect(cell, "Metal1", -source_edge, p_y, source_edge, well_tie_y + 0.4)

    # n-well on top
    well_tie = kit.pcell(layout, "ntap1", w=f"{2 * (p_x + p_active.right):.3f}u", l="0.78u")
    kit.place(cell, well_tie, -(p_x + p_active.right), well_tie_y)
    kit.rect(cell, "NWell", -(p_x + p_active.right + 0.31), p_y - 0.31,
             p_x + p_active.right + 0.31, top)

    # rails and substrate tie up to Metal3
    bot_y = n_y + n_active.height() / 2
    top_y = well_tie_y + 0.39
    kit.via(cell, 0, bot_y, "Metal1", "Metal3", columns=2, rows=2)
    kit.via(cell, 0, top_y, "Metal1", "Metal3", columns=2, rows=2)
    kit.via(cell, 0, tie_y + 0.39, "Metal1", "Metal3", columns=2, rows=2)

    # pins
    ports = {
        "xa": pya.DBox(-NODE_PIN_OUTER, 0, -NODE_PIN_INNER, PIN),
        "xb": pya.DBox(NODE_PIN_INNER, 0, NODE_PIN_OUTER, PIN),
        "vss": pya.DBox(-PIN / 2, 0, PIN / 2, PIN),
        "bot": pya.DBox(-half, bot_y - PIN / 2, half, bot_y + PIN / 2),
        "top": pya.DBox(-half, top - PIN, half, top),
    }
    for port, box in ports.items():
        kit.pin(cell, "Metal3", port, box.left, box.bottom, box.right, box.top)
    return cell, ports


def draw_ccdd_stage_low(layout):
    return draw_ccdd(layout, "ccdd_stage_low")


def draw_ccdd_stage_high(layout):
    return draw_ccdd(layout, "ccdd_stage_high")


def draw_shunts(cell, layout, devices, left):
    """Every MOS of stage_one in a row right of the vss spine, drains on n1 and sources on vss.
    Returns the pin box of each gate node and of n1."""
    pins = {}
    shunts = []
    for name, (nodes, model, params) in devices.items():
        if model == "cap_cmim":
            continue
        drain, gate, source, bulk = nodes
        if (drain, source, bulk) != ("n1", "vss", "vss"):
            raise ValueError(f"{name} is not a shunt from n1 to vss")
        shunts.append((name, gate, device(layout, params, model)))

    # rows from the bottom edge
    bus_y = 1.0
    device_y = bus_y + 1.4
    tallest = max(extents(shunt, "Activ")[0].height() for _, _, shunt in shunts)
    drain_bus_y = device_y + tallest + 0.6

    x = left
    drains = []
    tie_right = left
    for name, gate_node, shunt in shunts:
        active = extents(shunt, "Activ")[0]
        source, drain = extents(shunt, "Metal1")
        gate = extents(shunt, "GatPoly")[0]

        # substrate tie left of the source
        tie = kit.pcell(layout, "ptap1", w="0.78u", l=f"{max(active.height(), 0.78):.3f}u")
        tie_metal = extents(tie, "Metal1")[0]
        kit.place(cell, tie, x, device_y)
        device_x = x + 0.78 + 0.3
        kit.place(cell, shunt, device_x, device_y)
        kit.rect(cell, "Metal1", x + tie_metal.left, device_y, device_x + source.right,
                 device_y + active.height())
        kit.rect(cell, "Metal1", x + tie_metal.left, bus_y, x + tie_metal.right, device_y + 0.2)
        tie_right = x + tie_metal.right

        # gate contact under the device, straight down to its pin
        gate_x = device_x + gate.center().x
        pad_y = device_y - 0.4
        kit.rect(cell, "GatPoly", device_x + gate.left, pad_y, device_x + gate.right, device_y)
        contact_pad(cell, gate_x, pad_y)
        kit.via(cell, gate_x, pad_y, "Metal1", "Metal3")
        kit.rect(cell, "Metal2", gate_x - 0.2, pad_y - 0.2, gate_x + 0.2, pad_y + 0.2)
        kit.rect(cell, "Metal3", gate_x - 0.15, PIN / 2, gate_x + 0.15, pad_y)
        pins[gate_node] = pya.DBox(gate_x - PIN / 2, 0, gate_x + PIN / 2, PIN)

        # drain strap up to the n1 bus
        drain_x = device_x + drain.center().x
        kit.rect(cell, "Metal1", device_x + drain.left, device_y, device_x + drain.right,
                 drain_bus_y)
        kit.via(cell, drain_x, drain_bus_y, "Metal1", "Metal3", rows=2)
        kit.rect(cell, "Metal2", drain_x - 0.2, drain_bus_y - 0.35, drain_x + 0.2,
                 drain_bus_y + 0.35)
        drains.append(drain_x)
        x = device_x + active.width() + 0.4

    # vss bus to the spine
    kit.rect(cell, "Metal1", -0.35, bus_y - 0.31, tie_right, bus_y + 0.31)
    kit.via(cell, 0, bus_y, "Metal1", "Metal3", columns=2, rows=2)

    # n1 bus and its drop
    n1_x = x + 0.4
    kit.wire(cell, "Metal3", [(drains[0], drain_bus_y), (n1_x, drain_bus_y), (n1_x, PIN / 2)], 0.4)
    pins["n1"] = pya.DBox(n1_x - PIN / 2, 0, n1_x + PIN / 2, PIN)
    return pins, drain_bus_y + 0.4


def draw_stage_one(layout):
    devices = kit.schematic("stage_one")
    _, cap_model, cap_params = matched(devices, "XCa", "XCb")
    cell = layout.create_cell("stage_one")
    cap = device(layout, cap_params, cap_model)
    mim = extents(cap, "MIM")[0]
    plate = extents(cap, "Metal5")[0]
    margin = plate.right - mim.right

    # shunts along the bottom, clear of the capacitors
    shunt_pins, strip_top = draw_shunts(cell, layout, devices, 1.0)

    # capacitors, inner plate edges just inside the node pins
    gap = NODE_PIN_INNER + margin - 0.1
    mim_y = strip_top + 0.5 + margin
    plate_top = mim_y + mim.height() + margin
    top = plate_top + 1.0
    centre_y = mim_y + mim.height() / 2
    feed_x = gap + mim.width() + margin + 0.6 + 0.73
    left = feed_x + 1.05

    for side in (-1, 1):
        # XCa on the left, XCb on the right
        place_half(cell, cap, gap, mim_y, side)

        # bottom plate up to the node pin
        node_x = side * (NODE_PIN_INNER + NODE_PIN_OUTER) / 2
        kit.rect(cell, "Metal5", side * NODE_PIN_INNER, plate_top - 0.5, side * NODE_PIN_OUTER,
                 top)
        kit.via(cell, node_x, top - PIN / 2, "Metal3", "Metal5", columns=2, rows=2)

        # top plate out to the rf pin
        kit.rect(cell, "TopMetal1", side * (gap + mim.width() - 1.0), centre_y - 1.05,
                 side * feed_x, centre_y + 1.05)
        kit.via(cell, side * feed_x, centre_y, "Metal3", "TopMetal1", columns=2, rows=2)

    ports = {
        "rfp": pya.DBox(-left, centre_y - PIN / 2, -feed_x + 0.35, centre_y + PIN / 2),
        "rfn": pya.DBox(feed_x - 0.35, centre_y - PIN / 2, left, centre_y + PIN / 2),
        "xa": pya.DBox(-NODE_PIN_OUTER, top - PIN, -NODE_PIN_INNER, top),
        "xb": pya.DBox(NODE_PIN_INNER, top - PIN, NODE_PIN_OUTER, top),
        "vss": pya.DBox(-PIN / 2, 0, PIN / 2, top),
    }
    ports.update(shunt_pins)
    for port, box in ports.items():
        kit.pin(cell, "Metal3", port, box.left, box.bottom, box.right, box.top)
    return cell, ports


def main(folder=kit.ROOT / "build" / "gds"):
    layout = kit.new_layout()
    for draw in (draw_ccdd_stage_low, draw_ccdd_stage_high, draw_stage_one):
        cell, _ = draw(layout)
        kit.write(cell, Path(folder) / f"{cell.name}.gds")


if __name__ == "__main__":
    main()
