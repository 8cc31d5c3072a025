import sys
from math import ceil
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit
import pya

# Storage and match-trim capacitors of rectifier_core, sized from its schematic.
# Storage units sit on a grid at the MIM spacing under one Metal5 sheet and one TopMetal1 sheet.
# Away from the MIMs the sheets leave only strips narrower than the 30 um slit limit, so no slits are drawn.
# The trim halves are mirror images with point-symmetric wiring, so rfp and rfn each see one top plate,
# one bottom plate and the same length of Metal3. Mirrored wiring would need its two crossings on
# different metals.

SCHEMATIC = "rectifier_core"
STORAGE = {"XCs1": "storage_one", "XCs2": "storage_two", "XCs3": "storage_three"}
TRIM = ("XCtrim_a", "XCtrim_b")

# rules and drawn sizes in um
MIM_SPACE = 0.6
PLATE_MARGIN = 0.6
METAL5_SPACE = 1.0
TAB = 3.0
PIN = 2.0
TRIM_GAP = 3.0
ROUTE = 1.0
OVERLAP = 1.0


def units(prefix):
    devices = kit.schematic(SCHEMATIC)
    names = sorted((name for name in devices if name.startswith(prefix + "_")),
                   key=lambda name: int(name.rsplit("_", 1)[1]))
    if not names:
        raise ValueError(f"no devices {prefix}_* in {SCHEMATIC}")
    nodes, _, params = devices[names[0]]
    for name in names:
        if devices[name][0] != nodes or devices[name][2] != params:
            raise ValueError(f"{name} differs from {names[0]}")
    return names, nodes, params


def mim_cell(layout, params):
    unit = kit.pcell(layout, "cmim", w=params["w"], l=params["l"])
    mim = pya.Region(unit.begin_shapes_rec(kit.layer(layout, "MIM"))).bbox().to_dtype(layout.dbu)
    plate = pya.Region(unit.begin_shapes_rec(kit.layer(layout, "TopMetal1"))).bbox().to_dtype(layout.dbu)
    return unit, mim, plate.left - mim.left


def edge_box(frame, side, outward, along):
    """A box beside one edge of frame, given by its span away from the edge and along it."""
    (out0, out1), (along0, along1) = outward, along
    if side == "left":
        return pya.DBox(frame.left - out1, frame.bottom + along0, frame.left - out0, frame.bottom + along1)
    if side == "right":
        return pya.DBox(frame.right + out0, frame.bottom + along0, frame.right + out1, frame.bottom + along1)
    if side == "bottom":
        return pya.DBox(frame.left + along0, frame.bottom - out1, frame.left + along1, frame.bottom - out0)
    if side == "top":
        return pya.DBox(frame.left + along0, frame.top + out0, frame.left + along1, frame.top + out1)
    raise ValueError(f"no side {side}")


def box(cell, layer_name, shape):
    kit.rect(cell, layer_name, shape.left, shape.bottom, shape.right, shape.top)


def draw_storage(layout, prefix, side="left", columns=None, name=None):
    names, (top_net, bottom_net), params = units(prefix)
    cell = layout.create_cell(name or STORAGE[prefix])
    unit, mim, _ = mim_cell(layout, params)
    columns = columns or len(names)
    rows = ceil(len(names) / columns)
    pitch_x = mim.width() + MIM_SPACE
    pitch_y = mim.height() + MIM_SPACE

    # unit grid and plate sheets
    for index in range(len(names)):
        column, row = index % columns, index // columns
        x, y = column * pitch_x, row * pitch_y
        kit.place(cell, unit, x - mim.left, y - mim.bottom)  # XCs1_1 to XCs3_2 in schematic order
        sheet = pya.DBox(x, y, x + mim.width(), y + mim.height()).enlarged(MIM_SPACE / 2, MIM_SPACE / 2)
        box(cell, "Metal5", sheet)
        box(cell, "TopMetal1", sheet)
    frame = pya.DBox(0, 0, columns * pitch_x - MIM_SPACE, rows * pitch_y - MIM_SPACE)
    if side in ("left", "right"):
        length = mim.height()
    else:
        length = mim.width()

    # edge taps
    island = (PLATE_MARGIN + METAL5_SPACE, PLATE_MARGIN + METAL5_SPACE + TAB)
    pin_span = (island[1], island[1] + PIN)
    top_along = (length / 2 + 1, length / 2 + 1 + TAB)
    bottom_along = (length / 2 - 1 - TAB, length / 2 - 1)
    ports = {}

    box(cell, "TopMetal1", edge_box(frame, side, (0, island[1]), top_along))
    box(cell, "Metal5", edge_box(frame, side, island, top_along))
    box(cell, "Metal5", edge_box(frame, side, (0, island[1]), bottom_along))
    for net, along, top_layer in ((top_net, top_along, "TopMetal1"), (bottom_net, bottom_along, "Metal5")):
        centre = edge_box(frame, side, island, along).center()
        kit.via(cell, centre.x, centre.y, "Metal3", top_layer, 3, 3)
        middle = (along[0] + along[1]) / 2
        strip = (middle - PIN / 2, middle + PIN / 2)
        box(cell, "Metal3", edge_box(frame, side, (island[0], pin_span[0]), strip))
        pin = edge_box(frame, side, pin_span, strip)
        kit.pin(cell, "Metal3", net, pin.left, pin.bottom, pin.right, pin.top)
        ports[net] = pin
    return cell, ports


