import tomllib
from pathlib import Path

import pytest

from edrix import template
from edrix.cells import cml_buf_1

CASES = Path(__file__).parent / "cases" / "limits"


def test_height_is_whole_metal1_tracks():
    assert template.ROW_HEIGHT == 22.68
    assert round(template.ROW_HEIGHT / template.METAL1_PITCH, 6) == 54


def test_site_width_is_metal2_pitch():
    assert template.SITE_WIDTH == template.METAL2_PITCH


def test_buffer_pins_on_metal2_tracks():
    pins = [trunk.x for net in cml_buf_1.sticks.nets for trunk in net.trunks if trunk.pin]
    assert len(pins) == 4
    assert [x for x in pins if not template.on_metal2_track(x)] == []


def test_vb_rail_on_metal1_track():
    assert template.on_metal1_track(template.vb_rail_y())


@pytest.mark.parametrize("x, on_track", [(0.24, True), (0.72, True), (0.25, False), (0.4, False)])
def test_on_metal2_track(x, on_track):
    assert template.on_metal2_track(x) is on_track


def test_pin_levels():
    buffer = template.pin_levels("cml_buf_1")
    assert (buffer["A"], buffer["Y"]) == ("A", "A")
    assert template.pin_levels("cml_dff_1")["CK"] == "B"
    with pytest.raises(KeyError):
        template.pin_levels("nokit_cell")


def test_corners_from_locked_specification():
    corners = {corner.name: corner for corner in template.corners()}
    assert sorted(corners) == ["ss", "tt"]

    typical, slow = corners["tt"], corners["ss"]
    assert (typical.vcc, typical.temp, typical.vdd_core) == (3.30, 25.0, 1.20)
    assert (typical.res, typical.cap, typical.hbt) == ("typ", "typ", "typ")
    assert (slow.vcc, slow.temp, slow.vdd_core) == (3.135, 125.0, 1.08)
    assert (slow.process, slow.res, slow.cap, slow.hbt) == ("ss", "wcs", "wcs", "wcs")


def test_corner_without_supply_fails():
    with pytest.raises(KeyError):
        template.corners(CASES / "no_vdd.toml")


def test_garbled_limits_fail():
    with pytest.raises(tomllib.TOMLDecodeError):
        template.corners(CASES / "garbled.toml")


def test_missing_limits_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        template.corners(tmp_path / "cml.limits.toml")
