import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings_table  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def table(worst, status):
    return HEADER + f"| Output power | at least -15 | {worst} | dBm | X | {worst} | {worst} | {status} |\n"


def fill(folder, skip=()):
    for index, (name, _) in enumerate(crossings_table.CROSSINGS):
        if name not in skip:
            (folder / f"buffer.{name}.md").write_text(table(-14 + index, "met on the schematic"))


def test_every_crossing_lands_in_its_own_column(tmp_path):
    fill(tmp_path)
    text, missing = crossings_table.render(tmp_path, ["buffer"], "abc1234", "2026-12-24")
    assert missing == []
    row = [line for line in text.splitlines() if line.startswith("| Output power")][0]
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[1] == "at least -15 dBm"
    assert cells[2:] == [f"{-14 + index} (met on the schematic)" for index in range(len(crossings_table.CROSSINGS))]


def test_a_missing_run_is_named_and_fails(tmp_path):
    fill(tmp_path, skip=("ff_lv_hot",))
    text, missing = crossings_table.render(tmp_path, ["buffer"], "abc1234", "2026-12-24")
    assert missing == ["buffer.ff_lv_hot.md"]
    assert "no result" in text
    assert crossings_table.main([str(tmp_path), "buffer", "--out", str(tmp_path / "out.md"), "--commit", "abc1234", "--date", "2026-12-24"]) == 1


def test_a_garbled_table_fails(tmp_path):
    fill(tmp_path)
    (tmp_path / "buffer.ss_lv_hot.md").write_text(HEADER + "| Output power | at least -15 | -14 |\n")
    with pytest.raises(crossings_table.TableError):
        crossings_table.render(tmp_path, ["buffer"], "abc1234", "2026-12-24")
    (tmp_path / "buffer.ss_lv_hot.md").write_text("nothing here\n")
    assert crossings_table.main([str(tmp_path), "buffer", "--out", str(tmp_path / "out.md"), "--commit", "abc1234", "--date", "2026-12-24"]) == 1


def test_the_table_names_its_commit_and_a_missing_one_fails(tmp_path):
    fill(tmp_path)
    text, _ = crossings_table.render(tmp_path, ["buffer"], "abc1234", "2026-12-24")
    assert "on commit abc1234, 2026-12-24" in text
    with pytest.raises(crossings_table.TableError):
        crossings_table.render(tmp_path, ["buffer"], " ", "2026-12-24")
    with pytest.raises(SystemExit):
        crossings_table.main([str(tmp_path), "buffer", "--out", str(tmp_path / "out.md")])
