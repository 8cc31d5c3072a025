import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit
import pya
import capacitors
import stages
import switches

# The rf column holds the trim and the three stages on one vertical axis, stage 3 at the top next to
# the rf ports. Every block is mirrored about that axis, and rfp and rfn run down mirrored Metal4
# buses, so each pair sees the same wire from its port. The storage lies under the column in two rows,
# each capacitor's bottom plate on its lower node. The dc trunks run on Metal4 outside the rf buses,
# with the stack nodes on the left and vss and the shunt controls on the right.

BUS = 31.5
LEFT_TRUNKS = {"n1": -36.0, "n2": -38.0, "vout": -40.0}
RIGHT_TRUNKS = {"vss": 36.0, "shunt": 38.0, "hold": 40.0}
PHASE_EDGE = 44.0
TRUNK_WIDTH = 1.0
LANE_WIDTH = 0.5
LANE_PITCH = 1.2
STAGE_GAP = 3.0
ROW_GAP = 7.0
STORAGE_GAP = 12.0


def shifted(box, x, y):
    return pya.DBox(box.left + x, box.bottom + y, box.right + x, box.top + y)


def place(cell, block, x, y, mirror_x=False):
    """Places a block and returns its port boxes in core coordinates."""
    child, ports = block
    if mirror_x:
        kit.place(cell, child, x, y, rotation=180, mirror=True)
        return {name: pya.DBox(x - box.right, y + box.bottom, x - box.left, y + box.top)
                for name, box in ports.items()}
    kit.place(cell, child, x, y)
    return {name: shifted(box, x, y) for name, box in ports.items()}


def stack(cell, x, y, bottom, top):
    kit.via(cell, x, y, bottom, top, 2, 2)


def trunk_tap(cell, x, y, bottom="Metal3"):
    stack(cell, x, y, bottom, "Metal4")


def lane(cell, layer_name, points):
    kit.wire(cell, layer_name, points, LANE_WIDTH)


def stage_row(cell, switch_block, stage_block, y, bot, top):
    """Stage switches with the CCDD stage above them, wired to the rf buses and the trunks."""
    switch = place(cell, switch_block, 0, y)
    stage_y = switch["top"].top + STAGE_GAP
    stage = place(cell, stage_block, 0, stage_y)

    # stage nodes, short and mirrored
    for side in ("xa", "xb"):
        start, end = switch[side].center(), stage[side].center()
        middle = stage[side].bottom - STAGE_GAP / 2
        lane(cell, "Metal3", [(start.x, start.y), (start.x, middle), (end.x, middle), (end.x, end.y)])

    # bot and top bars over the stage's own pins on metal4
    for side in ("bot", "top"):
        start, bar = switch[side].center(), stage[side].center()
        stack(cell, start.x, start.y, "Metal3", "Metal4")
        stack(cell, start.x, bar.y, "Metal3", "Metal4")
        lane(cell, "Metal4", [(start.x, start.y), (start.x, bar.y)])
    lane_to_trunk(cell, stage["bot"], LEFT_TRUNKS[bot])
    lane_to_trunk(cell, stage["top"], LEFT_TRUNKS[top])

    # stage bulk tie on metal2 under the node jumpers
    tie = stage["vss"].center()
    tie_y = stage["vss"].bottom - STAGE_GAP + 0.6
    lane(cell, "Metal3", [(tie.x, tie.y), (tie.x, tie_y)])
    stack(cell, tie.x, tie_y, "Metal2", "Metal3")
    lane(cell, "Metal2", [(tie.x, tie_y), (RIGHT_TRUNKS["vss"], tie_y)])
    trunk_tap(cell, RIGHT_TRUNKS["vss"], tie_y, "Metal2")

    rf_feeds(cell, switch)

    # pump phases out to the core's edges
    for name, edge in (("on_a", -PHASE_EDGE), ("on_b", -PHASE_EDGE), ("by_a", PHASE_EDGE), ("by_b", PHASE_EDGE)):
        point = switch[name].center()
        lane(cell, "Metal3", [(point.x, point.y), (edge, point.y)])
    return switch, stage


