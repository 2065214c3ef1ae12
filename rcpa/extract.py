"""Power and efficiency from a transient waveform: the project's one extractor.

A bench writes two files in its run folder (ngspice: `set wr_singlescale`, `set wr_vecnames`, `wrdata`):
- NAME.wave: a header of vector names, then rows of numbers, the first column time;
- NAME.windows: lines `window LABEL T0 NPERIODS`, one for each settled window to judge.

For each window, of NPERIODS whole periods of the carrier f0 from T0:
- the fundamental of the output voltage by a DFT over the window (the waveform is first put on a
  uniform grid of 1024 points a period by linear interpolation, since ngspice's steps are not uniform):
      a1 = (2/N) sum v(t) cos(w t),  b1 = (2/N) sum v(t) sin(w t),  A1 = hypot(a1, b1),
      phase = atan2(-b1, a1) (v = A1 cos(w t + phase), t counted from T0);
- with --ref, the phase of the output against that of the reference vector (the LO source) in the
  same window, so that phases of different windows compare (AM-PM);
- output power in the load, P_out = A1^2 / (2 R_L), and the fundamental's share of the output's whole
  power, A1^2 / 2 / mean(v^2) (8/pi^2 = 81.1 % for a square wave);
- supply power, the mean of v*i over the same window, P_dc = -mean(v * i) for an ngspice source whose
  current i(V) flows into its + terminal;
- efficiency P_out / P_dc.

    python3 -m rcpa.extract FOLDER/NAME [--out 'v(rfout)'] [--load 50] [--supply 'v(vdd)' 'i(vvdd)']
                            [--ref 'v(lop_s)'] [--aux lo 'v(lop_s)' 'i(vlop)'] [--f0 2.45e9]
                            [--steady] [--wake LABEL T_RELEASE MIN_DBM]

prints, for each window LABEL: pout_LABEL_dbm, fund_LABEL_pct, pdc_LABEL_mw, eff_LABEL_pct (and
pLABEL_AUX_mw), phase_LABEL_deg with --ref, and drop_LABEL_db from the first window to each later one.
With --steady every window must be steady state: its periods' output amplitudes within FLAT_DB of each
other and their supply powers within FLAT_PCT of their mean, or no figure is given (a window a few ns
after a code step still carries the supply network's recovery, which moves the efficiency by a point or
more while the output is already flat). With --wake it also prints t_wake_ns: from T_RELEASE to the end of the first LO period after which the
output's fundamental (taken period by period) stays within 1 dB of window LABEL's, the settled final
state (whose power is printed as pout_LABEL_dbm with the other windows). That window must be flat
(every period within FLAT_DB of each other) and carry at least MIN_DBM, or no wake-up time is given.
A missing, truncated, cut or garbled file, a non-integer period count, a missing vector or window, a
supply that gives no power or an efficiency above 100 % ends the run with a message on stderr and exit
code 2, before any figure is printed.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

F0 = 2.45e9
GRID = 1024
# a settled window's periods may differ by this much at most (peak to peak)
FLAT_DB = 0.2
FLAT_PCT = 2.0
NUMBER = re.compile(r"[-+]?\d\.(\d+)e[-+]\d{2,3}$")


class WaveError(Exception):
    """The waveform or window file can't be read or does not cover what was asked."""


def read_wave(path):
    """{name: array} from an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"waveform file {path} not found")
    text = path.read_text(errors="replace")
    if not text:
        raise WaveError(f"waveform file {path} is empty")
    if not text.endswith("\n"):
        raise WaveError(f"waveform file {path} does not end with a newline: its last line may be cut")
    lines = text.splitlines()
    names = lines[0].split()
    if not names or names[0].lower() != "time":
        raise WaveError(f"waveform file {path} has no header of vector names starting with 'time'")
    rows, digits = [], None
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise WaveError(f"line {number} of {path} has {len(words)} columns, the header {len(names)}")
        # wrdata writes every number with the same mantissa, so a shorter one was cut
        for word in words:
            match = NUMBER.match(word)
            if not match or len(match[1]) != (digits := digits or len(match[1])):
                raise WaveError(f"line {number} of {path} is not numeric in wrdata's format: {line.strip()[:60]}")
        values = [float(word) for word in words]
        if not all(map(math.isfinite, values)):
            raise WaveError(f"line {number} of {path} holds a value that is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise WaveError(f"waveform file {path} holds fewer than two rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveError(f"time in {path} does not increase")
    return {name.lower(): data[:, k] for k, name in enumerate(names)}


def read_windows(path):
    """[(label, t0, periods)] from a windows file."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"window file {path} not found")
    found = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if words[0] != "window" or len(words) != 4:
            raise WaveError(f"line {number} of {path} is not 'window LABEL T0 NPERIODS': {line.strip()[:60]}")
        try:
            t0 = float(words[2])
        except ValueError:
            raise WaveError(f"line {number} of {path} has no number where T0 stands") from None
        if not words[3].isdigit():
            raise WaveError(f"line {number} of {path}: NPERIODS must be a whole number, not {words[3]}")
        periods = int(words[3])
        if periods < 1 or t0 < 0:
            raise WaveError(f"line {number} of {path}: a window needs T0 >= 0 and at least one period")
        found.append((words[1], t0, periods))
    if not found:
        raise WaveError(f"window file {path} names no window")
    return found


