# ss_cold attempt 6: the LO buffer's supply sensitivity, then wider fronts and section drivers

## What was tried

Scratch copies of code_point at ss_cold that also write the clock chain's nodes showed that the slow
corners were chaotic rather than merely slow. Once the sections ran, CK's high time wandered between
154 and 254 ps from period to period although the LO was clean, and the ends switched in some periods
and not in others. The LO buffer's S1 idles in weak inversion at ss_cold (VDD below Vtn + |Vtp|), so
its edges follow VDDI almost exponentially, and the sections' irregular current moved VDDI by about
20 mV. Four diagnostic copies separated the causes (schematic core, pa_core's turn-off drivers at
13 / 9 um):

| copy | code_point at ss_cold, dBm | efficiency, % |
|---|---|---|
| LO buffer on VDDI | 8.41 | 8.7 |
| LO buffer on an ideal 1.581 V source | 13.10 | 21.4 |
| LO buffer behind 4 ohm and 50 pF, 10 ohm and 30 pF, 20 ohm and 20 pF | 6.97, 1.77, 0.39 | 7.4, 2.9, 2.9 |
| LO buffer behind 2 ohm and 500 pF | 10.92 | 13.4 |
| S1 on low-Vt devices, LO buffer on VDDI | 14.21 | 24.7 |

With S1 on low-Vt devices CK's high time settles to 184 ps and stays within 1 ps. The base sizes with
a clean LO buffer were still dead at ss_cold (-32.6 dBm): GN reached only 0.81 V, so the NMOS-gate
driver never switched. Each front drives 27 to 37 fF at fanout 4 to 5 with PMOS pull-ups, and at
ss_cold a PMOS carries 83 uA/um against the NMOS' 349 uA/um at |VGS| = 1.6 V (table gmid).

The landed change: S1 on low-Vt devices, and cell fronts and section drivers 1.3 times wider with
their ratios kept (GP 6.63 / 1.95 um, GN 4.29 / 1.625 um, clock inverters 21.7 / 8.45 um). Wider
fronts alone left CKS too slow (7.1 dBm at ss_cold).

## Figures

`make corners` of 2026-12-20 (signoff run --only spec, extracted core), against the same run before
this change:

| figure | row | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| pout_peak, dBm | >= 13 | 15.38 (15.24) | 11.24 (8.11) | 9.02 (5.61) | 16.25 (16.29) |
| eff_peak, % | >= 20 | 19.57 (19.39) | 12.22 (7.71) | 9.17 (5.36) | 18.06 (18.66) |
| eff_6db, % | >= 12 | 13.68 (15.6) | 12.17 (12.55) | 12.07 (6.53) | 12.17 (12.99) |
| function, dB | 5-7 | 5.25 (5.13) | 2.73 (-0.21) | 1.30 (1.66) | 5.45 (5.48) |

Section rows: crowbar 0.191 fC at ff_hot (0.288 before), gate swing 0.056 V at ss_cold (0.20), on-time
148.0 ps (143.7) and gap 20.8 / 25.3 ps (15.7 / 25.6) at ss_cold, stress_m8 2.077 V at ff_hot.

## What is left

Code 31 still compresses at the slow corners: GN reaches 1.1 to 1.3 V at ss_hot, and the duty drift of
S1's self-bias (time constant about 5.6 ns) after all four sections start moves the ends' duty by about 20 %
over the codes bench's first window. The margin is thin: a copy with lighter turn-off drivers gave
12.0 dBm at ss_cold and 13.7 dBm with VDD at 1.66 V. A header 1.5 times wider raised code 31 by
0.6 to 1.1 dB (11.82 dBm at ss_hot, 10.03 at ss_cold). Attempt 7 covers the turn-off drivers.
