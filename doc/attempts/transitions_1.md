# Transitions attempt 1: a weak opening pull-down in the switch driver

## What was tried

At a section's turn-on the switch across its primary opened 171 ps after OFFI fell (SWG at
mid-rail, ff_hot), before the cells' first edges (310-520 ps after OFFI, by the LO's phase). The
primary of an off section carries the loop current that the running sections induce; with the switch
open, the first end whose NMOS turns off has no path for it but the NMOS body diode, and the end fell
to -0.71 V. A scratch copy of the cells (not committed) narrowed the last stage's pull-down XSG4N,
which opens the switch, from 10 um to 1 um and left the rest of the driver as it was. Both runs are
scratch copies of the transitions deck, part 1 at ff_hot, schematic, with the section nodes saved.

## Figures

Transitions part 1 at ff_hot, schematic, worst thin-oxide voltage by interval (limit 2.08 V):

| interval | event | XSG4N 10 um | XSG4N 1 um |
|---|---|---|---|
| 5.9-7.0 ns | 0 to 31: S0-S2 turn on, S3 from one cell to eight | 2.215 (S0-S2 end B) | 2.105 (S3 end A) |
| 7.0-10.9 ns | code 31 | 1.967 | 1.967 |
| 10.9-15.9 ns | 31 to 15 and code 15 | 2.030 | 2.027 |
| 15.9-17.0 ns | 15 to 31: S0, S1 turn on | 2.609 (S0, S1 end A at -0.71 V) | 2.072 |
| 20.9-22.0 ns | 31 to 7 | 2.167 (S3) | 2.166 (S3) |
| 22.0-25.5 ns | code 7, S3 alone with eight cells | 2.214 | 2.218 |

SWG reaches mid-rail 490-500 ps after OFFI instead of 171 ps, and is still at 1.34 V at the first
edge at 16.26 ns. The switch now closes 147 ps after OFFI rises against 162 ps (OFFI and SWG at
mid-rail, same runs): XSG3 drives 26 um of gate instead of 35.

## What is left

Both turn-on events come within 2.08 V for the turning-on sections. Part 1 is then set by the code-7
state, S3 alone with eight cells (2.218 V): that is the single-section steady state of the section
bench (recorded in stress_1 to stress_3) and no switch timing changes it. Two costs remain: the
closing edge moved 15 ps earlier, and S3's step from one cell to eight at 6.49 ns reads 2.105 V
against 2.067 V, since S0-S2's primaries stay partly shorted while S3 grows and S3 sees a load close
to the single-section one a few periods longer.
