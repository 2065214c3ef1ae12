"""CPU time and peak memory of each bench run that sign-off made (a record, not a gate).

    python3 -m rcpa.cputime build/signoff

Reads each run's folder under the folder: the transient and AC analysis times and the largest program
size that ngspice's `rusage all` writes in its logs (a deck's run.log, and the logs of the simulations that a
command bench makes in its folder), and the CPU time that the mapper's flow prints. A run without them is
listed as such, not as zero.
"""

import re
import sys
from pathlib import Path

# the budget of one whole-macro run
BUDGET_S = 300
BUDGET_MB = 2500


def analysis_seconds(text):
    """The ngspice transient and AC analysis times (s) that a log's rusage lines give, summed; None if none."""
    times = [float(x) for x in re.findall(r"(?:Transient|AC) analysis time = ([0-9.eE+-]+)", text)]
    return sum(times) if times else None


def peak_megabytes(text):
    """The largest ngspice program size (MB) that a log's rusage lines give; None if none."""
    sizes = [float(x) for x in re.findall(r"Maximum ngspice program size =\s*([0-9.eE+-]+) MB", text)]
    return max(sizes) if sizes else None


def flow_seconds(text):
    """The CPU time (s) of the flow's `# flow: N s wall, M CPU-s` line; None if none."""
    found = re.findall(r"^# flow: [0-9.]+ s wall, ([0-9.]+) CPU-s$", text, re.M)
    return sum(map(float, found)) if found else None


def run_figures(folder):
    """(CPU seconds, peak MB) of one run's folder: its deck's or command's logs and those below it."""
    seconds, megabytes = [], []
    for log in sorted(folder.glob("**/*.log")):
        text = log.read_text(errors="replace")
        for value in (analysis_seconds(text), flow_seconds(text) if log.name == "command.log" else None):
            if value is not None:
                seconds.append(value)
        if (size := peak_megabytes(text)) is not None:
            megabytes.append(size)
    return (sum(seconds) if seconds else None), (max(megabytes) if megabytes else None)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    top = Path(argv[0] if argv else "build/signoff")
    folders = sorted({log.parent for name in ("run.log", "command.log") for log in top.glob(f"**/spec/*/*/{name}")})
    if not folders:
        print(f"cputime: no run.log or command.log under {top}", file=sys.stderr)
        return 1
    print(f"{'configuration':22s} {'bench':14s} {'point':32s} {'cpu_s':>8s} {'peak_mb':>8s}")
    total, over = 0.0, []
    for folder in folders:
        seconds, megabytes = run_figures(folder)
        total += seconds or 0.0
        if (seconds or 0) > BUDGET_S or (megabytes or 0) > BUDGET_MB:
            over.append(f"{folder.parent.name} {folder.name}")
        shown_s = f"{seconds:8.1f}" if seconds is not None else "  (none)"
        shown_mb = f"{megabytes:8.0f}" if megabytes is not None else "  (none)"
        configuration = folder.parents[2].name
        print(f"{configuration:22s} {folder.parent.name:14s} {folder.name:32s} {shown_s} {shown_mb}")
    print(f"total analysis time {total / 60:.1f} CPU-minutes over {len(folders)} runs")
    if over:
        print(f"over {BUDGET_S} CPU-s or {BUDGET_MB} MB a run: {', '.join(over)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
