# Tests of the layout picture

import os
import struct
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "doc", "layout_png.py")
CASES = os.path.join(HERE, "cases")
PYTHON = os.environ.get("PYTHON_EXE", "")
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                                "sg13g2.lyp")


def run(*arguments):
    assert PYTHON, "PYTHON_EXE must name the Python that has the klayout module"
    return subprocess.run([PYTHON, *arguments], capture_output=True, text=True)


def png_size(path):
    with open(path, "rb") as handle:
        header = handle.read(24)
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


@pytest.fixture
def box_gds(tmp_path):
    """One Metal1 box of 10 um by 4 um."""
    path = tmp_path / "box.gds"
    made = run("-c", f"""
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("box")
cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 10, 4))
layout.write("{path}")
""")
    assert made.returncode == 0, made.stderr
    return path


def test_frame_follows_the_cell(box_gds, tmp_path):
    # The frame is the cell grown by 0.5 um each side, 11 um by 5 um
    png = tmp_path / "box.png"
    result = run(SCRIPT, str(box_gds), LAYER_PROPERTIES, str(png), "--width", "1100")
    assert result.returncode == 0, result.stderr
    assert png_size(png) == (1100, 500)


def test_missing_layout_fails(tmp_path):
    result = run(SCRIPT, str(tmp_path / "none.gds"), LAYER_PROPERTIES, str(tmp_path / "none.png"))
    assert result.returncode != 0
    assert not (tmp_path / "none.png").exists()


def test_garbled_layout_fails(tmp_path):
    result = run(SCRIPT, os.path.join(CASES, "garbled_layout.txt"), LAYER_PROPERTIES, str(tmp_path / "bad.png"))
    assert result.returncode != 0
    assert not (tmp_path / "bad.png").exists()


def test_missing_layer_properties_fail(box_gds, tmp_path):
    result = run(SCRIPT, str(box_gds), str(tmp_path / "none.lyp"), str(tmp_path / "box.png"))
    assert result.returncode != 0
    assert not (tmp_path / "box.png").exists()
