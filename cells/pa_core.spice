.subckt pa_core_end GP GN OUT VDDI VSS
* PMOS-gate driver. The pull-up is 5.6 times the pull-down, which puts its trip point high: on
* each GP edge PG starts rising early and falling late, and the skew grows with the devices'
* contention from ss_cold to ff_hot as the output devices' thresholds fall.
* pull-down: strong enough to take PG through the output PMOS' threshold before the swinging end's
* Miller step stalls it. Rising gap 21 ps at ss_cold and 3 ps at ff_hot; 0.8 times this width gives
* 29 ps at ss_cold, 1.25 times an overlap at ff_hot (table drive, pg_pulldown).
XDPN PG GP VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=4.08 ps=4.08
* pull-up: turns the output PMOS off, PG (about 60 fF with Miller) at fanout 2.6
XDPP PG GP VDDI VDDI sky130_fd_pr__pfet_01v8 w=19.5 l=0.15 nf=4 ad=2.827 as=4.241 pd=1.16 ps=11.49
* NMOS-gate driver, mirrored: the pull-down, 2.4 times the pull-up, turns the output NMOS off
XDNN NG GN VSS VSS sky130_fd_pr__nfet_01v8 w=15.7 l=0.15 nf=4 ad=2.276 as=3.415 pd=1.16 ps=9.59
* pull-up: takes NG through Vtn against the falling end's Miller step. Falling gap 22 ps at ss_cold
* and 6 ps at ss_hot; 0.8 times this width gives 33 ps at ss_cold, 1.25 times an overlap at ss_hot
* (table drive, ng_pullup).
XDNP NG GN VDDI VDDI sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 nf=2 ad=0.957 as=1.914 pd=0.58 ps=7.76
* output NMOS: 60 ohm at tt (table ron_w: nfet_01v8 L=0.15, 785 ohm*um) -> 13 um
XMN OUT NG VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=4 ad=1.885 as=2.827 pd=1.16 ps=8.24
* output PMOS: 93 ohm at tt (table ron_w: pfet_01v8 L=0.15, 3334 ohm*um) -> 36 um
XMP OUT PG VDDI VDDI sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=1.74 ps=14.32
.ends pa_core_end

.subckt pa_core GPA0 GNA0 GPB0 GNB0 GPA1 GNA1 GPB1 GNB1 GPA2 GNA2 GPB2 GNB2 GPA3 GNA3 GPB3 GNB3
+ GPA4 GNA4 GPB4 GNB4 GPA5 GNA5 GPB5 GNB5 GPA6 GNA6 GPB6 GNB6 GPA7 GNA7 GPB7 GNB7 SW PA PB VDDI VSS
XA0 GPA0 GNA0 PA VDDI VSS pa_core_end
XB0 GPB0 GNB0 PB VDDI VSS pa_core_end
XA1 GPA1 GNA1 PA VDDI VSS pa_core_end
XB1 GPB1 GNB1 PB VDDI VSS pa_core_end
XA2 GPA2 GNA2 PA VDDI VSS pa_core_end
XB2 GPB2 GNB2 PB VDDI VSS pa_core_end
XA3 GPA3 GNA3 PA VDDI VSS pa_core_end
XB3 GPB3 GNB3 PB VDDI VSS pa_core_end
XA4 GPA4 GNA4 PA VDDI VSS pa_core_end
XB4 GPB4 GNB4 PB VDDI VSS pa_core_end
XA5 GPA5 GNA5 PA VDDI VSS pa_core_end
XB5 GPB5 GNB5 PB VDDI VSS pa_core_end
XA6 GPA6 GNA6 PA VDDI VSS pa_core_end
XB6 GPB6 GNB6 PB VDDI VSS pa_core_end
XA7 GPA7 GNA7 PA VDDI VSS pa_core_end
XB7 GPB7 GNB7 PB VDDI VSS pa_core_end

* primary switch: 10 ohm at tt (table ron_w: nfet_01v8 L=0.15, 785 ohm*um) -> 80 um
XSW PA SWG PB VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=4.64 ps=15.22
* switch gate driver: four stages from OFFI, small first, towards the delay of the cell fronts' pins
* (DR-2); the switch closes 156 ps after OFFI at ff_hot and 283 ps at ss_cold
XSG1N sw_1 SW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1 ps=1
XSG1P sw_1 SW VDDI VDDI sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=1.63 ps=1.63
XSG2N sw_2 sw_1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XSG2P sw_2 sw_1 VDDI VDDI sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=3.08 ps=3.08
* XSG3N takes SWG's closing edge: 1.9 um for XSG4N's smaller gate keeps the closing delay at 194 ps
* after OFFI at tt (196 ps with 3 um on the old load; section, tt, schematic)
XSG3N sw_3 sw_2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=2.48 ps=2.48
XSG3P sw_3 sw_2 VDDI VDDI sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=2 ad=1.087 as=2.175 pd=0.58 ps=8.66
* Opening pull-down, weak on purpose: the switch must still carry the loop current through the
* cells' first edges, or that current drives an end through its NMOS body diode (-0.71 V with
* 10 um, transitions part 1, ff_hot, schematic). 1 um sinks 0.61 mA (table finger_w) from SWG's
* 106 fF (table cgate_w), about 5 V/ns at ff_hot: SWG is still at 1.3 V at the first edge, the end
* stops at -0.18 V. At 0.42 um the ends' Miller steps lift SWG to 2.25 V (same bench and corner).
XSG4N SWG sw_3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XSG4P SWG sw_3 VDDI VDDI sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=6.74 ps=6.74
.ends pa_core
