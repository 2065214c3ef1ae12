# ss_cold attempt 4: cell fronts clocked by the LO buffer directly

## What was tried

Attempts 1 to 3 showed that no stage after CK reaches a rail plateau within a half period at
ss_cold, so every stage passes CK's duty on. This attempt took one slow stage out of the chain: the
section driver kept only its static OFF and LO_OK logic and the OFFI buffer, and each cell front took
the LO buffer's clocks directly (end A from CKB, end B from CK, three inversions to the output as
before). An off section's fronts then see the clocks run and hold their outputs on their static
rails, as a tri-stated cell does in a running section. The LO buffer's S3 went to 12 / 30 um and S4
to 40 / 100 um for the 630 fF that each clock then carries (one end's clock inverters in 32 fronts,
the wire and the detector). The section bench took the three other sections as product pa_sections
held off, so that their fronts load the clocks. Scratch branch of the cells, the section bench and
the drive table; extracted core.

## Figures

Section bench (tt, ff_hot, ss_cold), extracted core, and a scratch copy of the tt run with the clock
nodes saved (duty above 0.9 V over 5-8 ns):

| figure | row | tt | ff_hot | ss_cold |
|---|---|---|---|---|
| on_time_ps | >= 150 | 115.0 | 141.3 | no figure |
| gap_min / gap_max, ps | 0 / 25 | 26.5 / 29.1 | 9.7 / 14.0 | |
| gate_swing_v | <= 0.1 | 0.313 | 0.010 | |
| duty at the ends, % | 50 +- 3 | 67.6 / 68.2 | 63.0 / 63.1 | |
| latency_ps (LO buffer alone) | <= 350 | 418.2 (234.3) | 342.6 (188.0) | |
| section power at m = 8, mW | | 26.4 | 38.0 | |

At ss_cold the output gates never crossed their thresholds (138 measures failed). At tt CK and CKB
were each high for only 42 % of the period, so both clocks sat low together for 16 % of it: the
second stage S2 and the cross-coupled pair, sized for S3's old 13.5 fF, no longer hold the two sides
complementary with S3's 47 fF behind them (ZP already 42 % high).

## What is left

The section's power at tt fell by 4.3 mW (26.4 against 30.7 mW), as expected from the section
driver's clock stage gone, but the chain's duty balance went with it. Taking this path further
needs S1, S2 and the pair resized for S3's load, and the fronts' pull-up to pull-down ratios set
again without the section driver's PMOS-heavy stage in front of them; that is a redesign of the
clock chain's duty balance across the corners, not a resizing, and it was not finished here.
