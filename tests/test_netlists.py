"""The hand-written cells: one block a file with the architecture's ports, junction geometry on every
MOSFET, and no ideal element inside a block but the estimated wire loads and the transformer model."""

import re
from pathlib import Path

import pytest

from rcpa.geom import junctions
from rcpa.kit import ROOT

CELLS = ROOT / "cells"
# Ports of each block (the architecture's table "Blocks", and the top subcircuit's pins).
PORTS = {
    "lo_buffer": "LOP LON CK CKB VDDI VSS",
    "lo_detect": "CK CKB LO_OK VDDI VSS",
    "section_driver": "CK CKB OFF LO_OK CKS CKSB OFFI VDDI VSS",
    "cell_front": "CKS CKSB EN OFFI GPA GNA GPB GNB VDDI VSS",
    "pa_core": " ".join(f"GPA{k} GNA{k} GPB{k} GNB{k}" for k in range(8)) + " SW PA PB VDDI VSS",
    "pa_section": "CK CKB EN1 EN2 EN3 EN4 EN5 EN6 EN7 OFF LO_OK PA PB VDDI VSS",
    "header": "VDD VDDI PD VSS",
    "decap": "VDDI VDD VSS",
    "xfmr4": "P0A P0B P1A P1B P2A P2B P3A P3B RFOUT VSS",
    "combiner_pa": "VDD VSS PD LOP LON CLK RST_N CODE0 CODE1 CODE2 CODE3 CODE4 P0A P0B P1A P1B P2A P2B P3A P3B",
    "enable_mapper": "CLK RST_N CODE0 CODE1 CODE2 CODE3 CODE4 " + " ".join(f"EN{i}" for i in range(28))
                     + " OFF0 OFF1 OFF2 OFF3 VDD VSS",
}
# Files where plain R, C, L or K elements may stand: estimated wire loads and the transformer model.
IDEAL_ALLOWED = {"combiner_pa", "pa_section", "xfmr4"}


def joined(path):
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.lstrip().startswith("*")]
    text = "\n".join(lines).replace("\n+", " ")
    return [re.sub(r"\s+;.*", "", line) for line in text.splitlines()]


def subckts(path):
    return {m[1]: m[2].split() for m in re.finditer(r"(?m)^\.subckt\s+(\S+)\s+([^\n]*)", "\n".join(joined(path)))}


@pytest.mark.parametrize("block", sorted(PORTS))
def test_block_file_and_ports(block):
    path = CELLS / f"{block}.spice"
    assert path.is_file(), f"{path} is missing"
    found = subckts(path)
    assert block in found, f"{path} does not define .subckt {block}"
    ports = [p for p in found[block] if "=" not in p]
    assert " ".join(ports) == PORTS[block]


def mosfets():
    for path in sorted(CELLS.glob("*.spice")):
        if path.stem == "enable_mapper":
            continue  # generated: kit standard cells only
        for line in joined(path):
            if re.search(r"\ssky130_fd_pr__[np]fet_\w+", line) and line[0] in "Xx":
                yield path.stem, line


@pytest.mark.parametrize("block,line", list(mosfets()))
def test_mosfet_junctions(block, line):
    values = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", line))
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        assert key in values, f"{block}: {line.split()[0]} has no {key}"
    w, nf = float(values["w"]), int(float(values.get("nf", 1)))
    expected = dict(zip(("ad", "as", "pd", "ps"), junctions(w, nf)))
    for key, value in expected.items():
        assert float(values[key]) == pytest.approx(value, rel=0.01, abs=1e-3), f"{block}: {line.split()[0]} {key}"


@pytest.mark.parametrize("path", sorted(CELLS.glob("*.spice")), ids=lambda p: p.stem)
def test_no_ideal_element_inside_a_block(path):
    for line in joined(path):
        first = line.split()[0]
        kind = first[0].upper()
        if first.startswith("."):
            continue
        assert kind not in "VIEFGHBSWT", f"{path.stem}: ideal source, switch or line {first}"
        if kind in "RCLK" and path.stem not in IDEAL_ALLOWED:
            assert "sky130_fd_pr__" in line, f"{path.stem}: {first} is not a kit device"
