# Design notes: failures met, their causes and fixes

Each entry names the block, what failed, the cause found, and the fix. Figures are schematic-level
ngspice runs at the corner named (`python3 -m rcpa.sim DECK --corner C`, or the sign-off run where
said), not extracted layout.

## cell_driver

1. **Dead time four times too long.** A first cut delayed the turn-on edges by two small inverters
   before a nand3/nor3; a one-cell test at tt (pa_cell into 20 ohm + 6 nH) gave a true gap of 74 ps
   rising and 79 ps falling, against the 10-20 ps budget (DR-4). Cause: the two inverters add about
   50 ps on top of the stage skew that the nand/nor paths already give. Fix: no delay line; the gap
   now comes from weak pulls on the turn-on edge of the first stage (nand2 NMOS stack, nor2 PMOS stack)
   and skewed last drivers. Without the delay line and with ordinary widths the gates overlapped by
   12-19 ps; widths were then set by a sweep (one-cell test, tt).
2. **A mid-rail step on every rising primary end.** With the nand2/nor2 stacks at 0.7/1.4 um the
   section bench measured a 22-25 ps true gap at tt, and the whole macro's primary ends rose to
   about 0.75 V, then waited about 40 ps for the PMOS before reaching the rail; code 31 gave
   15.5 dBm, code 15 10.7 dBm (drop 4.8 dB, under the 5 dB of function_tt). Cause: the lagging
   primary current lifts the end only part-way during the gap, and the PMOS gate is still crossing
   its threshold. Fix: stacks 0.8/1.6 um (shorter gap). Measured by four variants of the whole macro
   at codes 31 and 15 (tt, scratch runs): base 15.51/10.69 dBm; PMOS 48 um 15.82/11.11; stacks
   0.8/1.6 um 15.92/10.80 (drop 5.12 dB, efficiency 24.7 % at code 31); both 16.24/11.12 (drop
   5.12 dB, more drive power, no gain in efficiency). The stacks alone were kept.
3. **A junction perimeter typed by hand was wrong** (XMNG1, pd = 7.58 um where rcpa/geom.py gives
   4.08). Found by tests/test_netlists.py, which now checks every MOSFET's ad, as, pd, ps.

## ron_cell

1. **On-resistance read 248 ohm, not the 150 ohm of the tables.** The first bench loaded the cell with
   100 ohm, about 5 mA. Cause: a 13 um NMOS saturates near 6 mA (table gmid: 452 uA/um at VGS = 1.8 V),
   so at 5 mA both devices sit near saturation. Fix: 560 ohm, 2.6 mA, a cell's share of the peak-code
   primary current; the bench now reads 173 ohm at tt (differential, PMOS plus NMOS).

## Whole macro (codes)

1. **First run: 5.5 dBm at code 31 and a 0.3 dB drop to code 15.** The cause was not pinned down: in
   that run the mapper's first CLK edge came 0.15 ns after RST_N rose (a recovery-time risk for the
   kit's dfrtp), and the LO cells were being edited by a helper while the run went on; the waveform
   saved too little to tell. A rerun with the first edge 0.75 ns after the reset release, with the LO
   cells settled, saved the mapper outputs: all 32 reached their code's rails, and code 31 gave
   15.4 dBm. The benches now release reset at least 0.65 ns before the first CLK edge.
