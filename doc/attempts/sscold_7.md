# ss_cold attempt 7: lighter turn-off drivers in pa_core

## What was tried

The fronts drew 32 mW of the macro's 156 mW at tt (code_point, schematic, supply split by 0 V
sources in a scratch copy), more than the 41 mW of pa_core's gate drivers that they feed, because
each end's two drivers present 45 um of gate for 49 um of output devices. Lighter turn-off devices
(the PMOS-gate pull-up XDPP and the NMOS-gate pull-down XDNN) cut that load and let the fronts swing
further at the slow corners. Each set below was drawn, extracted and run with S1 on low-Vt devices
(section at ff_hot and ss_cold, codes where given; pa_core sizes XDPN / XDPP / XDNN / XDNP in um;
"+F+S" marks fronts and section drivers 1.3 times wider, as landed in attempt 6).

## Figures

| pa_core | gap min / max at ff_hot, ps | crowbar at ff_hot, fC | stress_m8, V | gap min / max at ss_cold, ps | codes pout_peak tt / ss_hot / ss_cold, dBm | eff_peak tt, % |
|---|---|---|---|---|---|---|
| 3.5 / 19.5 / 15.7 / 6.6 (design) | 3.9 / 8.7 | 0.27 | 2.081 | 22.0 / 23.1 | | |
| 3.5 / 11 / 7.5 / 6.6 | -23.4 / -15.0 | 6.77 | 2.097 | -10.2 / -3.9 | 15.69 / - / 12.61 | 22.46 |
| 3.5 / 15 / 12 / 6.6 | -5.3 / -4.3 | 0.97 | | 5.0 / 9.7 | | |
| 3.5 / 17 / 13.5 / 6.6 | -0.2 / 1.1 | 0.42 | 2.092 | 12.6 / 16.1 | 15.47 / 8.91 / 9.80 | 20.77 |
| 3 / 15 / 12 / 5.5 | 1.3 / 2.6 | 0.38 | | 19.4 / 25.1 | | |
| 2.5 / 13 / 9 / 4.4 | -4.1 / 5.5 | 0.34 | | 27.9 / 36.9 | | |
| 3.5 / 15 / 12 / 6.6 +F+S | -3.4 / -3.4 | 0.77 | 2.096 | 8.7 / 9.4 | 15.56 / 12.60 / 12.88 | 20.65 |
| 3.5 / 17 / 13.5 / 6.6 +F+S | 0.7 / 2.6 | 0.50 | 2.090 | 14.4 / 15.0 | | |
| 3.5 / 19.5 / 15.7 / 6.6 +F+S | 3.5 / 11.1 | 0.19 | 2.077 | 20.7 / 25.3 | 15.38 / 11.24 / 8.96 | 19.23 |

A front GN of 6.5 / 2.4 um with section drivers 1.5 times wider on the 15 / 12 um set gave 13.21 dBm at
ss_hot, but an overlap of 19.2 ps at ff_hot (2.1 fC) and 19.5 % at tt.

## What is left

Every set light enough to help the slow corners lets the ends overlap at ff_hot and lifts stress_m8
over 2.08 V, two rows that the design meets. The gap shrinks from ss_cold to ff_hot because the PMOS
turns on at 29 % of PG's fall at ff_hot and at 61 % at ss_cold (VDD - |Vtp| against the swing, table
vth), and a weaker driver stretches that fall; the NMOS side mirrors it. The worst stress term at m = 8
is the switch gate, which the 1 um opening pull-down lets dip to -0.06 V against a drain at 2.02 V;
a keeper on SWG would decouple that row from the drivers. Not taken: the turn-off drivers stay at 19.5 /
15.7 um.
