* pa_core: the drawn core of one PA section
* Eight unit cells, each with its two ends on the primary (A on PA, B on PB), and the primary switch.
* An end follows its two inputs: GP = GN = 1 drives it high, GP = GN = 0 low, GP = 0 with GN = 1
* leaves it tri-stated. SW = 1 closes the switch.

.subckt pa_core_end GP GN OUT VDDI VSS
* PMOS-gate driver: PG = not GP, fast rise and slower fall, so the output PMOS turns off first
XDPN PG GP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XDPP PG GP VDDI VDDI sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=0.58 ps=15.16
* NMOS-gate driver: NG = not GN, fast fall and slower rise
XDNN NG GN VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=4.08 ps=4.08
XDNP NG GN VDDI VDDI sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=5.58 ps=5.58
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
* switch gate driver, two stages like the cells' drive-low path
XSG1N SWI SW VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XSG1P SWI SW VDDI VDDI sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XSG2N SWG SWI VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XSG2P SWG SWI VDDI VDDI sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16
.ends pa_core
