"""gm/ID, on-resistance, capacitance, leakage and delay tables of the kit's devices.

Every size in cells/ cites an entry of these tables. They are build output (build/tables/*.csv),
made from the kit's models by ngspice at the project's corners:

    python3 -m rcpa.tables            # all tables, all corners
    python3 -m rcpa.tables --show     # print them too

Tables
- ron_w:    on-resistance times width (ohm*um) at |VGS| = corner vdd, |VDS| = 50 mV, per device and L.
- vth:      threshold (V) by constant current, 100 nA * W/L at |VDS| = 0.1 V.
- cgate_w:  switched gate charge over swing (fF/um) at each device's shortest L: gate ramped 0 to vdd,
            drain and source at the rail that keeps the device in the state a class-D switch sees (drain
            at the source rail).
- leak_w:   off current per width (nA/um) at |VDS| = vdd, VGS = 0.
- gmid:     at L in (0.15, 0.5, 1.0) (low-Vt PMOS 0.35, 0.5, 1.0), |VDS| = vdd/2: VGS, gm/ID (1/V),
            ID/W (uA/um), gm/gds, fT (GHz).
- finger_w: saturation current per width (uA/um) at |VGS| = |VDS| = vdd and L = 0.15, against the width
            of one finger, for the 1.8 V devices.
- inv:      a unit inverter (Wn = 1 um, Wp = 2 um, L = 0.15) driving F copies of itself (F = 1, 2, 4, 8):
            tphl, tplh and 10-90 % output edges (ps).
- passives: res_high_po sheet resistance (ohm/sq) at w = 0.35 and 1.41 um, cap_mim_m3_1 (fF/um^2).
"""

import argparse
import csv
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import kit, ngspice

OUT = kit.ROOT / "build" / "tables"
DEVICES = {"nfet_01v8": "n", "pfet_01v8": "p", "pfet_01v8_hvt": "p", "nfet_01v8_lvt": "n", "pfet_01v8_lvt": "p"}
# the low-Vt PMOS has no model below L = 0.35 um
LENGTHS = {device: (0.35, 0.5, 1.0) if device == "pfet_01v8_lvt" else (0.15, 0.5, 1.0) for device in DEVICES}
GMID_L = (0.15, 0.5, 1.0)
FINGERS_UM = (0.42, 0.875, 1.75, 3.5, 7.0)


def _mos(name, device, d, g, s, b, w, l):
    """One MOSFET with junction areas and perimeters (single finger, 0.29 um diffusion)."""
    a, p = 0.29 * w, 2 * (w + 0.29)
    return (f"X{name} {d} {g} {s} {b} sky130_fd_pr__{device} w={w} l={l} "
            f"ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g}")


