import math
import sys
from pathlib import Path

import gdstk

# DEVICE SIZES
# Widths in um as in cells/pa_core.spice, L = 0.15 throughout, and the columns (finger slots) that each
# stage takes in its row. A device is drawn in the fewest fingers that its row allows (FINGER_N,
# FINGER_P), so a width may change up to columns x that height by editing this table alone, and nothing
# else moves. The ends' drivers take only the columns that their fingers need, since every spare
# column lengthens the PMOS-gate net's track (design notes, the drawn core redrawn).
# Narrow NMOS fingers lose drive: at ss_cold 350 uA/um in fingers of 0.875 um against 393 in 3.5 um
# (table finger_w), so the NMOS row holds the schematic's fingers of 3.25 and 3.5 um.
STAGES = {
    "nmos_gate_driver": (17.0, 6.8, 5),   # XDNN XDNP
    "pmos_gate_driver": (3.0, 18.0, 6),   # XDPN XDPP
    "output": (13.0, 36.0, 11),           # XMN XMP
    "switch_driver_1": (0.42, 1.05, 1),   # XSG1N XSG1P
    "switch_driver_2": (1.0, 2.5, 1),     # XSG2N XSG2P
    "switch_driver_3": (1.9, 7.5, 3),     # XSG3N XSG3P
    "switch_driver_4": (1.0, 25.0, 10),   # XSG4N XSG4P
}
SWITCH = (80.0, 24)                       # XSW, as two stacked halves of opposite stripe order
FINGER_N = 3.6                            # tallest NMOS finger a row holds
FINGER_P = 3.3                            # tallest PMOS finger a row holds
BUS_WIDTH = 4.0                           # PA and PB on met2, met3 and met4: 60 mA rms on met3 alone
CELLS = 8

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout" / "pa_core.gds"

# LAYERS
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
NSDM, PSDM, LI, MCON = (93, 44), (94, 20), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
BOUNDARY = (235, 4)

# RULES
GRID = 0.005
PITCH = 0.48          # stripe to stripe: contact 0.17, 0.08 to each gate, gate 0.15
EDGE = 0.125          # edge stripe centre to diffusion edge
RAIL = 0.4            # half width of a met1 rail
GAP = 1.2             # NMOS to PMOS diffusion, room for two gate bars and two met2 tracks
STAGE_SPACE = 0.6     # last stripe of a stage to the first of the next


def snap(v):
    return round(v / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, size, space, x0, y0, x1, y1):
    """Squares of a cut layer, as many as fit inside the box, centred on it."""
    count = [int((hi - lo + space) / (size + space) + 1e-6) for lo, hi in ((x0, x1), (y0, y1))]
    if min(count) < 1:
        raise ValueError(f"no room for {layer} in ({x0:.3f}, {y0:.3f}) - ({x1:.3f}, {y1:.3f})")
    left = [math.floor((hi - lo - n * size - (n - 1) * space) / 2 / GRID + 1e-6) * GRID + lo
            for n, (lo, hi) in zip(count, ((x0, x1), (y0, y1)))]
    for i in range(count[0]):
        for j in range(count[1]):
            x, y = left[0] + i * (size + space), left[1] + j * (size + space)
            box(cell, layer, x, y, x + size, y + size)


def licons(cell, *b):
    cuts(cell, LICON, 0.17, 0.17, *b)


def mcons(cell, *b):
    cuts(cell, MCON, 0.17, 0.19, *b)


def via1s(cell, *b):
    cuts(cell, VIA1, 0.15, 0.17, *b)


def via2s(cell, *b):
    cuts(cell, VIA2, 0.2, 0.2, *b)


def via3s(cell, *b):
    cuts(cell, VIA3, 0.2, 0.2, *b)


def least_finger(name):
    # the output's drains land a row of via1 on the plates
    return 0.56 if name == "output" else 0.42


