.subckt header VDD VDDI PD VSS

* PD BUFFER
* high-Vt PMOS: off, they see VDD across them in power-down (table leak_w); INV1 drives MPU's 18 um gate
XI1P PDB PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=3.58 ps=3.58
XI1N PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XI2P PDI PDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=3.58 ps=3.58
XI2N PDI PDB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* MAIN SWITCH
* Ron 0.50 ohm at ss_hot, 0.39 ohm at tt for at most 0.6 ohm (DR-5, table ron_w); 64 nA off at ff_hot
* (table leak_w). Fingers of 10 um: this model's 4 to 6.5 um fingers have up to twice the on-resistance
* at ff_hot (a bin of the kit's ff section), 10 um matches table ron_w.
XMP0 VDDI G VDD VDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=2.9 ps=23.48 m=100

* MILLER CAPACITOR
* VDDI's slope is I(MNO) / (CM + Cgd): 5.9 pF (table passives) and 1.1 mA give about 0.16 V/ns at tt,
* and 28 mA of inrush into VDDI's 170 pF (supply)
XCM G VDDI sky130_fd_pr__cap_mim_m3_1 w=54 l=54

* TURN-OFF PULL-UP
* about 2 mA into G (table gmid): VDDI falls at about 0.3 V/ns, the current runs down over 5-6 ns (DR-9)
XMPU G PDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=0.58 ps=19.16

* TURN-ON CURRENT
* enable switch, 40 mV at 160 uA at ss_cold (table ron_w)
XMPS RT PDI VDD VDD sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16
* I_ref = (VDD - VGS(MNR)) / RR, about 4.5 kohm (table passives): 221 uA at tt (supply)
XRR RT NB VSS sky130_fd_pr__res_high_po w=1.41 l=18
* 0.2-0.3 mA at VGS near 0.8 V (table gmid); L = 0.5 for the mirror's output resistance
XMNR NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
* holds NB at VSS in power-down
XMNC NB PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1 ps=1
* five times MNR: 1.1 mA at tt, 0.79 at ss_cold, 1.53 at ff_hot (supply)
XMNO G NB VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=4.64 ps=25.22

* KICK AND REPLICA
* A kick (MNK) pulls G down to where the header starts to conduct, and stops when the standard-Vt
* replica MPD, which trips 0.1-0.15 V before the high-Vt header (table vth), lifts D.
* MPD 4 um leaks 175 nA at ff_hot in power-down (table leak_w), most of the block's power-down current
XMPD D G VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
* load mirrored from NB, 2.8 uA at tt
XMND D NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1 ps=1
* holds D at VSS in power-down, so the NOR's input never floats
XMNDC D PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1 ps=1
* K = NOR(PDI, D), high-Vt PMOS for power-down leakage
XNP1 NX PDI VDD VDD sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16
XNP2 K D NX VDD sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16
XNN1 K PDI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XNN2 K D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
* about 10 mA (table gmid) takes G from VDD to the plateau, 6.2 pF of gate (table hdrcap) and CM, in about 1 ns
XMNK G K VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=0.58 ps=25.16

.ends header
