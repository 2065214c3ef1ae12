"""Phasor estimate of the four-way series-combining transformer and of the stress it puts on the cells.

Section s drives primary s with a differential square wave of amplitude VDDI through the source
resistance of its m active cells, r_s = e (R_n + R_p) / m with e the edge factor below, or, when off,
through r_off (both ends held low by the cells' NMOS, in parallel with the primary switch). Primary s (L_p, R_p = w0 L_p / Q and a
DC-blocking C_b) couples with k to secondary s (L_s, R_s = w0 L_s / Q). The four secondaries, C_t and
R_L form one loop. At each odd harmonic h of the LO, with V_sh the square wave's component:

    V_sh = (r_s + R_p + j h w0 L_p + 1 / (j h w0 C_b)) I_sh - j h w0 M I_h          M = k sqrt(L_p L_s)
    0    = -j h w0 M sum_s(I_sh) + (4 (R_s + j h w0 L_s) + 1 / (j h w0 C_t) + R_L) I_h

Output power is the fundamental of I_h in R_L. Supply power is what the square waves deliver over all
harmonics plus a fixed driver overhead, drawn from VDDI and so through the header and the bond wire. The primary current at a switching instant, i_s(0), flows
through the devices that have just turned on, so it pushes an end past its rail by |i_s(0)| R / m and
the open switch between the two ends sees VDDI + |i_s(0)| (R_n + R_p) / m. Where a cell would carry
more than its saturation current the section is current-limited, its ends no longer reach the rails,
and no stress is estimated.
"""

import argparse
import cmath
import csv
import itertools
import math
import sys
from dataclasses import dataclass

import numpy as np

from . import kit

F0 = 2.45e9
W0 = 2 * math.pi * F0
HARMONICS = range(1, 16, 2)
TABLES = kit.ROOT / "build" / "tables"

# OUTPUT STAGE
# widths of cells/pa_cell.spice and cells/primary_switch.spice
NMOS_UM = 13.0
PMOS_UM = 36.0
SWITCH_UM = 80.0
# bond wire 0.2 ohm and the header's 0.37 ohm (31 mV at 85 mA, codes at tt)
SUPPLY_OHM = 0.57
# cell drivers per active cell and section driver per active section (section bench, tt); the fixed part
# (LO buffer, mapper) is fitted to the supply power that the codes bench measured at code 31, tt
DRIVER_W = dict(cell=13.0e-3 / 8, section=1.9e-3, fixed=9.0e-3)
# The cells' finite edges make their source resistance on transistors about 1.55 times the static
# table value: fitted to the fundamental of PA - PB at codes 31, 15 and 7 (codes bench, tt).
EDGE_FACTOR = 1.55


@dataclass(frozen=True)
class Network:
    lp: float
    ls: float
    k: float
    ct: float
    cb: float = 0.0
    q: float = 10.0
    rl: float = 50.0

    @property
    def n(self):
        return math.sqrt(self.ls / self.lp)

    def label(self):
        text = f"L_p {self.lp * 1e9:g} nH, L_s {self.ls * 1e9:.3g} nH, k {self.k:g}, C_t {self.ct * 1e12:.3g} pF"
        return text + (f", C_b {self.cb * 1e12:.3g} pF" if self.cb else "")


# NETWORK OF cells/xfmr4.spice
NETWORK = Network(lp=10e-9, ls=2.0e-9, k=0.8, ct=1.0e-12, cb=3.0e-12)


@dataclass(frozen=True)
class Drive:
    vdd: float
    rn: float
    rp: float
    r_switch: float
    cap_scale: float
    saturation: float

    @property
    def r_off(self):
        return 1 / (1 / self.r_switch + 1 / (2 * self.rn / 8))


def _table(name):
    path = TABLES / name
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run `make tables`")
    with open(path, newline="") as stream:
        return list(csv.DictReader(stream))