def fingers(name):
    """NMOS finger width and count, PMOS finger width and count, of one stage."""
    wn, wp, columns = STAGES[name]
    drawn = []
    for w, tallest in ((wn, FINGER_N), (wp, FINGER_P)):
        count = math.ceil(w / tallest - 1e-9)
        f = snap(w / count)
        if count > columns:
            sys.exit(f"{name}: {w} um takes {count} fingers of at most {tallest} um, in {columns} columns")
        if f < least_finger(name):
            sys.exit(f"{name}: fingers of {f} um, under {least_finger(name)} um")
        if abs(f * count - w) > 0.005 * w:
            sys.exit(f"{name}: {count} fingers of {f} um draw {f * count:.3f} um for {w} um")
        drawn += [f, count]
    return tuple(drawn)


def room(name):
    """The widths, in um, that a stage's NMOS and PMOS may take without moving anything else."""
    columns = STAGES[name][2]
    return (least_finger(name), FINGER_N * columns), (least_finger(name), FINGER_P * columns)


def switch_finger():
    width, nf = SWITCH
    wf = round(width / nf, 2)
    if abs(wf * nf - width) > 0.005 * width:
        sys.exit(f"switch: {nf} fingers of {wf} um draw {wf * nf:.3f} um for {width} um")
    return wf, nf


