"""make datasheet: doc/datasheet.md from the sign-off run of each configuration, make typical and make model.

The figures are signoff's own, read from build/signoff/CONFIG/spec/values.csv and table.md as the last
`signoff run` left them (make test, which CI runs); the 32-code tables come from doc/typical_tt.csv
(transistors at tt) and doc/model_sweeps.csv (the model at every corner). With --check nothing is
written: the datasheet is generated again and compared with the committed one, and any difference fails,
so the committed figures are the sign-off run's.
"""

import argparse
import csv
import difflib
import json
import re
import sys

from . import kit, network
from .ngspice import printed
from .corners import config_of, spec_rows, statuses, where

CONFIGS = ("signoff/combiner_pa.toml", "signoff/pa_core.toml")
SIGNOFF = kit.ROOT / "build" / "signoff"
DATASHEET = kit.ROOT / "doc" / "datasheet.md"
TYPICAL = kit.ROOT / "doc" / "typical_tt.csv"
SWEEPS = kit.ROOT / "doc" / "model_sweeps.csv"
PLOTS = kit.ROOT / "doc" / "plots"

# views of the command benches; a deck's view follows from the cells it includes
COMMAND_VIEWS = {"model": "model", "model_check": "model and extracted core", "logic_bench": "RTL",
                 "logic_flow": "routed layout"}
CORE_DECK = re.compile(r"^\.include\s+\S*cells/(combiner_pa|pa_section|pa_core)\.spice", re.M)


class DatasheetError(Exception):
    pass


def bench_views(path):
    """{bench: view} of a configuration: 'extracted' for a drawn block's own configuration, else by deck."""
    name, data = config_of(path)
    if data.get("kind") == "analog":
        return {bench["name"]: "extracted" for bench in data.get("bench", [])}
    views = {}
    for bench in data.get("bench", []):
        if "deck" in bench:
            text = (kit.ROOT / bench["deck"]).read_text()
            views[bench["name"]] = "extracted core" if CORE_DECK.search(text) else "schematic"
        elif bench["name"] in COMMAND_VIEWS:
            views[bench["name"]] = COMMAND_VIEWS[bench["name"]]
        else:
            raise DatasheetError(f"{path}: command bench {bench['name']} has no view in rcpa/datasheet.py")
    return views


def read_run(config):
    """(verdict, {(row, point): {corner: value}}, {about: status}) of the last sign-off run of a configuration."""
    spec = SIGNOFF / config / "spec"
    for needed in (spec / "values.csv", spec / "table.md", SIGNOFF / config / "report.json"):
        if not needed.is_file():
            raise DatasheetError(f"{needed.relative_to(kit.ROOT)} is missing: run `make test` (signoff run) first")
    report = json.loads((SIGNOFF / config / "report.json").read_text())
    verdict = report.get("verdict")
    if not verdict:
        raise DatasheetError(f"build/signoff/{config}/report.json holds no verdict")
    found = {}
    with open(spec / "values.csv", newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"build/signoff/{config}/spec/values.csv has no row, where and value columns")
        for entry in reader:
            corner, point = where(entry["where"])
            try:
                value = float(entry["value"])
            except ValueError:
                raise DatasheetError(f"values.csv of {config}: {entry['row']} at {entry['where']} is not a number") from None
            found.setdefault((entry["row"], point), {})[corner] = value
    return verdict, found, statuses((spec / "table.md").read_text())


def short_status(text):
    """signoff's status without its view: a configuration of kind models calls every run 'the schematic',
    and the datasheet's view column says what was simulated."""
    return re.sub(r" on the (schematic|extracted netlist|layout)$", "", text)


def number(value):
    return "" if value is None else f"{value:.4g}"


def spread(values, corners):
    """(least, typical, greatest) over the corners that have a value; typical is tt's."""
    present = [values[c] for c in corners if c in values]
    if not present:
        return None, None, None
    return min(present), values.get("tt"), max(present)


