"""The phasor estimate of the output network against cases with a known answer."""

import math

import pytest

from rcpa import network
from rcpa.network import Drive, Network, code_state, drives, evaluate

# near-ideal switches and a near-ideal transformer: tight coupling, lossless windings, C_t a short
IDEAL_DRIVE = Drive(vdd=1.0, rn=1e-6, rp=1e-6, r_switch=1e-6, cap_scale=1.0, saturation=1.0)
IDEAL_NET = Network(lp=50e-9, ls=12.5e-9, k=0.999999, ct=1.0, q=1e9)


def test_ideal_series_combiner_adds_voltages():
    # four sources of (4 / pi) V each, turns ratio 0.5, in series into 50 ohm
    state = evaluate(code_state(31), IDEAL_DRIVE, IDEAL_NET, vddi=1.0)
    expected = (4 * 0.5 * 4 / math.pi) ** 2 / (2 * 50)
    assert state.pout == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("code,drop_db", [(15, 20 * math.log10(2)), (7, 20 * math.log10(4))])
def test_ideal_drop_follows_the_number_of_sections(code, drop_db):
    full = evaluate(code_state(31), IDEAL_DRIVE, IDEAL_NET, vddi=1.0).pout
    part = evaluate(code_state(code), IDEAL_DRIVE, IDEAL_NET, vddi=1.0).pout
    assert 10 * math.log10(full / part) == pytest.approx(drop_db, abs=0.05)


def test_inductive_load_pushes_the_end_past_its_rail():
    # one section alone on a bare inductor: the current lags by 90 deg, so at the switching instant
    # it is at its negative peak, a triangle's of amplitude V / (4 f L)
    net = Network(lp=10e-9, ls=1e-12, k=1e-6, ct=1.0, q=1e9)
    drive = Drive(vdd=1.0, rn=10.0, rp=30.0, r_switch=5.0, cap_scale=1.0, saturation=1.0)
    state = evaluate([0, 0, 0, 8], drive, net, vddi=1.0)
    peak = 1.0 / (4 * network.F0 * 10e-9)
    assert state.angle[3] == pytest.approx(90, abs=1)
    assert state.switching[3] == pytest.approx(peak, rel=0.1)
    assert state.stress[3] == pytest.approx(1.0 + state.switching[3] * 30.0 / 8, rel=1e-6)
    assert state.stress_switch[3] == pytest.approx(1.0 + state.switching[3] * 40.0 / 8, rel=1e-6)


def test_current_limited_section_gets_no_stress_estimate():
    drive = Drive(vdd=1.0, rn=10.0, rp=30.0, r_switch=5.0, cap_scale=1.0, saturation=1e-6)
    state = evaluate(code_state(7), drive, network.NETWORK, vddi=1.0)
    assert state.stress[3] is None and state.stress_switch[3] is None


def test_corner_drives_come_from_the_tables():
    found = drives()
    assert set(found) == {"tt", "ss_hot", "ss_cold", "ff_hot"}
    assert found["ss_hot"].rn > found["tt"].rn
    assert found["ff_hot"].cap_scale < 1.0 < found["ss_hot"].cap_scale


def test_lossless_windings_pass_all_the_power():
    assert network.windings_share(IDEAL_NET) == pytest.approx(1.0, abs=1e-3)


def test_lossier_windings_pass_less():
    lossy = Network(lp=10e-9, ls=2e-9, k=0.8, ct=1e-12, cb=3e-12, q=5.0)
    assert network.windings_share(lossy) < network.windings_share() < 1.0
