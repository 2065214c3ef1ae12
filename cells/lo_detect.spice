* EDGE SENSING, ONE PER CLOCK
* C_p and R_h differentiate the clock, so each rising edge lifts P well above MNS' threshold for about
* 0.1 ns and MNS empties N, which an always-on PMOS refills. A clock at any DC level (0, VDDI, mid-rail,
* or both clocks high) leaves P at VB, where MNS carries a quarter of the bias current, far below the
* refill, and N rises within about 1 ns of the last edge. Sensing the clock's level instead would read
* a clock stuck at mid-rail or high as OK. EN, in series with MNS, lets an edge count only while high.
.subckt lo_det_edge X N EN VB VDDI VSS wcn=1.5
* C_p 18.3 fF (table passives) against about 6 fF on P: a full-swing edge lifts P by up to 0.75 VDDI
XCP X P sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* R_h 5.1 kohm (table passives), returned to VB: R_h (C_p + 6 fF) = 0.12 ns, P back at VB before the next edge
XRH P VB VSS sky130_fd_pr__res_high_po w=0.35 l=5
* MNS, a quarter of MND: about 1 uA at P = VB; on a pulse VGS nears 1.3 V (table gmid) and N empties
XNS N P D VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
* MNG as wide as MNS and below it, so a pulse with EN low charges only D
XNG D EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
* Refill, low-Vt: 15 uA at ss_cold and 27 uA at ff_hot (table gmid), a spread of 1.8 against 2.8 for
* the standard PMOS. N must stay under the NOR's trip, about 1.0 V, for an LO period at ff_hot, and
* this refill sets LO_OK's fall after a stop at ss_cold.
XPK N VSS VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1 ps=1
* N follows a VDDI ramp while the refill is still below threshold, so F is held low until VDDI is up
XCN N VDDI sky130_fd_pr__cap_mim_m3_1 w={wcn} l={wcn}
.ends lo_det_edge

.subckt lo_detect CK CKB LO_OK VDDI VSS

* BIAS VB
* a PMOS like the refill, so the refill-to-bias ratio holds over the corners: 1.4 uA at tt
XPB VB VSS VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1 ps=1
* Diode at MNS' length and four times its width, so VB sits a little below threshold and follows it
* (0.55 V tt, 0.62 V ss_cold, 0.47 V ff_hot). Wider than MNS, whose drain near VDDI lowers its barrier.
XND VB VB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
* Divider from VDDI, 0.30 pF up and 0.64 pF down (table passives): a wake-up's VDDI ramp presets VB to
* 0.3 VDDI, and VB holds when the clocks' average level steps at their first swing.
XCBU VB VDDI sky130_fd_pr__cap_mim_m3_1 w=12.16 l=12.16
XCBD VB VSS sky130_fd_pr__cap_mim_m3_1 w=17.76 l=17.76

* EDGES OF CK, THEN OF CKB ONCE CK RUNS
* With no LO the LO buffer's cross-coupled pair holds both clocks low until VDDI settles, then both
* rise together and one falls back. CKB's edges count only once CK's detector has held NA low for about
* 0.3 ns, longer than a pulse on P lasts. A running LO gives the next CKB edge half a period later.
XA CK NA VDDI VB VDDI VSS lo_det_edge
* NB's MIM 6.2 fF, matching the 1.5 fF that the enable's inverter adds to NA
XB CKB NB EA VB VDDI VSS lo_det_edge wcn=1.75

* ENABLE EA, DELAYED
* minimum inverter, 1.5 fF on NA (table cgate_w)
XEN EAR NA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1 ps=1
XEP EAR NA VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1 ps=1
* R_e 40.9 kohm into C_e 18.3 fF and MNG's 5.1 fF (table passives, cgate_w): EA crosses 0.5 V 0.28 ns
* after the clocks' common rise at ff_hot. An RC rather than a weak PMOS, so NA's ripple between edges
* does not pull EA down.
XRE EAR EA VSS sky130_fd_pr__res_high_po w=0.35 l=40
XCE EA VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* F = NOR(NA, NB)
* pull-up about 35 uA at ss_cold (table gmid, halved by the stack): F crosses VDDI / 2 within an LO period
XP1 S1 NA VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XP2 F NB S1 VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
* pull-downs 930 ohm each (table ron_w), wide enough that the NOR trips at a low N
XN1 F NA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XN2 F NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
* MIM, linear, so it holds F down at the start of a VDDI ramp where a MOS capacitor is depleted
XCF F VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* OUTPUT
* G trips high, so LO_OK falls as soon as F leaves VDDI: low-Vt PMOS (|Vth| 0.61 V at ss_cold, table vth)
XNO1 G F VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1 ps=1
XPO1 G F VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=2.58 ps=2.58
* four section drivers' gates and 40 fF of wire: 196 / 834 ohm (table ron_w), about 10 / 40 ps
XNO2 LO_OK G VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XPO2 LO_OK G VDDI VDDI sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
.ends lo_detect