def row_lines(path, corners):
    config, _ = config_of(path)
    verdict, measured, status = read_run(config)
    views = bench_views(path)
    lines = []
    for row in spec_rows(path):
        bench = row["figure"].split(".")[0]
        limit = ", ".join(f"{'at least' if key == 'min' else 'at most'} {row[key]:g}" for key in ("min", "max") if key in row)
        points = sorted(point for name, point in measured if name == row["name"]) or [""]
        for point in points:
            values = measured.get((row["name"], point), {})
            least, typical, greatest = spread(values, corners)
            lines.append(dict(row=f"{row['name']} {point}".strip(), about=row.get("about", ""),
                              limit=limit or "reported", least=least, typical=typical, greatest=greatest,
                              unit=row.get("unit", ""), bench=f"{bench} ({config})" if config != "combiner_pa" else bench,
                              view=views.get(bench, "not built"), stretch=row.get("stretch", False),
                              status=short_status(status.get(row.get("about", ""), "no status in signoff's table")),
                              where=", ".join(c for c in corners if c in values),
                              printed="" if values else printed_cell(as_printed(config, row["figure"], corners))))
    return verdict, lines


def as_printed(config, figure, corners):
    """{corner: value} that each corner's run of a row's bench printed, for a row that signoff left
    without values (a run at another corner gave none)."""
    bench, name = figure.split(".")
    found = {}
    for corner in corners:
        folder = SIGNOFF / config / "spec" / bench / corner
        text = "".join(log.read_text(errors="replace") + "\n" for log in sorted(folder.glob("*.log")))
        if name.lower() in (values := printed(text)):
            found[corner] = values[name.lower()]
    return found


def printed_cell(found):
    """The runs' printed values of a row without sign-off values, corner by corner."""
    return ", ".join(f"{corner} {number(value)}" for corner, value in found.items())


def read_csv(path, needed):
    if not path.is_file():
        raise DatasheetError(f"{path.relative_to(kit.ROOT)} is missing")
    text = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(text)
    if reader.fieldnames is None or not set(needed) <= set(reader.fieldnames):
        raise DatasheetError(f"{path.relative_to(kit.ROOT)} lacks the columns {', '.join(needed)}")
    return list(reader)


def reason(status):
    """The model's own words in a failed sweep row's status, without the run folder it names."""
    found = re.search(r"model: (.*?)(; see |$)", status)
    return (found[1] if found else status).rstrip("; ")


def cells_of(entry, phase):
    return [f"{float(entry['pout_dbm']):.2f}", f"{float(entry[phase]):.1f}", f"{float(entry['eff_pct']):.1f}"]


