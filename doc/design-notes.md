# Design notes

We keep here each failure met while designing the macro: what failed, the cause we found, and the
fix. Figures are ngspice runs on the schematic at the corner named (`signoff sim
signoff/combiner_pa.toml BENCH --corner C`, scratch copies of a deck where said, or the sign-off
run), unless an entry says extracted.

## Clock path (section_driver, cell_front, pa_core's last drivers)

1. **The first circuit was dead at ss_hot and ss_cold** (code 31 at -10.5 dBm and -47 dBm in the
   first sign-off run). The section driver's gating nor2 (series PMOS on its rising edge) cut
   CKS-high by 26 to 55 ps, and the cell driver's turn-on path, slowed on purpose by stacked pulls
   for non-overlap, took 269 ps at ss_hot against 132 ps for turn-off; at ss_cold PG never fell below
   1.57 V. Widening the weak stages to ordinary sizes did not rescue it (6.4 dBm at ss_hot). Fix: a
   clock path in which every edge passes plain inverters only. Each clock inverter whose output must
   be pinned takes the source of its pulling device from a rail driven by a static gate, with holds
   on the same static signals, so the holds never fight the clock; the non-overlap comes from the
   skew of pa_core's last PMOS-gate and NMOS-gate drivers.
2. **The section bench had hidden the failure.** Its own bench inverters made sharper clocks than the
   LO buffer does, and it still gave 0.72 dBm at ss_cold. Fix: the section bench is clocked by the
   product's lo_buffer from 50 ohm LO sources, its clocks loaded as in the macro.
3. **The first non-overlap came from ratioed stages and turned into overlap at ff_hot** (-4.5 and
   -12.4 ps, 2.0 fC an edge). Fix: as item 1; gaps now 4.2 to 24.5 ps over tt, ss_cold and ff_hot.
4. **The bench's CK duty read 58 to 70 % at ss_cold.** Cause: the LO sources started at -0.3 V while
   the buffer's self-bias (about 5 ns) had not settled, and the CK loads were lumped. Fix: LO sources
   start at their mean, and the CK network is built as in combiner_pa.
5. **A two-stage section driver never reached the rail at ss_cold.** Cause: PMOS edges are the
   slowest where VDD is below Vtn + |Vtp| (1.62 V against 0.72 + 0.995 V). Fix: one inverting stage
   with a PMOS 2.6 times its NMOS, and PMOS-heavy fronts.
6. **Skew tuned on a resistive test load gave a 32 ps gap at ss_cold on the transformer.** Cause: the
   lagging primary current swings the end during the dead time, and the Miller step stalls a weak
   turn-on pull-down (PG plateaued at 1.07 V). Fix: the timing table (`make drive`) loads one section
   with the measured primary impedance, and the turn-on pulls are stronger.
7. **Skew taken from the front inverters grew three times from ff_hot to ss_cold.** Fix: the skew
   comes from the last stage alone.
8. **The gap measure caught Miller re-crossings at ff_hot** (on-time read 12 ps, gap 217 ps). Fix:
   turn-off is taken at the last threshold crossing and turn-on at the first.
9. **The crowbar and output-stage power were biased.** ngspice's `@m[id]` reports reverse current with
   a forward sign. Fix: the sign is taken from VDS and the crowbar integrated per edge (0.29 to
   0.055 fC an edge at ff_hot); the first circuit's power split had the same bias.
10. **The section bench took 6.5 CPU-minutes with three full off sections.** Fix: the off sections are
    the real section driver and pa_core with the fronts' static outputs tied low; the off-state
    resistance did not move (5.870 against 5.872 ohm), and a run takes about 2.5 CPU-minutes.
11. **An end had both output devices on for about 100 ps at turn-off.** Cause: OFFI took about 500 ps
    to rise and GN was pinned before GP. Fix: OFFI buffered per front, GN pinned only once the GP
    rail is down, and a four-stage switch driver.
12. **LO_OK rose late at ss_cold once the section driver's input grew to 26 fF** (8.6 ns at 4.5 fF,
    17.2 ns at 26 fF, with the first detector). Cause: slower CK edges give the detector's edge
    sensing smaller pulses.
13. **Whole-macro runs held 2.8 GB and took up to 500 CPU-s** with sixteen cell fronts a section
    (33 devices each), whose two fronts of a cell duplicated their static gates, rails and rail
    decoupling. Fix: one front a cell, both ends sharing them (39 devices against 66). codes at tt
    then held 2.14 GB and took 130 CPU-s (schematic core).
14. **A shared GN top rail with one end's driver let the ends cross at ff_hot** (0.205 fC of crowbar
    against 0.2, gap_min 3.05 ps, section bench, schematic). Cause: the ends switch in antiphase, so
    each rail serves an edge every half period and carries twice the mean current; the GN top rail
    sets when NG falls against PG. Fix: its driver 14.5 um (0.184 fC, 3.81 ps at ff_hot); at 16.5 um
    the gap at ss_cold reached 26.6 ps against 25.
15. **Doubling all three rail drivers made the ends overlap at ff_hot.** Cause: a stiffer GP rail lifts
    GP sooner, so the PMOS turns on before the NMOS is off. Fix: the GP and GN bottom rail drivers keep
    one end's width.
16. **The macro is dead at ss_cold and ss_hot on the extracted core** (codes: 5.2 and 8.1 dBm at code
    31). Cause: at ss_cold no stage after CK reaches a rail plateau within the 204 ps half period
    (CKS has 100 to 125 ps edges, GPA0 reaches 1.1 to 1.3 V), so every stage passes CK's duty on; CK
    is high 45 to 46 % of the period once the LO buffer's self-bias has settled and drifts by about
    6 % while it settles, and the ends then fall to 40 % duty or stop. The drawn gate nets (10 fF on
    PG, 7 fF on NG) tipped the schematic's thin margin over. Open: five attempts are recorded
    (doc/attempts/sscold_1.md to _5.md), wider stages, a re-balanced S3, and fronts clocked by the LO
    buffer directly; the last made the section switch at ss_cold but not the macro, and cost 10 mW at
    tt. A chain whose duty does not follow CK's, or a CK that is settled before the cells run, is
    still to be designed.
