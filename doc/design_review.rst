Second review of the plan: cases that held
==========================================

A person read the plan and the specification and filed four cases (issue 4, "Cases from a second
review of the plan"). Each was checked here by the shortest simulation that shows it, at one corner,
on the schematic. This file records the cases that held for the plan, in the project's words, and what
now guards each. The answer on every case, including any that did not hold, is in the issue's closing note.

Case 1: a code needs two CLK edges
----------------------------------

Held. The mapper registers CODE and then registers its decoded outputs (review finding DR-2), so a code
reaches EN and OFF on the second rising CLK edge after it is applied. One edge leaves the outputs at the
previous code; tests/test_mapper.py checks this after every code's first and second edge, on the RTL and on
the generated netlist. A wake-up bench that gives one edge and measures time to its own final level would
pass at code 0.

Guards: the pin table in README.md states the second-edge rule; benches/wakeup.sp clocks code 31 in with two
edges during power-down and prints ``state_worst_pct``, the worst distance of any of the 32 mapper outputs
from code 31's rail just before the release (project row ``wakeup_state``, at most 10 %), and
``pout_final_dbm``, the output after wake-up (project row ``wakeup_final``, at least the 13 dBm peak limit,
which code 0 misses by about 16 dB). The suggested comparison with ``codes.pout_peak_dbm`` cannot be a row:
sign-off's benches share no results, so the two figures are compared in the README from the same run.

Case 2: a primary switch that never closes passes every row
-----------------------------------------------------------

Held. At tt the section bench's off instance measures 5.8 ohm between its primary ends with the switch
working, and 15.0 ohm with the switch's gate tied low (a scratch copy of the section; the cells' NMOS
alone). Nothing in the plan's rows tells the two apart.

Guard: the section bench prints ``roff_ohm`` and the project row ``section_roff`` holds it at 8 ohm at tt.

Case 3: loss of the LO causes the largest supply surge
------------------------------------------------------

Not simulated yet: the lo_loss bench is not built. The rule is written into the descriptions of lo_detect
and section_driver (cells/): when LO_OK falls at code 31, the current that the four sections then stop
drawing must not lift VDDI or any thin-oxide device above 2.08 V at ff_hot; lo_loss is to print the worst
thin-oxide stress at ff_hot and hold it to 2.08 V. The case stands on signoff/pending (row ``lo_loss``).

Case 4: partly enabled sections exceed 2.08 V in every LO cycle
---------------------------------------------------------------

Held, and wider than filed: at tt the section bench already measures about 2.4 V at the primary ends with
all eight cells on, not only at partial codes. The ends undershoot VSS by about 0.5 V on the falling edge
of every LO cycle, because the primary current lags (the phasor estimate puts the lag at 34 degrees at
code 31 and 56-66 degrees at codes 15 and 7) and still flows when the cells switch.

Guard: the section bench prints ``stress_m8_v``, ``stress_m4_v``, ``stress_m1_v`` and ``stress_off_v``
(the output devices and the switch, PA-PB across it included); the project rows ``section_stress_m8``,
``section_stress_m4``, ``section_stress_m1`` and ``section_stress_off`` hold each state at ff_hot to
2.08 V. The eight- and four-cell states are not met and stand on signoff/pending with the analysis:
the fix belongs to the output network and the cells (the lag at the switching instant, LR-2).
