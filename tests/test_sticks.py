import re
from dataclasses import replace

import klayout.db as db
import pytest

from edrix import netlist
from edrix.cells import cml_buf_1
from edrix.layout import build
from edrix.sticks import SticksError, Track

STICKS = cml_buf_1.sticks
PORTS = {"A", "A_N", "Y", "Y_N", "VB", "VCC", "VEE"}


@pytest.fixture
def buffer_netlist(tmp_path):
    return netlist.write(cml_buf_1.cml_buf_1, "edrix/cells/cml_buf_1.py", tmp_path)


def with_net(changed, **changes):
    nets = tuple(replace(net, **changes) if net.name == changed else net for net in STICKS.nets)
    return replace(STICKS, nets=nets)


def refused(sticks, netlist_path, tmp_path, message):
    gds = tmp_path / "refused.gds"
    with pytest.raises(SticksError, match=re.escape(message)):
        build(sticks, netlist_path, gds)
    assert not gds.exists()


# Refusals
def test_unknown_device(buffer_netlist, tmp_path):
    devices = (replace(STICKS.devices[0], name="q_b"), *STICKS.devices[1:])
    refused(replace(STICKS, devices=devices), buffer_netlist, tmp_path, "unknown device q_b")


def test_unknown_net(buffer_netlist, tmp_path):
    refused(with_net("A", name="B"), buffer_netlist, tmp_path, "net B is not in the netlist")


def test_pin_off_metal2_grid(buffer_netlist, tmp_path):
    trunk = replace(next(net for net in STICKS.nets if net.name == "A").trunks[0], x=2.17)
    refused(with_net("A", trunks=(trunk,)), buffer_netlist, tmp_path,
            "pin A at x = 2.17 um is off the Metal2 track grid")


def test_track_off_metal1_grid(buffer_netlist, tmp_path):
    sticks = with_net("common", tracks=(Track(8.62, (8.88, 6.48)),))
    refused(sticks, buffer_netlist, tmp_path, "track common at y = 8.62 um is off the Metal1 track grid")


def test_garbled_netlist_line(buffer_netlist, tmp_path):
    text = buffer_netlist.read_text()
    buffer_netlist.write_text(text.replace("Xq_a Y_N A common VEE", "Xq_a Y_N A VEE"))
    refused(STICKS, buffer_netlist, tmp_path, "cannot read device Xq_a")


def test_missing_netlist(tmp_path):
    refused(STICKS, tmp_path / "cml_buf_1.spice", tmp_path, "no such netlist")


# Layout
def test_buffer_gds(buffer_netlist, tmp_path):
    layout = db.Layout()
    layout.read(str(build(STICKS, buffer_netlist, tmp_path / "cml_buf_1.gds")))
    top = layout.top_cell()
    assert top.name == "cml_buf_1"

    boundary = [shape.dbox for shape in top.shapes(layout.find_layer(189, 4)).each()]
    assert len(boundary) == 1
    assert boundary[0].width() == pytest.approx(21.12)
    assert boundary[0].height() == pytest.approx(22.68)

    labels = {
        shape.text_string
        for layer in layout.layer_indexes()
        for shape in top.shapes(layer).each(db.Shapes.STexts)
    }
    assert PORTS <= labels


# Cuts under a trunk
def count_via1(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.find_layer(19, 0))).count()


def with_cuts(cuts, landing=None):
    trunk = replace(next(net for net in STICKS.nets if net.name == "Y_N").trunks[0], cuts=cuts, landing=landing)
    return with_net("Y_N", trunks=(trunk,))


def test_cuts_at_most_growth(buffer_netlist, tmp_path):
    # 1.0 um trunk: two columns, and three rows grow the 0.3 um resistor head by 0.83 um
    more = count_via1(build(with_cuts(6), buffer_netlist, tmp_path / "six.gds"))
    fewer = count_via1(build(with_cuts(4), buffer_netlist, tmp_path / "four.gds"))
    assert more - fewer == 2 * 2


