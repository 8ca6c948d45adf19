# Tests of the EXTBlock fix-up

import os
import sys

import klayout.db as db
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))

import add_extblock  # noqa: E402


def write_gds(path, boxes, layer=(128, 0)):
    """One cell with the given boxes (um) on layer, and one Metal1 box."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    target = layout.layer(*layer)
    for box in boxes:
        cell.shapes(target).insert(db.DBox(*box))
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))


def shapes_on(path, layer):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return sorted(str(s.dbox) for s in layout.top_cell().shapes(index).each())


def test_extblock_copies_every_polyres_shape(tmp_path):
    print("add_extblock: two resistor bodies")
    path = tmp_path / "two.gds"
    boxes = [(0, 0, 0.5, 20), (2, 0, 2.5, 17)]
    write_gds(path, boxes)
    assert add_extblock.add_extblock(str(path)) == 2
    assert shapes_on(path, (111, 0)) == shapes_on(path, (128, 0))
    assert len(shapes_on(path, (111, 0))) == 2
    assert len(shapes_on(path, (8, 0))) == 1


def test_extblock_leaves_a_layout_without_resistors(tmp_path):
    print("add_extblock: no resistor")
    path = tmp_path / "none.gds"
    write_gds(path, [(0, 0, 1, 1)], layer=(5, 0))
    assert add_extblock.add_extblock(str(path)) == 0
    assert shapes_on(path, (111, 0)) == []


def test_extblock_refuses_missing_and_garbled_files(tmp_path):
    print("add_extblock: bad inputs")
    with pytest.raises(Exception):
        add_extblock.add_extblock(str(tmp_path / "missing.gds"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is no stream file\x00\x01")
    with pytest.raises(Exception):
        add_extblock.add_extblock(str(garbled))
