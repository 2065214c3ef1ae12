"""Clock-path timing table: one pa_section on its primary's load, clocked by the lo_buffer.

The section runs with all eight cells on. Each end sees half the primary's impedance at the fundamental
as the section bench measures it with eight cells on (27 + j95 ohm from PA to PB at every corner, within
2 ohm): 13.5 ohm and 3.1 nH to mid-rail, so the lagging current swings the ends during the dead time as
the transformer does. CK and CKB run on the macro's distribution with three more section drivers held off.
For the cells as committed and for variants that scale the widths that set the non-overlap, each corner
gives, for cell 0 end A:

- gap_rise_ps, gap_fall_ps: true gap at the device thresholds (Vtn; VDDI - |Vtp|, from reference devices of
  the output sizes at 100 nA * W / L) as the end rises and as it falls;
- on_pmos_ps, on_nmos_ps: on-time of each output device at its threshold;
- the four LO-to-gate latencies at mid-rail, and section_mw, the section's supply power.

    python3 -m rcpa.tables_drive [-j 2] [--show]
"""

import re
import sys
from concurrent.futures import ProcessPoolExecutor

from . import kit, ngspice, tables
from .geom import junctions

OUT = kit.ROOT / "build" / "tables"
CELLS = kit.ROOT / "cells"
PERIOD = 408.16e-12
EDITED = ("section_driver", "cell_front", "pa_core")

# (name, file, device, factor): the drivers' turn-on pulls against the Miller step of the swinging
# end, and the front pull-ups that start each output device's turn-on at ss_cold
VARIANTS = [
    ("cells", None, None, 1.0),
    ("pg_pulldown_x0.8", "pa_core", "XDPN", 0.8),
    ("pg_pulldown_x1.25", "pa_core", "XDPN", 1.25),
    ("ng_pullup_x0.8", "pa_core", "XDNP", 0.8),
    ("ng_pullup_x1.25", "pa_core", "XDNP", 1.25),
    ("gp_pullup_x0.8", "cell_front", "XGPPA", 0.8),
    ("gn_pullup_x0.8", "cell_front", "XGNPA", 0.8),
]


def scaled(text, device, factor):
    """The netlist text with one device's width scaled and its junctions recomputed."""
    out = []
    for line in text.split("\n"):
        if line.split()[:1] == [device]:
            w = float(re.search(r"\bw=([0-9.]+)", line)[1]) * factor
            nf = int(re.search(r"\bnf=(\d+)", line)[1]) if " nf=" in line else 1
            w = round(w, 2)
            ad, as_, pd, ps = junctions(w, nf)
            line = re.sub(r"\bw=[0-9.]+", f"w={w:g}", line)
            for key, value in (("ad", ad), ("as", as_), ("pd", pd), ("ps", ps)):
                line = re.sub(rf"\b{key}=[0-9.eE+-]+", f"{key}={value:.4g}", line)
        out.append(line)
    return "\n".join(out)


