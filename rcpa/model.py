"""The envelope model: section sources fitted from block simulations, the compiled Verilog-A model over
the 32 codes, and its comparison with the whole macro.

A section with m active cells gives, at the fundamental on its primary ends, a voltage U that depends on
its primary current I. The current at the switching instants moves the edges (it commutates the ends
in the dead time and pushes them past the rails), and that current is a real projection of I, so the
law is linear in I and in conj(I), not a Thevenin source:

    U = V_m VDDI - Z_m I - W_m conj(I)

An off section is a passive z_off. benches/model_fit.sp runs S1, S2 and S3 on the transformer with S0
off. S3 steps through m = 8, 1, 2, 4 alone, then 4 and 1 beside S2 at eight cells, then 8 beside S2 and
beside S1 and S2, then 4 and 2 beside both, then off. S1 and S2 only turn on, late, since a section's
turn-on or turn-off settles slowest. From the fundamental phasors of U and I (against the LO source):

    m = 8                                 three loads, the law solved exactly: the loads of codes 23,
                                          15 and 7 (31, 49 and 68 deg at tt)
    Z_m = Z_8 + dZ (1/m - 1/8)            m = 1, 2 and 4, each at two loads, alone (codes 0, 1 and 3)
    W_m = W_8 + dW (1/m - 1/8)            and beside running sections (codes 8, 17 and 19): dZ, dW and
                                          each V_m by least squares over the six points
    V_m linear in 1/m                     m = 3 and 5..7 between their measured neighbours
    z_off = -U / I                        on an off section's primary

Z and W each hold a part that does not depend on m (the winding, and the edges that the primary current
moves across the fixed capacitance of all eight cells in the dead time) and a part through the active
channels, which are m in parallel. At tt a W the same for every m leaves up to 0.7 dB between the law
and its points, and a W that falls to 0 at m = 1 put code 1 2.2 dB above the transistors.

The checks are m = 8 at the fourth load, S2's at code 8, m = 4 at the load of code 11,
which the fit leaves out, and m = 4 there again with its V taken from m = 2 and 8 alone, as the states
between are: the current that each gives into the load it met against the one simulated. A state whose
W is not below its loop impedance |Z_m + Z_p| has no unique current and fails the fit. The supply
overheads are the section's draw beyond its source's power, P_m - Re(V_m VDDI conj(I_m)) / 2, as
p_section + m p_cell from m = 8 and 1 running alone (m = 4 and 2 the checks), scaled with VDDI squared;
an off section's draw, the rest of VDDI's draw (LO buffer, detector, decap) and the header's resistance
come from the same run, as do the transformer's two capacitors at the corner. model/combiner_envelope.va
holds the network's equations; rcpa.model.solve is the same network in Python.

    python3 -m rcpa.model build | run | check | sweep

build compiles the model; run (bench model) and check (bench model_check) work in $SIGNOFF_DIR with the
corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST; sweep (make model) runs bench model at every corner
through `signoff sim` into doc/model_sweeps.csv and doc/plots/model_am_pm.png. A failed simulation, a
window that has not settled or a fit outside its checks ends the run with exit code 2.
"""

import argparse
import cmath
import csv
import datetime
import math
import os
import re
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import extract, kit, network, ngspice, runs

F0 = extract.F0
W0 = 2 * math.pi * F0
VA = kit.ROOT / "model" / "combiner_envelope.va"
OSDI = kit.ROOT / "build" / "model" / "combiner_envelope.osdi"
FIT_DECK = kit.ROOT / "benches" / "model_fit.sp"
CHECK_DECK = kit.ROOT / "benches" / "model_check.sp"
MISMATCH = kit.ROOT / "doc" / "mismatch_tt.csv"
SWEEPS = kit.ROOT / "doc" / "model_sweeps.csv"
PLOT = kit.ROOT / "doc" / "plots" / "model_am_pm.png"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot")

# bench side of the supply (the decks' bond wire) and xfmr4's inductors
R_BOND = 0.2
TRANSFORMER = dict(lp=network.NETWORK.lp, ls=network.NETWORK.ls, k=network.NETWORK.k, q=network.NETWORK.q,
                   rl=network.NETWORK.rl)
# the sine across the transformer's MIM capacitors in model_fit.sp
MIM_VOLTS = "v(mim_s)"

