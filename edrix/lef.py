"""LEF abstracts for Edrix cells, read from the cell GDS, and the cml_site LEF."""

from pathlib import Path

import klayout.db as db

from .kit import LAYERS
from .template import ROW_HEIGHT as SITE_HEIGHT
from .template import SITE_NAME, SITE_WIDTH

BOUNDARY_LAYER = LAYERS["prBoundary"]

# LEF name: (drawing, pin, text)
METALS = {
    metal: (LAYERS[metal], LAYERS[f"{metal}.pin"], LAYERS[f"{metal}.text"])
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
}

DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "ANALOG", "CLOCK", "POWER", "GROUND")


class LefError(Exception):
    pass


def cell_lef(gds_path, cell_name, pins, site_width=SITE_WIDTH):
    """Return the LEF abstract of cell_name in gds_path as text.

    pins maps each port name to (direction, use), in the order the PINs are
    written, e.g. {"A": ("INPUT", "SIGNAL"), "VCC": ("INOUT", "POWER")}.
    """
    layout, cell = _load(gds_path, cell_name)
    to_nm = layout.dbu * 1000
    boundary = _boundary(layout, cell, to_nm, site_width)
    _check_pin_kinds(cell_name, pins)

    # ports and obstructions per metal
    ports = {name: {} for name in pins}
    obstructions = {}
    for metal, (drawing, pin, text) in METALS.items():
        pin_shapes = _region(layout, cell, pin).merged()
        labels = _labels(layout, cell, text)

        port_regions = {}
        for name, point in labels:
            where = f"label {name} on {metal} at ({_um(point.x * to_nm)}, {_um(point.y * to_nm)})"
            if name not in pins:
                raise LefError(f"{cell_name}: {where} is not one of the pins given for the cell")
            under = [polygon for polygon in pin_shapes.each() if polygon.inside(point)]
            if not under:
                raise LefError(f"{cell_name}: {where} has no {metal} pin shape under it")
            port_regions.setdefault(name, db.Region()).insert(under)

        used = db.Region()
        for name, region in port_regions.items():
            ports[name][metal] = region.merged()
            used += region
        # Subtract only the pin shapes that became ports. An unlabelled pin-layer
        # shape is still metal, so it goes into OBS rather than vanishing.
        obstruction = (_region(layout, cell, drawing) + pin_shapes).merged() - used.merged()
        if not obstruction.is_empty():
            obstructions[metal] = obstruction

    unlabelled = [name for name, metals in ports.items() if not metals]
    if unlabelled:
        raise LefError(f"{cell_name}: no label found for pin(s) {', '.join(unlabelled)}")

    # LEF text
    lines = ["VERSION 5.8 ;", "", f"MACRO {cell_name}"]
    lines += [
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {_um(boundary.width() * to_nm)} BY {_um(boundary.height() * to_nm)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE_NAME} ;",
    ]
    for name, (direction, use) in pins.items():
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal, region in ports[name].items():
            lines.append(f"      LAYER {metal} ;")
            lines += ["        " + shape for shape in _shapes(region, to_nm)]
        lines += ["    END", f"  END {name}"]
    if obstructions:
        lines.append("  OBS")
        for metal, region in obstructions.items():
            lines.append(f"    LAYER {metal} ;")
            lines += ["      " + shape for shape in _shapes(region, to_nm)]
        lines.append("  END")
    lines.append(f"END {cell_name}")
    return "\n".join(lines) + "\n"


def write_cell_lef(gds_path, cell_name, pins, lef_path, site_width=SITE_WIDTH):
    text = cell_lef(gds_path, cell_name, pins, site_width)
    Path(lef_path).write_text(text, newline="\n")
    return text


def site_lef(width=SITE_WIDTH, height=SITE_HEIGHT, name=SITE_NAME):
    lines = [
        "VERSION 5.8 ;",
        "",
        f"SITE {name}",
        "  CLASS CORE ;",
        "  SYMMETRY X ;",
        f"  SIZE {_um(round(width * 1000))} BY {_um(round(height * 1000))} ;",
        f"END {name}",
    ]
    return "\n".join(lines) + "\n"


def write_site_lef(lef_path, width=SITE_WIDTH, height=SITE_HEIGHT, name=SITE_NAME):
    text = site_lef(width, height, name)
    Path(lef_path).write_text(text, newline="\n")
    return text


# GDS reading

def _load(gds_path, cell_name):
    path = Path(gds_path)
    if not path.is_file():
        raise LefError(f"GDS file not found: {path}")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"cell {cell_name} not found in {path}")
    return layout, cell


def _boundary(layout, cell, to_nm, site_width):
    name = cell.name
    shapes = []
    index = layout.find_layer(*BOUNDARY_LAYER)
    if index is not None:
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                shapes.append(shape.polygon.transformed(iterator.trans()))
            iterator.next()

    if not shapes:
        raise LefError(f"{name}: no prBoundary box on 189/4")
    if len(shapes) > 1:
        raise LefError(f"{name}: {len(shapes)} shapes on prBoundary 189/4, expected exactly one box")
    if not shapes[0].is_box():
        raise LefError(f"{name}: the prBoundary shape on 189/4 is not a box")

    box = shapes[0].bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(
            f"{name}: prBoundary lower-left is at ({_um(box.left * to_nm)}, {_um(box.bottom * to_nm)}), not at the origin"
        )
    width = round(box.width() * to_nm)
    site = round(site_width * 1000)
    if width % site:
        raise LefError(f"{name}: boundary width {_um(width)} um is not a multiple of the site width {_um(site)} um")
    return box


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _labels(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    labels = []
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            labels.append((text.string, text.position()))
        iterator.next()
    return sorted(labels, key=lambda label: (label[0], label[1].x, label[1].y))


def _check_pin_kinds(cell_name, pins):
    for name, (direction, use) in pins.items():
        if direction not in DIRECTIONS:
            raise LefError(f"{cell_name}: pin {name} has unknown direction {direction}")
        if use not in USES:
            raise LefError(f"{cell_name}: pin {name} has unknown use {use}")


# LEF geometry

def _um(nm):
    nm = round(nm)
    sign = "-" if nm < 0 else ""
    whole, fraction = divmod(abs(nm), 1000)
    if fraction == 0:
        return f"{sign}{whole}"
    return f"{sign}{whole}.{fraction:03d}".rstrip("0")


def _shapes(region, to_nm):
    # LEF polygons carry no holes, so a holed polygon goes out as its trapezoid pieces.
    pieces = []
    for polygon in region.each():
        if polygon.holes():
            pieces += [db.Polygon(part) for part in polygon.decompose_trapezoids()]
        else:
            pieces.append(polygon)

    keyed = []
    for polygon in pieces:
        points = [(round(point.x * to_nm), round(point.y * to_nm)) for point in polygon.each_point_hull()]
        box = polygon.bbox()
        key = (box.left, box.bottom, box.right, box.top, points)
        if polygon.is_box():
            text = "RECT " + " ".join(_um(value * to_nm) for value in (box.left, box.bottom, box.right, box.top)) + " ;"
        else:
            text = "POLYGON " + " ".join(f"{_um(x)} {_um(y)}" for x, y in points) + " ;"
        keyed.append((key, text))
    return [text for _, text in sorted(keyed)]
