"""The power and efficiency extractor on known waveforms (Specification: a plus-or-minus 1 square wave
gives a 4/pi fundamental and a fundamental power fraction of 8/pi^2; a halved amplitude or an inverted
phase is caught; a missing or garbled waveform fails)."""

import math
import subprocess
import sys

import numpy as np
import pytest

from rcpa import extract
from rcpa.kit import ROOT

F0 = 2.45e9


def write_wave(path, columns):
    """A wrdata file: a header of vector names, then every number as ngspice writes it (%.8e)."""
    names = list(columns)
    rows = zip(*columns.values())
    lines = ["  ".join(f"{name:14s}" for name in names)]
    lines += ["  ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def square(tmp_path, amplitude=1.0, invert=False, periods=12, t_end=None, name="sq", supply_w=0.1,
           windows=(("a", 2, 8),)):
    """A +-amplitude square wave at F0, v = +A for 0 <= t mod T < T/2, with edges of 0.2 fs, a 1.8 V
    supply delivering supply_w, and an LO reference cos(w t) in v(lop_s)."""
    period = 1 / F0
    times, values = [], []
    for k in range(periods):
        for part, level in ((0.0, 1.0), (0.5, -1.0)):
            start = (k + part) * period
            times += [start + 1e-16, start + period / 2 - 1e-16]
            values += [level, level]
    times, values = np.array(times), amplitude * np.array(values) * (-1 if invert else 1)
    if t_end is not None:
        keep = times <= t_end
        times, values = times[keep], values[keep]
    write_wave(tmp_path / f"{name}.wave", {"time": times, "v(rfout)": values,
                                           "v(vdd)": np.full_like(times, 1.8),
                                           "i(vvdd)": np.full_like(times, -supply_w / 1.8),
                                           "v(lop_s)": np.cos(2 * math.pi * F0 * times)})
    (tmp_path / f"{name}.windows").write_text("".join(f"window {label} {start / F0:.10e} {count}\n"
                                                      for label, start, count in windows))
    return tmp_path / name


# The fundamental of v = sign(sin-like square, high on the first half period) taken with cos(w t) as
# reference has phase -90 degrees: v = (4/pi) cos(w t - 90 deg) + harmonics.
SQUARE_PHASE = -90.0


def test_square_wave_fundamental_is_4_over_pi(tmp_path):
    wave = extract.read_wave(square(tmp_path).with_suffix(".wave"))
    amplitude, phase, share = extract.fundamental(wave, "v(rfout)", 2 / F0, 8, F0)
    assert amplitude == pytest.approx(4 / math.pi, rel=2e-3)
    assert phase == pytest.approx(SQUARE_PHASE, abs=0.5)
    assert share == pytest.approx(8 / math.pi ** 2, rel=2e-3)


def test_square_wave_power_and_efficiency(tmp_path):
    found = dict(extract.figures(square(tmp_path), load=50.0))
    pout = (4 / math.pi) ** 2 / 2 / 50
    assert found["pout_a_dbm"] == pytest.approx(10 * math.log10(pout / 1e-3), abs=0.01)
    assert found["fund_a_pct"] == pytest.approx(100 * 8 / math.pi ** 2, abs=0.2)
    assert found["pdc_a_mw"] == pytest.approx(100.0, rel=1e-6)
    assert found["eff_a_pct"] == pytest.approx(100 * pout / 0.1, rel=3e-3)


def test_halved_amplitude_is_caught(tmp_path):
    """A wave of half the amplitude reads 6.02 dB lower: the extractor does not normalise it away."""
    full = dict(extract.figures(square(tmp_path, name="full")))
    half = dict(extract.figures(square(tmp_path, amplitude=0.5, name="half")))
    assert full["pout_a_dbm"] - half["pout_a_dbm"] == pytest.approx(20 * math.log10(2), abs=0.01)
    wave = extract.read_wave(tmp_path / "half.wave")
    assert extract.fundamental(wave, "v(rfout)", 2 / F0, 8, F0)[0] == pytest.approx(2 / math.pi, rel=2e-3)


def test_inverted_phase_is_caught(tmp_path):
    """An inverted wave has the same power but a phase 180 degrees away."""
    wave = extract.read_wave(square(tmp_path, invert=True, name="inv").with_suffix(".wave"))
    amplitude, phase, _ = extract.fundamental(wave, "v(rfout)", 2 / F0, 8, F0)
    assert amplitude == pytest.approx(4 / math.pi, rel=2e-3)
    assert abs(((phase - SQUARE_PHASE) + 180) % 360 - 180) == pytest.approx(180, abs=0.5)


def run_cli(stem, *extra):
    return subprocess.run([sys.executable, "-m", "rcpa.extract", str(stem), *extra], capture_output=True,
                          text=True, cwd=ROOT)


def assert_fails_cleanly(done, words):
    assert done.returncode != 0
    assert words in done.stderr
    assert "=" not in done.stdout, "no figure may be printed when the waveform is bad"


