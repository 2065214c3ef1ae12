"""Reading the wiring on the drawn core's output gate nets from an extraction."""

import pytest

from rcpa import gate_nets

# one end: a driver pair on each gate net, the output devices on PA, the switch between PA and PB
NETLIST = """* core, extracted by Magic
.subckt core GP GN SW PA PB VDDI VSS
X0 VDDI GP pg VDDI sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=3.3 l=0.15
X1 pg GP VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=3 l=0.15
X2 ng GN VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=3.4 l=0.15
X3 PA pg VDDI VDDI sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=3.3 l=0.15
X4 VSS ng PA VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=3.3 l=0.15
X5 PA swg PB VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=3.3 l=0.15
C0 pg VDDI 2f
C1 PA pg 1.2e-15
C2 pg ng 500a
C3 ng VSS 3f
C4 swg PA 3f
.ends
"""


def test_the_output_gates_are_found_and_their_capacitors_summed_by_neighbour():
    nets = gate_nets.gate_nets(NETLIST)
    assert set(nets["p"]) == {"pg"} and set(nets["n"]) == {"ng"}
    assert sum(nets["p"]["pg"].values()) == pytest.approx(3.7e-15)
    assert nets["n"]["ng"] == pytest.approx({"VSS": 3e-15, "pg": 0.5e-15})


def test_the_report_names_the_worst_net_and_its_neighbours():
    text = gate_nets.report(gate_nets.gate_nets(NETLIST))
    assert "PMOS-gate nets: 1, wiring 3.70 to 3.70 fF; worst pg: VDDI 2.00, PA 1.20, ng 0.50 fF" in text
    assert "NMOS-gate nets: 1, wiring 3.50 to 3.50 fF" in text


def test_an_unreadable_capacitor_or_a_netlist_without_output_devices_is_an_error():
    with pytest.raises(gate_nets.GateNetError, match="line 9"):
        gate_nets.gate_nets(NETLIST.replace("2f", "2x"))
    with pytest.raises(gate_nets.GateNetError, match="no output device"):
        gate_nets.gate_nets(NETLIST.replace("PA", "OUT"))