def _static(corner):
    """ron_w, vth, leak_w and gmid, from DC analyses of one corner."""
    vdd, rows = corner.vdd, {"ron_w": [], "vth": [], "leak_w": [], "gmid": [], "finger_w": []}
    w = 10.0
    for device, kind in DEVICES.items():
        sign = 1 if kind == "n" else -1
        for l in LENGTHS[device]:
            body = "0" if kind == "n" else "vb"
            deck = [f"* static {device} L={l} at {corner.name}", *kit.model_lines(corner),
                    f"Vb vb 0 {vdd}", f"Vd d 0 0", f"Vg g 0 0",
                    _mos("M1", device, "d", "g", "0" if kind == "n" else "vb", body, w, l)]
            # for the PMOS the source is at vdd: node voltages below are absolute
            src = 0.0 if kind == "n" else vdd
            lines = [".control"]
            # on-resistance: |VGS| = vdd, |VDS| = 50 mV
            lines += [f"alter vg = {src + sign * vdd}", f"alter vd = {src + sign * 0.05}", "op",
                      "print abs(i(vd)) > ron.txt"]
            # leakage: VGS = 0, |VDS| = vdd
            lines += [f"alter vg = {src}", f"alter vd = {src + sign * vdd}", "op", "print abs(i(vd)) > leak.txt"]
            # threshold: sweep VGS at |VDS| = 0.1 V
            lines += [f"alter vd = {src + sign * 0.1}",
                      f"dc vg {src} {src + sign * vdd} {sign * 0.005}", "wrdata vth.txt abs(i(vd))"]
            # gm/ID: |VDS| = vdd/2
            lines += [f"alter vd = {src + sign * vdd / 2}",
                      f"save i(vd) @m.xm1.msky130_fd_pr__{device}[gm] @m.xm1.msky130_fd_pr__{device}[gds] "
                      f"@m.xm1.msky130_fd_pr__{device}[cgg]",
                      f"dc vg {src} {src + sign * vdd} {sign * 0.01}",
                      f"wrdata gmid.txt abs(i(vd)) abs(@m.xm1.msky130_fd_pr__{device}[gm]) "
                      f"abs(@m.xm1.msky130_fd_pr__{device}[gds]) abs(@m.xm1.msky130_fd_pr__{device}[cgg])",
                      ".endc"]
            folder = OUT / "runs" / corner.name / f"{device}_{l}"
            ngspice.run("\n".join(deck + lines), folder, "static")
            ron_i = _first_number(folder / "ron.txt")
            leak = _first_number(folder / "leak.txt")
            rows["ron_w"].append(dict(device=device, l=l, corner=corner.name, ron_w_ohm_um=round(0.05 / ron_i * w, 1)))
            rows["leak_w"].append(dict(device=device, l=l, corner=corner.name, leak_na_per_um=f"{leak / w * 1e9:.4g}"))
            vgs, ids = _columns(folder / "vth.txt", 2)
            target = 100e-9 * w / l
            vt = next((abs(v - src) for v, i in zip(vgs, ids) if i >= target), math.nan)
            rows["vth"].append(dict(device=device, l=l, corner=corner.name, vth_v=round(vt, 3)))
            cols = _columns(folder / "gmid.txt", 8)
            for vg, i, _, gm, _, gds, _, cgg in zip(*cols):
                if i < 1e-9 * w:
                    continue
                v = abs(vg - src)
                if abs(round(v / 0.1) * 0.1 - v) > 1e-6:
                    continue
                rows["gmid"].append(dict(device=device, l=l, corner=corner.name, vgs_v=round(v, 2),
                                         gm_id=round(gm / i, 2), id_w_ua_um=f"{i / w * 1e6:.4g}",
                                         gm_gds=round(gm / gds, 1) if gds > 0 else "",
                                         ft_ghz=f"{gm / (2 * math.pi * cgg) / 1e9:.4g}" if cgg > 0 else ""))
    for device in ("nfet_01v8", "pfet_01v8"):
        level = vdd if DEVICES[device] == "n" else 0
        rail = "0" if DEVICES[device] == "n" else "vdd"
        deck = [f"* finger width {device} at {corner.name}", *kit.model_lines(corner), f"Vdd vdd 0 {vdd}",
                f"Vg g 0 {level}"]
        for k, wf in enumerate(FINGERS_UM):
            deck += [f"Vd{k} d{k} 0 {level}", _mos(f"M{k}", device, f"d{k}", "g", rail, rail, wf, 0.15)]
        deck += [".control", "op", *(f"print abs(i(vd{k})) > f{k}.txt" for k in range(len(FINGERS_UM))), ".endc"]
        folder = OUT / "runs" / corner.name / f"finger_{device}"
        ngspice.run("\n".join(deck), folder, "finger")
        for k, wf in enumerate(FINGERS_UM):
            current = _first_number(folder / f"f{k}.txt")
            rows["finger_w"].append(dict(device=device, corner=corner.name, finger_um=wf,
                                         idsat_ua_um=round(current / wf * 1e6, 1)))
    return rows


