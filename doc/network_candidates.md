# Output network candidates

We re-chose the transformer (L_p, L_s, k, C_t and a DC-blocking C_b in each primary) against the
binding rows and the thin-oxide stress budget. Q = 10 on every winding and k <= 0.8 hold throughout,
the primary switch stays between PA and PB, and no candidate resonates a primary. Every candidate has
its phasor estimate (`python3 -m rcpa.network --candidates`) and its section bench on transistors
(schematic). The chosen network is F, now in cells/xfmr4.spice.

## Candidates and phasor estimate

The estimate sums the odd harmonics of the square-wave drive up to the 15th, with the cells' source
resistance at 1.55 times the static table value and a driver overhead fitted to the codes bench at
tt. "N = 1 current" is the primary current at the switching instant with one section on and four
cells active, ff_hot.

| | L_p nH | L_s nH | n | k | C_t pF | C_b pF | pout tt / ss_hot dBm | drop tt / worst dB | eff tt / ss_hot % | eff code 15 worst % | N = 1 current mA |
|---|---|---|---|---|---|---|---|---|---|---|---|
| A (first cut) | 6 | 1.5 | 0.5 | 0.75 | 1.0 | | 15.75 / 14.35 | 5.42 / 5.29 | 25.4 / 22.4 | 14.0 | 21.4 |
| B | 10 | 2.5 | 0.5 | 0.8 | 0.85 | | 15.33 / 13.93 | 5.32 / 5.16 | 24.1 / 21.6 | 14.7 | 14.4 |
| C | 8 | 2.0 | 0.5 | 0.8 | 1.05 | 1.75 | 16.31 / 14.80 | 5.27 / 5.09 | 26.7 / 23.5 | 15.9 | 18.6 |
| D | 8 | 2.0 | 0.5 | 0.8 | 1.05 | | 15.78 / 14.30 | 5.29 / 5.14 | 25.3 / 22.3 | 15.2 | 17.2 |
| E | 13 | 2.6 | 0.45 | 0.8 | 0.75 | | 14.49 / 13.31 | 5.47 / 5.31 | 22.6 / 20.9 | 13.5 | 11.6 |
| F (chosen) | 10 | 2.0 | 0.45 | 0.8 | 1.0 | 3.0 | 15.51 / 14.16 | 5.38 / 5.23 | 25.5 / 23.0 | 15.2 | 15.4 |

## Section bench (transistors, schematic)

Stress is the bench's own figure, the worst of v(PA), v(PB), VDDI - v(PA) and VDDI - v(PB) in each
state. The bench does not print the voltage across the open switch, so |v(PA) - v(PB)| was taken from
the same runs' waveforms (scratch copies of the deck that also write PA, PB and the primary current).
The state m = 2 comes from a scratch copy whose last state keeps cell 1 on. Limit: 2.08 V at ff_hot.

| | ff_hot stress m8 / m4 / m1 V | ff_hot open switch m8 / m4 V | ff_hot m = 2 stress / switch V | ff_hot primary current at switching m8 / m4 mA | tt stress m8 / m4 V | tt open switch m8 / m4 V | tt pout m8 dBm |
|---|---|---|---|---|---|---|---|
| A | 2.255 / 2.426 / 1.915 | 2.356 / 2.581 | 2.281 / 2.241 | 26.9 / 23.5 | 2.131 / 2.236 | 2.439 / 2.634 | 5.24 |
| B | 2.047 / 2.139 / 1.991 | 2.119 / 2.227 | 2.168 / 2.245 | 16.2 / 14.8 | 1.863 / 1.922 | 1.928 / 2.026 | 4.76 |
| C | 2.203 / 2.321 / 1.896 | 2.267 / 2.386 | not run | 25.0 / 21.2 | 2.000 / 2.064 | 2.188 / 2.307 | 6.09 |
| D | 2.113 / 2.238 / not run | 2.180 / 2.334 | 2.229 / 2.278 | 20.3 / 18.3 | 1.923 / 2.022 | 2.039 / 2.232 | 5.37 |
| E | 2.020 / 2.078 / not run | 2.062 / 2.162 | 2.122 / 2.209 | 12.4 / 11.6 | 1.843 / 1.883 | 1.891 / 1.954 | 3.58 |
| F | 2.073 / 2.175 / 1.975 | 2.152 / 2.271 | 2.197 / 2.259 | 18.0 / 16.3 | 1.882 / 1.955 | 1.966 / 2.092 | 4.88 |
| B, output devices twice as wide (scratch cell) | 1.983 / 2.030 / not run | 1.995 / 2.079 | 2.084 / 2.138 | 16.4 / 15.4 | 1.810 / 1.854 | 1.835 / 1.889 | 4.93 |

## Whole macro, codes bench at tt (schematic)

| | pout code 31 dBm | eff code 31 % | eff code 15 % | supply code 31 mW | drop 31 to 15 dB |
|---|---|---|---|---|---|
| A (sign-off run of the first cut) | 15.7 | 25.4 | 17.6 | 147 | 5.24 |
| B | 15.31 | 23.5 | 17.5 | 144.6 | 5.22 |
| F | 15.50 | 24.7 | 17.6 | 143.9 | 5.28 |

Two partial codes with more than one section on were run in the whole macro at ff_hot (code_point
deck in a scratch copy that also writes the primary ends): code 24 on A gave at most 2.045 V on a device
and 1.99 V across an open switch, code 9 on F 2.045 V and 2.002 V, both within 2.08 V.

## Choice

F keeps the binding rows where A had them and lowers the single-section stress with four and eight
cells by 0.18-0.31 V (2.426 to 2.175 V on a device and 2.581 to 2.271 V across the open switch at m4,
ff_hot). At m = 2 it stays near 2.2 V, as in every candidate. At tt it draws 3 mW less at code 31,
gives 0.2 dB less peak power and 0.7 points less efficiency, and its 31-to-15 drop is 0.04 dB larger.
C_b also removes the DC path through a primary when the LO stops, so a section no longer holds about
60 mA through its winding until LO_OK falls. B and E lower the stress further but give up 0.2 and
0.9 dB of peak power at ss_hot in the estimate, and E would leave 13 dBm with no margin for the drawn
core's wiring. C and D keep more power but less of the stress reduction.

No candidate meets the stress budget with the binding rows. The states that fail are those with
one section on and two to eight cells active (codes 1 to 7, the section bench's states), where the section sees its own primary
almost alone and the load is 65-75 deg inductive in every candidate. The analysis and the three
attempts are in doc/attempts/stress_1.md, stress_2.md and stress_3.md.

Nor does any candidate reach the 0.3 dB margin on the drop. In the estimate the drop is set mostly by
the cells' source resistance against the off-state resistance ("Digitally-scalable Transformer-combining
Power Amplifier Techniques", section 5.4.2, equations 5.13 to 5.17: exactly 6 dB needs r_sw = 2 r_on). The network moves it by at most 0.3 dB, and only by costing
efficiency at code 15.
