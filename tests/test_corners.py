import pytest

from rcpa import corners

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak power | at least 13 | 9.1 | dBm | ss_cold | 9.1 | 15.5 | missed on the schematic |
| Off-state resistance | at most 8 | 5.9 | ohm | tt | 5.9 | 5.9 | met on the schematic |
"""


def test_statuses_by_about():
    found = corners.statuses(TABLE)
    assert found == {"Peak power": "missed on the schematic", "Off-state resistance": "met on the schematic"}


def test_values_by_row_point_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "stress,ff_hot part=1,2.61,V,schematic\n"
                    "stress,ff_hot part=2,2.22,V,schematic\n"
                    "pout,tt,15.46,dBm,schematic\n"
                    "pout,ss_cold,9.54,dBm,schematic\n"
                    "pout,nocorner,1,dBm,schematic\n"
                    "ron,\"tt, sigma/mean of 20 samples\",0.0018,,schematic\n")
    found = corners.values(path, ["tt", "ss_cold", "ff_hot"])
    assert found[("stress", "part=1")] == {"ff_hot": "2.61"}
    assert found[("stress", "part=2")] == {"ff_hot": "2.22"}
    assert found[("pout", "")] == {"tt": "15.46", "ss_cold": "9.54"}
    assert found[("ron", "sigma/mean of 20 samples")] == {"tt": "0.0018"}


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\npout,15\n")
    with pytest.raises(KeyError):
        corners.values(path, ["tt"])


def test_rows_of_the_configuration_carry_limits():
    rows = {name: limit for name, _, limit in corners.rows_of(corners.CONFIG)}
    assert rows["pout_peak"] == "min 13 dBm"
    assert rows["section_roff"] == "max 8 ohm"
