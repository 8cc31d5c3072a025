import re
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
UM = 1000

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "MIM": (36, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def new_layout():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def layer(layout, name, purpose=0):
    number, _ = LAYERS[name]
    return layout.layer(number, purpose)


def um(value):
    return int(round(value * UM))


# sizes from the schematics

def _number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def schematic(cell):
    """Devices of one subcircuit in design/CELL.spice as {name: (nodes, model, params)}."""
    text = (ROOT / "design" / f"{cell}.spice").read_text()
    text = re.sub(r"\n\+", " ", text)
    devices = {}
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == cell:
            inside = True
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        params = {}
        plain = []
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key] = value
            else:
                plain.append(word)
        devices[words[0]] = (plain[:-1], plain[-1], params)
    if not devices:
        raise ValueError(f"no subcircuit {cell} in design/{cell}.spice")
    return devices


def size_um(params, key):
    return _number(params[key]) * 1e6


# pcells

_LIBRARY = None


def pcell(layout, name, **params):
    global _LIBRARY
    if _LIBRARY is None:
        _LIBRARY = pya.Library.library_by_name("SG13_dev")
        if _LIBRARY is None:
            raise RuntimeError("no SG13_dev pcell library: set KLAYOUT_PATH to the kit's libs.tech/klayout")
    declaration = _LIBRARY.layout().pcell_declaration(name)
    values = {p.name: p.default for p in declaration.get_parameters()}
    for key, value in params.items():
        if key not in values:
            raise KeyError(f"{name} has no parameter {key}")
        values[key] = value
    return layout.cell(layout.add_pcell_variant(_LIBRARY, declaration.id(), values))


def place(parent, child, x, y, rotation=0, mirror=False):
    """Places child with its origin at (x, y) um; rotation in degrees, mirror about the x axis first."""
    transform = pya.DCplxTrans(1.0, rotation, mirror, x, y)
    return parent.insert(pya.DCellInstArray(child.cell_index(), transform))


def shapes_on(cell, layer_name, purpose=0):
    """Boxes of one layer in a cell, flattened, in um."""
    layout = cell.layout()
    index = layout.find_layer(LAYERS[layer_name][0], purpose)
    if index is None:
        return []
    region = pya.Region(cell.begin_shapes_rec(index))
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()]


# wires, vias and pins

def rect(cell, layer_name, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), layer_name)).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(cell, layer_name, points, width):
    """A path of straight segments through points (um), square ends extended by half the width."""
    path = pya.DPath([pya.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
    cell.shapes(layer(cell.layout(), layer_name)).insert(path)


def via(cell, x, y, bottom, top, columns=1, rows=1):
    """A via stack from metal bottom to metal top centred at (x, y) um, drawn by the kit's pcell."""
    stack = pcell(cell.layout(), "via_stack", b_layer=bottom, t_layer=top,
                  vn_columns=columns, vn_rows=rows, vt1_columns=columns, vt1_rows=rows,
                  vt2_columns=columns, vt2_rows=rows)
    box = stack.dbbox()
    place(cell, stack, x - box.center().x, y - box.center().y)
    return stack


def pin(cell, layer_name, name, x1, y1, x2, y2):
    """A port: drawn metal, its pin shape and the label that LVS reads."""
    rect(cell, layer_name, x1, y1, x2, y2)
    layout = cell.layout()
    number = LAYERS[layer_name][0]
    cell.shapes(layout.layer(number, 2)).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    cell.shapes(layout.layer(number, 25)).insert(
        pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def write(cell, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    cell.layout().write(str(path), options)
