# Drawn n-wells against the wrapper

import re
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CORE_GDS = ROOT / "build" / "layout" / "crowbar_pad_core.gds"
WRAPPER = ROOT / "spice" / "crowbar_pad.spice"
NWELL = (31, 0)
STRING_DIODES = 3


def wrapper_well(text):
    match = re.search(r"(?m)^\.param\s+well_area=([0-9.eE+-]+)\s+well_perim=([0-9.eE+-]+)\s*$", text)
    if not match:
        raise ValueError("the wrapper gives no .param well_area=... well_perim=... line")
    return float(match.group(1)), float(match.group(2))


def drawn_wells(gds):
    """Area in um2 and perimeter in um of the merged n-well of each placed diode_p."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    layer = layout.find_layer(*NWELL)
    diode = layout.cell("diode_p")
    if layer is None or diode is None:
        raise ValueError(f"{gds.name} has no n-well layer or no diode_p cell")

    well = db.Region(diode.begin_shapes_rec(layer)).merged()
    placed = sum(1 for instance in top.each_inst() if instance.cell_index == diode.cell_index())
    return [(well.area() * layout.dbu ** 2, well.perimeter() * layout.dbu)] * placed


def test_wrapper_wells_match_drawn_wells():
    if not CORE_GDS.is_file():
        pytest.fail(f"no core layout at {CORE_GDS}; run make layout first")
    area, perimeter = wrapper_well(WRAPPER.read_text())
    wells = drawn_wells(CORE_GDS)
    print(f"wrapper: {area} um2, {perimeter} um; drawn: {wells}")
    assert len(wells) == STRING_DIODES
    for drawn_area, drawn_perimeter in wells:
        assert abs(area - drawn_area) <= 0.02 * drawn_area
        assert abs(perimeter - drawn_perimeter) <= 0.02 * drawn_perimeter


def test_wrapper_without_well_fails():
    with pytest.raises(ValueError):
        wrapper_well("Dw1 VSS W1 dsub_2kv_mod area=870 pj=118\n")
