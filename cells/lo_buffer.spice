* The product cell is lo_buffer_core with each feedback resistor's far end (FP, FN) tied to its
* inverter's input (AP, AN). benches/lobuf_loop.sp opens the self-bias loop at that point with a 0 V
* probe, so the loop gain is measured on this very circuit at the closed loop's operating point.
.subckt lo_buffer LOP LON CK CKB VDDI VSS
X1 LOP LON CK CKB AP AN AP AN VDDI VSS lo_buffer_core
.ends lo_buffer

.subckt lo_buffer_core LOP LON CK CKB AP AN FP FN VDDI VSS

* INPUT COUPLING AND SELF-BIAS
* C_c 203 fF (table passives): about 85 % of the LO swing reaches S1's 17 fF gate and its Miller part
XCCP LOP AP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCCN LON AN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* R_f 19.9 kohm, 21.3 at ss_cold (table passives): R_f (C_c + C_in) = 5.8 ns there, at most 6 ns (DR-6)
XRFP YP FP VSS sky130_fd_pr__res_high_po w=0.35 l=19.5
XRFN YN FN VSS sky130_fd_pr__res_high_po w=0.35 l=19.5

* S1
* Low-Vt, so that S1 is in strong inversion at 1.62 V and ss_cold: Vtn + |Vtp| = 1.27 V against 1.72 V
* for the standard devices (table vth). In weak inversion its edges followed VDDI's ripple.
* NMOS 3 um for about 80 uA at the trip point (table gmid); PMOS twice that at its shortest L of 0.35 um
XN1P YP AP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=3.58 ps=3.58
XN1N YN AN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=3.58 ps=3.58
XP1P YP AP VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=6.58 ps=6.58
XP1N YN AN VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=6.58 ps=6.58

* S2
* fanout about 1 from S1 (table inv); Wp / Wn = 1.5 sets CK's duty near 50 % at tt (lo_start)
XN2P ZP YP VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=3.58 ps=3.58
XP2P ZP YP VDDI VDDI sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=5.08 ps=5.08
XN2N ZN YN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=3.58 ps=3.58
XP2N ZN YN VDDI VDDI sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=5.08 ps=5.08

* CROSS-COUPLED PAIR
* unit inverter (table inv), a third of S2: pulls ZP and ZN's crossings together, and S2 still flips it
XNLP ZP ZN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XPLP ZP ZN VDDI VDDI sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XNLN ZN ZP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XPLN ZN ZP VDDI VDDI sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* S3
* S4's 71 fF input at fanout 3.5 (table cgate_w, table inv)
XN3P WP ZP VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=6.58 ps=6.58
XP3P WP ZP VDDI VDDI sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
XN3N WN ZN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=6.58 ps=6.58
XP3N WN ZN VDDI VDDI sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16

* S4
* Each clock carries four section drivers' 34 fF inputs, 80 fF of wire and the detector, about 230 fF.
* NMOS 44 ohm (table ron_w); Wp / Wn = 2.5, as table inv's PMOS rises 1.6 times slower than its NMOS
* falls. CK reaches the rail at ss_cold with 100 / 70 ps edges (lo_start).
XN4P CK WP VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=3 ad=3.48 as=3.48 pd=7.16 ps=7.16
XP4P CK WP VDDI VDDI sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=9 ad=7.25 as=7.25 pd=7.9 ps=7.9
XN4N CKB WN VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=3 ad=3.48 as=3.48 pd=7.16 ps=7.16
XP4N CKB WN VDDI VDDI sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=9 ad=7.25 as=7.25 pd=7.9 ps=7.9

.ends lo_buffer_core
