"""The enable mapper's testbenches and its run through the kit's stock OpenROAD flow.

    python3 -m rcpa.logic bench    # Icarus and Verilator benches, Icarus reset test
    python3 -m rcpa.logic flow     # sky130hd flow to its final report, slack at each corner alone

Both work in $SIGNOFF_DIR when signoff runs them, else in build/logic/, and print `name = number`.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .kit import ROOT

RTL = ROOT / "rtl" / "enable_mapper.sv"
BENCHES = ROOT / "benches" / "logic"
MODEL = BENCHES / "mapper_ref.sv"
TESTBENCH = BENCHES / "enable_mapper_tb.sv"
RESET = BENCHES / "enable_mapper_reset_tb.sv"

PERIOD_NS = 5.0   # CLK at 200 MHz
IO_DELAY_NS = 1.0
DERATE = 0.05
LIBERTY = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}


class ReportError(RuntimeError):
    """A tool's output that can't be read."""


# READERS

def summary(text, names):
    """{name: int} from the `name = N` lines of a bench's log; each name exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(found) != 1:
            raise ReportError(f"{len(found)} lines '{name} = N' in the log, not one")
        if not re.fullmatch(r"\d+", found[0]):
            raise ReportError(f"'{name} = {found[0]}' is not a count")
        values[name] = int(found[0])
    return values


def drc_violations(text):
    """Violations in detailed route's DRC report: one 'violation type:' entry each."""
    entries = re.findall(r"(?m)^\s*violation type:", text)
    leftover = [line for line in text.splitlines() if line.strip()] if not entries else []
    if leftover:
        raise ReportError(f"DRC report has text but no violation entry: {leftover[0][:80]}")
    return len(entries)


def antenna_violations(text):
    """Net and pin violations of the last check_antennas in a log, summed."""
    nets = re.findall(r"(?m)^\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    pins = re.findall(r"(?m)^\[INFO ANT-0001\] Found (\d+) pin violations\.", text)
    if not nets or not pins:
        raise ReportError("the log has no antenna check's net and pin violation counts")
    return int(nets[-1]) + int(pins[-1])


def worst_slack(text, check):
    """Worst slack (ns) of a report_worst_slack line, check 'max' (setup) or 'min' (hold)."""
    found = re.findall(rf"(?m)^worst slack {check} (\S+)\s*$", text)
    if len(found) != 1:
        raise ReportError(f"{len(found)} lines 'worst slack {check}' in the timing report, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise ReportError(f"worst slack {check} '{found[0]}' is not a number") from None
    if value != value or abs(value) > 1e6:
        raise ReportError(f"worst slack {check} {found[0]}: no constrained path")
    return value


# TOOLS

def need(*tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        raise SystemExit(f"logic: not on PATH: {', '.join(missing)}")


def run(command, log, cwd, env=None, minutes=10):
    """Run COMMAND, keep its output in LOG, return the output; exit on a non-zero code."""
    started = time.monotonic()
    done = subprocess.run([str(word) for word in command], cwd=cwd, env=env, capture_output=True, text=True,
                          timeout=minutes * 60)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        sys.stderr.write(text[-3000:])
        raise SystemExit(f"logic: {Path(str(command[0])).name} exited with {done.returncode} (see {log})")
    print(f"# {log.name}: {time.monotonic() - started:.1f} s")
    return text


def work_folder(name):
    """An empty folder NAME in $SIGNOFF_DIR or build/logic/, so no figure comes from an earlier run."""
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    folder = folder / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


# BENCH

def icarus(folder, top, bench):
    sources = [MODEL, RTL, bench]
    image = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", image, "-s", top, *sources],
        folder / f"{top}.iverilog.log", folder)
    return run(["vvp", "-n", image], folder / f"{top}.vvp.log", folder)


def verilator(folder, top, bench):
    # Verilator's default C++ flags, without -march=native, which gcc 12.2 miscompiles on some hosts
    env = {key: value for key, value in os.environ.items() if key not in ("CFLAGS", "CXXFLAGS")}
    build = folder / "verilator"
    run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module", top,
         "-Mdir", build, "-o", top, MODEL, RTL, bench],
        folder / f"{top}.verilator.log", folder, env=env, minutes=20)
    return run([build / top], folder / f"{top}.verilated.log", folder)