def test_cli_prints_figures(tmp_path):
    done = run_cli(square(tmp_path), "--ref", "v(lop_s)")
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    pout = (4 / math.pi) ** 2 / 2 / 50
    assert float(printed["pout_a_dbm"]) == pytest.approx(10 * math.log10(pout / 1e-3), abs=0.01)
    assert float(printed["eff_a_pct"]) == pytest.approx(100 * pout / 0.1, rel=3e-3)
    assert float(printed["pdc_a_mw"]) == pytest.approx(100.0, rel=1e-6)
    assert float(printed["phase_a_deg"]) == pytest.approx(SQUARE_PHASE, abs=0.5)


def test_missing_file_fails(tmp_path):
    assert_fails_cleanly(run_cli(tmp_path / "nothing"), "not found")


def test_truncated_file_fails(tmp_path):
    stem = square(tmp_path, t_end=6 / F0)
    assert_fails_cleanly(run_cli(stem), "does not cover")


def test_garbled_file_fails(tmp_path):
    stem = square(tmp_path)
    text = (tmp_path / "sq.wave").read_text().splitlines()
    text[40] = text[40][:20] + "x1.3e-q" + text[40][27:]
    (tmp_path / "sq.wave").write_text("\n".join(text) + "\n")
    assert_fails_cleanly(run_cli(stem), "not numeric")


def test_cut_line_fails(tmp_path):
    stem = square(tmp_path)
    text = (tmp_path / "sq.wave").read_text().splitlines()
    text[30] = text[30].rsplit(" ", 1)[0]
    (tmp_path / "sq.wave").write_text("\n".join(text) + "\n")
    assert_fails_cleanly(run_cli(stem), "columns")


def test_missing_vector_fails(tmp_path):
    assert_fails_cleanly(run_cli(square(tmp_path), "--out", "v(nothere)"), "no vector")


def test_supply_without_power_fails(tmp_path):
    assert_fails_cleanly(run_cli(square(tmp_path, supply_w=-0.1)), "no power")


def envelope_wave(tmp_path, envelope, scale=1.0, name="w", final_ns=15.0):
    """A carrier of amplitude scale * envelope(t) on a 64-point-a-period grid, 20 ns long, 10 mA at 1.8 V."""
    times = np.arange(0, 20e-9, 1 / (F0 * 64))
    v = scale * envelope(times) * np.cos(2 * math.pi * F0 * times)
    write_wave(tmp_path / f"{name}.wave", {"time": times, "v(rfout)": v, "v(vdd)": np.full_like(times, 1.8),
                                           "i(vvdd)": np.full_like(times, -0.01)})
    (tmp_path / f"{name}.windows").write_text(f"window final {final_ns * 1e-9:.6e} 10\n")
    return tmp_path / name


TAU, RELEASE = 2e-9, 1e-9


def rising(times):
    return np.where(times > RELEASE, 1 - np.exp(-(times - RELEASE) / TAU), 0.0)


def test_wake_time_of_a_rising_envelope(tmp_path):
    """A carrier whose amplitude rises as 1 - exp(-t/tau) from a release at 1 ns is within 1 dB of its
    final level once exp(-t/tau) <= 1 - 10^(-1/20) = 0.109, at t = 2.22 tau. The extractor reports the end of
    the first whole period whose mean amplitude is within 1 dB, so it reads up to one and a half periods late."""
    found = dict(extract.figures(envelope_wave(tmp_path, rising), wake=("final", RELEASE, 3.0)))
    expected = -TAU * math.log(1 - 10 ** (-1 / 20)) * 1e9
    assert expected <= found["t_wake_ns"] <= expected + 1.5e9 / F0
    assert found["pout_final_dbm"] == pytest.approx(10 * math.log10(1 / 100 / 1e-3), abs=0.05)


def test_wake_time_to_a_window_still_rising_fails(tmp_path):
    """The final window (15 to 19.1 ns) rises by 1.3 dB across its ten periods."""
    def ramp(times):
        return rising(times) * 10 ** (1.3 / 20 * (times - 15e-9) / (10 / F0))
    with pytest.raises(extract.WaveError, match="not settled"):
        extract.figures(envelope_wave(tmp_path, ramp), wake=("final", RELEASE, 3.0))


def test_wake_time_to_a_swinging_window_fails(tmp_path):
    def swinging(times):
        return rising(times) * (1 + 0.5 * np.sin(2 * math.pi * 0.5e9 * times))
    with pytest.raises(extract.WaveError, match="not settled"):
        extract.figures(envelope_wave(tmp_path, swinging), wake=("final", RELEASE, 3.0))


def test_wake_time_to_a_dead_output_fails(tmp_path):
    """An output that settles 41 dB under the live one (-41 dBm into 50 ohm) has woken to nothing."""
    stem = envelope_wave(tmp_path, rising, scale=10 ** (-51 / 20))
    with pytest.raises(extract.WaveError, match="below 3 dBm"):
        extract.figures(stem, wake=("final", RELEASE, 3.0))