17. **The slow corners were chaotic, not only slow.** In code_point at ss_cold CK's high time wandered
    between 154 and 254 ps from period to period once the sections ran, with a clean LO, and the ends
    switched in some periods and not in others. Cause: the LO buffer's S1 idled in weak inversion, so
    its edges followed VDDI almost exponentially, and the sections' irregular current moved VDDI by
    about 20 mV. With the LO buffer alone on an ideal 1.581 V source the macro gave 13.1 dBm there;
    RC filters in its supply did not help. Fix: S1 on low-Vt devices (LO buffer 11). CK's high time
    then settles within 1 ps (doc/attempts/sscold_6.md).
18. **With a steady CK the macro still stalled at code 31 at the slow corners.** GN reached 0.8 to
    1.3 V, so the NMOS-gate driver hardly switched, and the duty drift of S1's self-bias after all
    four sections start moved the ends' duty by about 20 % over the codes bench's first window. Cause:
    each front drove 27 to 37 fF at fanout 4 to 5 with PMOS pull-ups, which carry 83 uA/um at ss_cold
    against the NMOS' 349 uA/um (table gmid, |VGS| = 1.6 V). Fix, partial: fronts and section drivers
    1.3 times wider with their ratios kept; wider fronts alone left CKS too slow (7.1 dBm at ss_cold).
    Code 31 still compresses at ss_hot and ss_cold. The margin is thin: a copy with lighter turn-off
    drivers gave 12.0 dBm at ss_cold and 13.7 dBm with VDD at 1.66 V (code_point, extracted).
19. **The fronts drew more than the drivers they feed** (32 mW against 41 mW for pa_core's gate
    drivers at tt, code_point, schematic, supply split in a scratch copy). Each end's two drivers
    present 45 um of gate for 49 um of output devices. Lighter turn-off drivers cut that load and gave
    up to 22.5 % at tt and 12.9 dBm at ss_cold on the extracted core, but the ends overlapped at
    ff_hot and stress_m8 rose over 2.08 V, both met rows. Not taken (doc/attempts/sscold_7.md).
20. **A keeper on the switch gate did not lower the stress at m = 8.** The worst term there is the
    switch gate dipping to -0.06 V against a drain at 2.02 V; a sense inverter and a 2 um keeper in
    pa_core (drawn, DRC and LVS clean) deepened the dip to -0.08 V and raised stress_m8 to 2.109 V
    (section, ff_hot, extracted). Not taken.
21. **Low-Vt pull-ups in the fronts and section drivers did not rescue the slow corners**
    (doc/attempts/sscold_8.md; code_point at code 31 and the section bench, extracted core). The
    fronts on low-Vt devices at the landed tt trip points gave 7.7 to 8.8 dBm at ss_cold, and low-Vt
    pull-ups anywhere on the fronts killed the macro. Cause: pfet_01v8_lvt at L = 0.35 carries 0.6
    times the current per fF of its input when driven rail to rail (tables gmid, cgate_w), and its
    higher trip point makes GN fall later and less far, so pa_core's NMOS-gate driver stops lifting NG.
    A low-Vt section-driver NMOS with a stronger GN pull-down gave 13.35 dBm at ss_cold but 12.04 at
    ss_hot, an overlap of 14.3 ps at ff_hot and stress_m8 2.148 V. Not taken.
22. **CK at 50 % duty made the slow corners worse** (doc/attempts/sscold_9.md). The LO buffer's S2
    as a copy of the low-Vt S1 brings CK from 44.7 to 50.9 % high at ss_cold (lo_start), but code 31
    fell from 9.13 to -7.21 dBm there. Cause: CK's short high time had been compensating the slow
    CKS rise after it; with CK at 50 % GN stays high for two thirds of the period. Not taken.
23. **A header 1.5 times wider lifts ss_hot over 13 dBm but breaks two met rows at ff_hot**
    (scratch copy, codes and section, extracted core, settled windows). Code 31 gave 13.17 dBm at
    ss_hot (12.95 landed), 15.50 dBm and 20.73 % at tt, but the code 15 window at ss_cold no longer
    settled (supply power 4.3 % apart), which leaves every codes row without a figure, and at ff_hot
    stress_m8 rose to 2.081 V and the crowbar charge to 0.207 fC, with VDDI closer to VDD. Not taken.

## LO buffer and LO detector

1. **A level-sensing detector** (NMOS gated directly by CK and CKB) would read a clock stuck at
   mid-rail, or both clocks high, as OK (found by reading). Fix: edges are sensed through a MIM and a
   resistor, so any DC level reads as a fault.
2. **Edge pulses too weak at ss_cold.** With the resistor returned to VSS the pulses reached 0.78 V
   and LO_OK never rose. Fix: the resistor returns to a bias just below the sensing NMOS' threshold.
3. **A MOS capacitor wired with the wrong port order** left a node with no capacitance; LO_OK reached
   0.21 V in a power-up ramp with no LO. Fix: MIM capacitors on those nodes.
4. **LO_OK fell 4.0 ns after the LO stopped at ss_cold** (limit 3 ns). Cause: a weak refill device
   (L = 1) into a 9.8 fF node and narrow NOR NMOS. Fix: refill L = 0.6, 4.6 fF node, NOR 0.84 um;
   2.05 ns.
5. **The self-biased first stage starved at ss_cold**: start-up 5.3 ns, duty 46 %. Fix: first stages
   3/6 and 3/4.5 um; 2.45 ns, 51 %.
