.subckt section_driver CK CKB OFF LO_OK CKS CKSB OFFI VDDI VSS

* OFF STATE
* minimum devices: static logic, stop = OFF or not LO_OK
XOFN off_n OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1 ps=1
XOFP off_n OFF VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XSTN1 stop LO_OK stop_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XSTN2 stop_stack off_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XSTP1 stop LO_OK VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XSTP2 stop off_n VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=1.42 ps=1.42

* OFFI BUFFER
* OFFI carries sixteen cell fronts (4 fF each), the switch driver (4 fF), run's inverter (16 fF)
* and 30 fF of wire, about 115 fF: fanout 3.7, then 4 from stop_buffer
XOBN1 stop_buffer stop VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XOBP1 stop_buffer stop VDDI VDDI sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=5.58 ps=5.58
XOBN2 OFFI stop_buffer VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XOBP2 OFFI stop_buffer VDDI VDDI sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
* run = not OFFI drives the clock rail's driver gates and the holds, 88 fF: fanout 5.6
XRUN run OFFI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
XRUP run OFFI VDDI VDDI sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.16

* CLOCK RAIL
* The clock inverters pull down through clock_rail. An off section raises it to VDDI, so CKS and
* CKSB can only go high, and the holds keep them there.
* driver: four times the two clock NMOS it feeds; the pull-up raises the rail in about 150 ps
XCRN clock_rail run VSS VSS sky130_fd_pr__nfet_01v8 w=52 l=0.15 nf=11 ad=8.225 as=8.225 pd=8.207 ps=8.207
XCRP clock_rail run VDDI VDDI sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
* decoupling: 285 fF (table moscap: nfet_01v8 L=4, 7.92 fF/um^2 at vdd), twice an edge's charge
XCRC clock_rail VDDI clock_rail VSS sky130_fd_pr__nfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=9.58 ps=9.58

* CLOCK INVERTERS
* CKS drives eight cell fronts (16 fF each at tt, table cgate_w), 30 fF of wire and its own drains,
* about 190 fF, at the fanout the fronts had before they grew by 1.3. The input, 34 fF, saves a
* stage. The PMOS is 2.6 times the NMOS so CKS still reaches the rail at ss_cold, where VDD is below
* Vtn + |Vtp| (table vth).
XAN CKS CK clock_rail VSS sky130_fd_pr__nfet_01v8 w=8.45 l=0.15 nf=2 ad=1.225 as=2.45 pd=0.58 ps=9.61
XAP CKS CK VDDI VDDI sky130_fd_pr__pfet_01v8 w=21.7 l=0.15 nf=4 ad=3.146 as=4.72 pd=1.16 ps=12.59
XAH CKS run VDDI VDDI sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XBN CKSB CKB clock_rail VSS sky130_fd_pr__nfet_01v8 w=8.45 l=0.15 nf=2 ad=1.225 as=2.45 pd=0.58 ps=9.61
XBP CKSB CKB VDDI VDDI sky130_fd_pr__pfet_01v8 w=21.7 l=0.15 nf=4 ad=3.146 as=4.72 pd=1.16 ps=12.59
XBH CKSB run VDDI VDDI sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
.ends section_driver
