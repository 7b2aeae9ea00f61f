import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import layout_png  # noqa: E402


def small_gds(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("small")
    top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 20000, 4000))
    top.shapes(layout.layer(66, 20)).insert(db.Box(1000, -1000, 1150, 5000))
    layout.write(str(path))


def test_renders_a_small_png(tmp_path):
    small_gds(tmp_path / "small.gds")
    code = layout_png.main(["small", "--gds-dir", str(tmp_path), "--out-dir", str(tmp_path)])
    assert code == 0
    data = (tmp_path / "layout_small.png").read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert 0 < len(data) < layout_png.LIMIT


def test_missing_gds_fails(tmp_path, capsys):
    small_gds(tmp_path / "small.gds")
    code = layout_png.main(["small", "absent", "--gds-dir", str(tmp_path), "--out-dir", str(tmp_path)])
    assert code == 1
    assert "absent.gds" in capsys.readouterr().err
