"""CPU time and peak memory of each bench run that sign-off made (a record, not a gate).

    python3 -m rcpa.cputime build/signoff

Reads every run.log under the folder: the transient and AC analysis times and the largest program size
that ngspice's `rusage all` writes there. A log without them is listed as such, not as zero.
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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    top = Path(argv[0] if argv else "build/signoff")
    logs = sorted(top.glob("**/spec/*/*/run.log"))
    if not logs:
        print(f"cputime: no run.log under {top}", file=sys.stderr)
        return 1
    print(f"{'configuration':22s} {'bench':14s} {'point':32s} {'cpu_s':>8s} {'peak_mb':>8s}")
    total, over = 0.0, []
    for log in logs:
        text = log.read_text(errors="replace")
        seconds, megabytes = analysis_seconds(text), peak_megabytes(text)
        total += seconds or 0.0
        if (seconds or 0) > BUDGET_S or (megabytes or 0) > BUDGET_MB:
            over.append(f"{log.parent.parent.name} {log.parent.name}")
        shown_s = f"{seconds:8.1f}" if seconds is not None else "  (none)"
        shown_mb = f"{megabytes:8.0f}" if megabytes is not None else "  (none)"
        configuration = log.parents[3].name
        print(f"{configuration:22s} {log.parent.parent.name:14s} {log.parent.name:32s} {shown_s} {shown_mb}")
    print(f"total analysis time {total / 60:.1f} CPU-minutes over {len(logs)} runs")
    if over:
        print(f"over {BUDGET_S} CPU-s or {BUDGET_MB} MB a run: {', '.join(over)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