6. **LO_OK rose 8.8 ns after the LO started in a wake-up at ss_cold.** Cause: the detector's bias VB
   sat at 0.35 to 0.4 V (about 0.8 uA into 70 fF, not settled when VDDI only rises at the release),
   and the clocks' first swing kicked it to 0.04 V through the two coupling capacitors. Fix: VB's
   capacitance is a divider from VDDI (0.30 pF up, 0.64 pF down), so the ramp presets VB; 3.99 ns in
   the macro at ss_cold.
7. **lo_start did not test the wake-up.** It timed LO_OK's rise only after a restart, with VB settled.
   Fix: copies with 10 ns and 18 ns VDDI ramps, t_lo_ok_ns timed from the LO start.
8. **LO_OK rose 4.9 ns after the LO start at ss_cold** with the product's clock load (lo_start;
   4.8 ns in a scratch wake-up run, schematic). Cause: the NOR's 0.42/0.5 um series pull-up took
   1.9 ns to lift F to VDDI/2 once both N were low, and the LO-start reference was a clock latched at
   VDDI, which crosses 90 % about 1.6 ns before the clocks run. The edge pulses were not the cause (N
   emptied within 0.3 ns) and VB sat at 0.50 to 0.54 V at the LO start. Fix: a 0.84/0.15 um pull-up and
   a 4 um LO_OK PMOS; 2.87 ns in lo_start and 2.82 ns in the wake-up at ss_cold.
9. **lo_start did not load the clocks as the product does** (5 fF inputs and one 40 fF wire; LO_OK
   timed from CK alone). Fix: the combiner_pa wire with four section-driver clock inverters on each
   clock, four LO_OK gates and 40 fF, and timing from the first of CK or CKB above 90 %.
10. **With that load CK peaked at 1.49 V of 1.62 V with a 45 % duty at ss_cold** (lo_start). Cause:
    S4 was sized for 60 fF and drives about 200 fF. Fix: S3 6 / 12 um and S4 18 / 45 um; CK reaches
    the rail with 100 / 70 ps edges and a 46 % duty there.
11. **S1 in weak inversion made CK follow VDDI at ss_cold** (clock path 17). Fix: nfet_01v8_lvt and
    pfet_01v8_lvt at its shortest L of 0.35 um, Vtn + |Vtp| = 1.27 V at ss_cold against 1.72 V
    (table vth); phase margin 84.9 to 93.8 deg (lobuf_loop).
12. **lobuf_loop gave no value after that change.** Its probe of S1's current named the standard
    NMOS model. Fix: the low-Vt model's name.
13. **With low-Vt S1 and no LO, LO_OK pulses to VDD for about 1 ns at ff_hot** (lo_start,
    ok_max_nolo_v 2.0 V, fast ramp; first seen in the crossed-corner sweep, also at ff_hot_lv, ff_hot_highrc, sf_hot and fs_hot).
    Cause: with identical sides the cross-coupled pair holds its symmetric state until VDDI has
    settled, then flips, and the detector reads the flip as an edge. Two fixes each gave 0.096 V with
    no LO but moved met rows: an S2 PMOS of 4.7 um on one side lifted stress_m8 at ff_hot to 2.083 V,
    and a 0.42 / 4 um NMOS from ZN to VSS dropped code 31 to 8.05 dBm at ss_cold and let the gates
    stop 0.34 V short of the rails there (make corners, extracted core). Fixed in the detector (16).
14. **A smaller R_f brought the clocks back later after an LO interruption, not sooner** (10 and
    11.7 kohm, scratch runs at ss_cold with S1 at 2 / 4 um). Kept: 19.9 kohm, within DR-6's 6 ns.
15. **The cross-coupled pair's size is a trade between start-up and skew.** In the same sweeps a
    1.5 / 3 um pair started 5.5 ns after VDDI reached 90 % at ss_cold against 3.9 ns, and a 0.5 / 1 um
    pair left 15 ps of skew. Kept: the unit inverter, a third of S2. S2's PMOS set CK's duty at tt
    (49.8, 51.1 and 52.2 % for 3, 3.5 and 4 um against a 2 um NMOS), hence Wp / Wn = 1.5.
16. **The detector read the buffer's single flip with no LO as an LO.** Cause: with no LO the
    cross-coupled pair holds both clocks low until VDDI settles, then both rise at the same instant and
    one falls back, so each edge detector saw one rising edge. Fix: CKB's edges count only through a
    series NMOS gated by EA, an inverter of NA behind a 40.9 kohm, 23 fF delay; EA crosses 0.5 V about
    0.28 ns after the common rise at ff_hot. With no LO LO_OK now stays at 0.06 to 0.08 V at tt,
    ss_hot, ss_cold, ff_hot and the four crossings (lo_start), and rises 2.25 ns (ss_cold) and 2.66 ns
    (ss_hot) after the LO starts, 0.85 ns after CK's first full swing in the wake-up at tt.
17. **LO_OK fell 2.06 ns after the LO stopped at ss_cold, so the safe state took 3.21 / 3.26 ns**
    (lo_loss, limit 3 ns). Cause: the standard-Vt refill's current varies 2.8 times over the corners,
    and sized so that N stays under the NOR's trip for a period at ff_hot, it refilled N at only
    0.8 V/ns at ss_cold. G's standard PMOS also switched only once F was under 0.6 V. Fix: a low-Vt
    0.42 / 1 um refill (1.8 times over the corners), G on a low-Vt 2 / 0.35 um PMOS over a 0.42 / 0.5
    um NMOS, and a 4 um LO_OK NMOS: LO_OK falls in 1.61 / 1.59 ns at ss_cold (lo_start), the safe
    state comes in 2.73 / 2.74 ns there and 1.15 / 1.17 ns at ff_hot, where the stress reads 2.068 V
    (lo_loss, extracted core).

## Crossed corners (make crossed)

Each block's shortest bench ran once at ten crossings of process, supply, temperature and passives
that the locked corners leave out (doc/crossed_corners.csv; the section, ipd and code_point benches on
the extracted core). First sweep 2026-12-20 (`make crossed CROSSED_JOBS=6`, 1271 s wall, 5472 CPU-s);
the sweep of 2026-12-21 ran on the redrawn core with the re-tuned drivers and the header's finish and
second segment (`make crossed CROSSED_JOBS=5`, 1956 s wall, 8942 CPU-s), and its figures are below.

