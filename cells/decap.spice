.subckt decap VDDI VDD VSS

* VDDI BANK
* 150 pF of gate (table moscap) against the 2.45 GHz ripple: 41.8 mV at tt, 45.7 at ff_hot, for at most
* 50 mV, and more would raise the inrush (38.6 mA at ff_hot, at most 40; supply). L = 2 keeps the
* channel's distributed resistance near 0.07 ohm against 0.43 ohm of reactance; the model is
* quasi-static and does not hold that resistance.
XC1 VSS VDDI VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=2 nf=20 ad=14.5 as=15.95 pd=5.8 ps=16.38 m=94

* VDD DAMPED BANK
* The bond wire's worst pole Q falls below 1 only with a damped bank of about four times the direct
* capacitance (table bondq). It sits on VDD, not VDDI, so that the header does not charge it at turn-on
* and it damps the wire while the header is off.
* 800 pF (table moscap), L = 4 for density
XC2 VSS VDDD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=4 nf=20 ad=14.5 as=15.95 pd=5.8 ps=16.38 m=252
* 1.1 ohm (table rmetal): worst pole Q 0.78-0.85 with the header on (table bondq)
RD VDD VDDD sky130_fd_pr__res_generic_m1 w=20 l=174

* VDD DIRECT
* 100 pF MIM (table passives), above the MOS banks
XC3 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55

.ends decap
