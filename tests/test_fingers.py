"""Merging the fingers of the extracted core."""

import pytest

from rcpa import fingers

NETLIST = """* core, extracted by Magic
.subckt core A B G VDD VSS
X0 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.5 as=0.9 ps=7 w=3 l=0.15
X1 VSS G A VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=6 as=0.4 ps=3 w=3 l=0.15
X2 A G VDD VDD sky130_fd_pr__pfet_01v8 ad=0.6 pd=4 as=0.6 ps=4 w=3.3 l=0.15
X3 B G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.5 as=0.9 ps=7 w=3 l=0.15
C0 A VSS 1.5f
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def test_fingers_with_swapped_ends_merge_with_their_areas_on_the_right_nets():
    merged = devices(fingers.merge(NETLIST))
    assert len(merged) == 3
    a_vss = next(d for d in merged if d[1:5] == ["A", "G", "VSS", "VSS"])
    params = dict(word.split("=") for word in a_vss[6:])
    assert float(params["w"]) == pytest.approx(6) and params["nf"] == "2"
    # A carries 0.5 of X0's drain and 0.4 of X1's source; VSS 0.9 and 0.8
    assert float(params["ad"]) == pytest.approx(0.9) and float(params["as"]) == pytest.approx(1.7)
    assert float(params["pd"]) == pytest.approx(6.5) and float(params["ps"]) == pytest.approx(13)


def test_other_gates_drains_and_models_stay_apart_and_capacitors_pass():
    text = fingers.merge(NETLIST)
    assert len([d for d in devices(text) if d[5].endswith("pfet_01v8")]) == 1
    assert any(d[1] == "B" for d in devices(text))
    assert "C0 A VSS 1.5f" in text and ".ends" in text


def test_an_unreadable_transistor_fails():
    with pytest.raises(fingers.ExtractError):
        fingers.merge(NETLIST.replace("w=3.3 l=0.15", "w=3.3"))
    with pytest.raises(fingers.ExtractError):
        fingers.merge(NETLIST.replace("X3 B G VSS VSS", "X3 B G VSS"))


def test_missing_file_fails(tmp_path):
    assert fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 2