# CHECKS ON THE FIT
# Beyond these the fit is not trusted and the run fails.
CHECK_DB = 1.0
CHECK_DEG = 10.0
G_RANGE = (0.3, 2.5)
# an off section draws only leakage, which may read a little below zero
OVERHEAD_FLOOR = 0.1e-3

# MISMATCH DRAWS
DRAWS = 100
SEED = 1

# WINDOWS OF model_fit.sp
# S3's cells in each window, named by the code whose load it meets
CELLS_MET = dict(c7=8, c0=1, c1=2, c3=4, c11=4, c8=1, c15=8, c23=8, c19=4, c17=2)
# loads of each measured state in the fit: m = 8 three, the scaled states two (alone and beside
# running sections); code 11's load is left for the check of m = 4
FIT_LOADS = {8: ("c23", "c15", "c7"), 4: ("c3", "c19"), 2: ("c1", "c17"), 1: ("c0", "c8")}
ALONE = {8: "c7", 4: "c3", 2: "c1", 1: "c0"}

# CODES OF model_check.sp, in window order
CHECK_CODES = (31, 24, 15, 8)


class ModelError(Exception):
    """A fit or a model run that can't be trusted."""


# DECKS

def listed_cells(config=kit.ROOT / "signoff" / "combiner_pa.toml"):
    return set(tomllib.loads(Path(config).read_text())["library"]["cells"])


def compose(template, header, netlist, cells=None):
    """The deck of TEMPLATE for one corner: the kit's .lib line becomes the corner's header and the
    configured netlist, the project's cells that are not listed blocks are written in, and listed
    blocks, kit cells and the deck's own supply parameter are left to the header and the netlist."""
    cells = listed_cells() if cells is None else cells
    template = Path(template)

    def body(path, top):
        out = []
        for line in path.read_text().splitlines():
            words = line.split()
            head = words[0].lower() if words else ""
            if head == ".lib":
                out += [f".include {header}", f".include {netlist}"]
            elif head == ".include":
                target = (path.parent / words[1]).resolve()
                if target.stem in cells or kit.ROOT not in target.parents:
                    continue
                if not target.is_file():
                    raise ModelError(f"{path.name} includes {words[1]}, which does not exist")
                out += body(target, False)
            elif top and re.match(r"\.param\s+vdd\s*=", line, re.I):
                continue
            else:
                out.append(line)
        return out

    if not template.is_file():
        raise ModelError(f"deck {template} not found")
    return "\n".join(body(template, True)) + "\n"


def corner_files():
    """($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR) of the command's run."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set: run through `signoff sim` or `signoff run`")
    return tuple(Path(os.environ[name]) for name in names)


def simulate(template, stem, header, netlist, folder):
    """Run one composed deck in FOLDER; its log's CPU time in seconds."""
    log = ngspice.run(compose(template, header, netlist), folder, stem)
    seconds = [float(x) for x in re.findall(r"Transient analysis time = ([0-9.eE+-]+)", log)]
    if not seconds:
        raise ModelError(f"{stem}: no transient analysis in its log")
    return sum(seconds)


# PHASORS

def _grid(wave, t0, periods):
    time_axis = wave["time"]
    if time_axis[0] > t0 or time_axis[-1] < (t0 + periods / F0) * (1 - 1e-9):
        raise ModelError(f"the waveform does not cover the window from {t0:.4g} s over {periods} periods")
    return t0 + np.arange(extract.GRID * periods) / (extract.GRID * F0)


def mean(wave, expression, t0, periods):
    """Mean over the window of a product of vectors, e.g. ('v(vdd)', 'i(vvdd)')."""
    grid = _grid(wave, t0, periods)
    product = np.ones_like(grid)
    for name in expression:
        product *= np.interp(grid, wave["time"], extract._vector(wave, name))
    return float(np.mean(product))


def phasor(wave, name, t0, periods, ref="v(lop_s)"):
    """Fundamental of a vector as a complex amplitude, its phase against REF's in the same window."""
    amplitude, phase, _ = extract.fundamental(wave, name, t0, periods)
    reference = extract.fundamental(wave, ref, t0, periods)[1]
    return cmath.rect(amplitude, math.radians(phase - reference))


def settled(wave, name, label, t0, periods):
    each = extract.period_amplitudes(wave, name, t0, periods)
    if min(each) <= 0:
        raise ModelError(f"window {label}: no {name} in a period")
    spread = 20 * math.log10(max(each) / min(each))
    if spread > extract.FLAT_DB:
        raise ModelError(f"window {label} has not settled: {name} differs by {spread:.2f} dB between periods")


