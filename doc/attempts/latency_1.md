# Latency attempt 1: a stronger LO buffer output

## What was tried

The LO buffer's S3 from 4 / 8 um to 6 / 12 um and S4 from 12 / 30 um to 18 / 45 um, so that CK and
CKB, each loaded by four section-driver inputs of 26 fF and about 100 fF of wire and detector, swing
faster. Section bench at tt on the extracted core, per-end cell fronts, scratch copy of
cells/lo_buffer.spice.

## Figures

| | latency | LO source to CK | PG on | PG off | NG on | NG off |
|---|---|---|---|---|---|---|
| as built | 419.7 ps | 192.8 ps | 406.4 | 386.7 | 419.7 | 374.2 |
| S3, S4 1.5 times | 413.0 ps | 192.6 ps | 401.3 | 379.9 | 413.0 | 369.8 |

The row (at most 350 ps at tt) is missed by 63 ps.

## Why it fails

The delay to CK's mid-rail crossing did not move: it is set by the self-biased first stage, whose
input swings only about 0.55 V around its trip point, and by S2. A faster CK edge saved 7 ps in the
section driver's input. The LO buffer's output stage is not where the time goes.
