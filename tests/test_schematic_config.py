import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "sweeps"))
import schematic_config  # noqa: E402

CONFIG = """include = "signoff/bitrim.limits.toml"

[library]
cells = ["bitrim_driver", "bitrim_ota"]

[[cell]]
name = "bitrim_driver"
layout = "build/gds/{cell}.gds"

[[cell]]
name = "bitrim_ota"
layout = "build/gds/{cell}.gds"

[[bench]]
name = "dc"
deck = "benches/dc.sp"
"""


def test_drawn_cells_go_back_to_their_schematics():
    text = schematic_config.schematic(CONFIG, "bitrim_schematic")
    assert text.startswith('name = "bitrim_schematic"\ninclude = ')
    assert "layout" not in text
    assert "[[cell]]" not in text
    assert 'cells = ["bitrim_driver", "bitrim_ota"]' in text
    assert '[[bench]]\nname = "dc"\ndeck = "benches/dc.sp"' in text


def test_a_configuration_without_drawn_cells_fails():
    with pytest.raises(ValueError, match="no drawn cell"):
        schematic_config.schematic(CONFIG.split("[[cell]]")[0] + CONFIG.split("[[bench]]")[1], "x")


def test_a_configuration_with_its_own_name_fails():
    with pytest.raises(ValueError, match="already names"):
        schematic_config.schematic('name = "other"\n' + CONFIG, "x")


def test_a_missing_configuration_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["schematic_config.py", str(tmp_path / "none.toml"), str(tmp_path / "out.toml")])
    assert schematic_config.main() == 1
    assert not (tmp_path / "out.toml").exists()
