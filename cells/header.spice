* header: PMOS power header of the rescaling-combiner-pa macro, slew-controlled at turn-on and turn-off.
*   PD   VDD-level input: 1 = power-down (header off, leakage only), 0 = on. The gate drive runs from VDD.
*   VDDI the switched rail.
* Turn-on: PD falls; a kick (MNK) pulls the header gate G down to where the header starts to conduct,
* stopped by a replica (MPD, standard-Vt, so it trips 0.1-0.15 V before the high-Vt header conducts);
* then a mirrored current (MNO) discharges G against the Miller capacitor CM from G to VDDI, so VDDI
* ramps at dV/dt = I(MNO) / (CM + Cgd), whatever the capacitance on VDDI; G then falls to VSS.
* Turn-off: PD rises; MPU charges G with a limited current; past the plateau VDDI falls at
* I(MPU) / (CM + Cgd), so the bond-wire current runs down over several ns [DR-9].
* Sizes from build/tables (python3 -m rcpa.tables; python3 -m rcpa.tables_supply). Figures quoted as
* "simulated" are from benches/supply.sp (signoff sim signoff/combiner_pa.toml supply --corner tt).

.subckt header VDD VDDI PD VSS

* --- PD buffer: PDB = not PD (drives MPU and INV2), PDI = PD. High-Vt PMOS: in power-down the off
* PMOS sees VDD across it (table leak_w: pfet_01v8_hvt L=0.15 ff_hot 0.006384 nA/um against
* pfet_01v8 L=0.15 ff_hot 43.85 nA/um). INV1 is twice the unit inverter (table inv: fanout 8 tt 97.8 ps)
* because it drives MPU's 18 um gate.
XI1P PDB PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=3.58 ps=3.58
XI1N PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XI2P PDI PDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=3.58 ps=3.58
XI2N PDI PDB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* --- main switch: Ron <= 0.6 ohm at ss_hot [DR-5] (table ron_w: pfet_01v8_hvt L=0.15 ss_hot 5020.5 ohm*um
* -> 8.4 mm at least) -> 10 mm: 0.50 ohm ss_hot, 0.39 ohm tt (3937.7 ohm*um), 39 mV at 100 mA;
* off leakage 64 nA at ff_hot (table leak_w: pfet_01v8_hvt L=0.15 ff_hot 0.006384 nA/um).
* Fingers of 10 um: this model's fingers of 4 to 6.5 um have up to twice the on-resistance at ff_hot
* (a bin of the kit's ff section; found by simulation, see the report), 10 um matches ron_w.
* 100 units of 10 fingers x 10 um.
XMP0 VDDI G VDD VDD sky130_fd_pr__pfet_01v8_hvt w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=2.9 ps=23.48 m=100

* --- Miller capacitor: VDDI slope = I(MNO) / (CM + Cgd). 5.9 pF (table passives: cap_mim_m3_1 tt
* 2.03 fF/um^2, 54 x 54 um) with I(MNO) = 1.1 mA gives about 0.16 V/ns at tt: 0 to 90 % of VDD in about
* 10 ns after the kick, and 28 mA into the 170 pF on VDDI (simulated; <= 40 mA).
XCM G VDDI sky130_fd_pr__cap_mim_m3_1 w=54 l=54

* --- turn-off pull-up: about 2 mA into G (table gmid: pfet_01v8_hvt L=0.15 tt VGS=1.8 113.9 uA/um at
* |VDS| = vdd/2 -> 18 um); 2.4 mA simulated at tt, so VDDI falls at about 0.3 V/ns and the header
* current runs down over 5-6 ns (>= 2 ns, DR-9). 2 fingers of 9 um.
XMPU G PDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=0.58 ps=19.16

* --- reference and mirror for the turn-on current, enabled by PD = 0.
* MPS: the enable switch, wide so its drop stays small at ss_cold (table ron_w: pfet_01v8_hvt L=0.15
* ss_cold 5205.9 ohm*um -> 260 ohm at 20 um, 40 mV at 160 uA); 2 fingers of 10 um.
XMPS RT PDI VDD VDD sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16
* RR: I_ref = (VDD - VGS(MNR)) / RR; 12.8 squares (table passives: res_high_po w=1.41 tt 327.5 ohm/sq)
* -> about 4.5 kohm with its heads; 221 uA simulated at tt (161 uA ss_cold, 293 uA ff_hot).
XRR RT NB VSS sky130_fd_pr__res_high_po w=1.41 l=18
* MNR: 0.2-0.3 mA at VGS near 0.8 V (table gmid: nfet_01v8 L=0.5 tt VGS=0.8 9.437 uA/um -> 32 um);
* L = 0.5 for the mirror's output resistance; 4 fingers of 8 um.
XMNR NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
* MNC: holds NB at VSS in power-down (minimum size; nothing but a gate to discharge).
XMNC NB PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1 ps=1
* MNO: 5 x MNR = 1.1 mA at tt (0.79 mA ss_cold, 1.53 mA ff_hot, simulated); 16 fingers of 10 um.
XMNO G NB VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=4.64 ps=25.22

* --- kick and its replica detector.
* MPD: standard-Vt replica of the header on G (table vth: pfet_01v8 L=0.15 tt 0.79 V against
* pfet_01v8_hvt 0.905 V; ss_cold 0.995/1.1; ff_hot 0.58/0.725), so D rises just before the header
* conducts; 4 um: in power-down it leaks 175 nA at ff_hot (table leak_w: pfet_01v8 L=0.15 ff_hot
* 43.85 nA/um), most of the block's power-down current.
XMPD D G VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=4.58 ps=4.58
* MND: the detector's load, mirrored from NB: 0.42/32 of I_ref = 2.8 uA at tt (simulated).
XMND D NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1 ps=1
* MNDC: holds D at VSS in power-down, so the NOR's input is never left floating.
XMNDC D PDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1 ps=1
* K = NOR(PDI, D): the kick runs from PD falling until the replica trips. High-Vt PMOS (power-down
* leakage, as above), 3 um fingers; it drives MNK's 24 um gate.
XNP1 NX PDI VDD VDD sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16
XNP2 K D NX VDD sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16
XNN1 K PDI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XNN2 K D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
* MNK: about 10 mA (table gmid: nfet_01v8 L=0.15 tt VGS=1.8 451.7 uA/um at VDS = vdd/2 -> 24 um) takes
* G from VDD to the plateau (table hdrcap: pfet_01v8_hvt off 0.621 fF/um -> 6.2 pF, plus CM 5.9 pF;
* 0.9 V at tt) in about 1 ns; 2 fingers of 12 um.
XMNK G K VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=0.58 ps=25.16

.ends header
