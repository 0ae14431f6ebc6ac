from pathlib import Path

import klayout.db as db
import pytest

from edrix.lef import LefError, cell_lef, site_lef, write_cell_lef

CASES = Path(__file__).parent / "cases" / "lef"

M1, M1_PIN, M1_TEXT = (8, 0), (8, 2), (8, 25)
M2, M2_PIN, M2_TEXT = (10, 0), (10, 2), (10, 25)

PINS = {
    "A": ("INPUT", "SIGNAL"),
    "Y": ("OUTPUT", "SIGNAL"),
    "VCC": ("INOUT", "POWER"),
    "VEE": ("INOUT", "GROUND"),
}


def small_cell():
    boxes = [((189, 4), (0, 0, 1.44, 22.68))]
    for name, y in (("VEE", 0), ("VCC", 22.68)):
        for layer in (M1, M1_PIN, M2, M2_PIN):
            boxes.append((layer, (0, y - 1, 1.44, y + 1)))
    boxes += [
        (M2, (0.19, 8, 0.29, 10)),
        (M2_PIN, (0.19, 8, 0.29, 10)),
        (M2, (1.15, 8, 1.25, 12)),
        (M2_PIN, (1.15, 8, 1.25, 12)),
        (M1, (0.2, 5, 1.24, 5.16)),
    ]
    labels = [
        (M1_TEXT, "VEE", 0.72, 0),
        (M2_TEXT, "VEE", 0.72, 0),
        (M1_TEXT, "VCC", 0.72, 22.68),
        (M2_TEXT, "VCC", 0.72, 22.68),
        (M2_TEXT, "A", 0.24, 9),
        (M2_TEXT, "Y", 1.2, 10),
    ]
    return boxes, labels


def write_gds(path, boxes, labels, name="small"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for layer, text, x, y in labels:
        cell.shapes(layout.layer(*layer)).insert(db.DText(text, x, y))
    layout.write(str(path))
    return path


def lef_of(tmp_path, boxes, labels, pins=PINS):
    return cell_lef(write_gds(tmp_path / "small.gds", boxes, labels), "small", pins)


def block(text, start, end):
    return text.split(start, 1)[1].split(end, 1)[0]


# normal cell

def test_small_cell_matches_reference(tmp_path):
    lef = lef_of(tmp_path, *small_cell())
    assert lef == (CASES / "small.lef").read_text()


def test_small_cell_pins_and_obs(tmp_path):
    lef = lef_of(tmp_path, *small_cell())
    assert "SIZE 1.44 BY 22.68 ;" in lef

    pin_a = block(lef, "PIN A\n", "END A\n")
    assert "LAYER Metal2 ;\n        RECT 0.19 8 0.29 10 ;" in pin_a
    assert "Metal1" not in pin_a
    assert "RECT 1.15 8 1.25 12 ;" in block(lef, "PIN Y\n", "END Y\n")

    for name, use, y in (("VCC", "POWER", "21.68 1.44 23.68"), ("VEE", "GROUND", "-1 1.44 1")):
        pin = block(lef, f"PIN {name}\n", f"END {name}\n")
        assert f"USE {use} ;\n    SHAPE ABUTMENT ;" in pin
        assert pin.count(f"RECT 0 {y} ;") == 2
        assert "LAYER Metal1" in pin and "LAYER Metal2" in pin

    obs = block(lef, "  OBS\n", "  END\n")
    assert obs == "    LAYER Metal1 ;\n      RECT 0.2 5 1.24 5.16 ;\n"


def test_write_cell_lef(tmp_path):
    gds = write_gds(tmp_path / "small.gds", *small_cell())
    text = write_cell_lef(gds, "small", PINS, tmp_path / "small.lef")
    assert (tmp_path / "small.lef").read_text() == text


def test_site_lef():
    assert site_lef(0.48, 22.68) == (
        "VERSION 5.8 ;\n\nSITE cml_site\n  CLASS CORE ;\n  SYMMETRY X ;\n  SIZE 0.48 BY 22.68 ;\nEND cml_site\n"
    )


# determinism

def test_drawing_order_does_not_change_output(tmp_path):
    boxes, labels = small_cell()

    # A becomes an L of two unequal boxes, Y two separate labelled boxes
    boxes += [
        (M2, (0.19, 9.5, 0.77, 9.7)),
        (M2_PIN, (0.19, 9.5, 0.77, 9.7)),
        (M2, (1.15, 14, 1.25, 15)),
        (M2_PIN, (1.15, 14, 1.25, 15)),
        (M1, (0.2, 3, 0.5, 3.5)),
    ]
    labels.append((M2_TEXT, "Y", 1.2, 14.5))

    forward = lef_of(tmp_path, boxes, labels)
    backward = lef_of(tmp_path, boxes[::-1], labels[::-1])
    assert forward == backward
    assert "POLYGON" in block(forward, "PIN A\n", "END A\n")
    assert block(forward, "PIN Y\n", "END Y\n").count("RECT 1.15") == 2


# errors

def test_missing_gds(tmp_path):
    with pytest.raises(LefError, match="GDS file not found"):
        cell_lef(tmp_path / "none.gds", "small", PINS)


def test_missing_cell(tmp_path):
    gds = write_gds(tmp_path / "small.gds", *small_cell())
    with pytest.raises(LefError, match="cell other not found"):
        cell_lef(gds, "other", PINS)


def test_no_boundary(tmp_path):
    boxes, labels = small_cell()
    with pytest.raises(LefError, match="no prBoundary box"):
        lef_of(tmp_path, boxes[1:], labels)


def test_two_boundaries(tmp_path):
    boxes, labels = small_cell()
    boxes.append(((189, 4), (1.44, 0, 1.92, 22.68)))
    with pytest.raises(LefError, match="2 shapes on prBoundary"):
        lef_of(tmp_path, boxes, labels)


def test_pin_without_label(tmp_path):
    with pytest.raises(LefError, match="no label found for pin.* B"):
        lef_of(tmp_path, *small_cell(), pins={**PINS, "B": ("INPUT", "SIGNAL")})


def test_label_without_pin_shape(tmp_path):
    boxes, labels = small_cell()
    labels[4] = (M2_TEXT, "A", 0.72, 9)
    with pytest.raises(LefError, match=r"label A on Metal2 at \(0.72, 9\) has no Metal2 pin shape"):
        lef_of(tmp_path, boxes, labels)


def test_label_not_listed(tmp_path):
    pins = {name: kind for name, kind in PINS.items() if name != "Y"}
    with pytest.raises(LefError, match="label Y on Metal2 .* is not one of the pins"):
        lef_of(tmp_path, *small_cell(), pins=pins)


def test_width_off_site_grid(tmp_path):
    boxes, labels = small_cell()
    boxes[0] = ((189, 4), (0, 0, 1.45, 22.68))
    with pytest.raises(LefError, match="width 1.45 um is not a multiple of the site width 0.48"):
        lef_of(tmp_path, boxes, labels)