def _vector(wave, name):
    try:
        return wave[name.lower()]
    except KeyError:
        raise WaveError(f"the waveform has no vector {name}; it has {', '.join(sorted(wave))}") from None


def _grid(wave, t0, periods, f0):
    time = wave["time"]
    t1 = t0 + periods / f0
    if time[0] > t0 or time[-1] < t1 * (1 - 1e-9):
        raise WaveError(f"the waveform runs from {time[0]:.4g} s to {time[-1]:.4g} s: it does not cover "
                        f"the window {t0:.4g} s to {t1:.4g} s (truncated?)")
    n = GRID * periods
    return time, t0 + np.arange(n) / (GRID * f0)


def fundamental(wave, name, t0, periods, f0=F0):
    """(amplitude, phase in degrees, share of the whole power in the fundamental) of one vector."""
    time, grid = _grid(wave, t0, periods, f0)
    v = np.interp(grid, time, _vector(wave, name))
    arg = 2 * math.pi * f0 * (grid - t0)
    a1 = 2 * np.mean(v * np.cos(arg))
    b1 = 2 * np.mean(v * np.sin(arg))
    amplitude = math.hypot(a1, b1)
    whole = float(np.mean(v * v))
    share = amplitude ** 2 / 2 / whole if whole > 0 else 0.0
    return amplitude, math.degrees(math.atan2(-b1, a1)), share


def mean_power(wave, volts, amps, t0, periods, f0=F0):
    """-mean(v * i) over the window: the power a source delivers (ngspice's current sense)."""
    time, grid = _grid(wave, t0, periods, f0)
    v = np.interp(grid, time, _vector(wave, volts))
    i = np.interp(grid, time, _vector(wave, amps))
    return -float(np.mean(v * i))


def period_amplitudes(wave, out, t0, periods, f0=F0):
    """The output's fundamental amplitude taken over each single period from t0."""
    return [fundamental(wave, out, t0 + k / f0, 1, f0)[0] for k in range(periods)]


def period_powers(wave, volts, amps, t0, periods, f0=F0):
    """The supply power taken over each single period from t0."""
    return [mean_power(wave, volts, amps, t0 + k / f0, 1, f0) for k in range(periods)]


def check_flat(wave, out, window, f0=F0):
    """Fail unless every period of the window carries output, all within FLAT_DB of each other."""
    label, t0, periods = window
    each = period_amplitudes(wave, out, t0, periods, f0)
    if min(each) <= 0:
        raise WaveError(f"window {label} has a period with no output")
    spread = 20 * math.log10(max(each) / min(each))
    if spread > FLAT_DB:
        raise WaveError(f"window {label} is not settled: its periods' output differs by {spread:.2f} dB (at most {FLAT_DB})")


def check_steady(wave, out, supply, window, f0=F0):
    """Fail unless the window's periods agree in output amplitude and in supply power."""
    label, t0, periods = window
    check_flat(wave, out, window, f0)
    powers = period_powers(wave, *supply, t0, periods, f0)
    mean = sum(powers) / len(powers)
    drift = 100 * (max(powers) - min(powers)) / mean if mean > 0 else float("inf")
    if drift > FLAT_PCT:
        raise WaveError(f"window {label} is not settled: its periods' supply power differs by {drift:.1f} % "
                        f"(at most {FLAT_PCT:g} %)")


def settled_level(wave, out, final, min_dbm, load, f0=F0):
    """The final window's amplitude, once shown flat and alive."""
    label, t0, periods = final
    check_flat(wave, out, final, f0)
    target = fundamental(wave, out, t0, periods, f0)[0]
    dbm = 10 * math.log10(target ** 2 / (2 * load) / 1e-3)
    if dbm < min_dbm:
        raise WaveError(f"window {label} settles at {dbm:.1f} dBm, below {min_dbm:g} dBm: no wake-up to time")
    return target