# FIT

@dataclass
class Fit:
    sources: dict                # {m: (V per volt of VDDI, Z ohm, W ohm)}, m = 1..8
    z_off: complex               # an off section at its ends, ohm
    p_cell: float                # W at vddi_fit
    p_section: float
    p_off: float
    p_fixed: float
    vddi_fit: float
    r_header: float
    cb: float
    ct: float
    checks: dict = field(default_factory=dict)

    def params(self):
        """The model's instance parameters."""
        found = {}
        for m, (v, z, w) in sorted(self.sources.items()):
            found |= {f"v_re_{m}": v.real, f"v_im_{m}": v.imag, f"r_{m}": z.real, f"x_{m}": z.imag,
                      f"w_re_{m}": w.real, f"w_im_{m}": w.imag}
        return found | dict(r_off=self.z_off.real, x_off=self.z_off.imag, p_cell=self.p_cell,
                            p_section=self.p_section, p_off=self.p_off, p_fixed=self.p_fixed,
                            vddi_fit=self.vddi_fit, r_header=self.r_header, f0=F0, cb=self.cb, ct=self.ct,
                            **TRANSFORMER)

    def network(self):
        return network.Network(lp=TRANSFORMER["lp"], ls=TRANSFORMER["ls"], k=TRANSFORMER["k"], ct=self.ct,
                               cb=self.cb, q=TRANSFORMER["q"], rl=TRANSFORMER["rl"])

    def figures(self):
        found = {}
        for m in (8, 4, 2, 1):
            v, z, w = self.sources[m]
            found |= {f"fit_v_m{m}": abs(v), f"fit_v_m{m}_deg": math.degrees(cmath.phase(v)),
                      f"fit_r_m{m}_ohm": z.real, f"fit_x_m{m}_ohm": z.imag,
                      f"fit_w_re_m{m}_ohm": w.real, f"fit_w_im_m{m}_ohm": w.imag}
        found |= dict(fit_r_off_ohm=self.z_off.real, fit_x_off_ohm=self.z_off.imag,
                      fit_p_cell_mw=1e3 * self.p_cell, fit_p_section_mw=1e3 * self.p_section,
                      fit_p_off_mw=1e3 * self.p_off, fit_p_fixed_mw=1e3 * self.p_fixed,
                      fit_vddi_v=self.vddi_fit, fit_r_header_ohm=self.r_header,
                      fit_cb_pf=1e12 * self.cb, fit_ct_pf=1e12 * self.ct)
        return found | self.checks


def widely_linear(points):
    """(V per volt of VDDI, Z, W) of one state met at three loads, each (vddi, U, I):
    U = V vddi - Z I - W conj(I)."""
    a = np.array([[vddi, -i, -i.conjugate()] for vddi, _, i in points], complex)
    if abs(np.linalg.det(a)) < 1e-9 * np.prod([np.linalg.norm(row) for row in a]):
        raise ModelError("the three loads of a state do not separate its source, Z and W")
    v, z, w = np.linalg.solve(a, np.array([u for _, u, _ in points], complex))
    return complex(v), complex(z), complex(w)


def current(emf, zt, w):
    """I from Zt I + W conj(I) = EMF."""
    return (zt.conjugate() * emf - w * emf.conjugate()) / (abs(zt) ** 2 - abs(w) ** 2)


def primary(net):
    """Z_p of one primary winding with its blocking capacitor at f0, ohm."""
    return W0 * net.lp / net.q + 1j * (W0 * net.lp - 1 / (W0 * net.cb))