def drives():
    """{corner: Drive} from the tables: on-resistance (ron_w), saturation current of the weaker output
    device at VGS = VDD (gmid) and the MIM density (passives)."""
    ron = {(row["device"], float(row["l"]), row["corner"]): float(row["ron_w_ohm_um"]) for row in _table("ron_w.csv")}
    mim = {row["corner"]: float(row["value"]) for row in _table("passives.csv") if row["item"].startswith("cap_mim")}
    gmid = [row for row in _table("gmid.csv") if float(row["l"]) == 0.15]
    found = {}
    for name, corner in kit.corners().items():
        rn = ron[("nfet_01v8", 0.15, name)]
        current = {}
        for device, width in (("nfet_01v8", NMOS_UM), ("pfet_01v8", PMOS_UM)):
            rows = [row for row in gmid if row["device"] == device and row["corner"] == name
                    and float(row["vgs_v"]) <= corner.vdd + 1e-6]
            top = max(rows, key=lambda row: float(row["vgs_v"]))
            current[device] = float(top["id_w_ua_um"]) * 1e-6 * width
        found[name] = Drive(vdd=corner.vdd, rn=rn / NMOS_UM, rp=ron[("pfet_01v8", 0.15, name)] / PMOS_UM,
                            r_switch=rn / SWITCH_UM, cap_scale=mim[name] / mim["tt"], saturation=min(current.values()))
    return found


def code_state(code):
    """Active cells per section (0 = off) for a 5-bit code, in the mapper's order S0, S1, S2, S3."""
    on = code // 8 + 1           # sections on
    scaled = 4 - on              # the section being scaled
    cells = [0] * 4
    for s in range(scaled, 4):
        cells[s] = 8
    cells[scaled] = code % 8 + 1
    return cells


def solve(sources, resistances, net=NETWORK, h=1, cap_scale=1.0):
    """(loop current, [primary currents]) at harmonic h for phasor sources behind their resistances."""
    w = h * W0
    sections = len(sources)
    mutual = net.k * math.sqrt(net.lp * net.ls)
    zp = W0 * net.lp / net.q + 1j * w * net.lp
    if net.cb:
        zp += 1 / (1j * w * net.cb * cap_scale)
    zs = W0 * net.ls / net.q + 1j * w * net.ls
    a = np.zeros((sections + 1, sections + 1), complex)
    b = np.zeros(sections + 1, complex)
    for s in range(sections):
        a[s, s] = resistances[s] + zp
        a[s, sections] = a[sections, s] = -1j * w * mutual
        b[s] = sources[s]
    a[sections, sections] = sections * zs + 1 / (1j * w * net.ct * cap_scale) + net.rl
    x = np.linalg.solve(a, b)
    return x[sections], x[:sections]


@dataclass
class State:
    pout: float                  # fundamental in R_L, W
    phase: float                 # of the loop current, deg
    pstage: float                # delivered by the square waves, W
    pdc: float                   # at the VDD pin, with the driver overhead, W
    angle: list                  # load angle at each active section's ends, deg (None when off)
    current: list                # fundamental primary current amplitude, A
    switching: list              # primary current at the switching instant (active) or its peak (off), A
    stress: list                 # worst thin-oxide voltage at the section's ends, V (None if current-limited)
    stress_switch: list          # across the open switch, V (None if off or current-limited)


