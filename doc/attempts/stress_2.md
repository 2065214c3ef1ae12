# Stress attempt 2: wider output devices

## What was tried

With network B in place, a scratch copy of the cells (not committed) doubled the output devices
(NMOS 26 um, PMOS 72 um) and the last stages of both gate drivers (PMOS-gate driver 8 / 28 um, NMOS-gate
driver 7 / 10 um, the stages before them 1.5 times), so that the edges stay as they were. The section
bench ran at ff_hot with its last state at m = 2.

## Figures

Section bench at ff_hot, schematic (limit 2.08 V):

| | m8 | m4 | m2 | open switch m8 / m4 / m2 | section power m8, ff_hot / tt |
|---|---|---|---|---|---|
| B, cells as drawn | 2.047 | 2.139 | 2.168 | 2.119 / 2.227 / 2.245 | 34.5 / 26.4 mW |
| B, output devices twice as wide | 1.983 | 2.030 | 2.084 | 1.995 / 2.079 / 2.138 | 56.0 / 40.8 mW |

The best figure is 2.084 V on a device and 2.138 V across the open switch, both at m = 2.

## Why it fails

Halving R_on halves the overshoot in every state that is not current-limited, which brings m8 and m4
within 2.08 V, but m = 2 is still over, and it would take about three times the width to clear it. The
cost is in the drivers: at tt the section draws 14.4 mW more at m8 (40.8 against 26.4 mW) for 0.17 dB
more output, about 58 mW more with four sections on. With F the macro drew 143.9 mW at code 31 (codes,
tt), so the supply power at peak would reach about 202 mW against its 200 mW row, and the efficiency
at peak would fall from 24.7 % to about 18 %, under the 20 % row. The binding rows are not given up
for the stress, so the width stays.