def solve(sources, impedances, conjugates, net):
    """(I_L, [I_s]) of the network for section laws U_s = V_s - Z_s I_s - W_s conj(I_s), V_s in volts:
    per section Zt I + W conj(I) = V - j w M I_L with Zt = Z + Z_p, and Z_loop I_L + j w M sum(I_s) = 0,
    which leaves alpha I_L + beta conj(I_L) = gamma. The loop current flows as in
    model/combiner_envelope.va, against rcpa.network's."""
    mutual = W0 * net.k * math.sqrt(net.lp * net.ls)
    zp = primary(net)
    zloop = 4 * (W0 * net.ls / net.q + 1j * W0 * net.ls) + 1 / (1j * W0 * net.ct) + net.rl
    totals = [0j, 0j, 0j]
    for v, z, w in zip(sources, impedances, conjugates):
        det = abs(z + zp) ** 2 - abs(w) ** 2
        totals[0] += ((z + zp).conjugate() * v - w * v.conjugate()) / det
        totals[1] += (z + zp).conjugate() / det
        totals[2] += w / det
    alpha = zloop + mutual ** 2 * totals[1]
    beta = mutual ** 2 * totals[2]
    gamma = -1j * mutual * totals[0]
    loop = (alpha.conjugate() * gamma - beta * gamma.conjugate()) / (abs(alpha) ** 2 - abs(beta) ** 2)
    return loop, [current(v - 1j * mutual * loop, z + zp, w) for v, z, w in zip(sources, impedances, conjugates)]


def scaled(m, at8, change):
    """Z_m or W_m of the law X_m = X_8 + change (1/m - 1/8)."""
    return at8 + change * (1 / m - 1 / 8)


def scaled_states(points, v8, z8, w8):
    """({m: V per volt of VDDI}, change of Z, change of W) of the states m < 8, each met at one or more
    loads (vddi, U, I), with Z_m and W_m linear in 1/m from m = 8's. Least squares in V_m and the two
    changes: U + Z_8 I + W_8 conj(I) = V_m vddi - dZ s I - dW s conj(I) with s = 1/m - 1/8."""
    states = sorted(points)
    rows, sides = [], []
    for m in states:
        s = 1 / m - 1 / 8
        for vddi, u, i in points[m]:
            rows.append([-s * i, -s * i.conjugate()] + [vddi if k == m else 0 for k in states])
            sides.append(u + z8 * i + w8 * i.conjugate())
    a = np.array(rows, complex)
    if len(rows) <= a.shape[1] or np.linalg.matrix_rank(a) < a.shape[1]:
        raise ModelError("the scaled states' loads do not separate their sources from the changes of Z and W")
    x = np.linalg.lstsq(a, np.array(sides, complex), rcond=None)[0]
    return {m: complex(x[2 + k]) for k, m in enumerate(states)} | {8: v8}, complex(x[0]), complex(x[1])


def between(m, known):
    """V_m linear in 1/m between the nearest measured states {m: V} on either side."""
    if m in known:
        return known[m]
    low = max(k for k in known if k < m)
    high = min(k for k in known if k > m)
    x = (1 / low - 1 / m) / (1 / low - 1 / high)
    return known[low] + (known[high] - known[low]) * x


def overhead(source, vddi, primary_current, power, vddi_fit):
    """The section's draw beyond its source's power, scaled to vddi_fit."""
    return (power - (source * vddi * primary_current.conjugate()).real / 2) * (vddi_fit / vddi) ** 2


