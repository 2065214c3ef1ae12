# ss_cold attempt 3: S3's PMOS sets CK's duty at ss_cold

## What was tried

Attempt 2 left CK high for 170 ps of the 408 ps period at ss_cold. On top of attempt 2's cells, a
scratch copy narrowed the LO buffer's S3 PMOS (XP3P, XP3N), so that WP rises later and CK falls
later: 15.6 um (attempt 2), 14, 12, 10.5 and 8.4 um against S3's 7.8 um NMOS.

## Figures

Section bench, ss_cold, extracted core (scratch copy of the bench with the front's nodes saved):

| S3 PMOS | CK high, mid-rail | on_time_ps (PMOS / NMOS) | gap_min / gap_max, ps | gate_swing_v | duty A / B, % |
|---|---|---|---|---|---|
| 15.6 um | 170 ps | 140.4 (140.4 / 223.1) | 16.7 / 20.1 | 0.057 | |
| 14 um | 185 ps | 173.1 (173.1 / 180.0) | 23.2 / 28.6 | 0.006 | 47.3 / 48.3 |
| 12 um | 212 ps | 119.4 | 67.8 / 95.5 | 1.01 | |
| 10.5 um | CKS peaks at 1.27 V | no figure (129 measures failed) | | | |
| 8.4 um | CK stays above 0.47 V | no figure (135 measures failed) | | | |

Codes, ss_cold, extracted core, with S3's PMOS at 14 um (the committed cells in brackets, same bench
and corner): pout_peak 4.99 dBm (4.72), eff_peak 3.97 % (4.27), eff_6db 8.33 % (6.18), function
-1.12 dB (0.73), pout at code 7 3.44 dBm (1.92), supply 79.4 mW at code 31 (69.5). The section's
supply power in the section bench at ss_cold rose from 19.8 to 23.9 mW with eight cells on.
Neither tt nor ff_hot was run with these cells.

## What is left

S3 at 14 um balances the output devices' on-times in the section bench at ss_cold (173 / 180 ps),
but the gaps open to 23-29 ps and the macro still does not amplify. In the committed cells' codes
run at ss_cold (nodes of S0 saved, scratch copy of the deck), CK's duty drifts from about 52 % high
at 8.5 ns to 46 % at 20 ns while S1's self-bias settles; with CKS high for under 100 ps, GPA0 and
GNA0 swing only between 0.6 and 1.5 V, PG of S0 end A stays low while its end is held high, and the
primary carries 1.2-1.4 V of mean difference between its ends from 8.5 to 9.5 ns. The clock chain's
duty at ss_cold moves by about 12 ps per um of S3's PMOS: a chain that needs its input's duty within
a few per cent does not survive the LO buffer's start. The section's supply power also rises by a
fifth, which the efficiency margin at tt (22.7 % against 20 %) cannot carry on four sections.
