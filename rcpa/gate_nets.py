"""The wiring capacitance on the drawn core's gate nets, read from its extraction.

    python3 -m rcpa.gate_nets build/extracted/pa_core.spice

An output gate net is the net on the gate of an output device: a PMOS or NMOS with one diffusion on
PA or PB and the other on VDDI or VSS. Its wiring is the sum of the extracted capacitors (Magic's
lines that start with C) with one side on it, split by the net on the other side. The devices'
own capacitance (gate, overlap and junction) is in the models, not here. The architecture budgets
at most 4 fF on a PMOS-gate net and 3 fF on an NMOS-gate net (Margins at every corner, item 1); the
figures are printed, not judged, and the budget is listed in signoff/pending while it is missed.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

from .fingers import DEVICE

UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)")


class GateNetError(Exception):
    """The extracted netlist can't be read as expected."""


def value(text):
    if text[-1].lower() in UNITS:
        return float(text[:-1]) * UNITS[text[-1].lower()]
    return float(text)


def gate_nets(text):
    """{"p": {net: {other: farad}}, "n": {...}} of the output devices' gate nets in the netlist TEXT."""
    kinds, caps = {}, defaultdict(lambda: defaultdict(float))
    for number, line in enumerate(text.replace("\n+", " ").splitlines(), start=1):
        device = DEVICE.match(line)
        if device:
            ends = {device["d"], device["s"]}
            if ends & {"PA", "PB"} and ends & {"VDDI", "VSS"}:
                kinds[device["g"]] = "p" if "pfet" in device["model"].lower() else "n"
            continue
        capacitor = CAPACITOR.match(line)
        if capacitor:
            a, b, c = capacitor.groups()
            try:
                farad = value(c)
            except ValueError:
                raise GateNetError(f"line {number}: a capacitor's value can't be read: {line[:80]}") from None
            caps[a][b] += farad
            caps[b][a] += farad
    if not kinds:
        raise GateNetError("no output device (a MOSFET between PA or PB and a supply) in the netlist")
    nets = {"p": {}, "n": {}}
    for net, kind in kinds.items():
        nets[kind][net] = dict(caps[net])
    return nets


def report(nets):
    lines = []
    for kind, name in (("p", "PMOS-gate"), ("n", "NMOS-gate")):
        totals = {net: sum(other.values()) for net, other in nets[kind].items()}
        worst = max(totals, key=totals.get)
        parts = sorted(nets[kind][worst].items(), key=lambda item: -item[1])
        split = ", ".join(f"{other} {farad * 1e15:.2f}" for other, farad in parts if farad >= 5e-17)
        lines.append(f"{name} nets: {len(totals)}, wiring {min(totals.values()) * 1e15:.2f} to "
                     f"{max(totals.values()) * 1e15:.2f} fF; worst {worst}: {split} fF")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    try:
        print(report(gate_nets(Path(argv[0]).read_text())))
    except (OSError, GateNetError) as error:
        print(f"gate_nets: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