def fit(stem):
    """The Fit from model_fit.sp's STEM.wave and STEM.windows."""
    try:
        wave = extract.read_wave(f"{stem}.wave")
        windows = {label: (t0, n) for label, t0, n in extract.read_windows(f"{stem}.windows")}
    except extract.WaveError as error:
        raise ModelError(str(error)) from None
    missing = (set(CELLS_MET) | {"off"}) - set(windows)
    if missing:
        raise ModelError(f"{stem}.windows lacks the windows {', '.join(sorted(missing))}")

    try:
        states = {}
        for label in CELLS_MET:
            t0, n = windows[label]
            settled(wave, "i(vprimary)", label, t0, n)
            vddi = mean(wave, ("v(vddis)",), t0, n)
            u = phasor(wave, "v(pa)", t0, n) - phasor(wave, "v(pb)", t0, n)
            i = phasor(wave, "i(vprimary)", t0, n)
            power = mean(wave, ("v(vddis)", "i(vsec)"), t0, n)
            states[label] = (vddi, u, i, power)

        # S2 at eight cells beside S3 at one: the check of m = 8
        t0, n = windows["c8"]
        settled(wave, "i(vprimary2)", "c8", t0, n)
        u = phasor(wave, "v(p2a)", t0, n) - phasor(wave, "v(p2b)", t0, n)
        neighbour8 = (states["c8"][0], u, phasor(wave, "i(vprimary2)", t0, n))

        # off section: S0's primary with two sections running
        t0, n = windows["c15"]
        z_off = -(phasor(wave, "v(p0a)", t0, n) - phasor(wave, "v(p0b)", t0, n)) / phasor(wave, "i(vprimary0)", t0, n)

        # supply: the header from the pin's and VDDI's means while S3 runs alone, the rest of VDDI's draw as fixed
        t0, n = windows["c7"]
        vddi8 = states["c7"][0]
        t_off, n_off = windows["off"]
        p_off = mean(wave, ("v(vddis)", "i(vsec)"), t_off, n_off) * (vddi8 / mean(wave, ("v(vddis)",), t_off, n_off)) ** 2
        p_pin = -mean(wave, ("v(vdd)", "i(vvdd)"), t0, n)
        v_pin = mean(wave, ("v(vdd)",), t0, n)
        i_pin = p_pin / v_pin
        r_header = (v_pin - vddi8) / i_pin
        p_fixed = vddi8 * i_pin - states["c7"][3] - 3 * p_off

        # the transformer's capacitors at the corner
        volts = abs(phasor(wave, MIM_VOLTS, t0, n))
        cb = abs(phasor(wave, "i(vcb)", t0, n)) / (W0 * volts)
        ct = abs(phasor(wave, "i(vct)", t0, n)) / (W0 * volts)
        rfout8 = phasor(wave, "v(rfout)", t0, n)
    except extract.WaveError as error:
        raise ModelError(str(error)) from None

    # SOURCES
    v8, z8, w8 = widely_linear([states[label][:3] for label in FIT_LOADS[8]])
    points = {m: [states[label][:3] for label in labels] for m, labels in FIT_LOADS.items() if m != 8}
    measured, dz, dw = scaled_states(points, v8, z8, w8)
    sources = {m: (between(m, measured), scaled(m, z8, dz), scaled(m, w8, dw)) for m in range(1, 9)}

    # OVERHEADS
    # each state running alone, S3's own draw
    over = {m: overhead(sources[m][0], *[states[ALONE[m]][k] for k in (0, 2, 3)], vddi8) for m in (8, 4, 2, 1)}
    p_cell = (over[8] - over[1]) / 7
    p_section = over[1] - p_cell
    found = Fit(sources, z_off, p_cell, p_section, p_off, p_fixed, vddi8, r_header, cb, ct)

    # CHECKS
    # m = 8 into the load that S2 met at code 8
    vddi_c8, u_c8, i_c8 = neighbour8
    predicted8 = current(v8 * vddi_c8, z8 + u_c8 / i_c8, w8)
    # m = 4 into the load of code 11, which the fit leaves out
    vddi4, u4, i4, _ = states["c11"]
    v4, z4, w4 = sources[4]
    predicted = current(v4 * vddi4, z4 + u4 / i4, w4)
    # m = 4 with its V taken from m = 2 and 8 alone, as states 3 and 5 to 7 are
    v4_between = between(4, {m: v for m, v in measured.items() if m != 4})
    between4 = current(v4_between * vddi4, z4 + u4 / i4, w4)
    # m = 8: the output that the network's equations give from the fitted sources
    loop, _ = solve([0j, 0j, 0j, v8 * vddi8], [z_off] * 3 + [z8], [0j] * 3 + [w8], found.network())
    rfout_model = TRANSFORMER["rl"] * loop
    found.checks = dict(
        fit_check_m8_db=20 * math.log10(abs(predicted8) / abs(i_c8)),
        fit_check_m8_deg=math.degrees(cmath.phase(predicted8 / i_c8)),
        fit_check_m4_db=20 * math.log10(abs(predicted) / abs(i4)),
        fit_check_m4_deg=math.degrees(cmath.phase(predicted / i4)),
        fit_check_m4_between_db=20 * math.log10(abs(between4) / abs(i4)),
        fit_check_m4_between_deg=math.degrees(cmath.phase(between4 / i4)),
        fit_check_m4_p_mw=1e3 * (over[4] - p_section - 4 * p_cell),
        fit_check_m2_p_mw=1e3 * (over[2] - p_section - 2 * p_cell),
        fit_rfout_m8_db=20 * math.log10(abs(rfout_model) / abs(rfout8)),
        fit_rfout_m8_deg=math.degrees(cmath.phase(rfout_model / rfout8)))

    problems = []
    if not all(G_RANGE[0] <= abs(v) <= G_RANGE[1] for v, _, _ in sources.values()):
        problems.append(f"a source lies outside {G_RANGE} times VDDI")
    if min(z.real for _, z, _ in sources.values()) <= 0 or z_off.real <= 0:
        problems.append("a source resistance is not positive")
    zp = primary(found.network())
    if any(abs(w) >= abs(z + zp) for _, z, w in sources.values()):
        problems.append("a state's W reaches its loop impedance |Z + Z_p|: its current is not unique")
    if min(p_cell, p_section, p_off, p_fixed) < -OVERHEAD_FLOOR or not 0 <= r_header < 5:
        problems.append("a supply overhead or the header's resistance is negative or absurd")
    for name in ("fit_check_m8_db", "fit_check_m4_db", "fit_check_m4_between_db", "fit_rfout_m8_db"):
        if abs(found.checks[name]) > CHECK_DB:
            problems.append(f"{name} = {found.checks[name]:.2f} dB, beyond {CHECK_DB} dB")
    for name in ("fit_check_m8_deg", "fit_check_m4_deg", "fit_check_m4_between_deg", "fit_rfout_m8_deg"):
        if abs(found.checks[name]) > CHECK_DEG:
            problems.append(f"{name} = {found.checks[name]:.1f} deg, beyond {CHECK_DEG} deg")
    if problems:
        raise ModelError("the fit can't be trusted: " + "; ".join(problems))
    return found


