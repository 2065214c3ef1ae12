* lo_buffer: LO input buffer of the rescaling-combiner-pa (SKY130, 2.45 GHz).
*
* LOP, LON: complementary 2.45 GHz LO, 0.6 Vpp from 50 ohm, AC-coupled here.
* CK, CKB:  full-swing complementary clocks on VDDI, each driving the four section drivers'
*           clock inverters (4 x 34 fF of gate) and an estimated 80 fF of wire.
*
* Per side:  C_c -> self-biased inverter S1 (R_f from its output to its input)
*            -> S2 -> cross-coupled pair (aligns the two sides) -> S3 -> S4 -> CK / CKB.
* CK is in phase with LOP (four inversions).
*
* The product cell is lo_buffer. It is lo_buffer_core with the far end of each feedback
* resistor (FP, FN) tied to its inverter's input (AP, AN), nothing else: the core exists so
* that benches/lobuf_loop.sp can open the self-bias loop of this very circuit at that one
* point with a 0 V probe and measure its loop gain (Middlebrook's double injection), with
* the operating point of the closed loop.
*
* Sizes come from build/tables (python3 -m rcpa.tables) at tt unless named; the figures
* quoted as "simulated" come from benches/lobuf_loop.sp and benches/lo_start.sp.

.subckt lo_buffer LOP LON CK CKB VDDI VSS
X1 LOP LON CK CKB AP AN AP AN VDDI VSS lo_buffer_core
.ends lo_buffer

.subckt lo_buffer_core LOP LON CK CKB AP AN FP FN VDDI VSS

* ---- input coupling and self-biased first stage (S1), P side then N side ----
* C_c: 10 x 10 um MIM = 203 fF (table passives, cap_mim_m3_1 2.03 fF/um^2, tt; 228 fF at
* ss_cold). Against S1's input, about 17 fF of gate (table cgate_w: 3 um x 1.297 + 6 um x 2.255
* fF/um) plus its Miller part, about 85 % of the LO swing reaches the gate.
XCCP LOP AP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCCN LON AN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* R_f: res_high_po w=0.35 l=19.5 = 55.7 squares x 357.9 ohm/sq (table passives, tt) = 19.9 kohm;
* 383.1 ohm/sq at ss_cold -> 21.3 kohm. DR-6: R_f * (C_c + C_in) = 21.3 kohm * (228 + ~42) fF
* = 5.8 ns <= 6 ns at ss_cold. The self-bias loop's unity-gain frequency (benches/lobuf_loop.sp)
* is 0.07-0.31 GHz over the corners, far below 2.45 GHz, so the loop does not cancel the LO.
* A smaller R_f (10 and 11.7 kohm) was tried in scratch runs at ss_cold (S1 then at 2 / 4 um)
* for a faster re-centring after an LO interruption: the clocks came back later, not sooner.
XRFP YP FP VSS sky130_fd_pr__res_high_po w=0.35 l=19.5
XRFN YN FN VSS sky130_fd_pr__res_high_po w=0.35 l=19.5
* S1: low-Vt devices. With standard ones VDD at ss_cold (1.62 V) is below Vth,n + |Vth,p| (0.72 +
* 0.995 V, table vth), S1 idles in weak inversion, and its output edges follow VDDI exponentially: the
* sections' supply ripple then moved CK's edges by up to 50 ps and the macro stopped switching there.
* Low-Vt: 0.665 + 0.605 V at ss_cold (table vth, pfet_01v8_lvt at its shortest L of 0.35 um).
* NMOS: gmid nfet_01v8 L=0.15 tt about gm/ID 9, ID/W 27 uA/um at the trip point -> 3 um for 80 uA
XN1P YP AP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=3.58 ps=3.58
XN1N YN AN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=3.58 ps=3.58
* PMOS: twice the NMOS, as the unit inverter of table inv, for a trip point near mid-rail
XP1P YP AP VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=6.58 ps=6.58
XP1N YN AN VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=6.58 ps=6.58

* ---- S2: squares S1's output ----
* Same NMOS as S1 (fanout about 1 from S1, table inv fanout 1: 25 ps). S2's Wp sets the duty
* cycle at CK: in the design sweeps (scratch runs, S1 then at 2 / 4 um, S2 NMOS 2 um) tt duty
* was 49.8 / 51.1 / 52.2 % for S2 Wp = 3 / 3.5 / 4 um, so Wp/Wn = 1.5 rather than S1's 2;
* scaled with S1 to 3 / 4.5 um.
XN2P ZP YP VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=3.58 ps=3.58
XP2P ZP YP VDDI VDDI sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=5.08 ps=5.08
XN2N ZN YN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=3.58 ps=3.58
XP2N ZN YN VDDI VDDI sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=5.08 ps=5.08

* ---- cross-coupled pair on ZP / ZN: aligns the two sides ----
* The unit inverter of table inv (Wn = 1, Wp = 2 um), a third of S2: strong enough to pull the
* crossings of ZP and ZN together, weak enough for S2 to flip it every half period. In the
* design sweeps (S1 at 2 / 4 um) a pair of 1.5 / 3 um started later at ss_cold (5.5 against
* 3.9 ns after VDDI reached 90 %), and one of 0.5 / 1 um left 15 ps of skew at ss_cold.
XNLP ZP ZN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XPLP ZP ZN VDDI VDDI sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XNLN ZN ZP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XPLN ZN ZP VDDI VDDI sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* ---- S3: 6x unit inverter, drives S4 ----
* S4's input is about 71 fF of gate (table cgate_w 18 x 1.273 + 45 x 1.055 fF/um):
* fanout about 3.5 from S3's own input (20 fF); table inv fanout 4: 46 / 56 ps delays.
XN3P WP ZP VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=6.58 ps=6.58
XP3P WP ZP VDDI VDDI sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
XN3N WN ZN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=6.58 ps=6.58
XP3N WN ZN VDDI VDDI sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16

* ---- S4: output drivers ----
* Each clock carries four section-driver inputs of 34 fF, 80 fF of wire and lo_detect's coupling
* capacitor (about 14 fF), about 230 fF. At 12 / 30 um CK peaked at 1.49 V of 1.62 V with a 45 %
* duty at ss_cold (lo_start, product load); at 18 / 45 um it reaches the rail with 100 / 70 ps edges
* there. NMOS 18 um: 44 ohm (table ron_w nfet_01v8 L=0.15 tt, 784.7 ohm*um). PMOS 45 um: Wp/Wn = 2.5,
* because the PMOS of table inv rises 1.6x slower than its NMOS falls (38.8 against 24.7 ps at
* fanout 1); 74 ohm (table ron_w pfet_01v8 L=0.15 tt, 3334 ohm*um).
XN4P CK WP VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=3 ad=3.48 as=3.48 pd=7.16 ps=7.16
XP4P CK WP VDDI VDDI sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=9 ad=7.25 as=7.25 pd=7.9 ps=7.9
XN4N CKB WN VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=3 ad=3.48 as=3.48 pd=7.16 ps=7.16
XP4N CKB WN VDDI VDDI sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=9 ad=7.25 as=7.25 pd=7.9 ps=7.9

.ends lo_buffer_core