1. **LO_OK pulses with no LO at the fast and skewed hot crossings** (LO buffer 13). Fixed in the
   detector (LO buffer 16): lo_start at ff_hot_lv, ff_hot_highrc, sf_hot and fs_hot gives 0.06 to 0.08 V.
2. **The core alone misses 10.04 dBm at ss_hot_lowrc, ss_cold_lowrc and sf_cold** (9.16, 9.45,
   9.84 dBm). signoff/pa_core.toml holds tt, ss_cold and ff_hot only. Listed.
3. **Off-state resistance 8.52 ohm at ss_hot_lowrc** against 8 (the row holds at tt). Listed.
4. **Stress at 1.98 V away from ff_hot**: m = 1 reaches 2.083 V at ss_cold_hv, m = 4 2.09-2.15 V at
   ss_cold_hv, ff_cold, ff_hot_highrc, sf_hot and fs_hot (m = 1 holds at ff_hot). Listed.
5. **ipd gives no value at seven crossings.** Its two windows differ by more than the bench's 10 %, a
   leakage still decaying; the other three print 0.24 to 0.37 uA. Listed; the bench is not changed.
6. **The section's timing rows at the edges of the drivers' re-tune** (second sweep): on-time 149.0 ps
   at ss_cold_lowrc (150), the greatest gap 27.8 and 27.9 ps at ss_cold_hv and fs_cold (25), the
   crowbar 0.2009 fC at ff_hot_highrc (0.2) and the gate swing 0.104 V at ss_hot_lowrc (0.1). The
   re-tune set the four end drivers against the locked corners' edges (drawn core 7); each of these
   sits a few percent past its limit at a crossing that moves the same edge further. Listed.
7. **The header's inrush reads 40.8 mA at ss_cold_hv** against the architecture's 40 mA (42.3 mA in
   the first sweep, where it was not read). Not traced further; header 3 records the same trade
   between the slow corners' ramp time and the fast corners' inrush. Listed.
8. Met everywhere: lo_buffer_stability, ron_mismatch, gap_min, stress_m8 and stress_off. Code 31
   gives 10.89 and 12.89 dBm at ss_cold_lowrc and ss_hot_lowrc (code_point; 8.12 and 12.53 dBm in a
   sweep of the same day before the header's second segment), as at the locked slow corners. The
   header is fully on within 12.4-19.9 ns of release at every crossing (32.2 ns at ff_hot_highrc before
   the finish).

## Output network (xfmr4)

1. **C_t tuned by the first phasor estimate cost efficiency on transistors.** With 1.5 pF the macro
   gave 24.7 % at code 31 and a 5.12 dB drop at tt. Cause: the estimate had ideal square-wave
   sources. Fix at the time: C_t = 1.0 pF from six whole-macro runs (26.1 %, 5.31 dB).
2. **One section alone overdrives its ends.** With 6 nH primaries a section sees a load about 74 deg
   inductive, so the primary current peaks at the switching instants (23 to 27 mA) and flows through
   the devices just turned on: 2.43 V on a device and 2.58 V across the open switch at m = 4, ff_hot.
   Fix, partial: 10 nH primaries behind 3 pF DC blocks, n = 0.45, k = 0.8 (candidate F in
   doc/network_candidates.md), 0.15 to 0.3 V lower. The stress budget is still missed; the analysis
   and three attempts are in doc/attempts/.
3. **The phasor estimate was optimistic** (16.47 dBm, 32 %, 5.72 dB against 15.7 dBm, 25.4 %,
   5.24 dB). Cause: the cells' effective source resistance is about 1.55 times the table value (the
   fundamental of PA-PB at code 31 was 1.80 V against 2.23 V ideal). Fix: the estimate carries that
   factor and the supply drop; it then matches power within 0.05 dB for three networks.
4. **The stress estimate was pessimistic at one to three cells** (2.8 to 3.6 V predicted, 1.9 to
   2.3 V simulated). Cause: a cell past its saturation current no longer drives the ends to the
   rails. Fix: such states are marked current-limited and given no stress figure.
5. **The section bench did not print the voltage across the open switch**, 0.05 to 0.31 V above the
   worst end voltage. Fix: the reworked section bench prints abs(Vds), abs(Vgs) and abs(Vgd) of the
   output devices and of the switch, PA-PB included.

## Header and decap

1. **Header at 0.70 ohm at ff_hot, not 0.35.** Cause: the kit's ff models of pfet_01v8_hvt give up to
   twice the on-resistance for fingers of 4 to 6.5 um. Fix: 10 um fingers.
2. **Turn-on took 35 ns.** Cause: the gate had to fall about 0.9 V on the small mirror current before
   any conduction. Fix: a fast pull-down that a standard-Vt replica stops just before the high-Vt
   header conducts.
3. **ss_cold turn-on 19.7 ns while ff_hot inrush was 43 to 49 mA.** Cause: the reference current
   follows VDD, Vt and R, which move together. Fix: a wider enable switch, VDDI decap 150 pF, Miller
   capacitor 5.9 pF; margins are thin (17.3 ns against 18, 38.6 mA against 40).
4. **Q <= 1 was out of reach with part of about 100 pF on VDDI behind a resistor.** The pole Q only
   falls below 1 when the damped capacitance is about four times the undamped one, and on VDDI all of
   it adds to the inrush. Fix: the damped bank (800 pF behind 1.1 ohm) sits on VDD, 100 pF of MIM
   directly on VDD and 150 pF of MOS capacitance on VDDI (Q 0.70 to 0.85 on the supply bench).
