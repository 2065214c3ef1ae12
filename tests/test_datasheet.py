import shutil
from pathlib import Path

import pytest

from rcpa import datasheet, kit

CASE = Path(__file__).parent / "cases" / "datasheet"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot"]


@pytest.fixture
def tree(tmp_path, monkeypatch):
    shutil.copytree(CASE, tmp_path / "case")
    root = tmp_path / "case"
    monkeypatch.setattr(kit, "ROOT", root)
    monkeypatch.setattr(datasheet, "SIGNOFF", root / "run")
    return root


def by_row(lines):
    return {line["row"]: line for line in lines}


def test_rows_spread_over_the_corners(tree):
    verdict, lines = datasheet.row_lines("signoff/demo.toml", CORNERS)
    rows = by_row(lines)
    assert verdict == "OPEN"
    power = rows["power"]
    assert (power["least"], power["typical"], power["greatest"]) == (9.1, 15.2, 16.3)
    assert power["limit"] == "at least 13" and power["status"] == "missed"
    assert power["where"] == "tt, ss_cold, ff_hot"


def test_points_keep_their_own_values_in_both_orders(tree):
    rows = by_row(datasheet.row_lines("signoff/demo.toml", CORNERS)[1])
    # part 1: tt above ff_hot; part 2: ff_hot alone
    assert (rows["stress part=1"]["least"], rows["stress part=1"]["greatest"]) == (2.01, 2.2)
    assert rows["stress part=1"]["typical"] == 2.2
    assert (rows["stress part=2"]["least"], rows["stress part=2"]["typical"]) == (2.12, None)


def test_views_follow_the_decks(tree):
    rows = by_row(datasheet.row_lines("signoff/demo.toml", CORNERS)[1])
    assert rows["power"]["view"] == "extracted core"
    assert rows["swing"]["view"] == "schematic"
    assert rows["gain"]["stretch"] and rows["gain"]["status"] == "printed"


def test_a_command_bench_without_a_view_fails(tree):
    config = tree / "signoff" / "demo.toml"
    config.write_text(config.read_text() + '\n[[bench]]\nname = "sweep"\ncommand = "true"\n')
    with pytest.raises(datasheet.DatasheetError, match="sweep"):
        datasheet.row_lines("signoff/demo.toml", CORNERS)


def test_missing_values_fail(tree):
    (tree / "run" / "demo" / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="values.csv"):
        datasheet.row_lines("signoff/demo.toml", CORNERS)


def test_garbled_value_fails(tree):
    values = tree / "run" / "demo" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("15.2", "15.2x"))
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.row_lines("signoff/demo.toml", CORNERS)


def test_missing_verdict_fails(tree):
    (tree / "run" / "demo" / "report.json").write_text("{}")
    with pytest.raises(datasheet.DatasheetError, match="verdict"):
        datasheet.row_lines("signoff/demo.toml", CORNERS)


def test_check_fails_on_a_changed_figure(tmp_path, monkeypatch):
    committed = tmp_path / "datasheet.md"
    committed.write_text("| power | 15.2 |")
    monkeypatch.setattr(datasheet, "DATASHEET", committed)
    monkeypatch.setattr(datasheet, "generate", lambda corners: "| power | 15.3 |")
    assert datasheet.main(["--check"]) == 1
    monkeypatch.setattr(datasheet, "generate", lambda corners: "| power | 15.2 |")
    assert datasheet.main(["--check"]) == 0
    assert committed.read_text() == "| power | 15.2 |"


def test_a_row_without_values_shows_what_its_runs_printed(tmp_path, monkeypatch, tree):
    rows = by_row(datasheet.row_lines("signoff/demo.toml", CORNERS)[1])
    wake = rows["wake"]
    assert (wake["least"], wake["typical"], wake["greatest"]) == (None, None, None)
    assert wake["status"] == "not measured" and wake["printed"] == "tt 12.5"
    assert rows["power"]["printed"] == ""
