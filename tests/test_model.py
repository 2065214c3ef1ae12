"""The envelope model's fit arithmetic and the compiled model against the phasor solution."""

import cmath
import math
import shutil

import pytest

from rcpa import model, network
from rcpa.network import code_state

SOURCE = 1.2 - 0.3j
IMPEDANCE = 30 + 10j
CONJUGATE = -20 + 60j


def state(vddi, load, source=SOURCE, impedance=IMPEDANCE, conjugate=0j):
    current = model.current(source * vddi, impedance + load, conjugate)
    return vddi, load * current, current


LOADS = ((120 + 75j, 1.76), (100 + 115j, 1.78), (55 + 135j, 1.79))


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_widely_linear_from_three_loads(order):
    points = [state(LOADS[k][1], LOADS[k][0], conjugate=CONJUGATE) for k in order]
    v, z, w = model.widely_linear(points)
    assert v == pytest.approx(SOURCE, abs=1e-9)
    assert z == pytest.approx(IMPEDANCE, abs=1e-9)
    assert w == pytest.approx(CONJUGATE, abs=1e-9)
    # each point obeys U = V vddi - Z I - W conj(I)
    for vddi, u, i in points:
        assert u == pytest.approx(v * vddi - z * i - w * i.conjugate(), abs=1e-12)


def test_widely_linear_catches_a_swapped_conjugate():
    points = [state(vddi, load, conjugate=CONJUGATE.conjugate()) for load, vddi in LOADS]
    _, _, w = model.widely_linear(points)
    assert abs(w - CONJUGATE) > 50


def test_widely_linear_needs_three_loads():
    with pytest.raises(model.ModelError):
        model.widely_linear([state(1.8, 50 + 100j), state(1.75, 50 + 100j), state(1.7, 50 + 100j)])


def test_current_solves_its_law():
    emf, zt, w = 1.5 - 0.4j, 140 + 90j, 30 - 70j
    i = model.current(emf, zt, w)
    assert zt * i + w * i.conjugate() == pytest.approx(emf, abs=1e-12)
    assert model.current(emf, zt, 0j) == pytest.approx(emf / zt)


def test_solve_matches_the_real_system_and_rcpa_network():
    net = network.NETWORK
    sources = [0j, 1.9 + 0.3j, 2.0 - 0.1j, 2.1 + 0.2j]
    impedances = [6 - 0.1j, 60 + 100j, 55 + 90j, 70 + 110j]
    conjugates = [0j, -25 + 80j, -20 + 70j, 10 - 30j]
    loop, currents = model.solve(sources, impedances, conjugates, net)
    # every section's law and the loop, each equation checked on its own
    mutual = model.W0 * net.k * math.sqrt(net.lp * net.ls)
    zp = model.primary(net)
    for v, z, w, i in zip(sources, impedances, conjugates, currents):
        assert (z + zp) * i + w * i.conjugate() + 1j * mutual * loop == pytest.approx(v, abs=1e-12)
    zloop = 4 * (model.W0 * net.ls / net.q + 1j * model.W0 * net.ls) + 1 / (1j * model.W0 * net.ct) + net.rl
    assert zloop * loop + 1j * mutual * sum(currents) == pytest.approx(0, abs=1e-12)
    # without W, rcpa.network's loop current with its sign the other way round
    loop0, _ = model.solve(sources, impedances, [0j] * 4, net)
    reference, _ = network.solve(sources, impedances, net)
    assert loop0 == pytest.approx(-reference, rel=1e-9)


def test_scaled_and_between_laws():
    assert model.scaled(8, 140 + 50j, 70 - 300j) == pytest.approx(140 + 50j)
    assert model.scaled(1, 140 + 50j, 70 - 300j) == pytest.approx(140 + 50j + (70 - 300j) * 7 / 8)
    # linear in 1/m: exact for a + b / m, from either side
    law = {m: 1.0 + 0.5j + (0.3 - 0.8j) / m for m in (1, 2, 4, 8)}
    for m in range(1, 9):
        assert model.between(m, law) == pytest.approx(1.0 + 0.5j + (0.3 - 0.8j) / m)


# A known set of scaled states: Z and W linear in 1/m from m = 8's, each state's own V
V8, Z8, W8 = 1.5 + 0.13j, 90 + 38j, -40 + 7j
DZ, DW = 310 - 315j, -265 - 165j
SCALED_V = {1: 0.65 - 0.84j, 2: 0.90 - 0.48j, 4: 1.23 - 0.02j}
SCALED_LOADS = {1: ((57 + 140j, 1.795), (122 + 37j, 1.784)), 2: ((56 + 137j, 1.793), (117 + 7j, 1.767)),
                4: ((56 + 137j, 1.791), (109 + 57j, 1.765))}


def scaled_points(dw=DW, order=(0, 1)):
    points = {}
    for m, loads in SCALED_LOADS.items():
        z, w = model.scaled(m, Z8, DZ), model.scaled(m, W8, dw)
        points[m] = [state(loads[k][1], loads[k][0], SCALED_V[m], z, w) for k in order]
    return points


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_scaled_states_from_two_loads_each(order):
    sources, dz, dw = model.scaled_states(scaled_points(order=order), V8, Z8, W8)
    assert dz == pytest.approx(DZ, abs=1e-7)
    assert dw == pytest.approx(DW, abs=1e-7)
    assert sources[8] == V8
    for m, v in SCALED_V.items():
        assert sources[m] == pytest.approx(v, abs=1e-9)


def test_scaled_states_catch_a_doubled_change_of_w():
    _, _, dw = model.scaled_states(scaled_points(dw=2 * DW), V8, Z8, W8)
    assert abs(dw - DW) > 100


