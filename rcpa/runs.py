"""Sweeps of the configured benches through `signoff sim`, and the figures each run printed.

    signoff sim signoff/combiner_pa.toml BENCH ... --corner C1,C2 [--at NAME=V1,V2] [--samples N]

leaves each run's folder, with its run.log, under build/signoff/combiner_pa.sim.BENCHES/spec/BENCH/, and
prints one line a point: `BENCH POINT: name=value, ...`, or the point's failure.
"""

import csv
import re
import shutil
import subprocess

from .kit import ROOT
from .ngspice import printed

CONFIG = "signoff/combiner_pa.toml"
POINT = re.compile(r"^(?P<bench>\w+) (?P<point>[^:]+): (?P<rest>.*)$")
FIGURE = r"\w+=[^\s,(]+( ?\(sigma [^)]*\))?"
FIGURES = re.compile(rf"^{FIGURE}(, {FIGURE})*( and \d+ more)?$")


def failures(output, benches):
    """{'BENCH POINT': message} of the points whose line in signoff's output is not a list of figures."""
    found = {}
    for line in output.splitlines():
        match = POINT.match(line)
        if match and match["bench"] in benches and not FIGURES.match(match["rest"].strip()):
            found[f"{match['bench']} {match['point'].strip()}"] = match["rest"].strip()
    return found


def folder(benches):
    return ROOT / "build" / "signoff" / f"combiner_pa.sim.{'+'.join(benches)}" / "spec"


def sim(benches, corners, at=None, samples=None, minutes=240, jobs=None):
    """Run `signoff sim` on BENCHES at CORNERS. Returns ({(bench, run folder): {name: value}}, {point:
    failure}, signoff's output). Raises RuntimeError when signoff can't be run or printed no point."""
    if not shutil.which("signoff"):
        raise RuntimeError("signoff is not on PATH")
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners)]
    if at:
        command += ["--at", at]
    if samples:
        command += ["--samples", str(samples)]
    if jobs:
        command += ["-j", str(jobs)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=minutes * 60)
    output = done.stdout + done.stderr
    ran = read(benches)
    if not ran:
        raise RuntimeError(f"signoff sim left no run under {folder(benches)}:\n{output[-2000:]}")
    return ran, failures(output, benches), output


def read(benches):
    """{(bench, run folder): {name: value}} of the runs that the last `signoff sim` of BENCHES left: what the
    deck printed (run.log) and what its post printed (post.log)."""
    ran = {}
    for log in sorted(folder(benches).glob("*/*/run.log")):
        text = log.read_text(errors="replace")
        if (log.parent / "post.log").is_file():
            text += "\n" + (log.parent / "post.log").read_text(errors="replace")
        ran[(log.parent.parent.name, log.parent.name)] = printed(text)
    return ran


def write_table(path, comment, fields, rows):
    """A generated CSV: COMMENT's lines as '# ' lines, then FIELDS and ROWS, floats to four digits."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write("".join(f"# {line}\n" for line in comment.splitlines()))
        writer = csv.DictWriter(stream, fieldnames=fields, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({k: (f"{v:.4g}" if isinstance(v, float) else v) for k, v in row.items()})