5. **The wake-up bench's final window did not settle at ss_hot and ss_cold**, so none of its rows had a
   figure there. At ss_hot code 31 still rose 0.1 dB a period through the window (10.6 dBm 2 ns after
   the output appeared, 11.9 dBm at the window's end; codes reads 12.67 dBm on a header that is on from
   the start). Cause: once the ramp had brought VDDI to the top, the header's gate still had to fall
   its last 0.5-0.7 V on the mirror's 0.8-1.1 mA through the Miller capacitor and the header's own
   6.2 pF: the gate reached 10 % of VDD 30.1 ns after PD at ss_hot and 27.3 ns at ss_cold (supply), while
   the sections drew code 31's current through a header not yet fully on. Fix: a detector (a low-Vt
   PMOS from VDDI at a quarter of the current density of its twin from VDD) raises FIN once VDDI is 48
   to 140 mV from VDD in the ramp, and an 8 um NMOS then takes the gate down: full on 21.0 and 21.9 ns
   after PD at ss_cold and ss_hot, 14.3 ns at ff_hot (23.2 before), inrush 38.68 mA at ff_hot against
   38.64, power-down current within 1 nA (supply, four corners). With a 30 um pull-down the inrush
   reached 52.8 mA at ff_hot, as the detector fires while VDDI is still 130 mV short there; a detector
   with an 8 um sense device and a 2 um reference on 1 um of mirror each fired 6-42 mV below VDD (6 mV
   at ss_cold, 1 ns before LO_OK in the wake-up), and one with a 16 um sense device later still, its
   gate coupling the ramp into the reference. The final window now settles at every corner (wakeup,
   four corners). At ss_hot the output still climbs about 0.03 dB a period through it (12.96 dBm,
   against 13.03 in codes, whose LO buffer runs from the start) while VDDI moves by 2 mV, so what is
   left is inside the clock path, not the header; not traced further.
6. **Code 31 at 1.62 V hung on the header's drop far more than the architecture's estimate.** The
   architecture measured 0.17-0.25 dB at ss_hot for a header 1.5-2 times wider on an earlier core; on
   the redrawn core the same doubling gave 13.03 dBm, 17.2 % and a 4.51 dB drop at ss_hot (12.67,
   16.41, 4.26 landed) and 11.60 dBm, 14.2 %, 3.39 dB at ss_cold (9.46, 9.73, 1.56), with both codes
   windows better settled (code 31 at ss_cold 0.047 dB over its window against 0.176 dB); three times
   gave 13.13 and 12.06 dBm with code 15's window at ss_cold at 1.7 % of its 2 %, and four times left
   it unsettled (supply power 3.4 % apart) (codes, scratch copies of the header). Cause: at 1.62 V the
   clock path swings only just, so the rails' level moves its edges and the ends' duty, not only the
   output stage's supply. Fix: a second segment of the main switch's size, switched on by a comparator
   of 0.45 VDD against the mirror's NB while VDD is below about 1.65-1.79 V (by corner, with 43-54 mV
   of hysteresis), and only once FIN says the main header is fully on; at 1.8 and 1.98 V it stays off,
   so tt and ff_hot keep the landed header. In the last sign-off run of 2026-12-21: 13.03 dBm at
   ss_hot, 11.59 dBm at ss_cold. What it cost: the worst device voltage through the code steps at
   ss_cold rose from 2.171 to 2.215 V (transitions, codes 24-23-24), as the ends now switch fully there
   and carry more current through the dead time; code 15 at ff_hot reads 11.53 % against 11.61 %, of
   which 0.2 mW is the detectors' 0.1 mA at 1.98 V (an operating point of both headers, scratch bench)
   and the rest a different recovery after the step to code 15 in the codes window; ipd at ff_hot 0.36
   uA (0.23). A segment 1.5 times the main switch gave 13.09 dBm at ss_hot but code 15's supply power
   at ss_cold moved 1.38 % over its window against 0.25 % (codes, scratch), so the copy of the main
   switch stays. The comparator's thresholds were found on a slow ramp of VDD at the four corners only:
   not under mismatch and not at the crossed corners' supplies (make crossed runs the benches there,
   not the ramp).

## Drawn core (pa_core)

1. **The first DRC run had thousands of errors** (Magic: 4,741 licon.1, 1,928 met1.2, 3,748 via.5a;
   KLayout: ct.4, via.4a). Cause: in the contact-array helper, rounding down a tiny negative float
   moved single-contact columns one 5 nm grid step off their stripe. Fix: a small tolerance before
   rounding down.
2. **The core row missed at ss_cold because of its bench.** One 2/4 um inverter per input gave a 40 %
   duty at ss_cold. Fix: two-stage bench drivers with the same last stage.
3. **The PA and PB buses carry 181 fF each, not the 40 fF estimated**, and extraction costs 0.5 dB of
   core output at ss_cold (gate nets 0.26 dB, buses 0.17 dB, junctions 0.17 dB).
4. **Extraction costs 2.6 points of efficiency at tt** (codes at code 31: 22.3 % and 159 mW on the
   schematic core, 19.7 % and 170 mW extracted). Cause: 169 fF of wiring on each bus, mostly to the
   VDDI well and VSS through the drain plates, and 10 / 7 fF on each PG / NG net, all switched every
   LO period. Open: eff_peak is unmet at tt and ff_hot; the drawing of the output devices would have to
   change (fewer, wider fingers, drain straps away from the sources) to recover it.
