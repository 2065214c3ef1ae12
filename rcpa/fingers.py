"""Merge the fingers that Magic extracts as separate transistors into one multi-finger device each.

    python3 -m rcpa.fingers build/extracted/pa_core.spice build/extracted/pa_core_merged.spice

Fingers are the transistors of one model, one length, one gate and one bulk whose two diffusion nets
are the same pair (in either order). The merged device has their summed width, nf = their count, and
the junction area and perimeter that the fingers put on each of its two nets. Every other line passes
unchanged. The kit's models charge memory per transistor instance (about 1 MB each), and the drawn
core has about seven times as many fingers as devices.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

DEVICE = re.compile(r"^(?P<name>X\S+)\s+(?P<d>\S+)\s+(?P<g>\S+)\s+(?P<s>\S+)\s+(?P<b>\S+)\s+"
                    r"(?P<model>sky130_fd_pr__[np]fet_\w+)\s+(?P<params>.*)$", re.I)
PARAM = re.compile(r"(\w+)=([-+0-9.eE]+)")
NEEDED = ("w", "l", "ad", "as", "pd", "ps")


class ExtractError(Exception):
    """The extracted netlist can't be read as expected."""


def merge(text):
    """The netlist TEXT with its fingers merged; raises ExtractError on a device line it can't read."""
    groups, order, out = defaultdict(list), [], []
    for number, line in enumerate(text.splitlines(), start=1):
        match = DEVICE.match(line)
        if not match:
            if re.match(r"(?i)^X\S+\s.*sky130_fd_pr__[np]fet", line) or line.startswith("+"):
                raise ExtractError(f"line {number}: a transistor or continuation not in the expected form: {line[:80]}")
            out.append(line)
            continue
        params = {k.lower(): float(v) for k, v in PARAM.findall(match["params"])}
        missing = [k for k in NEEDED if k not in params]
        extra = sorted(set(params) - set(NEEDED) - {"nf", "m"})
        if missing or extra:
            raise ExtractError(f"line {number}: {match['name']} lacks {missing} or has {extra}")
        if params.get("m", 1) != 1:
            raise ExtractError(f"line {number}: {match['name']} has m = {params['m']:g}")
        low, high = sorted((match["d"], match["s"]))
        key = (match["model"].lower(), params["l"], match["g"], match["b"], low, high)
        if key not in groups:
            order.append(key)
            out.append(key)
        flipped = match["d"] != low
        groups[key].append((params, flipped))
    merged = []
    for index, entry in enumerate(out):
        if not isinstance(entry, tuple):
            merged.append(entry)
            continue
        model, length, gate, bulk, low, high = entry
        fingers = groups[entry]
        width = sum(p["w"] for p, _ in fingers)
        count = sum(int(p.get("nf", 1)) for p, _ in fingers)
        # the area and perimeter each finger puts on the low and the high net
        area_low = sum(p["as" if flipped else "ad"] for p, flipped in fingers)
        area_high = sum(p["ad" if flipped else "as"] for p, flipped in fingers)
        per_low = sum(p["ps" if flipped else "pd"] for p, flipped in fingers)
        per_high = sum(p["pd" if flipped else "ps"] for p, flipped in fingers)
        merged.append(f"XM{index} {low} {gate} {high} {bulk} {model} w={width:.6g} l={length:.6g} nf={count} "
                      f"ad={area_low:.6g} as={area_high:.6g} pd={per_low:.6g} ps={per_high:.6g}")
    return "\n".join(merged) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    source, target = map(Path, argv)
    try:
        if not source.is_file():
            raise ExtractError(f"{source} not found")
        text = merge(source.read_text())
    except ExtractError as error:
        print(f"fingers: error: {error}", file=sys.stderr)
        return 2
    target.write_text(text)
    before, after = (sum(1 for line in t.splitlines() if DEVICE.match(line)) for t in (source.read_text(), text))
    print(f"fingers: {before} transistors merged into {after} in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
