* EDGE SENSING, ONE PER CLOCK
* C_p and R_h differentiate the clock, so each rising edge lifts P well above MNS' threshold for about
* 0.1 ns and MNS empties N, which an always-on PMOS refills. A clock at any DC level (0, VDDI, mid-rail,
* or both clocks high) leaves P at VB, where MNS carries only a quarter of the bias current, far below
* the refill: N then rises within about 1 ns of the last edge. Sensing the clock's level instead, with
* MNS gated by CK directly, would read a clock stuck at mid-rail or high as OK.
* EN, in series with MNS, lets an edge count only while EN is high.
.subckt lo_det_edge X N EN VB VDDI VSS wcn=1.5
* C_p: 3 x 3 um MIM, 18.3 fF (table passives, 2.03 fF/um^2). Against about 6 fF on P (MNS' gate, table
* cgate_w, and R_h's ends) a full-swing edge lifts P by up to 0.75 VDDI, less what R_h bleeds during
* the edge. Loads the clock with about 14 fF.
XCP X P sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* R_h: res_high_po 0.35 x 5 um, 14.3 squares at 357.9 ohm/sq (table passives) = 5.1 kohm. R_h (C_p + 6 fF)
* = 0.12 ns, so the pulse lasts about a quarter period and P is back at VB before the next edge.
* Returning R_h to VSS instead of VB gave pulses of only 0.78 V at ss_cold and LO_OK never rose.
XRH P VB VSS sky130_fd_pr__res_high_po w=0.35 l=5
* MNS: a quarter of the bias diode MND, so at P = VB it carries about 1 uA (0.4 uA at ss_cold). On a pulse
* VGS reaches about 1.3 V (table gmid nfet_01v8 L = 0.15: 221 uA/um) and N empties in one pulse.
XNS N P D VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=4.58 ps=0.29
* MNG: as wide as MNS, gate at EN, so that with EN at the rail the pair empties N almost as MNS alone
* (about 200 ohm, table ron_w). Below MNS and sharing its diffusion: a pulse with EN low charges only D.
XNG D EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=0.29 ps=4.58
* refill: low-Vt 0.42 / 1 um, gate at VSS: 15 uA at ss_cold, 27 uA at ff_hot (table gmid pfet_01v8_lvt
* L = 1.0), a spread of 1.8 against 2.8 for the standard PMOS (table gmid pfet_01v8 L = 0.5). N must not
* climb to the NOR's trip (about 1.0 V) within one LO period at ff_hot, and LO_OK's fall after a stop is
* this refill at ss_cold. The standard 0.42 / 0.6 um refill let N rise 0.72 V between edges at ff_hot
* and LO_OK fell 2.06 ns after the stop at ss_cold; this one 0.79 V and 1.61 ns (lo_start for the falls,
* detector runs on lo_start's recorded clocks for the ripple).
XPK N VSS VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1 ps=1
* MIM to VDDI, 1.5 x 1.5 um (4.6 fF) by default: N follows a VDDI ramp while the refill is still below
* threshold, so the NOR's NMOS hold F low (a fault) until VDDI is up.
XCN N VDDI sky130_fd_pr__cap_mim_m3_1 w={wcn} l={wcn}
.ends lo_det_edge

.subckt lo_detect CK CKB LO_OK VDDI VSS

* BIAS VB
* MPB: 0.42 / 8 um, gate at VSS: 1.4 uA at tt, 0.77 uA at ss_cold. A PMOS like the refill, so the
* refill-to-bias ratio holds over the corners.
XPB VB VSS VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1 ps=1
* MND: diode, same L as MNS and four times its width, so VB settles a little below threshold
* (0.55 V tt, 0.62 V ss_cold, 0.47 V ff_hot) and follows the NMOS threshold. Wider than MNS because
* MNS, with its drain near VDDI, draws more than MND at VDS = VB (drain-induced barrier lowering).
XND VB VB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
* VB's capacitance is a divider from VDDI, 0.30 pF up and 0.64 pF down, so that the VDDI ramp of a
* wake-up presets VB to 0.3 VDDI (0.49 V at ss_cold) and MND trims any excess. MPB alone, about 1 uA
* into the 70 fF that VB had on one small MIM to VSS, left VB at 0.35-0.4 V when the LO started at
* ss_cold. The 0.94 pF also holds VB when the clocks first swing and their average level moves: through
* the two C_p that step dragged VB to 0.04 V, and MPB took 2 ns to bring it back.
* MIMs 12.2 x 12.2 um and 17.8 x 17.8 um at 2.03 fF/um^2 (table passives).
XCBU VB VDDI sky130_fd_pr__cap_mim_m3_1 w=12.16 l=12.16
XCBD VB VSS sky130_fd_pr__cap_mim_m3_1 w=17.76 l=17.76

* EDGES OF CK, THEN OF CKB ONCE CK RUNS
* With no LO the LO buffer's cross-coupled pair holds both clocks low until VDDI settles, then both
* rise together and one falls back: one rising edge on each clock at the same instant. CKB's edges
* therefore count only once CK's detector has held NA low for about 0.3 ns (ff_hot), longer than a
* pulse on P lasts; a running LO gives the next CKB edge half a period later.
XA CK NA VDDI VB VDDI VSS lo_det_edge
* NB's MIM 1.75 x 1.75 um (6.2 fF): the 1.5 fF that the enable's inverter adds to NA, so that both N
* rise alike between edges
XB CKB NB EA VB VDDI VSS lo_det_edge wcn=1.75

* ENABLE EA, DELAYED
* Inverter at minimum size (1.5 fF on NA, table cgate_w), then R_e into C_e and MNG's gate.
XEN EAR NA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1 ps=1
XEP EAR NA VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1 ps=1
* R_e: res_high_po 0.35 x 40 um, 114 squares at 357.9 ohm/sq = 40.9 kohm (table passives). C_e: 3 x 3 um
* MIM, 18.3 fF, with MNG's 5.1 fF of gate (table cgate_w): 0.96 ns at tt. EA crosses 0.5 V 0.28 ns after
* the clocks' common rise at ff_hot, and NB stays above 1.7 V (detector run on the clocks of lo_start's
* fast ramp with no LO). An RC,
* rather than a weak PMOS, so that NA's ripple between edges does not pull EA down.
XRE EAR EA VSS sky130_fd_pr__res_high_po w=0.35 l=40
XCE EA VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* F = NOR(NA, NB), QUICK RISE, FAST FALL
* Pull-up: two series PMOS 0.84 / 0.15 um, about 35 uA at ss_cold (table gmid pfet_01v8 L = 0.15:
* 83 uA/um at |VGS| = 1.6 V, halved by the stack) into F's 10 fF or so: F crosses VDDI / 2 within an
* LO period of both N going low. The stack was 0.42 / 0.5 um (19 uA/um, table gmid), to wait a few
* periods: F then took 1.9 ns at ss_cold to cross VDDI / 2, and LO_OK rose 4.9 ns after the LO start
* (lo_start); 0.42 / 0.15 um gave 3.4 ns.
XP1 S1 NA VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XP2 F NB S1 VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
* Pull-down: 0.84 um each, 930 ohm (table ron_w nfet_01v8 L = 0.15, 784.7 ohm um), empties F in tens
* of ps. 0.84 rather than 0.42 um, so that the NOR trips at a lower N.
XN1 F NA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XN2 F NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
* 1.5 x 1.5 um MIM (4.6 fF) to VSS: linear, so it holds F down at the start of a VDDI ramp, where a
* MOS capacitor would be in depletion.
XCF F VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* OUTPUT
* G trips high, so LO_OK falls as soon as F leaves VDDI: low-Vt PMOS 2 / 0.35 um (|Vth| 0.61 V at
* ss_cold against 1.0 V, table vth) over an NMOS 0.42 / 0.5 um (2057 ohm um, table ron_w). With a
* 0.84 um standard PMOS G rose only once F was below 0.6 V, 0.4 ns after F began to fall at ss_cold
* (detector run on lo_start's recorded clocks).
XNO1 G F VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1 ps=1
XPO1 G F VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=2.58 ps=2.58
* LO_OK carries four section drivers' gates (4 x 1.9 fF, table cgate_w) and about 40 fF of wire. Last
* inverter 4 / 4 um: 196 / 834 ohm at tt (table ron_w), about 10 / 40 ps into 50 fF; the NMOS at 4 um,
* not 1, for the fall after a stop.
XNO2 LO_OK G VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XPO2 LO_OK G VDDI VDDI sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
.ends lo_detect