def code_table(corners):
    """Lines of the 32-code table: transistors at tt and the model at every corner."""
    typical = {int(r["code"]): r for r in read_csv(TYPICAL, ("code", "pout_dbm", "rel_phase_deg", "eff_pct", "status"))}
    model, failed = {}, {}
    for entry in read_csv(SWEEPS, ("corner", "code", "pout_dbm", "rel_phase_deg", "eff_pct", "status")):
        if entry["code"]:
            model.setdefault(int(entry["code"]), {})[entry["corner"]] = entry
        else:
            failed[entry["corner"]] = entry["status"]
    lines = ["| code | cells S0/S1/S2/S3 | transistors tt: output (dBm) | phase (deg) | efficiency (%) "
             "| model tt: output (dBm) | phase (deg) | efficiency (%) | model, least to greatest over the corners (dBm) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for code in range(31, -1, -1):
        cells = "/".join(map(str, network.code_state(code)))
        t = typical.get(code)
        tcells = cells_of(t, "rel_phase_deg") if t and t["status"] == "ok" else ["failed", "", ""]
        m = model.get(code, {})
        tt = m.get("tt")
        mcells = cells_of(tt, "rel_phase_deg") if tt and tt["status"] == "ok" else ["no value", "", ""]
        ok = [float(m[c]["pout_dbm"]) for c in corners if c in m and m[c]["status"] == "ok"]
        span = f"{min(ok):.2f} to {max(ok):.2f}" if ok else "no value"
        lines.append(f"| {code} | {cells} | " + " | ".join(tcells + mcells) + f" | {span} |")
    missing = {code: row["status"] for code, row in typical.items() if row["status"] != "ok"}
    if missing:
        lines += ["", "The transistors have no values where make typical refused a run:", ""]
        lines += [f"- code {code}: {why.split('error: ')[-1]}" for code, why in sorted(missing.items())]
    if failed:
        lines += ["", "The model has no values where its fit refused to run:", ""]
        lines += [f"- {corner}: {reason(why)}" for corner, why in failed.items()]
    return lines


PINS = """| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| PD | input, VDD level | 1 = power-down: the header is off. With CLK held static the macro draws leakage only (ipd); the mapper stays powered from VDD, so a running CLK adds its switching current |
| LOP, LON | input, AC-coupled | 2.45 GHz LO, complementary, each from 50 ohm, 0.6 Vpp |
| CLK | input, VDD level | code clock, up to 200 MHz |
| RST_N | input, VDD level | asynchronous active-low reset of the mapper to code 0 |
| CODE0..CODE4 | input, VDD level | amplitude code, sampled on CLK rising; it takes effect on the second rising edge |
| P0A, P0B .. P3A, P3B | output | the four primaries' ends, joined to RFOUT by the transformer (xfmr4) |"""


def generate(corners):
    _, lines = row_lines(CONFIGS[0], corners)
    _, core_lines = row_lines(CONFIGS[1], corners)
    limits = kit.corners()
    out = ["<!-- GENERATED by `make datasheet` (python3 -m rcpa.datasheet) from the sign-off run of `make test`, "
           "doc/typical_tt.csv and doc/model_sweeps.csv. Do not edit. -->", "",
           "# rescaling-combiner-pa datasheet", "",
           "rescaling-combiner-pa is a SKY130 hard macro for a 2.45 GHz low-power radio: a 5-bit digitally scaled "
           "class-D power amplifier. Four differential sections of eight inverter unit cells drive the four "
           "primaries of a series-combining transformer into 50 ohm. The code sets how many unit cells run: inside "
           "the section being scaled the unused cells are tri-stated, and whole sections switch off with both "
           "primary ends low and a thin-gate switch closed across the primary, so the series loop still flows. "
           "The macro powers down between bursts through a slew-controlled PMOS header.", "",
           "Rows not met are marked below and stand on the project's pending list (signoff/pending) with "
           "their reasons.", "",
           "## Pins", "", PINS, "",
           "Active cells = code + 1. Codes 31 to 24 scale S0 (8 to 1 cells) with S1 to S3 on, 23 to 16 scale S1 "
           "with S0 off, 15 to 8 scale S2 and 7 to 0 scale S3 alone. Steps are not uniform: see the code table.", "",
           "## Operating conditions", "",
           "| corner | process | supply (V) | temperature (C) | resistors and capacitors |", "|---|---|---|---|---|"]
    out += [f"| {c.name} | {c.process} | {c.vdd:g} | {c.temp:g} | {c.res} |" for c in limits.values()]
    out += ["", "The LO is driven through 50 ohm with 50 ps edges, VDD through 0.5 nH and 0.2 ohm, and the output "
            "into 50 ohm through the transformer model (Q = 10 on every winding). The ipd run holds PD high, "
            "loads code 31 with two CLK edges and then holds CLK low and the LO still: CLK stopped in power-down.",
            "",
            "## Characteristics", "",
            "Every figure is from the sign-off run (`signoff run` of each configuration, as `make test` and CI "
            "run it). Typical is tt; least and greatest are over the corners that the row names. The view says "
            "what was simulated: the model, the schematic, or the drawn core extracted with capacitance inside the "
            "other blocks' schematics. Where a run at one corner gave no value, sign-off judges the row at none, "
            "and the values that the other corners' runs printed are given beside its status.", "",
            "| row | parameter | limit | least | typical | greatest | unit | corners | bench | view | status |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    for line in lines + core_lines:
        if line["stretch"]:
            continue
        status = line["status"] + (f" (the runs printed {line['printed']})" if line["printed"] else "")
        out.append(f"| {line['row']} | {line['about']} | {line['limit']} | {number(line['least'])} | "
                   f"{number(line['typical'])} | {number(line['greatest'])} | {line['unit']} | {line['where']} | "
                   f"{line['bench']} | {line['view']} | {status} |")
    out += ["", "Stretch rows are printed and gate nothing:", "",
            "| row | parameter | limit | least | typical | greatest | unit | view | status |",
            "|---|---|---|---|---|---|---|---|---|"]
    for line in lines:
        if line["stretch"]:
            status = line["status"] + (f" (the runs printed {line['printed']})" if line["printed"] else "")
            out.append(f"| {line['row']} | {line['about']} | {line['limit']} | {number(line['least'])} | "
                       f"{number(line['typical'])} | {number(line['greatest'])} | {line['unit']} | {line['view']} | "
                       f"{status} |")
    out += ["", "## Code table", "",
            "Output power, phase and system efficiency of all 32 codes. Transistors: `make typical`, the whole "
            "macro at tt with the extracted core, phase against code 31. Model: `make model`, fitted at each corner "
            "from block benches.", ""]
    out += code_table(list(limits))
    out += ["", "No noise figure is given.", "", "## Plots", "",
            "![output power and efficiency against code](plots/datasheet_codes.png)", "",
            "![wake-up at tt](plots/datasheet_wakeup.png)", "",
            "![AM-AM and AM-PM on the model](plots/model_am_pm.png)", "",
            "![pa_core as drawn](plots/pa_core_layout.png)", ""]
    return "\n".join(out)


def plots(corners):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from .extract import read_wave

    # a code or corner with no value is a gap
    typical = {int(r["code"]): r for r in read_csv(TYPICAL, ("code", "pout_dbm", "eff_pct", "status"))}
    model = read_csv(SWEEPS, ("corner", "code", "pout_dbm", "eff_pct", "status"))
    codes = list(range(32))

    def curve(rows, name):
        return [float(rows[c][name]) if c in rows and rows[c]["status"] == "ok" else float("nan") for c in codes]

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), dpi=100, sharex=True)
    top.plot(codes, curve(typical, "pout_dbm"), "o", color="black", ms=3, label="transistors, tt")
    bottom.plot(codes, curve(typical, "eff_pct"), "o", color="black", ms=3, label="transistors, tt")
    for corner in corners:
        rows = {int(r["code"]): r for r in model if r["corner"] == corner and r["code"]}
        if rows:
            top.plot(codes, curve(rows, "pout_dbm"), "-", lw=1, label=f"model, {corner}")
            bottom.plot(codes, curve(rows, "eff_pct"), "-", lw=1, label=f"model, {corner}")
    top.set_ylabel("output power (dBm)")
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    bottom.set_xlabel("code")
    bottom.set_ylabel("system efficiency (%)")
    bottom.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(PLOTS / "datasheet_codes.png")
    plt.close(fig)

    waves = sorted((SIGNOFF / "combiner_pa" / "spec" / "wakeup").glob("tt*/wakeup.wave"))
    if not waves:
        raise DatasheetError("the sign-off run left no wakeup waveform at tt")
    wave = read_wave(waves[0])
    time = wave["time"] * 1e9
    fig, axes = plt.subplots(3, 1, figsize=(6.4, 5.2), dpi=100, sharex=True)
    for name, label in (("v(xdut.vddi)", "VDDI"), ("v(xdut.ck)", "CK"), ("v(xdut.lo_ok)", "LO_OK")):
        if name not in wave:
            raise DatasheetError(f"the wakeup waveform has no {name}")
    axes[0].plot(time, wave["v(xdut.vddi)"], lw=1, label="VDDI")
    axes[0].plot(time, wave["v(xdut.lo_ok)"], lw=1, label="LO_OK")
    axes[0].legend(fontsize=7)
    axes[1].plot(time, wave["v(xdut.ck)"], lw=0.5, label="CK")
    axes[1].legend(fontsize=7)
    axes[2].plot(time, wave["v(rfout)"], lw=0.5, label="RFOUT")
    axes[2].legend(fontsize=7)
    axes[2].set_xlabel("time (ns)")
    for ax in axes:
        ax.set_ylabel("V")
        ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(PLOTS / "datasheet_wakeup.png")
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rcpa.datasheet")
    parser.add_argument("--check", action="store_true", help="compare with doc/datasheet.md and write nothing")
    args = parser.parse_args(argv)
    corners = list(kit.corners())
    try:
        text = generate(corners)
        if args.check:
            committed = DATASHEET.read_text() if DATASHEET.is_file() else ""
            if committed != text:
                diff = difflib.unified_diff(committed.splitlines(), text.splitlines(), "doc/datasheet.md",
                                            "from this sign-off run", lineterm="")
                print("\n".join(list(diff)[:80]))
                print("datasheet: doc/datasheet.md differs from this sign-off run: run `make datasheet` and commit it")
                return 1
            print("datasheet: doc/datasheet.md equals this sign-off run")
            return 0
        DATASHEET.write_text(text)
        plots(corners)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {DATASHEET.relative_to(kit.ROOT)} and its plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())