def wake_time(wave, out, t_release, final, min_dbm, load=50.0, f0=F0, tolerance_db=1.0):
    """Seconds from t_release to the end of the first period after which every period's fundamental
    amplitude lies within tolerance_db of the final window's (label, t0, periods)."""
    target = settled_level(wave, out, final, min_dbm, load, f0)
    low, high = target * 10 ** (-tolerance_db / 20), target * 10 ** (tolerance_db / 20)
    count = int(math.floor((final[1] - t_release) * f0 + 1e-9))
    if count < 1:
        raise WaveError("the final window starts before one period after the release")
    settled_from = None
    for k, amplitude in enumerate(period_amplitudes(wave, out, t_release, count, f0)):
        if low <= amplitude <= high:
            settled_from = k if settled_from is None else settled_from
        else:
            settled_from = None
    if settled_from is None:
        raise WaveError(f"the output is not within {tolerance_db} dB of its final level before the final window")
    return (settled_from + 1) / f0


def figures(stem, out="v(rfout)", load=50.0, supply=("v(vdd)", "i(vvdd)"), aux=(), f0=F0, wake=None, ref=None,
            steady=False):
    """[(name, value)] for every window of STEM.wave / STEM.windows. With ref, each window's output phase
    against that vector's in the same window. With wake = (LABEL, T_RELEASE, MIN_DBM), also t_wake_ns,
    the wake-up time to window LABEL (whose pout_LABEL_dbm is among the window figures). With steady,
    every window must be steady state first."""
    wave = read_wave(f"{stem}.wave")
    windows = read_windows(f"{stem}.windows")
    if steady:
        for window in windows:
            check_steady(wave, out, supply, window, f0)
    found, first = [], None
    for label, t0, periods in windows:
        amplitude, phase, share = fundamental(wave, out, t0, periods, f0)
        pout = amplitude ** 2 / (2 * load)
        pdc = mean_power(wave, *supply, t0, periods, f0)
        if pdc <= 0:
            raise WaveError(f"window {label}: the supply {supply[0]}, {supply[1]} gives {pdc:.4g} W, no power")
        if pout <= 0:
            raise WaveError(f"window {label}: no output at {f0:.4g} Hz on {out}")
        if pout > pdc:
            raise WaveError(f"window {label}: {1e3 * pout:.4g} mW out of {1e3 * pdc:.4g} mW drawn, over 100 %")
        dbm = 10 * math.log10(pout / 1e-3)
        found += [(f"pout_{label}_dbm", dbm), (f"fund_{label}_pct", 100 * share),
                  (f"pdc_{label}_mw", 1e3 * pdc), (f"eff_{label}_pct", 100 * pout / pdc)]
        if ref:
            against = phase - fundamental(wave, ref, t0, periods, f0)[1]
            found.append((f"phase_{label}_deg", (against + 180) % 360 - 180))
        for name, volts, amps in aux:
            found.append((f"p{label}_{name}_mw", 1e3 * mean_power(wave, volts, amps, t0, periods, f0)))
        if first is None:
            first = dbm
        else:
            found.append((f"drop_{label}_db", first - dbm))
    if wake:
        label, t_release, min_dbm = wake
        final = next((w for w in windows if w[0] == label), None)
        if final is None:
            raise WaveError(f"no window {label} in {stem}.windows")
        found.append(("t_wake_ns", 1e9 * wake_time(wave, out, t_release, final, min_dbm, load, f0)))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="power and efficiency of a bench's settled windows")
    parser.add_argument("stem", help="FOLDER/NAME of NAME.wave and NAME.windows")
    parser.add_argument("--out", default="v(rfout)", help="the output voltage vector")
    parser.add_argument("--load", type=float, default=50.0, help="the load resistance, ohm")
    parser.add_argument("--supply", nargs=2, default=["v(vdd)", "i(vvdd)"], metavar=("V", "I"))
    parser.add_argument("--ref", help="the phase reference (the LO source's voltage)")
    parser.add_argument("--aux", nargs=3, action="append", default=[], metavar=("NAME", "V", "I"))
    parser.add_argument("--f0", type=float, default=F0)
    parser.add_argument("--steady", action="store_true",
                        help="every window must be steady state in output and supply power")
    parser.add_argument("--wake", nargs=3, metavar=("LABEL", "T_RELEASE", "MIN_DBM"),
                        help="wake-up time to window LABEL, which must settle at MIN_DBM or more")
    args = parser.parse_args(argv)
    try:
        wake = (args.wake[0], float(args.wake[1]), float(args.wake[2])) if args.wake else None
        found = figures(args.stem, args.out, args.load, tuple(args.supply), args.aux, args.f0, wake, args.ref,
                        args.steady)
    except (WaveError, ValueError) as error:
        print(f"extract: error: {error}", file=sys.stderr)
        return 2
    for name, value in found:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
