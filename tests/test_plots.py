"""The tuning-curve labels come from the sign-off configuration."""
import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from tools import plots  # noqa: E402


def write(tmp_path, text):
    path = tmp_path / "config.toml"
    path.write_text(text)
    return str(path)


def test_layout_key_is_extracted(tmp_path):
    config = write(tmp_path, '[[cell]]\nname = "ring"\nlayout = "build/layout/ring.gds"\n')
    assert plots.netlist_kind(config, "ring") == "extracted"


def test_no_cell_entry_is_schematic(tmp_path):
    config = write(tmp_path, '[library]\ncells = ["ring"]\n')
    assert plots.netlist_kind(config, "ring") == "schematic"


def test_other_cell_drawn_is_schematic(tmp_path):
    config = write(tmp_path, '[[cell]]\nname = "v2i"\nlayout = "v2i.gds"\n')
    assert plots.netlist_kind(config, "ring") == "schematic"


def test_project_configuration_is_extracted():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    assert plots.netlist_kind(os.path.join(root, "signoff", "avequad.toml"), "ring") == "extracted"


def test_garbled_configuration_fails(tmp_path):
    config = write(tmp_path, "[[cell]\nname = ring\n")
    with pytest.raises(Exception):
        plots.netlist_kind(config, "ring")


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.netlist_kind(str(tmp_path / "none.toml"), "ring")
