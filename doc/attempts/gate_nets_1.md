# Gate-net wiring attempt 1: the end rows redrawn

The architecture budgets at most 4 fF of extracted wiring on each PMOS-gate net and 3 fF on each
NMOS-gate net of the drawn core (Margins at every corner, item 1; design review TR-2); the landed
core had 10.4 and 7.0 fF.

## What was tried

Scratch copies of layout/pa_core.py, each extracted with the sign-off's own Magic script (flattened,
capacitance only, no threshold) and read net by net; then the chosen drawing in the committed script,
read by `python3 -m rcpa.gate_nets` (make extract).

1. Ablations on the landed drawing, to find where the wiring is: the PG track removed (the net
   splits into the output's gate side and the driver's drain stripes); the output's drains stopped
   short of the gap; one gate contact on the output's bars instead of six.
2. Both driver orders, each with the drivers' spare columns removed, single-device drain stripes that
   stop at their own track, and the output's drains meeting on their plates instead of across the gap.
3. Gate contacts on every second source of the output's bars, and the plates 0.5 um from the tracks.

## Figures

Per net, the worst of the sixteen ends, fF (scratch extractions; the last row is make extract on the
committed drawing with the re-tuned drivers):

| drawing | PG | of it to PA | NG | of it to PA |
|---|---|---|---|---|
| landed | 10.43 | 1.90 | 7.03 | 0.70 |
| PG track removed: output's gate side alone | 3.89 | 1.41 | | |
| the same, output drains short of the gap | 3.45 | 0.93 | | |
| the same, one gate contact a bar | 2.73 | 0.74 | | |
| PG track removed: each of the PMOS-gate driver's drain stripes | 1.38, 1.40, 2.32 | 0 | | |
| order NMOS-gate driver outside, tight columns, drains on plates | 9.12 | 1.34 | 7.24 | 0.42 |
| order PMOS-gate driver outside, tight columns, drains on plates | 9.52 | 1.32 | 6.80 | 0.45 |
| the same, plates 0.5 um from the tracks (the old driver widths) | 9.45 | 1.19 | 6.77 | 0.41 |
| the same, contacts on every second source | 9.26 | 1.18 | 6.66 | 0.41 |
| committed: drivers 3.0 / 18 / 17 / 6.8 um (make extract) | 9.04 | 1.19 | 7.34 | 0.41 |

Each drain stripe of the PMOS-gate driver's 3.25 um fingers carries 1.1 fF to the VDDI source
stripes beside it, in li and met1 at the contacted pitch; with li-only drains (no met1 over the
diffusion) the PG net read 8.31 fF, 2.1 fF less, but a 3.25 um li stripe adds about 80 ohm a drain
stripe, which Magic's capacitance-only extraction does not show, so that drawing was not taken.

The core bench (signoff/pa_core.toml, ss_cold) with every capacitor on the 32 gate nets deleted from
the extraction (scratch copy of the run's netlist) gives 9.85 dBm, against 9.53 with them and 9.93
on the schematic.

## Why it fails

The wiring of a gate net is mostly inside its own devices' drawing, not between them: the output's
gate bars, fingers and contacts (2.7-3.5 fF on PG) and the driver's drain stripes beside their
source stripes (about 1.1 fF a 3.25 um stripe, 4.4 fF for the PMOS-gate driver) sum to about 7.5 fF
with no track at all. Abutting the drivers takes off only the track (about 1 fF) and the PA stripes
that crossed the gap (0.7 fF of PG's coupling to PA). The output's gate side alone is 2.7-3.5 fF,
so 4 fF would leave 0.5-1.3 fF for the driver and its track: a PMOS-gate driver of a quarter of its
width or less, or drains without met1, whose resistance the extraction does not see.

## What is left

The budget stays open in signoff/pending (gate_net_wiring). The drawing as committed is kept because
it lowers the coupling to PA, which the output's swing multiplies, and lets the drivers be re-tuned
(design notes, drawn core, items 5 and 6).