def test_scaled_states_need_more_points_than_unknowns():
    one_load = {m: points[:1] for m, points in scaled_points().items()}
    with pytest.raises(model.ModelError):
        model.scaled_states(one_load, V8, Z8, W8)
    same_load = {m: [state(1.8, 56 + 137j, SCALED_V[m], Z8, W8)] * 2 for m in SCALED_V}
    with pytest.raises(model.ModelError):
        model.scaled_states(same_load, V8, Z8, W8)


def test_overhead_is_what_the_source_does_not_give():
    current = 0.01 * cmath.exp(-0.5j)
    given = (1.1 * 1.8 * current.conjugate()).real / 2
    assert model.overhead(1.1, 1.8, current, given + 5e-3, 1.8) == pytest.approx(5e-3)
    # at half the supply the source gives half as much, and the rest scales up four times
    assert model.overhead(1.1, 0.9, current, 2 * given, 1.8) == pytest.approx(4 * 1.5 * given)


@pytest.mark.parametrize("phases,spread", [([170.0, -170.0, 175.0], 20.0), ([-170.0, 170.0, -175.0], 20.0),
                                          ([0.0, 30.0, -10.0], 40.0)])
def test_am_pm_unwraps(phases, spread):
    assert model.am_pm(phases) == pytest.approx(spread)


def test_monotonic():
    assert model.monotonic([1.0, 2.0, 3.0])
    assert not model.monotonic([1.0, 3.0, 2.0])
    assert not model.monotonic([1.0, 1.0, 2.0])


def test_draws_are_seeded():
    first, again, other = model.draws(3, 0.01), model.draws(3, 0.01), model.draws(3, 0.01, seed=2)
    assert first == again and first != other
    assert len(first[0]) == 32 and "d_3_7" in first[0]


def test_mismatch_sigma(tmp_path):
    table = tmp_path / "mismatch.csv"
    table.write_text("# generated\nsample,ron_ohm\na,99\nb,101\n")
    assert model.mismatch_sigma(table) == pytest.approx(math.sqrt(2) / 100)
    table.write_text("sample,ron_ohm\na,99\nb,abc\n")
    with pytest.raises(model.ModelError):
        model.mismatch_sigma(table)
    with pytest.raises(model.ModelError):
        model.mismatch_sigma(tmp_path / "none.csv")


def test_fit_fails_on_missing_or_garbled_runs(tmp_path):
    with pytest.raises(model.ModelError):
        model.fit(tmp_path / "model_fit")
    (tmp_path / "model_fit.wave").write_text("time v(pa)\n0.000000e+00 1.0000e+00\n1.000000e-09 x\n")
    (tmp_path / "model_fit.windows").write_text("window m8 1e-9 5\n")
    with pytest.raises(model.ModelError):
        model.fit(tmp_path / "model_fit")


def test_compose_leaves_listed_blocks_to_the_netlist(tmp_path):
    deck = model.compose(model.FIT_DECK, tmp_path / "header.spice", tmp_path / "cells.spice")
    assert f".include {tmp_path / 'header.spice'}" in deck
    assert ".subckt pa_section" in deck and ".subckt xfmr4" in deck
    assert ".subckt cell_front" not in deck and ".lib" not in deck
    assert "param vdd=1.8" not in deck


# THE COMPILED MODEL AGAINST rcpa.model.solve
# A known law set: V, Z and W of each state, an off section, no header, so VDDI is the pin's voltage.
KNOWN = {m: (1.15 - 0.05j * m, 180 / m + (15 - 3 * m) * 1j, (-3 + 9j) * (1 - 1 / m)) for m in range(1, 9)}
Z_OFF = 6 - 0.2j


@pytest.mark.skipif(not shutil.which("openvaf") or not shutil.which("ngspice"), reason="needs openvaf and ngspice")
def test_model_matches_the_phasor_solution(tmp_path):
    osdi = model.build(target=tmp_path / "combiner_envelope.osdi")
    fit = model.Fit(KNOWN, Z_OFF, 1e-3, 2e-3, 1e-4, 5e-3, 1.8, 0.0, 3e-12, 1e-12)
    mismatch = {"d_3_0": 0.1}
    nominal, skewed = model.run_model(fit.params(), [{}, mismatch], 1.8, tmp_path, osdi)
    net = fit.network()
    for code in range(32):
        for sweep, extra in ((nominal, {}), (skewed, mismatch)):
            vddi = sweep.vpin[code]
            sources, impedances, conjugates = [], [], []
            for s, m in enumerate(code_state(code)):
                v, z, w = KNOWN[m] if m else (0j, Z_OFF, 0j)
                if m and s == 3:
                    scale = m / ((m - 1) + 1 / (1 + extra.get("d_3_0", 0.0)))
                    z = z.real * scale + 1j * z.imag
                sources.append(v * vddi)
                impedances.append(z)
                conjugates.append(w)
            loop, _ = model.solve(sources, impedances, conjugates, net)
            pout = abs(loop) ** 2 * net.rl / 2
            assert 10 ** (sweep.pout_dbm[code] / 10) * 1e-3 == pytest.approx(pout, rel=1e-6)
            phase = math.degrees(cmath.phase(loop))
            assert (sweep.phase_deg[code] - phase + 180) % 360 - 180 == pytest.approx(0, abs=1e-4)
    assert skewed.pout_dbm[0] < nominal.pout_dbm[0]


def test_missing_model_fails(tmp_path):
    fit = model.Fit(KNOWN, Z_OFF, 1e-3, 2e-3, 1e-4, 5e-3, 1.8, 0.0, 3e-12, 1e-12)
    with pytest.raises(model.ModelError):
        model.run_model(fit.params(), [{}], 1.8, tmp_path, tmp_path / "none.osdi")
