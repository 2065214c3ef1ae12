# Transitions attempt 3: the chosen driver, XSG4N 1 um and XSG3N 1.9 um

## What was changed

cells/pa_core.spice: the opening pull-down XSG4N 10 um to 1 um (attempt 1), and XSG3N 3 um to 1.9 um,
which brings the closing edge back to where it was (attempt 1 moved it 15 ps earlier). XSG3N was
chosen on the section bench at tt, schematic: switch_delay_ps 196.4 with 3 um on the old load, then
188.8, 204.8 and 194.1 ps with 2.2, 1.5 and 1.9 um. layout/pa_core.py takes the new widths; the
stages keep their columns, so nothing else moves.

## Figures

Transitions, schematic, worst thin-oxide voltage (limit 2.08 V). The chosen design's totals are
sign-off sims (`signoff sim ... transitions --corner C --at part=P --schematic`); the intervals, the
old design's figures at ss_cold and in part 2, and every row marked scratch come from scratch copies
of the same deck with the section nodes saved.

| run | old driver | chosen driver | where the chosen driver's worst is |
|---|---|---|---|
| part 1, ff_hot | 2.609 (sign-off sim) | 2.214 (sign-off sim) | code 7: S3 alone with eight cells, 22.19 ns |
| part 1, ss_cold | 2.361 (scratch) | 2.335 (sign-off sim) | S2, S3 end B at 17.82 ns, 1.46 ns after S0, S1 turn on |
| part 2, ff_hot | 2.625 (scratch) | 2.190 (sign-off sim) | S3 end A at 6.48 ns, S3 from one cell to eight |

By event (scratch runs):

| event | old driver | chosen driver |
|---|---|---|
| part 1 ff_hot, S0, S1 turn on at 15.9 ns | 2.609 (end at -0.71 V) | end at -0.18 V (sign-off sim); 2.072 on attempt 1's circuit |
| part 2 ff_hot, S1 turns on at 15.9 ns | 2.612 | 2.073 |
| part 2 ff_hot, S0 turns on at 20.9 ns (first edge 271 ps after OFFI) | 2.625 | 2.118 |
| part 2 ff_hot, S3 one cell to eight at 6.48 ns | 2.140 | 2.190 |
| part 1 ss_cold, 31 to 7 at 22.0 ns (S3, 1.4 ns later) | 2.088 | 2.228 |

Section bench at tt, schematic (sign-off sim), old driver against chosen: section_roff 5.866 /
5.867 ohm, on-time 178.5 / 178.6 ps, gap 11.6 / 11.6 and 15.7 / 15.7 ps, crowbar 0.0056 / 0.0055 fC,
gate swing 0 / 0 V, latency 414.1 / 414.2 ps, stress m8 2.047 / 2.047, m4 2.287 / 2.288, m1 1.879 /
1.878, off 1.807 / 1.807 V, switch closing 196.4 / 194.1 ps after OFFI. stress_off at ff_hot was not
rerun.

## Why the row is still not met

At ff_hot the turn-on of a section no longer drives an end through its NMOS body diode: where the
old driver let an end fall to -0.71 V, the turning-on ends now reach -0.18 to -0.22 V. What remains
above 2.08 V:

- The code-7 state at ff_hot (2.21 V) is one section running alone, the section bench's
  single-section state (stress_1 to stress_3).
- At ss_cold the worst (2.34 V, old driver 2.36 V) is in the sections that are already running,
  1.5 ns after two more turn on. The switch of a turning-on section is fully open by then (SWG at
  mid-rail 530 ps after OFFI).
- S3's step from one cell to eight at 6.48 ns reads 50 mV higher than before (2.19 V at ff_hot in
  part 2): the turning-on sections' primaries are partly shorted a few periods longer, so S3 sees a load closer to
  the single-section one while it grows. A single section's steady state at m = 4 already
  reads 2.29 V at tt (section bench).
- After 31 to 7 at ss_cold, S3 reads 2.23 V against 2.09 V 1.4 ns after the step, when every switch
  is closed again and the circuits are the same; the two runs reach that step with different
  currents in the network, and that one dead-time overshoot is sensitive to them.

The best figures are 2.214 V in part 1 at ff_hot, 2.335 V at ss_cold and 2.190 V in part 2 at ff_hot.