def lane_to_trunk(cell, bar, trunk_x):
    point = bar.center()
    end = bar.left if trunk_x < point.x else bar.right
    lane(cell, "Metal3", [(end, point.y), (trunk_x, point.y)])
    trunk_tap(cell, trunk_x, point.y)


def rf_feeds(cell, ports):
    for name, bus in (("rfp", -BUS), ("rfn", BUS)):
        point = ports[name].center()
        lane(cell, "Metal3", [(point.x, point.y), (bus, point.y)])
        trunk_tap(cell, bus, point.y)


def drops(cell, ports, routes, depth_start):
    """Bottom-edge pins down to their own metal2 lanes, then across to their trunks."""
    depth = depth_start
    for name, trunk_x in routes:
        point = ports[name].center()
        lane_y = ports[name].bottom - depth
        lane(cell, "Metal3", [(point.x, point.y), (point.x, lane_y)])
        stack(cell, point.x, lane_y, "Metal2", "Metal3")
        lane(cell, "Metal2", [(point.x, lane_y), (trunk_x, lane_y)])
        trunk_tap(cell, trunk_x, lane_y, "Metal2")
        depth += LANE_PITCH


def phase_pins(cell, switch, stage_number):
    for name in ("on_a", "on_b", "by_a", "by_b"):
        point = switch[name].center()
        edge = -PHASE_EDGE if name.startswith("on") else PHASE_EDGE
        net = f"{name[:2]}{stage_number}_{name[-1]}"
        x1, x2 = (edge - 1.0, edge) if edge < 0 else (edge, edge + 1.0)
        kit.pin(cell, "Metal3", net, x1, point.y - 0.5, x2, point.y + 0.5)