# MODEL RUNS

def build(source=VA, target=OSDI):
    target.parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise ModelError(f"openvaf failed on {source}: {(done.stdout + done.stderr).strip()[-400:]}")
    return target


def mismatch_sigma(path=MISMATCH):
    """sigma / mean of the unit cell's on-resistance in make mismatch's table."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} not found: run `make mismatch`")
    rows = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    try:
        values = [float(row["ron_ohm"]) for row in csv.DictReader(rows)]
    except (KeyError, ValueError, TypeError):
        raise ModelError(f"{path} is not a table of ron_ohm values") from None
    if len(values) < 2 or min(values) <= 0:
        raise ModelError(f"{path} holds too few or non-positive on-resistances")
    return statistics.stdev(values) / statistics.mean(values)


def draws(count, sigma, seed=SEED):
    """[{d_s_c: relative deviation}] of COUNT seeded draws over the 32 unit cells."""
    rng = np.random.default_rng(seed)
    return [{f"d_{s}_{c}": float(x) for (s, c), x in zip(((s, c) for s in range(4) for c in range(8)),
                                                           rng.normal(0.0, sigma, 32))} for _ in range(count)]


def model_deck(params, variants, vdd, osdi=OSDI):
    """A DC sweep of the code over 0..31 for one instance a variant (extra parameters), each on its own
    supply through the bond wire."""
    lines = ["* combiner_envelope over the 32 codes", "Vcode code 0 0"]
    shared = " ".join(f"{name}={value:.9g}" for name, value in params.items())
    for k, extra in enumerate(variants):
        own = " ".join(f"{name}={value:.9g}" for name, value in extra.items())
        lines += [f"Vs{k} s{k} 0 {vdd:.9g}", f"Rb{k} s{k} pin{k} {R_BOND:g}",
                  f"Ramp{k} amp{k} 0 1meg", f"Rph{k} ph{k} 0 1meg", f"Rpo{k} po{k} 0 1meg",
                  f"N{k} code pin{k} 0 amp{k} ph{k} po{k} envelope {shared} {own}".rstrip()]
    names = " ".join(f"v(amp{k}) v(ph{k}) v(po{k}) v(pin{k}) i(vs{k})" for k in range(len(variants)))
    lines += [".model envelope combiner_envelope", ".control", f"pre_osdi {osdi}", "set wr_singlescale",
              "set wr_vecnames", "dc vcode 0 31 1", f"wrdata sweep.txt {names}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Sweep:
    pout_dbm: list
    phase_deg: list
    eff_pct: list
    pdc_mw: list
    vpin: list


def run_model(params, variants, vdd, folder, osdi=OSDI):
    """[Sweep] of each variant over codes 0..31."""
    if not Path(osdi).is_file():
        raise ModelError(f"{osdi} is missing: run `make model` (or python3 -m rcpa.model build)")
    ngspice.run(model_deck(params, variants, vdd, osdi), folder, "model")
    path = Path(folder) / "sweep.txt"
    if not path.is_file():
        raise ModelError(f"the model run wrote no {path}")
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    if data.shape != (32, len(names)) or not np.all(np.isfinite(data)):
        raise ModelError(f"{path} does not hold 32 finite codes of {len(names)} vectors")
    column = {name.lower(): data[:, k] for k, name in enumerate(names)}
    if not np.allclose(column[names[0].lower()], np.arange(32)):
        raise ModelError(f"{path} does not step the code from 0 to 31")
    found = []
    for k in range(len(variants)):
        amp = column[f"v(amp{k})"]
        if np.any(amp <= 0):
            raise ModelError(f"variant {k} gives no output at some code")
        pout = amp ** 2 / (2 * TRANSFORMER["rl"])
        pdc = -column[f"v(pin{k})"] * column[f"i(vs{k})"]
        eff = pout / pdc
        if np.any(pdc <= 0) or np.any(eff >= 1) or not np.allclose(column[f"v(po{k})"], pout, rtol=1e-6):
            raise ModelError(f"variant {k}: output power and amplitude disagree, or the efficiency lies outside (0, 100 %)")
        found.append(Sweep(list(10 * np.log10(pout / 1e-3)), list(column[f"v(ph{k})"]), list(100 * eff),
                           list(1e3 * pdc), list(column[f"v(pin{k})"])))
    return found


def am_pm(phases):
    """Spread of the output phase over the codes, unwrapped from code 31 downwards."""
    unwrapped = np.degrees(np.unwrap(np.radians(phases[::-1])))
    return float(np.max(unwrapped) - np.min(unwrapped))


def monotonic(powers):
    return all(b > a for a, b in zip(powers, powers[1:]))


def fit_at_corner(header, netlist, folder):
    """Run model_fit.sp and fit; (Fit, CPU seconds)."""
    seconds = simulate(FIT_DECK, "model_fit", header, netlist, folder / "fit")
    return fit(folder / "fit" / "model_fit"), seconds


def supply_volts():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise ModelError("SIGNOFF_VDD is not set to a number") from None


def say(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# COMMANDS

def command_run():
    header, netlist, folder = corner_files()
    vdd = supply_volts()
    found, seconds = fit_at_corner(header, netlist, folder)
    sigma = mismatch_sigma()
    variants = [{}] + draws(DRAWS, sigma)
    sweeps = run_model(found.params(), variants, vdd, folder / "model")
    nominal = sweeps[0]
    figures = found.figures() | dict(fit_cpu_s=seconds, mismatch_sigma_pct=100 * sigma)
    for code in range(31, -1, -1):
        figures[f"model_pout_dbm_c{code}"] = nominal.pout_dbm[code]
        figures[f"model_phase_deg_c{code}"] = nominal.phase_deg[code]
        figures[f"model_eff_pct_c{code}"] = nominal.eff_pct[code]
        figures[f"model_pdc_mw_c{code}"] = nominal.pdc_mw[code]
    figures["model_monotonic_nominal"] = 1.0 if monotonic(nominal.pout_dbm) else 0.0
    figures["eff_12db_pct"] = nominal.eff_pct[7]
    figures["am_pm_deg"] = am_pm(nominal.phase_deg)
    figures["monotonic_draws_pct"] = 100 * sum(monotonic(s.pout_dbm) for s in sweeps[1:]) / DRAWS
    say(figures)


def command_check():
    header, netlist, folder = corner_files()
    vdd = supply_volts()
    found, fit_seconds = fit_at_corner(header, netlist, folder)
    sweep = run_model(found.params(), [{}], vdd, folder / "model")[0]
    macro_seconds = simulate(CHECK_DECK, "model_check", header, netlist, folder / "macro")
    try:
        macro = dict(extract.figures(folder / "macro" / "model_check", ref="v(lop_s)"))
    except extract.WaveError as error:
        raise ModelError(f"the whole-macro run: {error}") from None
    figures = found.figures() | dict(fit_cpu_s=fit_seconds, macro_cpu_s=macro_seconds)
    names = {31: "peak", 15: "6db"}
    for code in CHECK_CODES:
        transistors = macro[f"pout_c{code}_dbm"]
        figures[f"macro_pout_dbm_c{code}"] = transistors
        figures[f"model_pout_dbm_c{code}"] = sweep.pout_dbm[code]
        figures[f"model_eff_pct_c{code}"] = sweep.eff_pct[code]
        figures[f"model_pdc_mw_c{code}"] = sweep.pdc_mw[code]
        figures[f"macro_phase_deg_c{code}"] = macro[f"phase_c{code}_deg"]
        figures[f"model_phase_deg_c{code}"] = sweep.phase_deg[code]
        figures[f"dpout_{names.get(code, f'c{code}')}_db"] = abs(sweep.pout_dbm[code] - transistors)
    say(figures)


def sim_corner(corner):
    """({name: value} that bench model printed at CORNER, or {} and why not), one corner a run since each
    fit holds about 1 GB."""
    command = ["signoff", "sim", runs.CONFIG, "model", "--corner", corner]
    done = subprocess.run(command, cwd=kit.ROOT, capture_output=True, text=True, timeout=3600)
    log = runs.folder(["model"]) / "model" / corner / "command.log"
    failed = runs.failures(done.stdout + done.stderr, ["model"])
    if failed:
        return {}, next(iter(failed.values()))
    if not log.is_file():
        return {}, f"signoff sim left no {log}"
    return ngspice.printed(log.read_text(errors="replace")), None


def command_sweep():
    """make model: bench model at every corner through `signoff sim`, into the CSV and the plot."""
    rows = []
    for corner in CORNERS:
        found, why = sim_corner(corner)
        names = [f"model_{what}_c{code}" for code in range(32) for what in ("pout_dbm", "phase_deg", "eff_pct")]
        if why or not all(name in found for name in names):
            rows.append(dict(corner=corner, code="", status=f"failed: {(why or 'no table in its log')[:200]}"))
            continue
        phases = [found[f"model_phase_deg_c{code}"] for code in range(32)]
        relative = [(p - phases[31] + 180) % 360 - 180 for p in phases]
        for code in range(32):
            rows.append(dict(corner=corner, code=code, cells="/".join(map(str, network.code_state(code))),
                             pout_dbm=found[f"model_pout_dbm_c{code}"], drop_db=found[f"model_pout_dbm_c{code}"] - found["model_pout_dbm_c31"],
                             phase_deg=phases[code], rel_phase_deg=relative[code],
                             eff_pct=found[f"model_eff_pct_c{code}"], pdc_mw=found[f"model_pdc_mw_c{code}"], status="ok"))
    fields = ["corner", "code", "cells", "pout_dbm", "drop_db", "phase_deg", "rel_phase_deg", "eff_pct", "pdc_mw", "status"]
    runs.write_table(SWEEPS, f"GENERATED by `make model` (python3 -m rcpa.model sweep) on {datetime.date.today()}: the envelope\n"
                     "model (model/combiner_envelope.va) fitted at each corner from benches/model_fit.sp (pa_core\n"
                     "extracted, other blocks schematic), over the 32 codes; phase_deg against the LO source,\n"
                     "rel_phase_deg and drop_db against code 31. A corner whose bench failed has one row. Do not edit.",
                     fields, rows)
    plot(rows)
    bad = [row for row in rows if row["status"] != "ok"]
    for row in bad:
        print(f"model {row['corner']}: {row['status']}", file=sys.stderr)
    print(f"model: {len(CORNERS) - len(bad)} of {len(CORNERS)} corners; wrote {SWEEPS.relative_to(kit.ROOT)} "
          f"and {PLOT.relative_to(kit.ROOT)}")
    return 1 if bad else 0


def plot(rows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True)
    for corner in CORNERS:
        ok = [row for row in rows if row["corner"] == corner and row["status"] == "ok"]
        if ok:
            top.plot([r["code"] for r in ok], [r["pout_dbm"] for r in ok], "o-", ms=2.5, label=corner)
            bottom.plot([r["code"] for r in ok], [r["rel_phase_deg"] for r in ok], "o-", ms=2.5, label=corner)
    top.set_ylabel("output power (dBm)")
    bottom.set_ylabel("phase against code 31 (deg)")
    bottom.set_xlabel("code")
    top.set_title("envelope model, fitted at each corner (make model)", fontsize=9)
    for ax in (top, bottom):
        ax.grid(alpha=0.3)
    top.legend(fontsize=8)
    fig.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(PLOT)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the envelope model: fit, run, check against the macro, sweep")
    parser.add_argument("action", choices=["build", "run", "check", "sweep"])
    args = parser.parse_args(argv)
    try:
        if args.action == "build":
            print(f"model: built {build().relative_to(kit.ROOT)}")
            return 0
        if args.action == "sweep":
            return command_sweep()
        command_run() if args.action == "run" else command_check()
        return 0
    except (ModelError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"Error: model: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