5. **Abutting the gate drivers did not bring the gate nets to the architecture's 4 and 3 fF.** The
   end rows were redrawn (layout/pa_core.py): the drivers take only the columns their fingers need,
   a drain stripe with one device stops at its own track, and the output's drains meet on their
   plates instead of across the gap, so no PA stripe runs between the gate tracks and contacts. PG
   fell from 10.43 to 9.45 fF and NG from 7.03 to 6.77 fF on the old driver widths, PG's coupling to
   PA from 1.90 to 1.19 fF (scratch extractions with the sign-off's Magic script). Cause: most of a
   gate net's wiring is inside its own devices: the output's gate bars, fingers and contacts take
   2.7-3.5 fF of PG, and each 3.25 um drain stripe of a driver 1.1 fF to the source stripes beside
   it, so PG is about 7.5 fF with no track at all. Drains in li alone would save 2.1 fF but add
   about 80 ohm a stripe that the capacitance-only extraction hides, and were not taken. Open:
   signoff/pending (gate_net_wiring); the figures and ablations are in doc/attempts/gate_nets_1.md.
   With every capacitor on the 32 gate nets deleted from the extraction, the core bench gives
   9.85 dBm at ss_cold (9.53 with them, 9.93 on the schematic; scratch copy of its run), so the
   core row at ss_cold is not the wiring's alone.
6. **On the redrawn core the section bench at ff_hot missed stress_m8** (2.081 V, and crowbar
   0.198 fC; 2.077 V and 0.192 fC on the landed core; scratch copies of the run's deck with each
   extraction), as the review expected of lighter gate nets (TR-10). Cause: the faster edges raise
   the ends' overshoot above VDDI from 65 to 67 mV and the worst term is the open switch's gate
   against PB, |SWG - PB|, with SWG 57 mV below ground. A stronger switch hold-down makes it worse
   (1.5 um: 2.092 V, SWG 66 mV below ground), so the switch driver stays as it is. Fix: the four end drivers were
   re-tuned together in more than 100 scratch runs of the section deck at ff_hot, ss_cold and tt,
   first with widths scaled in the extracted netlist, then on real extractions: the PMOS-gate driver's pull-up to pull-down ratio sets the rising gap at ff_hot, so
   its pull-down went from 3.5 to 3.0 um with the pull-up from 19.5 to 18 um, which lets PG rise
   later at ss_cold; the NMOS-gate pull-down from 15.7 to 17 um lowers the overshoot; its pull-up
   from 6.6 to 6.8 um closes the falling gap at ss_cold. Sign-off run of 2026-12-21, extracted core: stress_m8
   2.072 V and crowbar 0.186 fC at ff_hot; on-time 150.3 ps and greatest gap 24.06 ps at ss_cold,
   which were unmet (147.9 ps and 25.32 ps); greatest gap 23.2 ps at tt.
7. **The re-tuned drivers cost ss_hot** (codes, sign-off run of 2026-12-21, extracted core: 12.67 dBm, 16.44 %, drop
   4.27 dB, against 12.95 dBm, 17.12 % and 4.43 dB landed; the redrawn core with the old drivers gave
   13.03 dBm, 17.32 % and 4.47 dB in a scratch codes run) while ss_cold gains (9.47 dBm, 9.73 %, drop
   1.57 dB, against 8.72, 8.47 and 0.89). Cause: ss_hot wants the PMOS-gate driver's pull-down
   strong (3.0 um alone: 12.25 dBm) and its pull-up light (18 um alone: 13.27 dBm, scratch codes runs
   at ss_hot), while ff_hot's crowbar holds their ratio near 6: with the 18 um pull-up, a 3.5 um
   pull-down overlaps at ff_hot (-0.3 ps, 0.37 fC). Open: the slow-corner rows in signoff/pending.
8. **Moving the plates 0.5 um from the gate tracks failed the layout test for the output's
   narrowest finger** (tests/test_layout.py, a width within its room: 0.56 um fingers left too
   little plate for a row of via1, and the contact helper raised). Fix: the plate keeps 0.32 um for
   its vias and the rule's 0.28 um where the finger is that short; the drawn 3.25 um fingers keep
   the 0.5 um.

## Power-down current (ipd)

1. **Power-down current read 195 to 340 uA at ss_hot and -0.57 uA at ff_hot.** Cause: device bypass
   let the 800 pF MOS decap report a current it cannot carry. Fix: its own bench, bypass off, the LO
   held (it reaches only gates and a poly resistor), windows at 30 to 40 ns and 50 to 60 ns that must
   agree within 10 %, and a negative or disagreeing reading prints no figure. 0.22 uA at ff_hot,
   windows 2.9 % apart, 53 CPU-s.
2. **The header's share read -0.25 uA.** Cause: the sign of the sense source's current (ngspice's
   i(V) flows into its + terminal, which here faces the header). Fix: sign taken as the current into
   the header; 0.20 uA, and the mapper's 0.02 uA is the rest (the VDD pin feeds only the header, the
   decap and the mapper). A mapper replica was tried and dropped: it added 0.7 GB to the run.
3. **A first operating point in power-down needed gmin stepping** and left the header's gate at
   0.5 V and the damped decap's node far from VDD, recovering over about 15 ns. Fix: .ic on those
   three nodes, whose power-down values are known by design.

## Extractor (rcpa/extract.py)

1. **A waveform cut inside its last number was read** (23.5 mW for 20 mW). Fix: the file must end
   with a newline and every number must have wrdata's mantissa length.
2. **An efficiency of 199.7 % was printed.** Fix: output power above supply power fails.
3. **Wake-up was timed to a final window still rising 1.3 dB, swinging by 50 %, or dead.** Fix: the
   final window's periods must lie within 0.2 dB of each other and it must carry at least the level
   the bench gives (3 dBm for wakeup).
4. **A period count of 2.7 was taken as 2.** Fix: a window's period count must be a whole number.
5. **Phase was taken against each window's own start**, so the codes bench's windows differed by 180,
   234 and 288 degrees. Fix: phase against the LO source in the same window.
