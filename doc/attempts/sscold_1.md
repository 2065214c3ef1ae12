# ss_cold attempt 1: stronger pull-ups in the cell fronts alone

## What was tried

At ss_cold GPA0 rose only to 1.32 V and GNA0 to 0.95 V in the section bench (extracted core), so PG
fell only to 0.196 V and the output PMOS was on for 145 ps against the NMOS' 211 ps. A scratch copy
of the cells widened the fronts' two clock pull-ups 1.5 times (XGPPA/B 5.1 to 7.6 um, XGNPA/B 3.3 to
5 um), their rail drivers to match (XRPP 20.4 to 30 um, XRTP 14.5 to 22 um) and the two top rails'
decoupling to 254 fF (XCPR, XCTR 8 x 4 um), with the section driver and the LO buffer as committed.

## Figures

Section bench, ss_cold, extracted core (scratch copy of the bench with the front's nodes saved),
8.0-8.8 ns:

| node | committed cells | attempt 1 |
|---|---|---|
| CKS high level | 1.546 V | 1.448 V |
| GPA0 swing | 0.07-1.32 V | 0.37-1.63 V |
| GNA0 swing | 0.10-0.95 V | 0.73-1.52 V |
| PG, NG of cell 0 end A | 0.16-1.71 V, 0.08-1.59 V | stuck near 0 V |

The bench printed no figure: the output gates never crossed their thresholds, so 129 measures failed.

## What is left

CKS carries 16 um more of gate and the section driver, unchanged, no longer lifts it to the rail
within the half period; the fronts' NMOS pull-downs (1.5 and 1.25 um) then cannot take GPA and GNA
down against pull-ups that CKS leaves partly on, and both output gates sit low: every end is held
high. A front's pull-up can only grow with its pull-down and with the section driver that switches
it (attempt 2).