def draw_storage_one(layout, side="left", columns=None):
    return draw_storage(layout, "XCs1", side, columns)


def draw_storage_two(layout, side="left", columns=None):
    return draw_storage(layout, "XCs2", side, columns)


def draw_storage_three(layout, side="left", columns=None):
    return draw_storage(layout, "XCs3", side, columns)


def draw_match_trim(layout):
    devices = kit.schematic(SCHEMATIC)
    (positive, negative), _, params = devices[TRIM[0]]
    if devices[TRIM[1]][0] != [negative, positive] or devices[TRIM[1]][2] != params:
        raise ValueError(f"{TRIM[1]} is not {TRIM[0]} with its plates swapped")
    cell = layout.create_cell("match_trim")
    unit, mim, inset = mim_cell(layout, params)
    half_width = mim.width() / 2
    half_height = mim.height() / 2
    centre = TRIM_GAP / 2 + half_width

    # halves about x = 0
    kit.place(cell, unit, -centre - mim.center().x, -mim.center().y)  # XCtrim_a
    kit.place(cell, unit, centre + mim.center().x, -mim.center().y, mirror=True, rotation=180)  # XCtrim_b
    frames = [pya.DBox(-centre - half_width, -half_height, -centre + half_width, half_height),
              pya.DBox(centre - half_width, -half_height, centre + half_width, half_height)]

    # top plate out to the near side, bottom plate to the far net
    island = (PLATE_MARGIN + METAL5_SPACE, PLATE_MARGIN + METAL5_SPACE + TAB)
    pin_span = (island[1], island[1] + PIN)
    ports = {}
    taps = {}
    for frame, net, other, outer, far_side in ((frames[0], positive, negative, "left", "bottom"),
                                               (frames[1], negative, positive, "right", "top")):
        along = (half_height - TAB / 2, half_height + TAB / 2)
        box(cell, "TopMetal1", edge_box(frame, outer, (-inset - OVERLAP, island[1]), along))
        box(cell, "Metal5", edge_box(frame, outer, island, along))
        point = edge_box(frame, outer, island, along).center()
        kit.via(cell, point.x, point.y, "Metal3", "TopMetal1", 3, 3)
        strip = (half_height - PIN / 2, half_height + PIN / 2)
        box(cell, "Metal3", edge_box(frame, outer, (island[0], pin_span[0]), strip))
        pin = edge_box(frame, outer, pin_span, strip)
        kit.pin(cell, "Metal3", net, pin.left, pin.bottom, pin.right, pin.top)
        ports[net] = pin

        along = (half_width - TAB / 2, half_width + TAB / 2)
        box(cell, "Metal5", edge_box(frame, far_side, (0, island[1]), along))
        taps[other] = edge_box(frame, far_side, island, along).center()
        kit.via(cell, taps[other].x, taps[other].y, "Metal3", "Metal5", 3, 3)

    # crossings on metal3, one above and one below
    for net in (positive, negative):
        start, tap = ports[net].center(), taps[net]
        kit.wire(cell, "Metal3", [(start.x, start.y), (start.x, tap.y), (tap.x, tap.y)], ROUTE)
    return cell, ports


def main():
    folder = Path(globals().get("out", kit.ROOT / "build" / "gds"))
    layout = kit.new_layout()
    for draw in (draw_storage_one, draw_storage_two, draw_storage_three, draw_match_trim):
        cell, ports = draw(layout)
        size = cell.dbbox()
        print(f"{cell.name}: {size.width():.2f} um by {size.height():.2f} um")
        for net, pin in ports.items():
            print(f"  {net} {pin.center().x:.2f} {pin.center().y:.2f}")
        kit.write(cell, folder / f"{cell.name}.gds")


if __name__ == "__main__":
    main()