6. **The codes and code_point windows read the supply network's recovery, not the steady state.**
   Their windows started 2 and 3 ns after a code reached the sections, where the output is already
   flat but the supply power still moves by 10 % as the decoupling recharges: at code 31, tt, it fell
   from 188 to 171 mW across the codes bench's first window and settles at 169.5 mW about 7 ns after
   the sections start (a 28 ns scratch run of code_point, extracted core). Code 31 read 19.17 to 19.57 % at tt against
   20.56 % settled, and code 15 read high (13.84 against 13.39 %). The figures also moved with any
   change that shifted the start, such as the detector's timing. Fix: --steady, which refuses a window
   whose periods differ by more than 0.2 dB in output or 2 % in supply power, on both benches, with
   the codes bench's windows 7.5 and 7 ns after each code arrives and code_point's 9.5 ns after (at
   7.5 ns codes 1, 5 and 7 still moved by 2.3 to 3.6 %). The codes bench steps 31 to 15 only, since
   code 7 needs longer still to settle and no row reads it there (the model holds the 12 dB row, make
   typical code 7). model_check keeps its early windows and compares output power and phase only.
   Settled, code 31 gives 20.49 % at tt and code 15 11.53 % at ff_hot and 11.98 % at ss_cold, so
   eff_6db, met before on the early windows, is unmet there.
7. **Codes 5, 6 and 7 do not settle in make typical** (code_point at tt, extracted core, 9.5 ns
   after the code arrives): one section with six to eight cells draws a supply power that still swings by 2.5 to
   3.6 % across ten periods, a slow oscillation of the supply network about a 40 mW mean, while the
   output is flat within 0.01 dB. Open: recorded as refused codes in doc/typical_tt.csv; the 12 dB
   row is on the model.

## Benches on the drawn core

1. **The section bench gave no figure on the extracted core.** Its power split and crowbar read the
   output devices' currents by name, and extraction renumbers the devices. Fix: the power into the
   primary stands for the output stage, and a replica of cell 0 end A's output pair, its gates,
   drain and supply copied through unity-gain sources, gives the crowbar current.
2. **The replica's first crowbar read 3.2 fC an edge at tt.** Cause: its currents were taken at the
   source terminals, which also carry the junction and gate charge of each swing. Fix: the replica's
   channel currents (`@m[id]`), as before.
3. **The off-state row read a bench copy of an off section**, so a slip in pa_section's switch path
   could not fail it. Fix: the off-state resistance is measured on a product pa_section held off;
   the planted fault switch_inverted (one inversion too many before the switch) must fail it.
4. **At ff_hot the section bench could lose every figure** when NG fell from Vtn to half of Vtn within
   one 5 ps time step: the last-crossing search ended at the deeper crossing and missed the threshold
   crossing in the same step. Fix: each last-crossing search runs 10 ps past the deeper crossing.
5. **Under the planted fault the section bench printed nothing** (its switch-timing measure looked for
   a rising switch gate, which a wrong polarity never gives), so the fault voided the run instead of
   failing section_roff. Fix: the switch gate's first mid-rail crossing after OFFI rises, either way;
   the faulty copy then reads 15.2 ohm.

## Whole-macro benches and their cost

1. **First run: 5.5 dBm at code 31 and a 0.3 dB drop.** Not pinned down (the mapper's first CLK edge
   came 0.15 ns after RST_N rose, a recovery-time risk for the kit's dfrtp). The benches now release
   reset at least 0.2 ns before the first CLK edge, and wakeup checks all 32 mapper outputs.
2. **A whole-macro run holds 2.2 to 2.8 GB.** Cause: the kit's models make one model copy a
   transistor instance, about 0.6 to 1 MB each, so memory follows the device count (1,000 copies of
   one nfet took 1.0 GB). Open while the clock path's device count comes down.
3. **The codes run took 309 CPU-s** (28.1 ns; about 75 ms a timepoint, most of it device evaluation).
   Fix: CLK at 5.5 ns and windows of eight LO periods, 22.3 ns in all (269 CPU-s at tt on the first
   circuit, code 31 within 0.03 dB and 0.04 points of the longer run; code 15's efficiency 0.4 points
   lower, its supply still settling).
4. **wakeup's mapper outputs sat 3.4 % under the rail 0.9 ns after the second CLK edge** (a dfrtp_1
   drives 60 fF of EN line). Fix: the release comes 2 ns after the edge.
5. **lo_loss read -13 mA with the LO stopped** 3 to 5 ns after the stop. Cause: the decoupling
   recharges through the header for about 8 ns after the sections stop (VDD overshoots to 1.86 V at
   tt). Fix: the stopped window starts 10 ns after the stop.
6. **A weak LO at a fifth of its amplitude restarted the buffer** about 4 ns later (LO_OK rose). It is
   a working LO, not a lost one. Fix: the weak case is a twentieth (30 mVpp).
7. **Ends fall to -0.97 V at a section's turn-on** (0 to 31 step at tt in lo_loss and transitions on
   the first circuit; -0.67 V when the LO returns; -0.71 V and 2.61 V at ff_hot in transitions part 1
   on the re-chosen network, schematic). Cause: the switch opened 171 ps after OFFI, before the
   cells' first edges, so the loop current of the off primary could only flow through an NMOS body
   diode. Fix: a 1 um opening pull-down (XSG4N), so SWG is still at 1.3 V at the first edge and the
   end stops at -0.18 V; XSG3N 1.9 um keeps the closing edge (194 ps after OFFI at tt). What remains,
   2.21 V at ff_hot, is the single-section steady state (doc/attempts/transitions_1.md to _3.md).
8. **A 0.42 um opening pull-down let SWG rise to 2.25 V** (scratch copy of transitions part 1,
   ff_hot). Cause: the ends' edges couple onto the weakly held gate through the switch's gate-drain
   capacitance. Fix: 1 um (highest SWG 2.05 V).
9. **The worst stress of lo_loss at tt comes at the LO's return** (2.48 V, part 1). In a scratch copy
   of the run with the ends saved, it falls 3.3 ns after the LO came back: every section's B end rides
   between 1.4 and 2.5 V for about a nanosecond while the A ends already swing rail to rail. With the
   low-Vt S1 the restart no longer does this: 1.97 V at tt, 2.07 V at ff_hot (make corners), which is
   consistent with the B side's clock coming back late through the weak-inversion S1, though that
   was not traced in the waveforms.