def test_efficiency_above_100_percent_fails(tmp_path):
    """The square wave gives 16.2 mW into 50 ohm; a supply of 8.1 mW would make that 200 %."""
    assert_fails_cleanly(run_cli(square(tmp_path, supply_w=0.0081)), "over 100 %")


def test_fractional_period_count_fails(tmp_path):
    stem = square(tmp_path)
    (tmp_path / "sq.windows").write_text(f"window a {2 / F0:.10e} 2.7\n")
    assert_fails_cleanly(run_cli(stem), "whole number")


def test_number_cut_at_the_end_fails(tmp_path):
    """A file cut inside its last number reads, without a check, a value of another decade."""
    stem = square(tmp_path)
    text = (tmp_path / "sq.wave").read_text()
    (tmp_path / "sq.wave").write_text(text.rstrip("\n")[:-2])
    assert_fails_cleanly(run_cli(stem), "newline")


def test_number_cut_inside_a_line_fails(tmp_path):
    """The exponent of one number lost its last digit (e-02 read as e-0): caught by wrdata's format."""
    stem = square(tmp_path)
    lines = (tmp_path / "sq.wave").read_text().splitlines()
    words = lines[25].split()
    words[3] = words[3][:-1]
    lines[25] = "  ".join(words)
    (tmp_path / "sq.wave").write_text("\n".join(lines) + "\n")
    assert_fails_cleanly(run_cli(stem), "wrdata's format")


def test_phase_is_taken_against_the_lo_in_the_same_window(tmp_path):
    """Windows starting at 1, 2.25 and 3.6 periods see the same output phase against the LO; each one's
    own start would make them 0, 90 and 216 degrees apart."""
    stem = square(tmp_path, windows=(("a", 1, 3), ("b", 2.25, 3), ("c", 3.6, 3)))
    found = dict(extract.figures(stem, ref="v(lop_s)"))
    for label in "abc":
        assert found[f"phase_{label}_deg"] == pytest.approx(SQUARE_PHASE, abs=0.5)
    inverted = dict(extract.figures(square(tmp_path, invert=True, name="inv"), ref="v(lop_s)"))
    assert inverted["phase_a_deg"] == pytest.approx(SQUARE_PHASE + 180, abs=0.5)


def test_no_phase_without_a_reference(tmp_path):
    assert not any(name.startswith("phase_") for name, _ in extract.figures(square(tmp_path)))


def supply_step_wave(tmp_path, step_w, at_ns, name="s"):
    """A steady carrier of 10 mW into 50 ohm with a supply of 100 mW that steps by step_w at at_ns."""
    times = np.arange(0, 12e-9, 1 / (F0 * 64))
    v = 1.0 * np.cos(2 * math.pi * F0 * times)
    power = np.where(times < at_ns * 1e-9, 0.1, 0.1 + step_w)
    write_wave(tmp_path / f"{name}.wave", {"time": times, "v(rfout)": v, "v(vdd)": np.full_like(times, 1.8),
                                           "i(vvdd)": -power / 1.8})
    (tmp_path / f"{name}.windows").write_text(f"window a {4 / F0:.10e} 10\n")
    return tmp_path / name


def test_steady_window_passes(tmp_path):
    """A supply step long before the window does not matter: 10 mW out of 110 mW, 9.09 %."""
    found = dict(extract.figures(supply_step_wave(tmp_path, 0.01, 0.5), steady=True))
    assert found["eff_a_pct"] == pytest.approx(100 / 11, rel=5e-3)


@pytest.mark.parametrize("step_w", [0.003, -0.003])
def test_supply_still_moving_fails_when_steady_is_asked(tmp_path, step_w):
    """The window runs from 1.63 to 5.71 ns; a 3 % supply step inside it, up or down, is caught, and the
    same wave gives figures when steady state is not asked for."""
    stem = supply_step_wave(tmp_path, step_w, 3.5)
    with pytest.raises(extract.WaveError, match="supply power differs by 3.0 %"):
        extract.figures(stem, steady=True)
    assert dict(extract.figures(stem))["pout_a_dbm"] == pytest.approx(10.0, abs=0.01)


def test_output_still_moving_fails_when_steady_is_asked(tmp_path):
    """The output rises 1.3 dB across the final window, as in the wake-up case."""
    def ramp(times):
        return rising(times) * 10 ** (1.3 / 20 * (times - 15e-9) / (10 / F0))
    with pytest.raises(extract.WaveError, match="output differs"):
        extract.figures(envelope_wave(tmp_path, ramp), steady=True)


def test_cli_takes_steady(tmp_path):
    done = run_cli(supply_step_wave(tmp_path, 0.003, 3.5), "--steady")
    assert_fails_cleanly(done, "not settled")