2. **Simulation cost.** The section bench took 3.5 CPU-minutes for 19.5 ns and the whole macro
   7.5 CPU-minutes for 27.6 ns. Causes: `tran 2p` caps ngspice's step at 2 ps (its maximum step
   defaults to the print step), and each of about 3,100 devices is evaluated at every iteration.
   Fix: `.option klu bypass=1`; print step 5 ps in the section bench and 10 ps in whole-macro benches.
   Checked on one section at tt against 2 ps: at 5 ps output power -0.01 dB, section power -0.1 %,
   dead time +0.04 ps, stress -0.02 V; at 10 ps -0.05 dB, -0.5 %, -0.3 ps, -0.06 V; at 20 ps the VDD
   pin power was 16 % off, so 20 ps is not used. A whole-macro run of 28 ns now takes about
   5 CPU-minutes (DR-8's budget).

## enable_mapper (from the helper's report)

1. **ngspice: unknown subcircuit sky130_fd_pr__special_nfet_01v8.** The kit's flip-flops use it, and
   the continuous models do not define it. Fix: rcpa/kit.py loads the special nfet and hvt pfet corner
   files beside the continuous models (sign-off's own model loading already has them).
2. **Icarus and Verilator warnings** on constant selects in always_comb and width mismatches. Fix:
   part-selects moved to assign statements, comparisons cast with int'().

## lo_buffer and lo_detect (from the helper's report)

1. **A level-sensing detector** (NMOS gated directly by CK/CKB) would read a clock stuck at mid-rail,
   or both clocks high, as OK (found by reading, not simulated). Fix: edges are sensed through a MIM
   and a resistor, so any DC level reads as a fault.
2. **Edge pulses too weak at ss_cold**: with the resistor returned to VSS the pulses reached 0.78 V and
   LO_OK never rose. Fix: return the resistor to a bias just below the sensing NMOS' threshold.
3. **A MOS capacitor wired with the wrong port order** left a node with no capacitance; LO_OK reached
   0.21 V in the power-up ramp with no LO. Fix: MIM capacitors on those nodes.
4. **LO_OK fell 4.0 ns after the LO stopped at ss_cold** (limit 3 ns). Cause: a weak refill device
   (L = 1) into a 9.8 fF node and narrow NOR NMOS. Fix: refill L = 0.6, 4.6 fF node, NOR 0.84 um; 2.05 ns.
5. **The self-biased first stage starved at ss_cold** (1.62 V is below Vtn + |Vtp|): start-up 5.3 ns,
   duty 46 %. Fix: first stages 3/6 and 3/4.5 um; 2.45 ns, 51 %.

## header and decap (from the helper's report)

1. **Header at 0.70 ohm at ff_hot, not 0.35.** Cause: the kit's ff models of pfet_01v8_hvt give up to
   twice the on-resistance for fingers of 4-6.5 um. Fix: 10 um fingers.
2. **Turn-on took 35 ns.** Cause: the gate had to fall about 0.9 V through its own and the Miller
   capacitance on the small mirror current before any conduction. Fix: a fast pull-down that a
   standard-Vt replica stops just before the high-Vt header conducts.
3. **ss_cold turn-on 19.7 ns while ff_hot inrush was 43-49 mA.** Cause: the reference current follows
   VDD, Vt and R, which all move together at the ss and ff corners. Fix: a wider enable switch, VDDI
   decap 150 pF, Miller capacitor 5.9 pF; margins are thin (17.3 ns against 18, 38.6 mA against 40).
4. **Q <= 1 was out of reach with part of about 100 pF on VDDI behind a resistor**: the pole Q only falls
   below 1 when the damped capacitance is about four times the undamped one, and on VDDI all of it
   adds to the inrush. Fix: the damped bank (800 pF behind 1.1 ohm of metal 1) sits on VDD, with
   100 pF of MIM directly on VDD and 150 pF of MOS capacitance on VDDI. This reverses the plan's
   "smaller decap on VDD"; the plan's aim (Q <= 1) is met in the helper's bench (0.70-0.85).

## xfmr4 (the output network)

1. **The transformer's series capacitor tuned by the phasor estimate cost efficiency on transistors.**
   With C_t = 1.5 pF (the plan's value, where the phasor estimate of ideal drive peaks) the whole macro
   at tt gave 24.7 % at code 31 and a 31-to-15 drop of 5.12 dB, close to function_tt's 5 dB floor.
   Cause: the estimate has ideal square-wave sources; on transistors the source resistance rises with
   current and the edges depend on the lagging current at the switching instants, so the optimum
   moves. Fix: C_t = 1.0 pF, chosen from six whole-macro runs each at codes 31 and 15 (1.0 to 2.5 pF,
   scratch runs at tt; cells/xfmr4.spice lists them): 26.1 % and 5.31 dB. rcpa/network.py now uses
   1.0 pF too.

## Corners seen in the first sign-off run (open)

1. **The whole macro does not amplify at ss_hot and ss_cold** (first sign-off run: code 31 at
   -10.5 dBm at ss_hot and -47 dBm at ss_cold; tt 15.7 dBm, ff_hot 16.9 dBm). Cause, from a scratch run
   of the macro at ss_hot (code 31): the cell drivers' turn-on path (nand2, then two inverters to PG)
   takes about 150 ps at ss_hot, of a 204 ps half period, so the PMOS gate's low pulse shrinks to
   about 100 ps and reaches only 0.2-0.8 V; the output devices barely switch. The same section alone
   in the section bench (sharper clock edges from the bench's inverters) still amplifies at ss_hot
   (4.4 dBm against 5.2 at tt), which shows how little margin there is. Widening the weak first stages
   to ordinary sizes (nand2 1.0 um, nor2 2.0 um) did not rescue the macro at ss_hot (6.4 dBm at code 31,
   scratch run). Not fixed in this issue (the issue holds tt only): the non-overlap must come from
   feedback of the real gate voltages, or from a driver whose turn-on edge is not slowed on purpose,
   with the pulse-width loss measured at every corner. On signoff/pending.
2. **Power-down current read as -51 uA at ff_hot and +42 uA at ss_cold.** Cause: the operating point of
   the whole macro in power-down needs ngspice's gmin stepping and came out with the header's gate at
   0.5 V and the damped decap's node far from VDD at ss_cold; the run needed about 15 ns to recover,
   and the windows (15 and 18 ns) fell in that recovery. Fix: the wakeup bench sets those three nodes
   for the operating point (.ic, values known by design for PD = 1), and the two windows moved to 24
   and 28 ns.
3. **The non-overlap turns into overlap at ff_hot** (section bench, sign-off run): true gaps of -4.5 ps
   rising and -12.4 ps falling, 2.0 fC of crowbar charge an edge, where tt has 1.0 / 12.1 ps and
   0.04 fC. Same cause as item 1: the gap rests on the ratio of deliberately weak and strong stages,
   which moves with the corner. Open with item 1.
4. **The code-31 supply power of codes and of wakeup differ by 6 % at ff_hot** (195.8 mW against
   184.0 mW, sign-off run; 2.4 % at tt). Not pinned down: the codes window starts 2 ns after the code
   reaches the sections, while the 900 pF of damped decoupling on VDD settles over a few ns, so energy
   moving into or out of it may fall inside the window. On signoff/pending (dr7_checks).
