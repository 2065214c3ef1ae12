"""The drawn core's script: sizes as in the schematic, every port labelled on metal, end B the mirror of end A."""

import importlib.util
import re

import gdstk
import pytest

from rcpa.kit import ROOT

spec = importlib.util.spec_from_file_location("pa_core_layout", ROOT / "layout" / "pa_core.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)

SCHEMATIC = (ROOT / "cells" / "pa_core.spice").read_text()
# schematic devices of each stage: NMOS, PMOS
DEVICES = {
    "nmos_gate_driver": ("XDNN", "XDNP"),
    "pmos_gate_driver": ("XDPN", "XDPP"),
    "output": ("XMN", "XMP"),
    "switch_driver_1": ("XSG1N", "XSG1P"),
    "switch_driver_2": ("XSG2N", "XSG2P"),
    "switch_driver_3": ("XSG3N", "XSG3P"),
    "switch_driver_4": ("XSG4N", "XSG4P"),
}
METAL_LABELS = {(68, 5), (69, 5), (70, 5), (71, 5)}


def width(device):
    match = re.search(rf"(?m)^{device}\s.*\sw=([\d.]+)", SCHEMATIC)
    assert match, f"{device} not in cells/pa_core.spice"
    return float(match[1])


@pytest.fixture(scope="module")
def top():
    library, _, _ = layout.build()
    return next(cell for cell in library.cells if cell.name == "pa_core")


@pytest.mark.parametrize("stage", sorted(DEVICES))
def test_drawn_widths_match_the_schematic(stage):
    fn, nn, fp, np = layout.fingers(stage)
    for device, drawn in zip(DEVICES[stage], (fn * nn, fp * np)):
        assert drawn == pytest.approx(width(device), rel=0.01), f"{device}: drawn {drawn:.3f} um"


def test_every_stage_of_the_schematic_is_drawn():
    assert set(layout.STAGES) == set(DEVICES)
    drawn = {device for pair in DEVICES.values() for device in pair} | {"XSW"}
    assert drawn == set(re.findall(r"(?m)^(X(?:SG|SW|M|D)\w*)\s", SCHEMATIC))


def test_switch_width_matches_the_schematic():
    total, nf = layout.SWITCH
    assert round(total / nf, 2) * nf == pytest.approx(width("XSW"), rel=0.01)


def test_every_port_labelled_on_metal(top):
    ports = re.search(r"(?m)^\.subckt pa_core (.*(?:\n\+.*)*)", SCHEMATIC)[1].replace("\n+", " ").split()
    labels = {(label.text, (label.layer, label.texttype)) for label in top.labels}
    assert {text for text, _ in labels} == set(ports)
    assert all(kind in METAL_LABELS for _, kind in labels)


def test_end_b_mirrors_end_a(top):
    flat = top.copy("flat_for_test").flatten()
    x_bus = -next(label.origin[0] for label in flat.labels if label.text == "PA") - layout.BUS_WIDTH / 2
    (x0, y0), (x1, y1) = flat.bounding_box()
    for layer in (layout.NWELL, layout.DIFF, layout.TAP, layout.POLY, layout.LICON, layout.LI,
                  layout.MCON, layout.MET1, layout.VIA1, layout.MET2, layout.MET3, layout.MET4):
        # The switch's PA and PB stripes alternate, so its teeth in met1 and via1 reach the two buses
        # one stripe apart: those layers are compared outside the buses.
        edge = x_bus + (layout.BUS_WIDTH if layer in (layout.MET1, layout.VIA1) else 0)
        left = gdstk.rectangle((x0 - 1, y0 - 1), (-edge, y1 + 1))
        right = gdstk.rectangle((edge, y0 - 1), (x1 + 1, y1 + 1))
        shapes = [p for p in flat.polygons if (p.layer, p.datatype) == layer]
        a = gdstk.boolean(shapes, left, "and")
        b = gdstk.boolean(shapes, right, "and")
        for polygon in a:
            polygon.mirror((0, 0), (0, 1))
        difference = gdstk.boolean(a, b, "xor")
        assert sum(p.area() for p in difference) < 1e-4, f"layer {layer} differs between the ends"


def footprint(library):
    top = next(cell for cell in library.cells if cell.name == "pa_core")
    (x0, y0), (x1, y1) = top.bounding_box()
    labels = sorted((label.text, round(label.origin[0], 3), round(label.origin[1], 3)) for label in top.labels)
    return round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3), labels


@pytest.mark.parametrize("stage", sorted(DEVICES))
@pytest.mark.parametrize("end", [0, 1])
def test_a_width_within_its_room_moves_nothing_else(stage, end, monkeypatch):
    nominal = footprint(layout.build()[0])
    columns = layout.STAGES[stage][2]
    (n_low, n_high), (p_low, p_high) = layout.room(stage)
    monkeypatch.setitem(layout.STAGES, stage, ((n_low, n_high)[end], (p_low, p_high)[end], columns))
    assert footprint(layout.build()[0]) == nominal