def bench():
    need("iverilog", "vvp", "verilator")
    folder = work_folder("logic_bench")
    top = "enable_mapper_tb"
    by_icarus = summary(icarus(folder, top, TESTBENCH), ["failures"])["failures"]
    by_verilator = summary(verilator(folder, top, TESTBENCH), ["failures"])["failures"]
    reset = summary(icarus(folder, "enable_mapper_reset_tb", RESET), ["failures", "unknown_after_reset"])

    print(f"failures_icarus = {by_icarus}")
    print(f"failures_verilator = {by_verilator}")
    print(f"failures_reset = {reset['failures']}")
    print(f"failures = {by_icarus + by_verilator + reset['failures']}")
    print(f"unknown_after_reset = {reset['unknown_after_reset']}")
    return 0


# FLOW

def sdc():
    return "\n".join([
        "current_design enable_mapper",
        f"create_clock -name clk -period {PERIOD_NS} [get_ports CLK]",
        f"set_input_delay {IO_DELAY_NS} -clock clk [delete_from_list [all_inputs] [get_ports CLK]]",
        f"set_output_delay {IO_DELAY_NS} -clock clk [all_outputs]",
        "set_input_transition 0.1 [all_inputs]",
        "set_load 0.01 [all_outputs]",
        f"set_timing_derate -early {1 - DERATE}",
        f"set_timing_derate -late {1 + DERATE}",
        "",
    ])


def design_config(folder, libraries):
    return "\n".join([
        "export DESIGN_NAME = enable_mapper",
        "export PLATFORM = sky130hd",
        f"export VERILOG_FILES = {RTL}",
        "export SYNTH_HDL_FRONTEND = slang",
        f"export SDC_FILE = {folder / 'constraint.sdc'}",
        "export CORE_UTILIZATION = 30",
        "export PLACE_DENSITY = 0.6",
        "export CORNERS = slow fast",
        f"export SLOW_LIB_FILES = {libraries / LIBERTY['slow']}",
        f"export FAST_LIB_FILES = {libraries / LIBERTY['fast']}",
        "export HOLD_SLACK_MARGIN = 0.05",
        "",
    ])


def sta_script(odb, spef, liberty, sdc_path):
    return "\n".join([
        f"read_db {odb}",
        f"read_liberty {liberty}",
        f"read_sdc {sdc_path}",
        "set_propagated_clock [all_clocks]",
        f"read_spef {spef}",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        "",
    ])


def flow():
    need("make", "yosys", "openroad")
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    libraries = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
    if not (flow_home / "Makefile").exists():
        raise SystemExit(f"logic: no OpenROAD flow at {flow_home}: set FLOW_HOME")
    for name in LIBERTY.values():
        if not (libraries / name).exists():
            raise SystemExit(f"logic: {name} is not under {libraries}: set PDK_ROOT")

    folder = work_folder("logic_flow")
    (folder / "constraint.sdc").write_text(sdc())
    (folder / "config.mk").write_text(design_config(folder, libraries))

    # The flow runs from its own work folder: OpenRCX leaves a scratch file in the current directory.
    cpu = os.times()
    started = time.monotonic()
    run(["make", "-f", flow_home / "Makefile", f"FLOW_HOME={flow_home}", f"DESIGN_CONFIG={folder / 'config.mk'}",
         f"WORK_HOME={folder}", f"OPENROAD_EXE={shutil.which('openroad')}", f"YOSYS_EXE={shutil.which('yosys')}",
         "finish"], folder / "flow.log", folder, minutes=60)
    done = os.times()
    print(f"# flow: {time.monotonic() - started:.0f} s wall, "
          f"{done.children_user + done.children_system - cpu.children_user - cpu.children_system:.0f} CPU-s")

    part = "sky130hd/enable_mapper/base"
    reports, results = folder / "reports" / part, folder / "results" / part
    figures = {
        "drc_violations": drc_violations(read(reports / "5_route_drc.rpt")),
        "antenna_violations": antenna_violations(read(folder / "logs" / part / "5_2_route.log")),
    }
    for corner, name in LIBERTY.items():
        script = folder / f"sta_{corner}.tcl"
        script.write_text(sta_script(results / "6_final.odb", results / "6_final.spef", libraries / name,
                                     folder / "constraint.sdc"))
        text = run(["openroad", "-exit", "-no_init", "-threads", "1", script], folder / f"sta_{corner}.log", folder)
        figures[f"setup_slack_{corner}_ns"] = worst_slack(text, "max")
        figures[f"hold_slack_{corner}_ns"] = worst_slack(text, "min")

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


def read(path):
    if not path.exists():
        raise SystemExit(f"logic: the flow left no {path}")
    return path.read_text(errors="replace")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rcpa.logic")
    parser.add_argument("what", choices=["bench", "flow"])
    args = parser.parse_args(argv)
    try:
        return bench() if args.what == "bench" else flow()
    except ReportError as error:
        raise SystemExit(f"logic: {error}") from None


if __name__ == "__main__":
    sys.exit(main())
