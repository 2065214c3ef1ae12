"""Readers of the mapper's testbench logs and of the OpenROAD flow's reports."""

import shutil
import subprocess

import pytest

from rcpa import logic
from rcpa.kit import ROOT

CASES = ROOT / "tests" / "cases" / "logic"

BENCH_LOG = """FAIL at 37.750 ns: outputs differ from the model's 70000000 (OFF=0111 EN=0000001000000000000000000000)
pairs = 1024
samples = 81926
failures = 3
unknown_after_reset = 12
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 0.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found {first_nets} net violations.
[INFO ANT-0001] Found {first_pins} pin violations.
[INFO ANT-0002] Found {last_nets} net violations.
[INFO ANT-0001] Found {last_pins} pin violations.
Design area 1685 um^2 45% utilization.
"""

STA_LOG = """[INFO ORD-0030] Using 1 thread(s).
worst slack max 1.8745
worst slack min -0.0312
"""


# BENCH SUMMARY

def test_summary_reads_its_counts():
    assert logic.summary(BENCH_LOG, ["failures", "unknown_after_reset"]) == {"failures": 3, "unknown_after_reset": 12}


@pytest.mark.parametrize("text", [
    "pairs = 1024\n",                      # no summary line: the bench stopped early
    "failures = three\n",                  # garbled count
    "failures = -1\n",
    "failures = 0\nfailures = 0\n",        # two runs in one log
    "xfailures = 0\n",
])
def test_summary_fails_without_one_count(text):
    with pytest.raises(logic.ReportError):
        logic.summary(text, ["failures"])


# DETAILED-ROUTE DRC

def test_drc_report_counts_each_violation():
    assert logic.drc_violations((CASES / "route_drc.rpt").read_text()) == 4


def test_empty_drc_report_is_clean():
    assert logic.drc_violations("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(logic.ReportError):
        logic.drc_violations("violation typ: Metal Spacing\n\tsrcs: net:_11_\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(SystemExit):
        logic.read(tmp_path / "5_route_drc.rpt")


# ANTENNA

@pytest.mark.parametrize("first, last", [((2, 3), (0, 1)), ((0, 1), (2, 3))])
def test_antenna_takes_the_last_check(first, last):
    text = ROUTE_LOG.format(first_nets=first[0], first_pins=first[1], last_nets=last[0], last_pins=last[1])
    assert logic.antenna_violations(text) == sum(last)


def test_antenna_without_counts_fails():
    with pytest.raises(logic.ReportError):
        logic.antenna_violations("[INFO GRT-0012] Found 0 antenna violations.\n")


# SLACK

def test_slack_reads_setup_and_hold():
    assert logic.worst_slack(STA_LOG, "max") == 1.8745
    assert logic.worst_slack(STA_LOG, "min") == -0.0312


@pytest.mark.parametrize("text", [
    "worst slack max 1.8745\n",                                  # hold line missing
    "worst slack max 1.8745\nworst slack min INF\n",             # nothing constrained
    "worst slack max 1.8745\nworst slack min 1e+30\n",
    "worst slack max 1.8745\nworst slack min 0.1\nworst slack min 0.2\n",
])
def test_slack_fails_on_a_missing_or_odd_line(text):
    with pytest.raises(logic.ReportError):
        logic.worst_slack(text, "min")


def test_constraints_hold_the_clock_and_derate():
    text = logic.sdc()
    assert "-period 5.0 [get_ports CLK]" in text
    assert "set_timing_derate -early 0.95" in text and "set_timing_derate -late 1.05" in text


# THE TESTBENCH ITSELF, IN ICARUS

def icarus_failures(folder, rtl):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    image = folder / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(image), "-s", "enable_mapper_tb",
                    str(logic.MODEL), str(rtl), str(logic.TESTBENCH)], check=True, timeout=60)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True, timeout=120)
    return logic.summary(done.stdout, ["failures"])["failures"]


def test_bench_passes_the_rtl(tmp_path):
    assert icarus_failures(tmp_path, logic.RTL) == 0

