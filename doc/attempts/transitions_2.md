# Transitions attempt 2: the least pull-down, and the closing edge held

## What was tried

A scratch copy of the cells (not committed) took XSG4N to the kit's least width, 0.42 um, and
narrowed XSG3N, which drives the closing edge, from 3 to 2.2 um for the smaller load on sw_3. Run as
in attempt 1: scratch copy of the transitions deck, part 1 at ff_hot, schematic.

## Figures

| interval | XSG4N 1 um, XSG3N 3 um | XSG4N 0.42 um, XSG3N 2.2 um |
|---|---|---|
| 5.9-7.0 ns (S3 end A) | 2.105 | 2.102 |
| 15.9-17.0 ns (S0, S1 turn on) | 2.072 | 2.020 |
| 22.0-25.5 ns (code 7) | 2.218 | 2.216 |
| SWG at mid-rail after OFFI falls | 490-500 ps | 990-1000 ps |
| highest SWG | 2.046 V | 2.250 V |
| switch closing, OFFI to SWG at mid-rail | 147 ps | 153 ps |

## Why it was not kept

The turn-on reads 50 mV lower, but a 0.42 um pull-down no longer holds SWG against the ends' edges:
through the switch's gate-drain capacitance each rising end lifts SWG, up to 2.25 V while XSG4N
conducts, so XSG4N would see 2.25 V drain to source, over the 2.08 V budget, and XSG4P's drain would
sit about 0.3 V above VDDI. The transitions bench does not measure SWG, so its figure does
not show this. The S3 step at 6.49 ns and the code-7 state do not move. The 2.2 um XSG3N recovered 6
of the 15 ps that the closing edge lost.
