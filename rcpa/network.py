"""Phasor estimate of the four-way series-combining transformer, driven by four Thevenin sources.

Each section s drives its primary with the fundamental of a differential square wave,
V_s = (4/pi) * VDDI (active) or 0 (off), through a source resistance r_s: 2*Ron/m for m active cells,
or the off state's resistance (cells driving both ends low, in parallel with the primary switch).
Primary s (L_p, R_p = w*L_p/Q) couples to secondary s (L_s, R_s = w*L_s/Q) with k; the four
secondaries, C_t and R_L form one series loop. With I_p[s] the primary currents and I the loop current:

    V_s = (r_s + R_p + j*w*L_p) * I_p[s] - j*w*M * I                  (primary s)
    0   = sum_s(-j*w*M * I_p[s]) + (4*(R_s + j*w*L_s) + 1/(j*w*C_t) + R_L) * I   (secondary loop)

with M = k*sqrt(L_p*L_s). Output power |I|^2 * R_L / 2; the power each source gives, Re(V_s * conj(I_p[s]))/2,
is what a class-D stage draws from its supply at the fundamental (harmonics see the leakage inductance).

    python3 -m rcpa.network              # the 32-code estimate, ideal drive
    python3 -m rcpa.network --load       # the impedance one section sees at code 31
"""

import cmath
import math
import sys

import numpy as np

F0 = 2.45e9
# the network of cells/xfmr4.spice (C_t = 1.0 pF, chosen on transistors; 1.5 pF was the plan's)
NETWORK = dict(lp=6e-9, ls=1.5e-9, k=0.75, q=10.0, ct=1.0e-12, rl=50.0)


def solve(sources, resistances, net=NETWORK, f=F0):
    """Return (output power W, [source powers W], loop current phasor, [primary current phasors])."""
    w = 2 * math.pi * f
    n = len(sources)
    m = net["k"] * math.sqrt(net["lp"] * net["ls"])
    zp = net["lp"] * w / net["q"] + 1j * w * net["lp"]
    zs = net["ls"] * w / net["q"] + 1j * w * net["ls"]
    a = np.zeros((n + 1, n + 1), complex)
    b = np.zeros(n + 1, complex)
    for s in range(n):
        a[s, s] = resistances[s] + zp
        a[s, n] = -1j * w * m
        a[n, s] = -1j * w * m
        b[s] = sources[s]
    a[n, n] = n * zs + 1 / (1j * w * net["ct"]) + net["rl"]
    x = np.linalg.solve(a, b)
    loop, primaries = x[n], x[:n]
    pout = abs(loop) ** 2 * net["rl"] / 2
    given = [(sources[s] * primaries[s].conjugate()).real / 2 for s in range(n)]
    return pout, given, loop, list(primaries)


def code_state(code):
    """Active cells per section (0 = off) for a 5-bit code, in the mapper's order S0, S1, S2, S3."""
    on = code // 8 + 1           # sections on
    scaled = 4 - on              # the section being scaled
    cells = [0] * 4
    for s in range(scaled, 4):
        cells[s] = 8
    cells[scaled] = code % 8 + 1
    return cells


def estimate(code, vddi=1.75, ron=60.0, r_off=6.0, net=NETWORK):
    """(pout dBm, output phase deg, fundamental source power W) at a code, ideal square-wave drive."""
    cells = code_state(code)
    v = [(4 / math.pi) * vddi if c else 0.0 for c in cells]
    r = [2 * ron / c if c else r_off for c in cells]
    pout, given, loop, _ = solve(v, r, net)
    return 10 * math.log10(pout / 1e-3), math.degrees(cmath.phase(loop)), sum(given)


def section_load(net=NETWORK, f=F0):
    """Impedance at one section's primary ends with all four sections driving in phase (code 31)."""
    _, _, _, primaries = solve([1.0] * 4, [0.0] * 4, net, f)
    return 1 / primaries[0]


def main():
    if "--load" in sys.argv[1:]:
        z = section_load()
        pout, given, _, _ = solve([1.0] * 4, [0.0] * 4)
        print(f"section load at code 31: {z.real:.1f} ohm in series with {z.imag / (2 * math.pi * F0) * 1e9:.2f} nH"
              f" ({z.real:.1f} + j{z.imag:.1f} ohm at {F0 / 1e9:.2f} GHz); the windings pass"
              f" {100 * pout / sum(given):.1f} % of the sections' power to the load")
        return
    ref = estimate(31)
    print("code  cells         pout_dbm  drop_db  phase_deg  eff_drain_pct")
    for code in range(31, -1, -1):
        dbm, ph, pdc = estimate(code)
        print(f"{code:4d}  {str(code_state(code)):12s}  {dbm:8.2f}  {dbm - ref[0]:7.2f}  {ph - ref[1]:9.1f}"
              f"  {100 * 10 ** (dbm / 10) * 1e-3 / pdc:8.1f}")


if __name__ == "__main__":
    main()