10. **lo_loss read a safe state 0.15 ns after the stop at ss_cold.** Cause: the measure took the first
    time the ends' sum fell under 0.2 V, and the sections, still irregular at code 31 there, had every
    end low for a moment while they ran. Fix: the last fall before the LO returns; 3.21 and 3.26 ns.
11. **wakeup at ff_hot took 313 CPU-s in make corners** (280 s before the fronts and section drivers
    grew and S1 went low-Vt), against a budget of 300 s; the same run took 244 CPU-s in CI's run of
    the same commit. The figure moves with the machine's load. Open.
12. **make typical and make model, started side by side, stopped one of them** (SIGNOFF ERROR:
    another run is using build/signoff/pa_core.extract.pa_core). Cause: both targets depend on make
    extract, and each runs signoff's extraction in the same folder. Fix: run them one after the
    other (make model was run alone afterwards); the Makefile is unchanged.
13. **make typical gave no value at codes 1, 3, 4 and 14 on the redrawn core** (28 of 32 codes; the
    supply power of the window differs by 2.3-6.6 % between periods, at most 2 %), where the run of
    2026-12-20 missed codes 5 to 7. Not pinned down; the datasheet's 32-code table shows those codes
    empty. With the header's finish and second segment (whose detectors draw about 0.07 mA at tt; the
    second segment is off there) the run misses codes 2, 4, 7 and 12 instead (2.0-8.9 %): which low
    codes settle moves with any small change, which suggests the window at 9.5 ns sits at the edge of
    the supply network's recovery for them. Open.

## Envelope model (make model, benches model and model_check)

1. **One load could not separate a section's source from its impedance.** The first fit ran one
   section with three off sections, so every state saw the same load (56 + 137j ohm at tt), and Z = z/m
   gave cell impedances from 199 - 79j to 198 - 24j ohm depending on the pair of states used. Fix: a
   second section runs in two windows of benches/model_fit.sp, so m = 8 and m = 1 meet two loads each.
2. **The model was 0.38 dB low at code 31 and 0.82 dB at code 24** (model_check, tt, extracted core). Cause: a
   section is not a linear source at the fundamental. The primary current at the switching instants
   moves the edges, so a Thevenin taken at the code 15 and code 7 loads (49 and 68 deg) does not hold
   at code 31's 16 deg. Fix: the section law U = V VDDI - Z I - W conj(I), since that current is a
   real projection of the phasor I, solved in closed form in the Verilog-A; m = 8 is fitted at the
   loads of codes 23, 15 and 7 (a third section runs in the first window), and m = 2 and 4 are measured
   beside a full section. model_check at tt: 0.10, 0.03, 0.37 and 0.12 dB at codes 31, 15, 24 and 8.
3. **The first fit with that law was not trusted**: with m = 8 taken at the loads of codes 15, 8 and 7
   only (49 to 68 deg), V_8 came out at 2.9 VDDI and the overheads went negative, an ill-conditioned
   solve. Fix: the code 23 window (31 deg); V_8 is 1.90 VDDI and a fourth load, held back, checks it
   to 0.02 dB.
4. **The fit refuses the slow corners.** At ss_hot a window drifts by 1.37 dB between periods, and at
   ss_cold S3's primary current at m = 1 falls from 4.6 to 1.2 mA once a second section starts. This is
   the clock path's failure at those corners (clock path 16-18), and the fit stops rather than fit an
   unsettled window, so both model benches give no figure there.
5. **OpenVAF (23.5.0) compiled three constructs wrongly or not at all.** Parameter ranges with integer
   bounds crashed the compiler (written as reals); per-state sources kept in a real array read by
   index compiled but gave zero (a case statement instead); an efficiency output dividing by V(vdd)
   gave nan (the model outputs power; efficiency is computed outside it).
6. **The model was not monotonic where the transistors are.** At tt code 25 read 13.02 dBm under code
   24's 13.47, and codes 1 to 3 fell, so monotonic_draws_pct read 0. Cause: m = 2 to 7 were each
   measured at one load and carried to other neighbour counts by a law not shown to hold. Fix: the fit
   bench meets m = 1, 2 and 4 alone and beside running sections; Z and W are each a fixed part plus a
   part through the m active channels (linear in 1/m from m = 8's), fitted by least squares with one V
   a state. Monotonic at tt and ff_hot; model_check (extracted core) at tt 0.113, 0.028, 0.001 and 0.004 dB at codes 31,
   24, 15 and 8; the 32 codes within 0.28 dB of make typical's at tt.
7. **The fit ran near its 150 CPU-s budget.** Cause: a 5 ps print step also capped ngspice's step, and
   the windows were five periods long. Fix: 10 ps steps and three-period windows 3.75 periods after an
   enable change (5.75 after a turn-on), the settling check unchanged: 102 to 124 CPU-s, 1.2 GB.
8. **The model's supply power is low with three and four sections running** (156.5 against the
   macro's settled 169 mW at code 31, tt). Cause: the overheads are fitted with each state running
   alone, and a section's draw rises with its running neighbours (32.3, 35.1 and 37.4 mW for m = 8 at
   the loads of codes 7, 15 and 23). A draw law in the primary current cut the residuals to 0.9 mW but
   put 15 to 28 mW into the per-section overhead, which is not physical. Open; no row reads the
   model's efficiency above code 7.

## Enable mapper's benches and flow (make logic)

1. **Verilator reported 3,506 failures where Icarus reported none.** Cause: Verilator schedules
   `always @(EN) t = $realtime;` as combinational logic, so the block never ran on a change and the
   check that EN and OFF change together read a stale time. Fix: an `initial forever @(EN)` loop;
   0 failures in both simulators.
2. **One sample in ten raced the clock edge.** The sampler between edges ran every 0.25 ns from
   0.25 ns, so every tenth sample fell exactly on a CLK edge and its result depended on the
   simulator's event order. Fix: samples start at 0.125 ns and never meet an edge.
3. **The slow corner's hold slack is the least of the four** (0.10 ns, the removal check of the
   asynchronous reset; logic_flow). Met, noted.