def evaluate(cells, drive, net=NETWORK, vddi=None):
    """One state of the four sections at one corner, square-wave drive summed over HARMONICS."""
    if vddi is None:
        first = evaluate(cells, drive, net, vddi=drive.vdd)
        vddi = drive.vdd - SUPPLY_OHM * first.pdc / drive.vdd
    series = [EDGE_FACTOR * (drive.rn + drive.rp) / m if m else drive.r_off for m in cells]
    t = np.linspace(0, 1 / F0, 256, endpoint=False)
    waves = np.zeros((4, t.size))
    pstage = 0.0
    for h in HARMONICS:
        # PA - PB = +VDDI for the first half period: sum of (4 VDDI / pi h) sin(h w0 t)
        vh = -1j * 4 * vddi / (math.pi * h)
        sources = [vh if m else 0 for m in cells]
        loop, primaries = solve(sources, series, net, h, drive.cap_scale)
        if h == 1:
            pout = abs(loop) ** 2 * net.rl / 2
            phase = math.degrees(cmath.phase(loop))
            fundamental = primaries
        pstage += sum((sources[s] * primaries[s].conjugate()).real / 2 for s in range(4))
        for s in range(4):
            waves[s] += (primaries[s] * np.exp(1j * h * W0 * t)).real
    overhead = (drive.vdd / 1.8) ** 2 * (DRIVER_W["cell"] * sum(cells) + DRIVER_W["fixed"]
                                           + DRIVER_W["section"] * sum(1 for m in cells if m))
    state = State(pout, phase, pstage, (pstage + overhead) * drive.vdd / vddi, [], [], [], [], [])
    for s, m in enumerate(cells):
        state.current.append(abs(fundamental[s]))
        if m:
            load = -1j * 4 * vddi / math.pi / fundamental[s] - series[s]
            state.angle.append(math.degrees(cmath.phase(load)))
            edge = abs(waves[s][0])
            state.switching.append(edge)
            if edge / m > drive.saturation:
                state.stress.append(None)
                state.stress_switch.append(None)
            else:
                state.stress.append(vddi + edge * max(drive.rn, drive.rp) / m)
                state.stress_switch.append(vddi + edge * (drive.rn + drive.rp) / m)
        else:
            peak = np.max(np.abs(waves[s]))
            state.angle.append(None)
            state.switching.append(peak)
            state.stress.append(vddi + peak * drive.r_off / 2)
            state.stress_switch.append(None)
    return state


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def estimate(code, vddi=1.75, ron=60.0, r_off=6.0, net=NETWORK):
    """(pout dBm, output phase deg, fundamental source power W) at a code, ideal drive (fundamental only)."""
    cells = code_state(code)
    sources = [-1j * (4 / math.pi) * vddi if m else 0 for m in cells]
    loop, primaries = solve(sources, [2 * ron / m if m else r_off for m in cells], net)
    given = sum((sources[s] * primaries[s].conjugate()).real / 2 for s in range(4))
    return dbm(abs(loop) ** 2 * net.rl / 2), math.degrees(cmath.phase(loop)), given


def section_load(net=NETWORK):
    """Impedance at one section's primary ends with all four sections driving in phase (code 31)."""
    _, primaries = solve([1.0] * 4, [0.0] * 4, net)
    return 1 / primaries[0]


def windings_share(net=NETWORK):
    """The share of the four sections' fundamental power that reaches R_L at code 31, from ideal sources."""
    loop, primaries = solve([1.0] * 4, [0.0] * 4, net)
    given = sum(current.conjugate().real / 2 for current in primaries)
    return abs(loop) ** 2 * net.rl / 2 / given


def figures(net=NETWORK, corners=None):
    """The rows' figures of one network: peak power, efficiency, drop, supply power, worst stress."""
    corners = corners or drives()
    result = {}
    for name, drive in corners.items():
        states = {code: evaluate(code_state(code), drive, net) for code in range(32)}
        powers = [dbm(states[code].pout) for code in range(32)]
        result[name] = dict(
            pout_peak_dbm=powers[31], drop_6db_db=powers[31] - powers[15],
            eff_peak_pct=100 * states[31].pout / states[31].pdc, eff_6db_pct=100 * states[15].pout / states[15].pdc,
            pdc_peak_mw=1e3 * states[31].pdc, monotonic=all(a < b for a, b in zip(powers, powers[1:])),
            stress_v=max(v for state in states.values() for v in state.stress if v is not None),
            stress_switch_v=max(v for state in states.values() for v in state.stress_switch if v is not None),
            single_m4_ma=1e3 * evaluate([0, 0, 0, 4], drive, net).switching[3],
            states=states)
    return result


# CANDIDATES
# each one simulated on the section bench at ff_hot and tt (doc/network_candidates.md)
CANDIDATES = {
    "A": Network(lp=6e-9, ls=1.5e-9, k=0.75, ct=1.0e-12),
    "B": Network(lp=10e-9, ls=2.5e-9, k=0.8, ct=0.85e-12),
    "C": Network(lp=8e-9, ls=2e-9, k=0.8, ct=1.05e-12, cb=1.75e-12),
    "D": Network(lp=8e-9, ls=2e-9, k=0.8, ct=1.05e-12),
    "E": Network(lp=13e-9, ls=2.6e-9, k=0.8, ct=0.75e-12),
    "F": Network(lp=10e-9, ls=2.0e-9, k=0.8, ct=1.0e-12, cb=3.0e-12),
}


