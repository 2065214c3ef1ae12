# ss_cold attempt 5: the LO buffer re-tapered and the fronts' clock inverters scaled for direct clocking

## What was tried

Attempt 4 left CK and CKB each high for 42 % of the period at tt and the clocks dead at ss_cold.
Scratch runs of the LO buffer on the 32 fronts' clock inverters (outputs on 27 fF) showed why: S2
(3 / 4.5 um) and the cross-coupled pair could not drive the 47 fF of the 12 / 30 um stage behind them.
At ss_cold ZP rose to 1.19 V only and the clocks stood still; a larger S2 (6 / 12 um, pair 2 / 4 um)
loaded S1 so much that its swing fell to 0.23-1.15 V, and the clocks again stood still. A taper stage
(6 / 15 um) was put between S2 and the 12 / 30 um stage. The buffer then has five inversions, so the
P side drives CKB. S2's PMOS went from 4.5 to 6 um to bring CK to 50 %.

With the clocks running at ss_cold, the fronts' clock inverters (5.1 / 1.5 um for GP, 3.3 / 1.25 um
for GN) were too slow to charge their ends within the clock's half period: GP reached 1.28 V and GN
0.95 V (scratch section run, ss_cold, schematic core). Both inverters were scaled by 1.5, keeping
their ratios: GP 7.7 / 2.25 um, GN 5 / 1.9 um. Each clock then carries about 820 fF. The clock load
in benches/lo_start.sp was rewritten to match: 32 fronts' inverters, the wire and the branches.

## Figures

Scratch runs, schematic core, CK duty above VDDI/2 over the last ten periods of 8 ns:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| CK / CKB high, %, S2 4.5 um, taper stage | 53.7 / 54.1 | 55.4 / 56.6 | 53.5 / 53.8 |
| CK / CKB high, %, S2 6 um, taper stage | 50.5 / 51.4 | 50.8 / 51.6 | 51.3 / 51.7 |

benches/lobuf_loop.sp with the new buffer (schematic): phase margin 87.1 deg at tt, 87.9 at ss_cold,
92.1 at ff_hot; S1's bias 0.848 / 0.719 / 0.965 V.

Section bench, extracted core, `signoff sim signoff/combiner_pa.toml section --corner tt,ss_cold,ff_hot`:

| figure | row | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| on_time_ps (PMOS / NMOS) | >= 150 | 179.6 (195.3 / 179.6) | 145.0 (145.0 / 209.9) | 185.8 (209.1 / 185.8) |
| gap_min / gap_max, ps | 0 / 25 | 11.6 / 21.2 | 20.6 / 26.2 | 3.0 / 10.0 |
| crowbar_fc | <= 0.2 | 0.008 | 0.0005 | 0.267 |
| gate_swing_v | <= 0.1 | 0.000 | 0.045 | 0.000 |
| duty at the ends, % | 50 +- 3 | 50.3 / 50.5 | 40.2 / 41.0 | 52.1 / 52.1 |
| latency_ps (LO buffer alone) | <= 350 | 390.1 (247.6) | 560.8 (386.5) | 315.3 (196.3) |
| stress_m4_v | <= 2.08 | 1.894 | 1.762 | 2.133 |
| section power at m = 8, mW | | 30.1 | 20.5 | 39.8 |

The whole macro with these cells (`signoff sim signoff/combiner_pa.toml codes --corner ss_cold,tt`,
extracted core):

| figure | row | tt | ss_cold |
|---|---|---|---|
| pout_peak, dBm | >= 13 | 15.26 | 7.65 |
| eff_peak, % | >= 20 | 18.6 | 7.6 |
| eff_6db, % | >= 12 | 13.3 | 10.8 |
| function, dB | 5-7 | 5.14 | 0.22 |
| psupply_peak, mW | <= 200 | 180.1 | 76.7 |

## What is left

The section now switches at ss_cold in the section bench, and tt meets every section row but latency,
but the macro does not amplify at ss_cold (7.65 dBm against the first-choice chain's 5.2 dBm), and
the taper stage and the wider fronts cost 10 mW at tt, so efficiency at tt falls to 18.6 %. The cells
were not taken into the design. Unmet in the section bench:
- ss_cold: PMOS on-time 145 ps and rising gap 26.2 ps; the ends are high only 40 % of the period.
  The PMOS turn-on still comes late through GP's pull-up and pa_core's high-trip PMOS-gate driver.
- ff_hot: crowbar 0.267 fC, nearly all on the rising edge (q_rise 0.49-0.52 fC against q_fall
  0.03 fC), with a 3 ps gap; stress_m4 2.133 V.
- Latency 390 ps at tt against 350; the LO buffer alone takes 248 ps.
- Not run: benches/lo_start.sp with the new clock load (start-up time at ss_cold).
