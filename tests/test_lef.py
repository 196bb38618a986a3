# ==============================================================================
# test_lef.py  LEF abstract of a small labelled layout
# ==============================================================================

import klayout.db as db
import pytest

from pufstacklna.lef import LefError, write

METAL1       = (8, 0)
METAL1_LABEL = (8, 25)
METAL2       = (10, 0)
METAL2_LABEL = (10, 25)


def small_layout(folder):
    """A on Metal1, B on Metal2, one unlabelled Metal2 shape; the box's
    lower-left lies at (-1, -2) um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("small")
    shapes = [(METAL1, (-1, -2, 2, 0)),
              (METAL2, (3, 0, 5, 2)),
              (METAL2, (-1, 1, 1, 2))]
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for layer, text, x, y in [(METAL1_LABEL, "A", 0.0, -1.0),
                              (METAL2_LABEL, "B", 4.0, 1.0)]:
        cell.shapes(layout.layer(*layer)).insert(
            db.DText(text, db.DTrans(db.DVector(x, y))))
    path = folder / "small.gds"
    layout.write(str(path))
    return path


def configuration(folder, ports):
    path = folder / "small.toml"
    path.write_text(f'[[cell]]\nname  = "small"\nports = "{ports}"\n')
    return path


def sections(text):
    """{PIN name or OBS: its lines}."""
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if line.startswith("  PIN "):
            name = words[1]
        elif line == "  OBS":
            name = "OBS"
        elif name and line.startswith("  END"):
            name = None
        elif name:
            found.setdefault(name, []).append(" ".join(words))
    return found


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_abstract(tmp_path):
    out = tmp_path / "small.lef"
    write(small_layout(tmp_path), "small", configuration(tmp_path, "B A"), out)
    text = out.read_text()
    assert "  SIZE 6.000 BY 4.000 ;" in text
    assert "  FOREIGN small 1.000 2.000 ;" in text
    found = sections(text)
    assert list(found) == ["B", "A", "OBS"]
    assert found["A"] == ["DIRECTION INOUT ;", "USE SIGNAL ;", "PORT",
                          "LAYER Metal1 ;", "RECT 0.000 0.000 3.000 2.000 ;",
                          "END"]
    assert found["B"][3:5] == ["LAYER Metal2 ;",
                               "RECT 4.000 2.000 6.000 4.000 ;"]
    assert found["OBS"] == ["LAYER Metal2 ;", "RECT 0.000 3.000 2.000 4.000 ;"]


def test_supplies(tmp_path):
    path = small_layout(tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("small")
    for text in cell.shapes(layout.layer(*METAL1_LABEL)).each():
        text.text_string = "VSS"
    layout.write(str(path))
    out = tmp_path / "small.lef"
    write(path, "small", configuration(tmp_path, "VSS B"), out)
    found = sections(out.read_text())
    assert found["VSS"][1] == "USE GROUND ;"
    assert found["B"][1] == "USE SIGNAL ;"


# ------------------------------------------------------------------------------
# Inputs that give no abstract
# ------------------------------------------------------------------------------

def test_missing_label_fails(tmp_path):
    with pytest.raises(LefError, match="port EN has no label"):
        write(small_layout(tmp_path), "small",
              configuration(tmp_path, "A B EN"), tmp_path / "small.lef")
    assert not (tmp_path / "small.lef").exists()


def test_missing_file_fails(tmp_path):
    with pytest.raises(LefError, match="no such file"):
        write(tmp_path / "absent.gds", "small",
              configuration(tmp_path, "A B"), tmp_path / "small.lef")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(LefError, match="no cell lna_core"):
        write(small_layout(tmp_path), "lna_core",
              configuration(tmp_path, "A B"), tmp_path / "small.lef")


def test_command_line_exit_codes(run_module, tmp_path):
    path = small_layout(tmp_path)
    out = tmp_path / "small.lef"
    result = run_module("pufstacklna.lef", str(path), "--cell", "small",
                        "--config", str(configuration(tmp_path, "A B")),
                        "--out", str(out))
    assert result.returncode == 0, result.stderr
    assert out.is_file()
    result = run_module("pufstacklna.lef", str(path), "--cell", "small",
                        "--config", str(configuration(tmp_path, "A B EN")),
                        "--out", str(out))
    assert result.returncode == 2
    assert "port EN has no label" in result.stderr
    assert not out.exists()
    result = run_module("pufstacklna.lef", str(tmp_path / "absent.gds"),
                        "--cell", "small", "--out", str(out))
    assert result.returncode == 2
    assert "no such file" in result.stderr