def sweep():
    """Every network of a grid with its figures at every corner."""
    corners = drives()
    rows = []
    for lp, n, k, ct, cb in itertools.product((6e-9, 8e-9, 10e-9, 12e-9, 14e-9), (0.4, 0.45, 0.5, 0.6), (0.75, 0.8),
                                              (0.7e-12, 0.85e-12, 1.0e-12, 1.2e-12, 1.5e-12), (0.0, 3e-12)):
        net = Network(lp=lp, ls=lp * n * n, k=k, ct=ct, cb=cb)
        rows.append((net, figures(net, corners)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="phasor estimate of the output network")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--candidates", action="store_true")
    parser.add_argument("--sweep", action="store_true")
    parser.add_argument("--load", action="store_true", help="the impedance one section sees at code 31")
    args = parser.parse_args(argv)
    if args.load:
        z = section_load()
        print(f"section load at code 31: {z.real:.1f} ohm in series with {z.imag / W0 * 1e9:.2f} nH;"
              f" the windings pass {100 * windings_share():.1f} % of the sections' power to the load")
        return 0
    corners = drives()

    if args.candidates:
        print("name  corner   pout_dbm  drop_db  eff_pct  eff15_pct  pdc_mw  stress_v  switch_v  single_m4_ma  network")
        for name, net in CANDIDATES.items():
            for corner, row in figures(net, corners).items():
                print(f"{name:4s}  {corner:7s}  {row['pout_peak_dbm']:8.2f}  {row['drop_6db_db']:7.2f}  {row['eff_peak_pct']:7.1f}"
                      f"  {row['eff_6db_pct']:9.1f}  {row['pdc_peak_mw']:6.0f}  {row['stress_v']:8.3f}  {row['stress_switch_v']:8.3f}"
                      f"  {row['single_m4_ma']:12.1f}  {net.label()}")
        return 0

    if args.sweep:
        print("pout_ss_hot_dbm  eff_worst_pct  drop_min_db  single_m4_ma  stress_switch_v  network")
        points = []
        for net, found in sweep():
            power = found["ss_hot"]["pout_peak_dbm"]
            eff = min(row["eff_peak_pct"] for row in found.values())
            drop = min(row["drop_6db_db"] for row in found.values())
            if power >= 13 and eff >= 20 and drop >= 5:
                points.append((power, eff, drop, found["ff_hot"]["single_m4_ma"], found["ff_hot"]["stress_switch_v"], net))
        # the points that no other point beats in peak power, efficiency and primary current at once
        front = [p for p in points if not any(o[0] >= p[0] and o[1] >= p[1] and o[3] < p[3] for o in points)]
        for power, eff, drop, current, switch, net in sorted(front, key=lambda p: p[3]):
            print(f"{power:15.2f}  {eff:13.1f}  {drop:11.2f}  {current:12.1f}  {switch:15.3f}  {net.label()}")
        return 0

    drive = corners[args.corner]
    ref = evaluate(code_state(31), drive)
    print(f"{NETWORK.label()}, {args.corner}")
    print("code  cells         pout_dbm  drop_db  phase_deg  eff_pct  angle_deg  i_switch_ma  stress_v  switch_v")
    for code in range(31, -1, -1):
        state = evaluate(code_state(code), drive)
        active = [s for s, m in enumerate(code_state(code)) if m]
        worst = max(active, key=lambda s: state.stress_switch[s] or 0)
        stress = [v for v in state.stress if v is not None]
        switch = state.stress_switch[worst]
        print(f"{code:4d}  {str(code_state(code)):12s}  {dbm(state.pout):8.2f}  {dbm(state.pout) - dbm(ref.pout):7.2f}"
              f"  {state.phase - ref.phase:9.1f}  {100 * state.pout / state.pdc:7.1f}  {state.angle[worst]:9.0f}"
              f"  {1e3 * state.switching[worst]:11.1f}  {max(stress):8.3f}  " + (f"{switch:8.3f}" if switch else " limited"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
