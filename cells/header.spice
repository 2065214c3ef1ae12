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

* FINISH
* Once the ramp has brought VDDI to the top, G still had to fall the last 0.5-0.7 V on MNO's current
* alone through CM and the header's gate: full on 30.1 ns after PD at ss_hot and 27.3 ns at ss_cold
* (supply), so the wake-up bench's final window at code 31 still rose 0.1 dB a period there and no
* wake-up row had a figure (design notes, header 5). A detector senses VDDI within about 0.18 V of VDD
* and a pull-down then takes G the rest of the way. It is off in power-down (NB at VSS, FS held low).
* reference: a low-Vt diode from VDD on 4 um of MNR's mirror, 28 uA at tt; at 6.9 uA/um its |VGS| is
* 0.75 V at tt and about 0.87 V at ss_cold (table gmid, pfet_01v8_lvt L=0.5), so FR stays 0.7 V above
* VSS at 1.62 V for the sink. Low-Vt for that headroom; L = 0.5 for matching with the sense device.
XMFR FR FR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMFRN FR NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
* sense: the same device from VDDI at twice the width on half the current, a quarter of the current
* density, so it pulls FS over its sink once VDD - VDDI is below about 0.18 V (table gmid: 0.75 V at
* 6.9 uA/um against 0.56 V at a quarter of it, tt). FS rises 48 to 140 mV below VDD in the ramp
* (supply, four corners). An 8 um sense device and a 2 um reference on 1 um of mirror each fired
* 6-42 mV below VDD (6 mV at ss_cold, too close to the sections' start), and a 16 um one later still
* (2-38 mV): its gate coupled the ramp into FR.
XMFS FS FR VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XMFSN FS NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=2.58 ps=2.58
* holds FS at VSS in power-down and through the turn-off
XMFC FS PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1 ps=1
* two inverters square FS's slow edge; high-Vt PMOS, since FSB is high in power-down (table leak_w)
XF1P FSB FS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XF1N FSB FS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1 ps=1
XF2P FIN FSB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=3.58 ps=3.58
XF2N FIN FSB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
* pull-down: 2.8 mA at ss_cold, 3.9 mA at ff_hot (table gmid, 349 and 491 uA/um), two to three times
* MNO, takes G to 10 % of VDD 3.7 to 5.1 ns after VDDI reaches 90 % (supply). 30 um took G down
* while VDDI was still 130 mV short at ff_hot and the inrush reached 52.8 mA (supply).
XMNF G FIN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16

* LOW SUPPLY
* At 1.62 V the clock path sits at the edge of swinging, and every millivolt of the header's drop
* costs output there: with a header of twice the width, code 31 gave 13.03 dBm at ss_hot and 11.60
* dBm at ss_cold against 12.67 and 9.46 (codes, scratch copies), with both windows better settled.
* At ff_hot the same width would raise the stress rows, which sit at their limit, so the second
* segment conducts only while VDD is low, and only once the main header is fully on (FIN), so that
* the ramp and its inrush are the main header's alone. Off in power-down.
* divider: 115 kohm (table passives, 358 ohm/sq at tt), 16 uA at 1.8 V; VX = 0.45 VDD. The top 1.4 um
* of the lower leg is shorted while LOW is high: the hysteresis, 43-54 mV of VDD.
XRD1 VDD VX VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRD2 VX VS2 VSS sky130_fd_pr__res_high_po w=0.35 l=48.4
XRD3 VS2 VS VSS sky130_fd_pr__res_high_po w=0.35 l=1.4
XMH VS2 LOW VS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMDS VS PDB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
* 51 fF (table passives, 2.03 fF/um^2) on the divider's 27 kohm: 1.4 ns, so the supply's ripple at
* 2.45 GHz reaches VX about 20 times smaller
XCX VX VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* comparator: an NMOS of MNR's kind and current density against a copy of the finish reference's
* current, so CMP is high while VX < NB. NB moves little (0.74-0.81 V at 1.6-1.8 V, tt, ss_hot,
* ss_cold), so VDD's thresholds sit between the supply's corners: LOW rises below 1.666 V at ss_hot, 1.785 V at
* ss_cold, 1.705 V at tt and 1.650 V at ff_hot, and falls above 1.712, 1.839, 1.752 and 1.693 V
* (a slow ramp of VDD through each corner, scratch bench)
XMVS CMP VX VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=2.58 ps=2.58
XMVP CMP FR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=2.58 ps=2.58
* two inverters; high-Vt PMOS, since LOWB is high in power-down (table leak_w)
XL1P LOWB CMP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XL1N LOWB CMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1 ps=1
XL2P LOW LOWB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XL2N LOW LOWB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1 ps=1
* GA = nand(LOW, FIN): about 2 mA each way into the second segment's 6.2 pF (table hdrcap), about 5 ns
XGAP1 GA LOW VDD VDD sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
XGAP2 GA FIN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
XGAN1 GA LOW GAS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
XGAN2 GAS FIN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
* second segment: the main switch's copy. Three times the width gave 12.06 dBm at ss_cold but
* code 15's supply power moved 1.7 % over its window (2 % allowed), and four times 3.4 % (codes)
XMPA VDDI GA VDD VDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=2.9 ps=23.48 m=100

.ends header