def metal1_heights(path, x, low, high):
    """Heights of the merged Metal1 shapes that cross the vertical line at x between low and high."""
    layout = db.Layout()
    layout.read(str(path))
    region = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(8, 0))).merged()
    probe = db.Region(db.DBox(x - 0.001, low, x + 0.001, high).to_itype(layout.dbu))
    return sorted(round(polygon.bbox().to_dtype(layout.dbu).height(), 3) for polygon in (region & probe).each())


def test_landing_grows_with_its_share(buffer_netlist, tmp_path):
    # q_a's collector bar (0.24 um) reaches the Y_N trunk; the Metal1 there grows to the larger of the
    # landing times the share that runs along the bar and the height that the trunk's cuts need
    bare = metal1_heights(build(with_cuts(4), buffer_netlist, tmp_path / "bare.gds"), 4.08, 11.0, 13.4)
    tall = metal1_heights(build(with_cuts(4, landing=4.0), buffer_netlist, tmp_path / "tall.gds"), 4.08, 11.0, 13.4)
    assert max(tall) > max(bare)
    assert max(tall) == pytest.approx(4.0 * 0.3182, abs=0.01)


def test_cuts_past_growth(buffer_netlist, tmp_path):
    refused(with_cuts(7), buffer_netlist, tmp_path, "7 Via1 cuts do not fit a 1.0 um trunk")


def test_bias_strap_without_trunk(buffer_netlist, tmp_path):
    sticks = replace(STICKS, bias_strap=(("q_tail", "e", 22.8),))
    with pytest.raises(SticksError, match="is on degeneration, not on VB"):
        build(sticks, buffer_netlist, tmp_path / "strap.gds")


def test_bias_cell_gds(tmp_path):
    from edrix.cells import cml_bias

    path = netlist.write(cml_bias.cml_bias, "edrix/cells/cml_bias.py", tmp_path)
    layout = db.Layout()
    layout.read(str(build(cml_bias.sticks, path, tmp_path / "cml_bias.gds")))
    top = layout.top_cell()
    labels = {shape.text_string for layer in layout.layer_indexes() for shape in top.shapes(layer).each(db.Shapes.STexts)}
    assert {"VB", "VCC", "VEE"} <= labels
    assert top.dbbox().width() == pytest.approx(85.44)


def labels_and_metal3(module, sticks, tmp_path):
    path = netlist.write(getattr(module, sticks.cell), f"edrix/cells/{sticks.cell}.py", tmp_path)
    layout = db.Layout()
    layout.read(str(build(sticks, path, tmp_path / f"{sticks.cell}.gds")))
    top = layout.top_cell()
    labels = {shape.text_string for layer in layout.layer_indexes() for shape in top.shapes(layer).each(db.Shapes.STexts)}
    metal3 = [polygon.bbox() for polygon in db.Region(top.begin_shapes_rec(layout.find_layer(30, 0))).each()]
    return top.dbbox().width(), labels, metal3


def test_follower_gds_carries_the_bias_rail(tmp_path):
    from edrix.cells import cml_ef_1

    width, labels, metal3 = labels_and_metal3(cml_ef_1, cml_ef_1.sticks, tmp_path)
    assert PORTS <= labels
    assert width == pytest.approx(22.56)
    # the VB rail spans the cell at y = 2.31 um
    rail = [box for box in metal3 if box.bottom == 2210 and box.top == 2410]
    assert len(rail) == 1 and rail[0].width() == 22560


def test_termination_gds_has_no_bias_rail(tmp_path):
    from edrix.cells import cml_term_100

    width, labels, metal3 = labels_and_metal3(cml_term_100, cml_term_100.sticks, tmp_path)
    assert {"P", "N", "CT", "VCC", "VEE"} <= labels
    assert "VB" not in labels
    # Metal3 only in the centre tap's track and the via stacks, none at the rail's height
    assert metal3
    assert not [box for box in metal3 if box.bottom < 2370 and box.top > 2250]
    assert width == pytest.approx(45.12)
