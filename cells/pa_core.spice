.subckt pa_core_end GP GN OUT VDDI VSS
* PMOS-gate driver. The pull-up is 6 times the pull-down, which puts its trip point high: on
* each GP edge PG starts rising early and falling late, and the skew grows with the devices'
* contention from ss_cold to ff_hot as the output devices' thresholds fall.
* The four drivers were re-tuned together for the redrawn core, whose gate nets switch faster: on
* the old sizes (3.5, 19.5, 15.7 and 6.6 um) the section bench at ff_hot read stress_m8 2.081 V and
* crowbar 0.198 fC on it (design notes, the drawn core redrawn). Figures below: section bench,
* extracted core, scratch runs of the deck with the four widths changed together.
* pull-down: takes PG through the output PMOS' threshold. The ratio to the pull-up sets the rising
* gap at ff_hot: 3.0 um gives 3.9 ps and crowbar 0.186 fC; 3.5 um with the 18 um pull-up overlaps
* (-0.3 ps, 0.37 fC).
XDPN PG GP VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=3.58 ps=3.58
* pull-up: turns the output PMOS off, PG (about 60 fF with Miller) at fanout 2.6. 18 um, not 19.5,
* lets PG rise later at ss_cold, where the PMOS' on-time was short: 150.3 ps (147.9 ps on the old
* core and sizes, sign-off run of 2026-12-20).
XDPP PG GP VDDI VDDI sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=1.16 ps=10.74
* NMOS-gate driver, mirrored: the pull-down, 2.5 times the pull-up, turns the output NMOS off.
* 17 um, not 15.7, turns it off earlier at ff_hot: with the other three at their old widths,
* stress_m8 falls from 2.081 to 2.077 V; with all four as here it reads 2.072 V.
XDNN NG GN VSS VSS sky130_fd_pr__nfet_01v8 w=17 l=0.15 nf=4 ad=2.465 as=3.697 pd=1.16 ps=10.24
* pull-up: takes NG through Vtn against the falling end's Miller step. 6.8 um sets the falling gap
* at ss_cold to 24.1 ps (27.0 ps with 6.6 um and a 17.5 um pull-down) and at tt to 23.2 ps.
XDNP NG GN VDDI VDDI sky130_fd_pr__pfet_01v8 w=6.8 l=0.15 nf=2 ad=0.986 as=1.972 pd=0.58 ps=7.96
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