def deck(corner):
    h = corner.vdd / 2
    lines = [f"* clock path of one section at {corner.name}", *kit.model_lines(corner), f".param vdd={corner.vdd}",
             f".include {CELLS / 'lo_buffer.spice'}", f".include {CELLS / 'lo_detect.spice'}", ".include pa_section.spice",
             "Vdd vdd 0 {vdd}", "Vsec vdd vsec 0", "Vmid mid 0 {vdd/2}",
             "Vlop lop_s 0 pwl(0 0 25p 0.3 179.08p 0.3 229.08p -0.3 383.16p -0.3 433.16p 0.3 r=25p)",
             "Vlon lon_s 0 pwl(0 0 25p -0.3 179.08p -0.3 229.08p 0.3 383.16p 0.3 433.16p -0.3 r=25p)",
             "Rlop lop_s lop 50", "Rlon lon_s lon 50", "XLO lop lon ck ckb vdd 0 lo_buffer",
             "XDET ck ckb detected vdd 0 lo_detect", "Cck ck 0 40f", "Cckb ckb 0 40f"]
    for k in range(4):
        lines += [f"Rck{k} ck ck{k} 20", f"Cck{k} ck{k} 0 10f", f"Rckb{k} ckb ckb{k} 20", f"Cckb{k} ckb{k} 0 10f"]
    for k in range(1, 4):
        lines.append(f"XSD{k} ck{k} ckb{k} vdd vdd cks{k} cksb{k} offi{k} vdd 0 section_driver")
    lines += ["XS ck0 ckb0 vdd vdd vdd vdd vdd vdd vdd 0 vdd pa pb vsec 0 pa_section",
              "Rpa pa pa_load 13.5", "Lpa pa_load mid 3.1n", "Rpb pb pb_load 13.5", "Lpb pb_load mid 3.1n",
              "Irefn vdd vtn 8.667u", "XRN vtn vtn 0 0 sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=4 ad=1.885 as=2.827 pd=1.16 ps=8.24",
              "Irefp vtp 0 24u", "XRP vtp vtp vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=1.74 ps=14.32",
              ".control", "option klu", f"tran 5p {14 * PERIOD:.5e}",
              f"let t0 = {9 * PERIOD:.5e}", f"let t1 = {11 * PERIOD:.5e}", f"let tf = {9.5 * PERIOD:.5e}",
              "meas tran vtn avg v(vtn) from=$&t0 to=$&t1", "meas tran vtp avg v(vtp) from=$&t0 to=$&t1",
              # turn-off at the last threshold crossing, turn-on at the first, as benches/section.sp
              "let n_low = vtn / 2", f"let n_high = (vtn + {corner.vdd}) / 2",
              "let p_low = vtp / 2", f"let p_high = (vtp + {corner.vdd}) / 2", f"let q = {PERIOD / 4:.5e}",
              "meas tran n_deep when v(xs.xcore.xa0.ng)=$&n_low fall=1 td=$&t0", "let ta = n_deep - q",
              "meas tran n_off when v(xs.xcore.xa0.ng)=$&vtn fall=last from=$&ta to=$&n_deep", "let ta = n_off - 100p",
              "meas tran p_on when v(xs.xcore.xa0.pg)=$&vtp fall=1 td=$&ta",
              "meas tran p_deep when v(xs.xcore.xa0.pg)=$&p_low fall=1 td=$&p_on", "let ta = p_on - 10p",
              "meas tran p_on_last when v(xs.xcore.xa0.pg)=$&vtp fall=last from=$&ta to=$&p_deep",
              "meas tran p_deep_r when v(xs.xcore.xa0.pg)=$&p_high rise=1 td=$&p_deep", "let ta = p_deep_r - q",
              "meas tran p_off when v(xs.xcore.xa0.pg)=$&vtp rise=last from=$&ta to=$&p_deep_r", "let ta = p_off - 100p",
              "meas tran n_on when v(xs.xcore.xa0.ng)=$&vtn rise=1 td=$&ta",
              "meas tran n_deep_r when v(xs.xcore.xa0.ng)=$&n_high rise=1 td=$&n_on", "let ta = n_on - 10p",
              "meas tran n_on_last when v(xs.xcore.xa0.ng)=$&vtn rise=last from=$&ta to=$&n_deep_r",
              "meas tran n_deep2 when v(xs.xcore.xa0.ng)=$&n_low fall=1 td=$&n_deep_r", "let ta = n_deep2 - q",
              "meas tran n_off2 when v(xs.xcore.xa0.ng)=$&vtn fall=last from=$&ta to=$&n_deep2",
              # hop by hop, each hop under half a period: LOP rising makes CK rise, CKS fall,
              # GP and GN rise, PG and NG fall
              f"meas tran ck_r when v(ck0)={h} rise=1 td=$&t0",
              f"meas tran cks_f when v(xs.cks)={h} fall=1 td=$&ck_r",
              f"meas tran gp_r when v(xs.gpa0)={h} rise=1 td=$&cks_f",
              f"meas tran gn_r when v(xs.gna0)={h} rise=1 td=$&cks_f",
              f"meas tran pg_on when v(xs.xcore.xa0.pg)={h} fall=1 td=$&gp_r",
              f"meas tran ng_off when v(xs.xcore.xa0.ng)={h} fall=1 td=$&gn_r",
              f"meas tran ck_f when v(ck0)={h} fall=1 td=$&tf",
              f"meas tran cks_r when v(xs.cks)={h} rise=1 td=$&ck_f",
              f"meas tran gp_f when v(xs.gpa0)={h} fall=1 td=$&cks_r",
              f"meas tran gn_f when v(xs.gna0)={h} fall=1 td=$&cks_r",
              f"meas tran pg_off when v(xs.xcore.xa0.pg)={h} rise=1 td=$&gp_f",
              f"meas tran ng_on when v(xs.xcore.xa0.ng)={h} rise=1 td=$&gn_f",
              "meas tran isec avg i(vsec) from=$&t0 to=$&t1",
              "let gap_rise_ps = 1e12 * (p_on - n_off)", "let gap_fall_ps = 1e12 * (n_on - p_off)",
              "let on_pmos_ps = 1e12 * (p_off - p_on_last)", "let on_nmos_ps = 1e12 * (n_off2 - n_on_last)",
              "let lat_pg_on_ps = 1e12 * (pg_on - t0)", "let lat_ng_off_ps = 1e12 * (ng_off - t0)",
              "let lat_pg_off_ps = 1e12 * (pg_off - tf)", "let lat_ng_on_ps = 1e12 * (ng_on - tf)",
              f"let section_mw = 1e3 * {corner.vdd} * isec",
              "print gap_rise_ps gap_fall_ps on_pmos_ps on_nmos_ps lat_pg_on_ps lat_ng_off_ps lat_pg_off_ps lat_ng_on_ps section_mw",
              ".endc"]
    return "\n".join(lines)


def _one(job):
    corner, (name, cell, device, factor) = job
    folder = OUT / "runs" / corner.name / f"drive_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    for block in EDITED + ("pa_section",):
        text = (CELLS / f"{block}.spice").read_text()
        if block == cell:
            text = scaled(text, device, factor)
        (folder / f"{block}.spice").write_text(text)
    keys = ("gap_rise_ps", "gap_fall_ps", "on_pmos_ps", "on_nmos_ps", "lat_pg_on_ps", "lat_ng_off_ps",
            "lat_pg_off_ps", "lat_ng_on_ps", "section_mw")
    try:
        got = ngspice.printed(ngspice.run(deck(corner), folder, "drive"))
    except RuntimeError as error:
        # a variant whose gate never reaches the far side of its threshold has no edge to measure
        return dict(corner=corner.name, variant=name, **{k: "" for k in keys}, note=str(error).split(": ", 1)[-1])
    return dict(corner=corner.name, variant=name, **{k: round(got[k], 1) for k in keys}, note="")


def build(jobs=None):
    work = [(c, v) for c in kit.corners().values() for v in VARIANTS]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        rows = list(pool.map(_one, work))
    merged = {"drive": rows}
    tables.write(merged)
    return merged


def main(argv=None):
    tables.cli(build, __doc__.split("\n")[0], argv)


if __name__ == "__main__":
    sys.exit(main())
