* lobuf_loop: loop gain of the LO buffer's resistive-feedback self-bias loop (P side)
*
* The loop is S1 (inverter) -> R_f -> input node AP (C_c, S1's gate) -> S1. The bench takes
* lo_buffer_core from cells/lo_buffer.spice (lo_buffer is that core with FP tied to AP and FN
* to AN) and opens the P loop at R_f's far end with a 0 V source VPRB between AP and FP, with
* a current source IINJ into AP. Both are 0 at DC, so the operating point is the closed
* loop's. Two AC runs (Middlebrook's double injection: voltage, then current):
*   run 1, voltage injection (VPRB ac 1): Tv = -V(FP)/V(AP)
*   run 2, current injection (IINJ ac 1): Ti = I(VPRB)/(1 - I(VPRB))
*   T = (Tv*Ti - 1)/(Tv + Ti + 2)
* which holds whatever the impedances on either side of the break (R_f into the capacitive
* input node). T is the return ratio: positive real at low frequency for this negative
* feedback loop, and pm_deg = 180 + phase(T) where |T| = 1. The same control lines, run on a
* one-pole loop with a known answer (gain 10, pole 26.5 MHz; scratch run), gave 20.0 dB,
* 264 MHz and 95.7 deg, as computed by hand.
* The N side stays closed (FN tied to AN here, as in lo_buffer). LO inputs idle at their
* 50 ohm source impedance; each output loaded as in the product (60 fF estimate, see below).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../cells/lo_buffer.spice
.include ../cells/lo_detect.spice

* lo_load: bench-side estimate of the load on one LO clock output (CK, CKB) or on LO_OK.
* Four section-driver inputs, each an inverter of Wn 1.5 / Wp 3 um (about 5 fF of gate: table
* cgate_w tt, 1.5 x 1.273 + 3 x 1.055 = 5.1 fF), and an estimated 40 fF of distribution wire
* (MIM 4.44 x 4.44 um x 2.03 fF/um^2, table passives tt). These are estimates, not the drivers.
.subckt lo_load IN VDDL VSS
XN1 Y1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=2.08 ps=2.08
XP1 Y1 IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=3.58 ps=3.58
XN2 Y2 IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=2.08 ps=2.08
XP2 Y2 IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=3.58 ps=3.58
XN3 Y3 IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=2.08 ps=2.08
XP3 Y3 IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=3.58 ps=3.58
XN4 Y4 IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=2.08 ps=2.08
XP4 Y4 IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=3.58 ps=3.58
XCW IN VSS sky130_fd_pr__cap_mim_m3_1 w=4.44 l=4.44
.ends lo_load


VDDI vddi 0 {vdd}
RLP lop 0 50
RLN lon 0 50
XDUT lop lon ck ckb ap an fp an vddi 0 lo_buffer_core
VPRB ap fp dc 0 ac 1
IINJ 0 ap dc 0 ac 0
XLP ck vddi 0 lo_load
XLN ckb vddi 0 lo_load
XDET ck ckb lo_ok vddi 0 lo_detect
XLOK lo_ok vddi 0 lo_load

.control
op
let vbias_ap = v(ap)
let id_s1_ua = 1e6*@m.xdut.xn1p.msky130_fd_pr__nfet_01v8_lvt[id]
print vbias_ap id_s1_ua
ac dec 50 1e4 1e11
alter @vprb[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 1e4 1e11
let tv = -ac1.v(fp)/ac1.v(ap)
let ib = i(vprb)
let ti = ib/(1 - ib)
let tl = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let loop_gain_db = tdb[0]
print loop_gain_db
if tdb[0] > 0
  meas ac ugf_hz when tdb=0 fall=1
  meas ac ph_ugf find tph when tdb=0 fall=1
  let pm_deg = 180 + ph_ugf
  print ugf_hz pm_deg
else
  * no unity-gain crossing: a phase margin cannot be read, and none is printed (the row then fails)
  echo "Error: the loop gain never reaches 1, no phase margin"
end
rusage all
.endc
.end