def _dynamic(corner):
    """cgate_w, inv and passives, from transient and AC analyses of one corner."""
    vdd, rows = corner.vdd, {"cgate_w": [], "inv": [], "passives": []}
    w = 10.0
    for device, kind in DEVICES.items():
        l = LENGTHS[device][0]
        rail = "0" if kind == "n" else "vdd"
        deck = [f"* gate charge {device} at {corner.name}", *kit.model_lines(corner), f"Vdd vdd 0 {vdd}",
                "Vg g 0 pwl(0 0 100p 0 600p {0} 2n {0})".format(vdd), f"Vs s {rail} 0",
                _mos("M1", device, "s", "g", "s", "0" if kind == "n" else "vdd", w, l),
                ".control", "tran 1p 2n", "meas tran q integ i(vg) from=0 to=2n", ".endc"]
        folder = OUT / "runs" / corner.name / f"cg_{device}"
        q = ngspice.printed(ngspice.run("\n".join(deck), folder, "cg"))["q"]
        rows["cgate_w"].append(dict(device=device, l=l, corner=corner.name, cg_ff_per_um=round(abs(q) / vdd / w * 1e15, 3)))
    for fanout in (1, 2, 4, 8):
        deck = [f"* unit inverter, fanout {fanout}, at {corner.name}", *kit.model_lines(corner), f"Vdd vdd 0 {vdd}",
                f"Vin in 0 pulse(0 {vdd} 100p 30p 30p 500p 1n)",
                _mos("MN0", "nfet_01v8", "a", "in", "0", "0", 1, 0.15), _mos("MP0", "pfet_01v8", "a", "in", "vdd", "vdd", 2, 0.15),
                _mos("MN1", "nfet_01v8", "y", "a", "0", "0", 1, 0.15), _mos("MP1", "pfet_01v8", "y", "a", "vdd", "vdd", 2, 0.15)]
        for k in range(fanout):
            deck += [_mos(f"MNL{k}", "nfet_01v8", f"z{k}", "y", "0", "0", 1, 0.15),
                     _mos(f"MPL{k}", "pfet_01v8", f"z{k}", "y", "vdd", "vdd", 2, 0.15)]
        h = vdd / 2
        deck += [".control", "tran 0.5p 1.2n",
                 f"meas tran tplh trig v(a) val={h} fall=1 targ v(y) val={h} rise=1",
                 f"meas tran tphl trig v(a) val={h} rise=1 targ v(y) val={h} fall=1",
                 f"meas tran trise trig v(y) val={0.1 * vdd} rise=1 targ v(y) val={0.9 * vdd} rise=1",
                 f"meas tran tfall trig v(y) val={0.9 * vdd} fall=1 targ v(y) val={0.1 * vdd} fall=1", ".endc"]
        folder = OUT / "runs" / corner.name / f"inv_f{fanout}"
        got = ngspice.printed(ngspice.run("\n".join(deck), folder, "inv"))
        rows["inv"].append(dict(corner=corner.name, fanout=fanout, **{k: round(got[k] * 1e12, 1) for k in ("tphl", "tplh", "trise", "tfall")}))
    deck = [f"* passives at {corner.name}", *kit.model_lines(corner), "Vr1 r1 0 1", "Vr2 r2 0 1", "Vc c 0 dc 0 ac 1",
            "XR1 r1 0 0 sky130_fd_pr__res_high_po w=0.35 l=35", "XR2 r2 0 0 sky130_fd_pr__res_high_po w=1.41 l=141",
            "XC1 c 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20", ".control", "op", "print 1/abs(i(vr1)) > r1.txt",
            "print 1/abs(i(vr2)) > r2.txt", "ac lin 1 1e9 1e9", "print abs(i(vc))/(2*pi*1e9) > c.txt", ".endc"]
    folder = OUT / "runs" / corner.name / "passives"
    ngspice.run("\n".join(deck), folder, "passives")
    rows["passives"] += [
        dict(corner=corner.name, item="res_high_po w=0.35 (ohm/sq)", value=round(_first_number(folder / "r1.txt") / 100, 1)),
        dict(corner=corner.name, item="res_high_po w=1.41 (ohm/sq)", value=round(_first_number(folder / "r2.txt") / 100, 1)),
        dict(corner=corner.name, item="cap_mim_m3_1 (fF/um^2)", value=round(_first_number(folder / "c.txt") / 400 * 1e15, 3))]
    return rows


def _first_number(path):
    for word in path.read_text().replace("=", " ").split():
        try:
            return float(word)
        except ValueError:
            continue
    raise RuntimeError(f"no number in {path}")


def _columns(path, n):
    rows = [[float(x) for x in line.split()] for line in path.read_text().splitlines() if line.strip()]
    if not rows or len(rows[0]) < n:
        raise RuntimeError(f"{path}: expected {n} columns")
    return list(zip(*rows))[:n]


def _one(job):
    kind, corner = job
    return (_static if kind == "static" else _dynamic)(corner)


def build(jobs=None):
    corners = list(kit.corners().values())
    work = [(kind, c) for c in corners for kind in ("static", "dynamic")]
    merged = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for rows in pool.map(_one, work):
            for table, entries in rows.items():
                merged.setdefault(table, []).extend(entries)
    write(merged)
    return merged


def write(merged):
    """Each table of {name: [row dicts]} as build/tables/NAME.csv."""
    OUT.mkdir(parents=True, exist_ok=True)
    for table, entries in merged.items():
        with open(OUT / f"{table}.csv", "w", newline="") as stream:
            writer = csv.DictWriter(stream, fieldnames=list(entries[0]))
            writer.writeheader()
            writer.writerows(entries)


def cli(build_tables, description, argv=None, quiet=()):
    """The command line of a table generator: build, optionally print (but the tables in quiet), report."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--show", action="store_true", help="print the tables")
    parser.add_argument("-j", type=int, default=None, help="parallel ngspice runs (one thread each)")
    args = parser.parse_args(argv)
    merged = build_tables(args.j)
    if args.show:
        for table, entries in merged.items():
            if table in quiet:
                continue
            print(f"# {table}")
            for entry in entries:
                print("  " + ", ".join(f"{k}={v}" for k, v in entry.items()))
    print(f"tables written to {OUT.relative_to(kit.ROOT)}: " + ", ".join(sorted(merged)))


def main(argv=None):
    cli(build, __doc__.split("\n")[0], argv, quiet=("gmid",))


if __name__ == "__main__":
    sys.exit(main())