def draw_rectifier_core(layout):
    cell = layout.create_cell("rectifier_core")
    low = stages.draw_ccdd_stage_low(layout)
    high = stages.draw_ccdd_stage_high(layout)
    one = stages.draw_stage_one(layout)
    switch = switches.draw_stage_switches(layout)
    trim = capacitors.draw_match_trim(layout)
    storage = {name: draw(layout, side="top") for name, draw in
               (("one", capacitors.draw_storage_one), ("two", capacitors.draw_storage_two),
                ("three", capacitors.draw_storage_three))}
    switch_height = switch[0].dbbox().height()
    stage_height = high[0].dbbox().height()
    row_height = switch_height + STAGE_GAP + stage_height + ROW_GAP

    # stage 1: coupling and shunts with the low stage on top
    one_ports = place(cell, one, 0, 0)
    stage1 = place(cell, low, 0, one_ports["xa"].top)
    lane_to_trunk(cell, stage1["top"], LEFT_TRUNKS["n1"])
    point = stage1["bot"].center()
    lane(cell, "Metal3", [(stage1["bot"].right, point.y), (RIGHT_TRUNKS["vss"], point.y)])
    trunk_tap(cell, RIGHT_TRUNKS["vss"], point.y)
    rf_feeds(cell, one_ports)
    drops(cell, one_ports, [("vss", RIGHT_TRUNKS["vss"]), ("hold", RIGHT_TRUNKS["hold"]),
                            ("shunt", RIGHT_TRUNKS["shunt"]), ("n1", LEFT_TRUNKS["n1"])], 1.5)

    # stages 2 and 3
    base = stage1["top"].top + ROW_GAP - switch[0].dbbox().bottom
    switch2, stage2 = stage_row(cell, switch, high, base, "n1", "n2")
    switch3, stage3 = stage_row(cell, switch, high, base + row_height, "n2", "vout")
    for ports, number in ((switch2, 2), (switch3, 3)):
        drops(cell, ports, [("vss", RIGHT_TRUNKS["vss"]), ("hold", RIGHT_TRUNKS["hold"]),
                            ("shunt", RIGHT_TRUNKS["shunt"]), ("casc", LEFT_TRUNKS["n1"])], 1.5)
        phase_pins(cell, ports, number)

    # match trim between the rf ports
    trim_y = stage3["top"].top + ROW_GAP + trim[0].dbbox().height() / 2
    trim_ports = place(cell, trim, 0, trim_y)
    rf_feeds(cell, trim_ports)
    column_top = trim_y + trim[0].dbbox().height() / 2 + 3.0

    # storage rows under the column
    upper_top = -STORAGE_GAP
    sizes = {name: block[0].dbbox() for name, block in storage.items()}
    upper_y = upper_top - sizes["two"].top
    two = place(cell, storage["two"], -sizes["two"].right - 3.0, upper_y)
    three = place(cell, storage["three"], sizes["three"].right + 3.0, upper_y, mirror_x=True)
    lower_y = upper_y + sizes["two"].bottom - STORAGE_GAP - sizes["one"].top
    one_x = -(sizes["one"].left + sizes["one"].right) / 2
    cs1 = place(cell, storage["one"], one_x, lower_y)

    # lanes above the upper row: n1 highest, then n2, then vout nearest the pins
    pin_y = two["n2"].top
    for net, height, targets in (("n1", 3 * LANE_PITCH + 1.0, [two["n1"]]),
                                 ("n2", 2 * LANE_PITCH + 1.0, [two["n2"], three["n2"]]),
                                 ("vout", LANE_PITCH + 1.0, [three["vout"]])):
        y = pin_y + height
        trunk_x = LEFT_TRUNKS[net]
        xs = [target.center().x for target in targets] + [trunk_x]
        lane(cell, "Metal3", [(min(xs), y), (max(xs), y)])
        trunk_tap(cell, trunk_x, y)
        for target in targets:
            point = target.center()
            lane(cell, "Metal3", [(point.x, y), (point.x, point.y)])

    # lanes between the rows to stage 1's storage: vss above n1
    pin_y = cs1["n1"].top
    for net, height, trunk_x in (("vss", 2 * LANE_PITCH + 1.0, RIGHT_TRUNKS["vss"]),
                                 ("n1", LANE_PITCH + 1.0, LEFT_TRUNKS["n1"])):
        y = pin_y + height
        point = cs1[net].center()
        lane(cell, "Metal3", [(point.x, y), (trunk_x, y)])
        lane(cell, "Metal3", [(point.x, y), (point.x, point.y)])
        trunk_tap(cell, trunk_x, y)

    # trunks and buses
    bottom = {"n1": pin_y + LANE_PITCH + 1.0, "vss": pin_y + 2 * LANE_PITCH + 1.0}
    upper_lanes = two["n2"].top
    for net, x in list(LEFT_TRUNKS.items()) + list(RIGHT_TRUNKS.items()):
        low_end = bottom.get(net, upper_lanes + LANE_PITCH + 1.0)
        if net in ("shunt", "hold"):
            low_end = one_ports["hold"].bottom - 6.5
        kit.wire(cell, "Metal4", [(x, low_end), (x, column_top)], TRUNK_WIDTH)
        stack(cell, x, column_top, "Metal3", "Metal4")
        kit.pin(cell, "Metal3", net, x - 0.5, column_top, x + 0.5, column_top + 1.0)
    bus_bottom = one_ports["rfp"].center().y
    for net, x in (("rfp", -BUS), ("rfn", BUS)):
        kit.wire(cell, "Metal4", [(x, bus_bottom), (x, column_top)], TRUNK_WIDTH)
        stack(cell, x, column_top, "Metal3", "Metal4")
        kit.pin(cell, "Metal3", net, x - 0.5, column_top, x + 0.5, column_top + 1.0)
    return cell


def main():
    folder = Path(globals().get("out", kit.ROOT / "build" / "gds"))
    layout = kit.new_layout()
    core = draw_rectifier_core(layout)
    kit.write(core, folder / "rectifier_core.gds")
    for name in ("ccdd_stage_low", "ccdd_stage_high", "stage_one", "stage_switches", "switch_driver",
                 "switch_driver_pmos"):
        kit.write(layout.cell(name), folder / f"{name}.gds")
    size = core.dbbox()
    print(f"rectifier_core: {size.width():.1f} um by {size.height():.1f} um")


if __name__ == "__main__":
    main()
