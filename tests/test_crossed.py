import shutil
import tomllib

import pytest

from rcpa import crossed, kit

CASES = kit.ROOT / "tests" / "cases" / "crossed"
CONFIG = "tests/cases/crossed/config.toml"
CORNERS = ["ss_cold_hv", "sf_hot", "fs_cold", "ff_cold"]


def run_folder(tmp_path, values="values.csv", table="table.md"):
    spec = tmp_path / "spec"
    spec.mkdir()
    if values:
        shutil.copy(CASES / values, spec / "values.csv")
    if table:
        shutil.copy(CASES / table, spec / "table.md")
    return tmp_path


def lines(tmp_path, **files):
    output = (CASES / "output.txt").read_text()
    found = crossed.lines_of("loop", CONFIG, run_folder(tmp_path, **files), output, CORNERS)
    found += crossed.lines_of("sec", CONFIG, tmp_path, output, CORNERS)
    return {(line["bench"], line["corner"], line.get("row", "")): line for line in found}


def test_known_rows(tmp_path):
    found = lines(tmp_path)
    assert found[("loop", "ss_cold_hv", "pm")]["value"] == "61.5"
    assert found[("loop", "ss_cold_hv", "pm")]["near"] == "ss_cold"
    assert found[("loop", "sf_hot", "pm")]["value"] == "48.25"
    assert found[("sec", "ff_cold", "stress part=1")]["value"] == "2.21"
    assert found[("sec", "ff_cold", "stress part=2")]["netlist"] == "layout"
    assert found[("sec", "ff_cold", "stress part=1")]["limit"] == "at most 2.08"


def test_status_only_at_signoffs_worst(tmp_path):
    found = lines(tmp_path)
    assert found[("loop", "sf_hot", "pm")]["status"] == "met on the schematic"
    assert found[("loop", "ss_cold_hv", "pm")]["status"] == ""
    assert found[("sec", "ff_cold", "stress part=1")]["status"] == "missed"
    assert found[("sec", "ff_cold", "stress part=2")]["status"] == ""


@pytest.mark.parametrize("worst, other", [("sf_hot", "ss_cold_hv"), ("ss_cold_hv", "sf_hot")])
def test_worst_is_signoffs_in_both_orders(tmp_path, worst, other):
    text = (CASES / "table.md").read_text().replace("| deg | sf_hot |", f"| deg | {worst} |")
    (tmp_path / "table.md").write_text(text)
    spec = run_folder(tmp_path, table=None) / "spec"
    shutil.copy(tmp_path / "table.md", spec / "table.md")
    found = {(line["corner"], line["row"]): line for line in
             crossed.lines_of("loop", CONFIG, tmp_path, "", CORNERS)}
    assert found[(worst, "pm")]["status"] == "met on the schematic"
    assert found[(other, "pm")]["status"] == ""


def test_corner_without_value_keeps_signoffs_message(tmp_path):
    found = lines(tmp_path)
    assert "value" not in found[("loop", "fs_cold", "pm")]
    assert "no such device or model name" in found[("loop", "fs_cold", "pm")]["status"]
    assert found[("loop", "ff_cold", "pm")]["status"] == (
        "no value in signoff's values; signoff printed: nothing for this corner")


@pytest.mark.parametrize("files", [dict(values="garbled_columns.csv"), dict(values="garbled_value.csv"),
                                   dict(table="garbled_table.md"), dict(values=None), dict(table=None)])
def test_garbled_or_missing_files_fail(tmp_path, files):
    found = crossed.lines_of("loop", CONFIG, run_folder(tmp_path, **files),
                             (CASES / "output.txt").read_text(), CORNERS)
    assert len(found) == 1
    assert found[0]["corner"] == "all" and found[0]["status"].startswith("run failed: ")


def test_garbled_values_raise():
    with pytest.raises(ValueError):
        crossed.values(CASES / "garbled_columns.csv")
    with pytest.raises(ValueError):
        crossed.values(CASES / "garbled_value.csv")


def test_where_of_points_and_samples():
    assert crossed.where("ff_hot part=1") == ("ff_hot", "part=1")
    assert crossed.where("tt, sigma/mean of 20 samples") == ("tt", "sigma/mean of 20 samples")
    assert crossed.where("sf_cold") == ("sf_cold", "")


def test_generated_configuration():
    text = crossed.config_text("signoff/combiner_pa.toml")
    assert text.startswith("# GENERATED")
    data = tomllib.loads(text)
    assert data["include"] == "signoff/combiner_pa.toml"
    corners = {c["name"]: c for c in data["corner"]}
    assert set(corners) == {name for name, *_ in crossed.CORNERS} and not set(corners) & set(kit.corners())
    assert corners["ff_hot_lv"] == dict(name="ff_hot_lv", process="ff", vdd=1.62, temp=85, res="low", cap="low")
    assert "res" not in corners["sf_cold"] and "cap" not in corners["fs_hot"]
    assert all(row["stretch"] and "min" not in row and "max" not in row for row in data["spec"])
    assert "spec" not in tomllib.loads(crossed.config_text("signoff/pa_core.toml", reported=False))
