Design review table
===================

Each finding of the design reviews keeps a test or run for the life of the project. The reviews
were: the plan read before design (DR-1 to DR-11), four cases filed against the plan afterwards
(C-1 to C-4), the first circuit read and simulated (LR-1 to LR-8), the revised plan read again
(DR-12 to DR-16), the whole macro with its core drawn (TR-1 to TR-6) and the margins revision
(TR-7 to TR-11). Severity: high breaks a binding row or the device, medium a budget, low a record.
"Sign-off run" is the run named in README.md, Results; a bench name alone means its runs in that
sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 26 16 20

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - latest result
   * - DR-1
     - LO stopped or weak with PD = 0: enabled cells hold DC across the primaries
     - high
     - lo_detect drives LO_OK; OFFI = OFF or not LO_OK forces every section off
     - lo_loss (tt, ss_cold, ff_hot)
     - supply 0.31-1.78 mA, safe state 1.16-2.74 ns and stress 1.72-2.07 V at tt, ss_cold and ff_hot: met
   * - DR-2
     - section turn-off with every cell tri-stated and the switch open; decoder glitches
     - high
     - cell 0 follows OFF; mapper outputs registered; switch driver matched to the drive-low path
     - transitions (ff_hot, ss_cold); logic_bench
     - transitions unmet: 2.14 V at ff_hot, 2.17 V at ss_cold (single-section steady state; three records, out of reach); logic_bench asserts over all 32 x 32 code pairs that no running section is left with no cell driven: 0 failures in Icarus and Verilator
   * - DR-3
     - driver power under budget; off sections' drivers toggling
     - medium
     - section clocks held when off; driver budget 50 mW
     - section (power split)
     - tt, m = 8: section 32.0 mW, of which 5.7 mW into the primary; off 0.04 mW
   * - DR-4
     - dead time at 50 % crossings hides overlap
     - high
     - gap measured at the device thresholds, 0 to 25 ps
     - section rows section_gap_min, section_gap_max, section_crowbar
     - tt: gap 10.3 / 23.2 ps, 0.011 fC; ff_hot: 3.86 / 16.85 ps, 0.186 fC; ss_cold: 12.85 / 24.06 ps: met
   * - DR-5
     - output power margin at ss_hot
     - high
     - n = 0.5, header at most 0.6 ohm at ss_hot
     - codes at ss_hot (pout_peak_dbm against 14.5 dBm, vddi_drop_peak_mv)
     - unmet: 12.67 dBm at ss_hot, VDDI 35 mV under VDD (code 31 compresses at the slow corners, LR-1)
   * - DR-6
     - LO buffer self-bias too slow at ss_cold
     - medium
     - R_f (C_c + C_in) = 5.6 ns at ss_cold
     - wakeup at ss_cold (5 ns margin to 40 ns)
     - no figure at ss_cold: the output does not settle (LR-1); the LO buffer starts 17.1 ns after the release there (printed); R_f (C_c + C_in) is 5.8 ns
   * - DR-7
     - wakeup never loads code 31; power-down current read unsettled
     - high
     - two CLK edges load code 31 before the release; power-down current in its own bench
     - wakeup (wakeup_state); ipd
     - wakeup_state printed 0.013 % at tt and 0.014 % at ff_hot, 0.27 and 0.73 % at the slow corners, where the row has no figure (LR-1); ipd 0.23 uA at ff_hot
   * - DR-8
     - simulation cost of whole-macro runs
     - medium
     - lengths fixed in LO periods; saved nodes only; KLU
     - CI's record of each run's CPU time and memory
     - whole-macro runs 48-344 CPU-s (ipd the shortest) and 2.1-2.2 GB, model_check's fit and macro together up to 437 s, over the 300 CPU-s budget on this run's host (signoff/pending, run_cost); every run's record printed by CI
   * - DR-9
     - supply ringing at code steps and at the header's turn-off
     - high
     - header turn-off slewed; damped decap on VDD
     - transitions (31 to 7, PD at code 31)
     - see DR-2
   * - DR-10
     - tri-stating gives non-uniform steps
     - low
     - the 32-code table is published; nothing claims uniform steps
     - make typical (doc/typical_tt.csv); make model; model_check at codes 24 and 8
     - doc/typical_tt.csv on the landed circuit (29 of 32 codes; codes 5 to 7 refused as not settled) and the model's 32-code table at every corner in the datasheet
   * - DR-11
     - a model fitted to a static on-resistance misses real effects
     - medium
     - fit from the section bench with real edges and the header
     - model_check
     - model_check within 0.11 dB at codes 31, 24, 15 and 8 at tt and ff_hot (printed); no figure at the slow corners, where the fit refuses (LR-1)
   * - C-1
     - a code needs two CLK edges, so a one-edge wake-up passes at code 0
     - high
     - wakeup gives two edges and holds the output after wake-up to 13 dBm
     - wakeup (wakeup_state, wakeup_final)
     - wakeup_final printed 15.36 dBm at tt and 16.17 dBm at ff_hot; no figure at the slow corners (LR-1)
   * - C-2
     - a primary switch that never closes passes every row
     - high
     - off-state resistance row
     - section (section_roff); the circuit fault
     - 5.91 ohm at tt; the planted fault switch_inverted reads 15.2 ohm and fails the row
   * - C-3
     - losing the LO at code 31 gives the largest supply surge
     - high
     - see DR-1 and LR-8
     - lo_loss at ff_hot
     - see DR-1 and LR-8
   * - C-4
     - partly enabled sections exceed 2.08 V every LO cycle
     - high
     - see LR-2
     - section (section_stress_m4)
     - unmet: 2.125 V at m = 4, ff_hot, extracted (2.44 V on pa_core's schematic before the drivers' re-tune); out of reach
   * - LR-1
     - the macro is dead at ss_hot and ss_cold: the clock pulse is lost in series stacks and weak stages
     - high
     - clock edges pass plain inverters only, gating on static nodes; non-overlap from the last stage's skew
     - section rows at tt, ss_cold, ff_hot; codes and wakeup at every corner
     - open at ss_hot and ss_cold: 12.67 and 9.47 dBm at code 31 on settled windows; nine records (doc/attempts/sscold_*)
   * - LR-2
     - at m = 4, ff_hot an off device sees 2.43 V and the open switch 2.58 V
     - high
     - 10 nH primaries behind 3 pF MIM blocks, n = 0.45, k = 0.8; the switch opens slowly
     - section rows section_stress_*; transitions
     - m = 8 met (2.072 V); open at m = 4 (2.125 V at ff_hot, extracted; three records, out of reach)
   * - LR-3
     - power-down current read through device bypass: 340 uA, and negative
     - high
     - its own bench, bypass off, settled windows that must agree, header and mapper shares printed
     - ipd at ff_hot
     - fixed: 0.23 uA at ff_hot, windows 3.5 % apart, header 0.19 uA, mapper 0.04 uA
   * - LR-4
     - extractor accepts cut numbers, 199.7 % efficiency, unsettled or dead final windows, 2.7 periods; phase per window
     - high
     - each fails with a message; phase against the LO source in the same window
     - tests/test_extract.py
     - fixed: tests/test_extract.py passes; windows that move in output or supply power are refused too (--steady on codes and code_point)
   * - LR-5
     - 31-to-15 drop 0.24 dB above its floor
     - high
     - network re-chosen (doc/network_candidates.md, candidate F)
     - codes (function) at every corner
     - 5.26 dB at tt and 5.41 dB at ff_hot, extracted: inside 5-7 dB; 4.27 and 1.57 dB at ss_hot and ss_cold (LR-1)
   * - LR-6
     - whole-macro runs of 2.2 GB; runs killed for memory
     - medium
     - wakeup from a power-down state set by .ic; ipd apart; each bench at its rows' corners
     - CI's record of CPU time and peak memory
     - whole-macro runs 2.1-2.2 GB and at most 344 CPU-s; model_check's fit and macro together up to 437 s (signoff/pending, run_cost)
   * - LR-7
     - LO_OK rises 8.8 ns after the LO starts at ss_cold
     - medium
     - faster NOR pull-up in lo_detect; the LO buffer's output stage sized for its load
     - wakeup (t_lo_ok_ns) at every corner
     - fixed where printed: 0.85, 2.03, 2.01 and -0.35 ns at tt, ss_hot, ss_cold and ff_hot; the row has no figure while the slow corners' output does not settle
   * - LR-8
     - LO stopped at code 31: the sections draw 264 mA until LO_OK falls
     - high
     - 3 pF MIM blocks in xfmr4 take the DC path away
     - lo_loss at ff_hot
     - 0.31-1.78 mA with the LO stopped; see DR-1
   * - DR-12
     - a load angle within 30 degrees needs resonated primaries, which cut the drop to 2-3 dB
     - high
     - angle rule withdrawn; network chosen against the rows and the stress
     - codes (function); section stress rows
     - fixed: candidate F chosen against the rows and the stress
   * - DR-13
     - a switch across a resonated winding sees 3-7 V
     - high
     - no resonating series capacitor; switch between PA and PB
     - section (stress across the open switch)
     - fixed: no series capacitor across the switch; stress_off 1.99 V at ff_hot
   * - DR-14
     - nodes behind series capacitors float
     - high
     - no node of the switch behind a capacitor
     - transitions
     - fixed: the switch sits between PA and PB, so none of its nodes floats
   * - DR-15
     - a sensed break-before-make loop costs 70-90 ps at ss_cold
     - high
     - non-overlap open-loop in the last stage
     - section rows at ss_cold and ff_hot
     - fixed: the skew is open-loop in pa_core's last drivers
   * - DR-16
     - a switch across the winding has no port and the off-state row would read the capacitor path
     - medium
     - switch between PA and PB
     - section (section_roff); LVS of pa_core
     - fixed: section_roff 5.91 ohm at tt on a product pa_section; pa_core's LVS matches
   * - TR-1
     - the drive chain takes 57-62 % of the pin power at code 31; the drawn core's loss eats the whole efficiency margin
     - high
     - efficiency budgets per block from the measured split; the drive chain's share is the figure to lower
     - codes at every corner; a supply split of code 31 at tt and ff_hot in the design notes when the chain changes
     - open: eff_peak 20.63 / 17.24 / 14.09 / 18.78 % at tt / ss_hot / ss_cold / ff_hot (extracted core, last sign-off run of 2026-12-21); since the review pa_core's four gate drivers were re-tuned (44.8 um of gate an end against 45.3) and the header, outside the drive chain, gained a finish pull-down and a second segment at low supply; no new split is recorded
   * - TR-2
     - the drawn core costs 0.14-3.88 dB and 2.1-9.7 points against pa_core's schematic, mostly the 10.4 fF and 7.0 fF of wiring on each gate net
     - high
     - pa_core redrawn with each gate driver abutting its output devices: PG wiring at most 4 fF, NG at most 3 fF a net
     - the extracted per-net capacitance with the core's row; codes on the extracted core at every corner
     - open: pa_core redrawn; make extract prints 9.04 fF on each PG net and 7.34 fF on each NG net (rcpa.gate_nets), PG's coupling to PA 1.19 fF against 1.90; the rest is inside the devices' own drawing (doc/attempts/gate_nets_1.md; signoff/pending, gate_net_wiring); core_pout 9.45 dBm at ss_cold against 10.04 (pa_core.toml, extracted)
   * - TR-3
     - code 31 compresses against code 15 at the slow corners even on pa_core's schematic (drop 4.76 dB at ss_hot, 3.83 dB at ss_cold)
     - high
     - supply headroom re-chosen against the drop at the slow corners; the drop held with 0.3 dB margin
     - codes (function) at every corner on the extracted core
     - open: drop 5.26 / 4.51 / 3.39 / 5.41 dB at tt / ss_hot / ss_cold / ff_hot (4.27 and 1.57 dB at the slow corners before the header's second segment)
   * - TR-4
     - a leaner last stage spreads its true gap over 55-70 ps and overlaps at ff_hot, saving no power
     - medium
     - not adopted: the last stage keeps its skewed drivers
     - none (the review's trial; not a project run)
     - not adopted: pa_core's last drivers are the skewed ones of DR-15
   * - TR-5
     - code 31 is not steady at ss_hot and ss_cold, so seven wake-up and model rows get no value at any corner
     - high
     - the slow-corner work first makes the output settle; the settled-window check stays as it is
     - wakeup and model_check at all four corners
     - open: the wakeup window now settles at every corner (the header's gate is taken down once VDDI is near VDD; design notes, header 5) and the five wake-up rows have values at all four corners; the fit still stops at ss_hot on its m = 4 check (1.39 dB off, 1.0 allowed) and at ss_cold on its window c8 (0.21 dB, 0.2 allowed), so the model rows have none
   * - TR-6
     - held-out extractor cases: 24 of 25 right; the miss is a 40 ps random step grid
     - low
     - none
     - the project's extractor tests
     - tests/test_extract.py passes in pytest (CI run of 2026-12-21); the review's 25 held-out waveforms are not in the project and were not run here
   * - TR-7
     - ss_cold's rows could go out of reach while the same cause leaves seven rows without a value
     - high
     - every read window settles at every corner; out of reach is for level rows only
     - wakeup and model_check at all four corners
     - open: as TR-5 (the model's windows); no slow-corner row is marked out of reach (signoff/pending)
   * - TR-8
     - a steady code 31 alone does not give the model and codes rows their values: the fit stops at ss_hot and ss_cold
     - high
     - the budget names every window the rows read, at all four corners
     - codes, wakeup, model and model_check at every corner
     - open: codes and wakeup give values at all four corners; the fit and model_check give none at ss_hot and ss_cold
   * - TR-9
     - the ss_cold analysis covered standard-Vt devices only, while a low-Vt chain reached 13.35 dBm there
     - medium
     - out of reach only once met at tt, ss_hot and ff_hot, with three further attempts and a low-Vt analysis
     - doc/attempts records; the pending rows' reasons
     - pout_peak, eff_peak and function stand as unmet, not out of reach; attempt 8 (low-Vt) is recorded in sscold_8
   * - TR-10
     - the header lever breaks met rows: 1.5 times wider gave stress_m8 2.081 V and crowbar 0.207 fC at ff_hot and unsettled code 15 at ss_cold
     - high
     - main header kept; extra width only as a high-Vt auxiliary segment, settled at ss_cold, after the section bench at ff_hot on the redrawn core
     - section at ff_hot on the redrawn core; codes at ss_cold; ipd, wakeup and transitions with the segment
     - open: the section bench at ff_hot ran on the redrawn core first and missed stress_m8 (2.081 V, scratch runs); the four end drivers re-tuned: stress_m8 2.072 V, crowbar 0.186 fC at ff_hot (design notes, drawn core 6 and 7). The main header kept; a high-Vt second segment of its size conducts while VDD is below 1.65-1.79 V (by corner) and the main header is fully on (design notes, header 6): codes at ss_cold settled (code 31's output 0.05 dB and code 15's supply power 0.8 % over their windows, 0.2 dB and 2 % allowed; sign-off run), ipd 0.36 uA at ff_hot, wakeup at all four corners, section at ss_cold (on-time 151.8 ps, gap_max 24.34 ps), and transitions at ss_cold 2.215 V against 2.171 V before (signoff/pending)
   * - TR-11
     - a 5.3 dB drop budget at ss_hot is out of reach of the listed levers; r_off adds only 0.06-0.08 dB
     - medium
     - r_off dropped as a lever; the drop held at the limit at the slow corners, 0.3 dB aim at tt and ff_hot; code 31's source resistance at ss_hot named
     - codes (function) at every corner on the extracted core
     - open: as TR-3; section_roff unchanged at 5.91 ohm at tt