def label(cell, text, layer, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


# ROW GEOMETRY
# A row runs from its VSS rail (y = 0) to its VDDI rail (y = HEIGHT); NMOS hang from the gap, PMOS stand on it.
Y_NT = snap(0.5 + FINGER_N)
Y_PB = snap(Y_NT + GAP)
HEIGHT = snap(Y_PB + FINGER_P + 0.5)
T2 = Y_NT + 0.275     # NMOS-side gate bar, its contacts and met2 track
T1 = Y_PB - 0.32      # PMOS-side gate bar, its contacts and met2 track
N_BAR = (Y_NT + 0.14, Y_NT + 0.41)
P_BAR = (Y_PB - 0.455, Y_PB - 0.185)


def gate_contact(cell, x, y):
    box(cell, LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, LI, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    box(cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, MET1, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    box(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def track(cell, y, x0, x1, vias=()):
    x0, x1 = sorted((x0, x1))
    box(cell, MET2, x0 - 0.16, y - 0.13, x1 + 0.16, y + 0.13)
    for x in vias:
        box(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def stage(cell, x0, name, bar, contacts, reach=None):
    """One NMOS and one PMOS, vertical fingers from the stage's first column, sources on even stripes
    and drains on odd ones.

    bar is "n" or "p" (one gate, its bar on that side of the gap) or "split" (NMOS gate on the
    n side, PMOS gate on the p side); contacts are made at the first source stripe or at all.
    reach says how far into the gap a drain stripe runs: None, across it (the switch drivers);
    a y, that of the stage's drain track, for a stripe with one device only; "plates", not at all
    (the output, whose drains meet on their plates)."""
    fn, nn, fp, np = fingers(name)
    columns = STAGES[name][2]
    xs = [snap(x0 + i * PITCH) for i in range(columns + 1)]
    sources = xs[0::2]
    # diffusions
    box(cell, DIFF, xs[0] - EDGE, Y_NT - fn, xs[nn] + EDGE, Y_NT)
    box(cell, DIFF, xs[0] - EDGE, Y_PB, xs[np] + EDGE, Y_PB + fp)
    # gates and bars
    # A finger that one device lacks runs only from the other's diffusion to the bar.
    for i in range(columns):
        xg = x0 + (i + 0.5) * PITCH
        n_gate = (Y_NT - fn - 0.13, N_BAR[1]) if i < nn else None
        p_gate = (P_BAR[0], Y_PB + fp + 0.13) if i < np else None
        if bar == "split":
            spans = [span for span in (n_gate, p_gate) if span]
        elif n_gate or p_gate:
            lo = n_gate[0] if n_gate else (N_BAR if bar == "n" else P_BAR)[0]
            hi = p_gate[1] if p_gate else (N_BAR if bar == "n" else P_BAR)[1]
            spans = [(lo, hi)]
        else:
            spans = []
        for lo, hi in spans:
            box(cell, POLY, xg - 0.075, lo, xg + 0.075, hi)
    # each bar spans the fingers that it feeds
    used = max(nn, np)
    spans = {"n": nn, "p": np} if bar == "split" else {bar: used}
    for side, count in spans.items():
        y_bar, y_contact = (N_BAR, T2) if side == "n" else (P_BAR, T1)
        box(cell, POLY, xs[0] - 0.165, y_bar[0], xs[count] + 0.165, y_bar[1])
        places = [x for x in sources if x <= xs[count]]
        for x in places if contacts == "all" else places[:1]:
            gate_contact(cell, x, y_contact)
    box(cell, NPC, xs[0] - 0.3, Y_NT + 0.09, xs[used] + 0.3, Y_PB - 0.135)
    sources = [x for x in sources if x <= xs[used]]
    # stripes: sources run out to their rails, drains join across the gap
    n_drains, p_drains = [], []
    for i, x in enumerate(xs):
        source = i % 2 == 0
        has_n, has_p = i <= nn, i <= np
        if not (has_n or has_p):
            continue
        n_lo, n_hi = Y_NT - fn + 0.06, Y_NT - (0.14 if source else 0.06)
        p_lo, p_hi = Y_PB + (0.14 if source else 0.06), Y_PB + fp - 0.06
        for present, lo, hi in ((has_n, n_lo, n_hi), (has_p, p_lo, p_hi)):
            if present:
                licons(cell, x - 0.085, lo, x + 0.085, hi)
                box(cell, LI, x - 0.085, lo - 0.08, x + 0.085, hi + 0.08)
        if source:
            if has_n:
                mcons(cell, x - 0.085, n_lo, x + 0.085, n_hi)
                box(cell, MET1, x - 0.13, 0, x + 0.13, n_hi + 0.06)
            if has_p:
                mcons(cell, x - 0.085, p_lo, x + 0.085, p_hi)
                box(cell, MET1, x - 0.13, p_lo - 0.06, x + 0.13, HEIGHT)
        else:
            n_lo, p_hi = max(n_lo, RAIL + 0.2), min(p_hi, HEIGHT - RAIL - 0.2)
            if has_n:
                mcons(cell, x - 0.085, n_lo, x + 0.085, n_hi)
                n_drains.append(x)
            if has_p:
                mcons(cell, x - 0.085, p_lo, x + 0.085, p_hi)
                p_drains.append(x)
            if reach == "plates":
                spans = [(lo, hi) for present, lo, hi in ((has_n, n_lo - 0.06, n_hi + 0.06),
                                                          (has_p, p_lo - 0.06, p_hi + 0.06)) if present]
            elif reach is not None and not (has_n and has_p):
                spans = [(n_lo - 0.06, reach + 0.16) if has_n else (reach - 0.16, p_hi + 0.06)]
            else:
                spans = [(n_lo - 0.06 if has_n else Y_NT, p_hi + 0.06 if has_p else Y_PB)]
            for lo, hi in spans:
                box(cell, MET1, x - 0.13, lo, x + 0.13, hi)
    return xs, sources, sorted(set(n_drains + p_drains)), n_drains, p_drains


def implants(cell, x0, x1):
    box(cell, NSDM, x0 - EDGE - 0.125, Y_NT - FINGER_N - 0.125, x1 + EDGE + 0.125, Y_NT + 0.125)
    box(cell, PSDM, x0 - EDGE - 0.125, Y_PB - 0.125, x1 + EDGE + 0.125, Y_PB + FINGER_P + 0.125)


def end_cell():
    """One end of a unit cell: PMOS-gate driver, NMOS-gate driver and output devices, outer edge at x = 0."""
    cell = gdstk.Cell("pa_core_end_row")
    # The NMOS-gate driver abuts the output devices and the PMOS-gate driver stands outside it: the
    # other order gave 9.1 fF on PG but 7.2 fF on NG (scratch extractions). A drain stripe with one
    # device reaches only its own track, so the track of the other gate net crosses no more of it.
    dp, dp_s, dp_d, _, _ = stage(cell, 1.0, "pmos_gate_driver", "p", "first", T1)
    dn, dn_s, dn_d, _, _ = stage(cell, dp[-1] + STAGE_SPACE, "nmos_gate_driver", "n", "first", T2)
    # The output's NMOS and PMOS drains meet on their plates and the bus, not across the gap, so no
    # PA stripe runs between the gate tracks and the gate contacts: PG's coupling to PA fell from
    # 1.9 to 1.2 fF (scratch extractions).
    out, _, _, out_n, out_p = stage(cell, dn[-1] + STAGE_SPACE, "output", "split", "all", "plates")
    x_end = snap(out[-1] + 0.5)
    implants(cell, dp[0], out[-1])
    # inputs from the outer edge, and the two gate nets into the output devices
    _, nn, _, np = fingers("output")
    track(cell, T2, 0.16, dn_s[0])
    track(cell, T1, 0.16, dp_s[0])
    track(cell, T2, dn_d[0], out[nn // 2 * 2], dn_d)
    track(cell, T1, dp_d[0], out[np // 2 * 2], dp_d)
    # drains to the bus on both diffusions
    # A plate over 3 um tall is wide metal; it stands 0.5 um from the gate tracks (the rule is 0.28),
    # which takes 0.1 fF off each gate net's coupling to PA.
    fn, _, fp, _ = fingers("output")
    # A finger too short for that keeps a row of via1 (0.32 um of plate) and the rule's 0.28 um.
    n_low = max(Y_NT - fn + 0.1, RAIL + 0.28)
    p_high = min(Y_PB + fp - 0.1, HEIGHT - RAIL - 0.28)
    n_plate = (n_low, min(T2 - 0.13 - 0.28, max(T2 - 0.13 - 0.5, n_low + 0.32)))
    p_plate = (max(T1 + 0.13 + 0.28, min(T1 + 0.13 + 0.5, p_high - 0.32)), p_high)
    for (y0, y1), on in ((n_plate, out_n), (p_plate, out_p)):
        box(cell, MET2, on[0] - 0.16, y0, x_end, y1)
        for x in on:
            via1s(cell, x - 0.075, y0 + 0.085, x + 0.075, y1 - 0.085)
    return cell, x_end, out[0], out[-1]


def driver_cell(name, bar):
    """A switch-driver stage centred on x = 0, gate contacts on every source, drains on a track."""
    cell = gdstk.Cell(f"pa_core_{name}")
    xs, sources, drains, _, _ = stage(cell, -STAGES[name][2] * PITCH / 2, name, bar, "all")
    implants(cell, xs[0], xs[-1])
    gate, drain = (T2, T1) if bar == "n" else (T1, T2)
    track(cell, gate, sources[0], sources[-1])
    track(cell, drain, drains[0], drains[-1], drains)
    return cell, xs, sources, drains, gate, drain


def rail(cell, y, x0, x1, supply, tap=True):
    x0, x1 = sorted((x0, x1))
    box(cell, MET1, x0, y - RAIL, x1, y + RAIL)
    if not tap:
        return
    box(cell, TAP, x0 + 0.3, y - 0.205, x1 - 0.3, y + 0.205)
    box(cell, PSDM if supply == "VSS" else NSDM, x0 + 0.175, y - 0.33, x1 - 0.175, y + 0.33)
    licons(cell, x0 + 0.42, y - 0.085, x1 - 0.42, y + 0.085)
    box(cell, LI, x0 + 0.34, y - 0.085, x1 - 0.34, y + 0.085)
    mcons(cell, x0 + 0.42, y - 0.085, x1 - 0.42, y + 0.085)


def switch(cell, x_bus, y_pad):
    """The primary switch between the buses: horizontal fingers, PA stripes to the left, PB to the right."""
    wf, nf = switch_finger()
    half, per = wf / 2, nf // 2
    x_bar = half + 0.275
    y_first = y_pad + 0.5
    top = y_first + 2 * per * PITCH + STAGE_SPACE
    box(cell, NSDM, -half - 0.125, y_first - EDGE - 0.125, half + 0.125, top + EDGE + 0.125)
    for k in (0, 1):
        y0 = y_first + k * (per * PITCH + STAGE_SPACE)
        box(cell, DIFF, -half, y0 - EDGE, half, y0 + per * PITCH + EDGE)
        for j in range(per):
            yg = y0 + (j + 0.5) * PITCH
            box(cell, POLY, -half - 0.41, yg - 0.075, half + 0.41, yg + 0.075)
        for j in range(per + 1):
            y = y0 + j * PITCH
            licons(cell, -half + 0.1, y - 0.085, half - 0.1, y + 0.085)
            box(cell, LI, -half + 0.02, y - 0.085, half - 0.02, y + 0.085)
            mcons(cell, -half + 0.1, y - 0.085, half - 0.1, y + 0.085)
            # the lower half starts and ends on PA, the upper one on PB
            if (j + k) % 2 == 0:
                box(cell, MET1, -x_bus - BUS_WIDTH + 0.1, y - 0.13, half - 0.04, y + 0.13)
                via1s(cell, -x_bus - BUS_WIDTH + 0.2, y - 0.075, -x_bus - 0.2, y + 0.075)
            else:
                box(cell, MET1, -half + 0.04, y - 0.13, x_bus + BUS_WIDTH - 0.1, y + 0.13)
                via1s(cell, x_bus + 0.2, y - 0.075, x_bus + BUS_WIDTH - 0.2, y + 0.075)
    # gate bars on both sides, strapped in li and fed from below
    for side in (-1, 1):
        xb = side * x_bar
        box(cell, POLY, xb - 0.135, y_pad - 0.165, xb + 0.135, top)
        box(cell, NPC, xb - 0.185, y_pad - 0.2, xb + 0.185, top)
        licons(cell, xb - 0.085, y_first - 0.2, xb + 0.085, top - 0.2)
        box(cell, LI, xb - 0.085, y_pad, xb + 0.085, top - 0.12)
        gate_contact(cell, xb, y_pad)
    return x_bar, top


def build():
    end, x_end, out_x0, out_x1 = end_cell()
    drivers = [driver_cell(f"switch_driver_{k + 1}", "np"[k % 2]) for k in range(4)]
    widest = max(xs[-1] for _, xs, *_ in drivers)
    x_bus = snap(max(widest + 0.165, switch_finger()[0] / 2 + 0.46) + 0.45)
    half = snap(x_bus + BUS_WIDTH + x_end)
    top = CELLS * HEIGHT
    core = gdstk.Cell("pa_core")

    # CELLS
    # End A's eight rows on the left, end B's their mirror image on the right: every wire of PA has its
    # twin on PB, each bus is one straight strip beside its own column, and the switch stands on the
    # axis between the buses. Odd rows are flipped to share rails and wells.
    for k in range(CELLS):
        y = (k + 1) * HEIGHT if k % 2 else k * HEIGHT
        flip = k % 2 == 1
        core.add(gdstk.Reference(end, (-half, y), x_reflection=flip))
        core.add(gdstk.Reference(end, (half, y), rotation=math.pi, x_reflection=not flip))

    # SWITCH DRIVER
    # One stage a row up the axis from SW at the bottom, each gate bar on the side of the rail that its
    # row shares with the row below, so every link is one met2 strap at x = 0.
    links = []
    for k, (cell, xs, sources, drains, gate, drain) in enumerate(drivers):
        flip = k % 2 == 1
        base = (k + 1) * HEIGHT if flip else k * HEIGHT
        core.add(gdstk.Reference(cell, (0, base), x_reflection=flip))
        at = (lambda y: base - y) if flip else (lambda y: base + y)
        track(core, at(gate), sources[0], 0)
        track(core, at(drain), drains[0], 0)
        links.append((at(gate), at(drain)))
    box(core, MET2, -0.13, -RAIL, 0.13, links[0][0])
    for (_, y0), (y1, _) in zip(links, links[1:]):
        box(core, MET2, -0.13, y0, 0.13, y1)

    # SWITCH
    rows = len(drivers)
    y_pad = rows * HEIGHT + 0.9
    x_bar, switch_top = switch(core, x_bus, y_pad)
    over = math.ceil((switch_top + RAIL + 0.5 - rows * HEIGHT) / HEIGHT)
    if rows + over > CELLS:
        sys.exit("the switch does not fit above its driver")
    track(core, links[-1][1], -x_bar, x_bar)
    for side in (-1, 1):
        box(core, MET2, side * x_bar - 0.13, links[-1][1], side * x_bar + 0.13, y_pad + 0.16)

    # RAILS, TAPS AND WELLS
    # Rails cross the middle except where the switch stands; taps and wells stop short of the buses
    # beside the switch and above it.
    inner = snap(x_bus + BUS_WIDTH + 0.3)
    for b in range(CELLS + 1):
        supply = "VSS" if b % 2 == 0 else "VDDI"
        y = b * HEIGHT
        if b <= rows:
            rail(core, y, -half, half, supply)
        else:
            if b >= rows + over:
                rail(core, y, -half, half, supply, tap=False)
            for side in (-1, 1):
                rail(core, y, side * half, side * inner, supply)
        if supply == "VDDI":
            reach = HEIGHT - Y_NT - 0.55
            if b < rows:
                box(core, NWELL, -half, y - reach, half, y + reach)
            else:
                for side in (-1, 1):
                    box(core, NWELL, side * half, y - reach, side * (x_bus + BUS_WIDTH - 0.2), y + reach)

    # BUSES
    y0, y1 = -RAIL, top + RAIL
    for side in (-1, 1):
        xa, xb = side * x_bus, side * (x_bus + BUS_WIDTH)
        for layer in (MET2, MET3, MET4):
            box(core, layer, xa, y0, xb, y1)
        via2s(core, min(xa, xb) + 0.15, y0 + 0.15, max(xa, xb) - 0.15, y1 - 0.15)
        via3s(core, min(xa, xb) + 0.15, y0 + 0.15, max(xa, xb) - 0.15, y1 - 0.15)

    # SUPPLY STRAPS
    # VSS and VDDI over each half's output devices, dropped onto every rail of their own. They are met4,
    # which the kit gives met3's 47 mohm/sq, and stop 1 um short of the bus: met3 straps 0.5 um from it
    # put 24 fF more on each bus, mostly through the drain plates below.
    strap = snap((out_x1 - out_x0 + 0.2 - 0.5) / 2)
    inside = out_x1 - 0.5
    straps = {"VSS": (inside - 2 * strap - 0.5, inside - strap - 0.5), "VDDI": (inside - strap, inside)}
    for supply, (a, b) in straps.items():
        for side in (-1, 1):
            xa, xb = side * (half - a), side * (half - b)
            lo, hi = min(xa, xb), max(xa, xb)
            box(core, MET4, lo, y0, hi, y1)
            for r in range(0 if supply == "VSS" else 1, CELLS + 1, 2):
                y = r * HEIGHT
                box(core, MET2, lo, y - RAIL, hi, y + RAIL)
                box(core, MET3, lo, y - RAIL, hi, y + RAIL)
                via1s(core, lo + 0.1, y - RAIL + 0.085, hi - 0.1, y + RAIL - 0.085)
                via2s(core, lo + 0.1, y - RAIL + 0.085, hi - 0.1, y + RAIL - 0.085)
                via3s(core, lo + 0.1, y - RAIL + 0.085, hi - 0.1, y + RAIL - 0.085)
            label(core, supply, MET4, (lo + hi) / 2, y0 + 0.5)

    # PORTS
    for k in range(CELLS):
        flip = k % 2 == 1
        base = (k + 1) * HEIGHT if flip else k * HEIGHT
        y_gp, y_gn = (base - T1, base - T2) if flip else (base + T1, base + T2)
        for end_name, x in (("A", -half + 0.1), ("B", half - 0.1)):
            label(core, f"GP{end_name}{k}", MET2, x, y_gp)
            label(core, f"GN{end_name}{k}", MET2, x, y_gn)
    label(core, "PA", MET4, -x_bus - BUS_WIDTH / 2, y0 + 0.5)
    label(core, "PB", MET4, x_bus + BUS_WIDTH / 2, y0 + 0.5)
    label(core, "SW", MET2, 0, -0.2)
    box(core, BOUNDARY, -half, y0, half, y1)

    library = gdstk.Library("pa_core", unit=1e-6, precision=1e-9)
    library.add(core, end, *(cell for cell, *_ in drivers))
    return library, 2 * half, y1 - y0


if __name__ == "__main__":
    library, width, height = build()
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUT)
    print(f"{OUT.relative_to(ROOT)}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2")
