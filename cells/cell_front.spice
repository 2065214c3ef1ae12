.subckt cell_front CKS CKSB EN OFFI GPA GNA GPB GNB VDDI VSS

* STATIC CONTROLS
* Both ends of a cell share EN and OFFI, so one set of static gates and rails serves both. These
* nodes move only with the code or OFFI. When the section turns off, GN is pinned low only once the
* GP rail is down (gn_pin = nor(gp_rail, offi_n)), so an end never has its NMOS pinned on while the
* clock can still turn its PMOS on.
XENN enable_n EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1 ps=1
XENP enable_n EN VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XOFN offi_n OFFI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XOFP offi_n OFFI VDDI VDDI sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=3.08 ps=3.08
* gn_pin drives the GN top rail's gates and both ends' holds, 33 fF (table cgate_w)
XPINN1 gn_pin gp_rail VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=3.58 ps=3.58
XPINN2 gn_pin offi_n VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=3.58 ps=3.58
XPINP1 gn_pin_stack gp_rail VDDI VDDI sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16
XPINP2 gn_pin offi_n gn_pin_stack VDDI sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16
* gp_hold = nand(EN, offi_n), high to pin GP low; it drives the GP rail's gates and both ends'
* holds, 39 fF (table cgate_w)
XGHN1 gp_hold EN gp_hold_stack VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XGHN2 gp_hold_stack offi_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XGHP1 gp_hold EN VDDI VDDI sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XGHP2 gp_hold offi_n VDDI VDDI sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
* gn_hold_n = nand(enable_n, offi_n), low to pin GN high (tri-state)
XNHN1 gn_hold_n enable_n gn_hold_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XNHN2 gn_hold_stack offi_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XNHP1 gn_hold_n enable_n VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XNHP2 gn_hold_n offi_n VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=1.42 ps=1.42

* RAILS
* Each clock inverter whose output must be pinned takes the source of its pulling device from a
* rail driven by a static gate. A rail held at the other supply lets its inverter pull only the way
* the pin holds, so the holds never fight the clock.
* Each rail feeds the same inverter of both ends. The ends switch in antiphase, so only one of the
* two draws from a rail at an edge: a rail droops by one inverter's charge, as a rail an end did,
* but twice a period, and its driver recharges it within the half period. Its mean sits lower, since
* the driver now carries twice the mean current.
* drivers: four times the one clock device that draws at an edge. The GN top rail's is 1.1 times
* that: its strength sets when NG falls against PG, and 13.2 um let the ends cross at ff_hot (0.205
* fC an edge), 16.5 um opened the gap at ss_cold to 26.6 ps (section bench, schematic).
XRPP gp_rail gp_hold VDDI VDDI sky130_fd_pr__pfet_01v8 w=20.4 l=0.15 nf=5 ad=3.55 as=3.55 pd=5.82 ps=5.82
XRTP gn_rail_top gn_pin VDDI VDDI sky130_fd_pr__pfet_01v8 w=14.5 l=0.15 nf=3 ad=2.803 as=2.803 pd=5.993 ps=5.993
XRBN gn_rail_bottom gn_hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=5.58 ps=5.58
* turning the section off: 4 um pulls the rail below its inverter's threshold in about 100 ps
XRPN gp_rail gp_hold VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XRTN gn_rail_top gn_pin VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XRBP gn_rail_bottom gn_hold_n VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
* decoupling: 127 fF each (table moscap: nfet_01v8 L=4, 7.92 fF/um^2 at vdd), about five times the
* gate charge a rail delivers in an edge
XCPR VSS gp_rail VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=4.58 ps=4.58
XCTR VSS gn_rail_top VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=4.58 ps=4.58
XCBR gn_rail_bottom VDDI gn_rail_bottom VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=4.58 ps=4.58

* END A CLOCK INVERTERS
* GP drives pa_core's PMOS-gate driver and its drawn net, about 33 fF at tt (table cgate_w). Both
* inverters are sized for ss_cold, where VDD is below Vtn + |Vtp| (table vth) and the pull-ups are the
* slowest edges.
XGPPA GPA CKS gp_rail VDDI sky130_fd_pr__pfet_01v8 w=6.63 l=0.15 nf=2 ad=0.9613 as=1.923 pd=0.58 ps=7.79
XGPNA GPA CKS VSS VSS sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=2.53 ps=2.53
* GN drives the NMOS-gate driver and its drawn net, about 30 fF
XGNPA GNA CKS gn_rail_top VDDI sky130_fd_pr__pfet_01v8 w=4.29 l=0.15 ad=1.244 as=1.244 pd=4.87 ps=4.87
XGNNA GNA CKS gn_rail_bottom VSS sky130_fd_pr__nfet_01v8 w=1.625 l=0.15 ad=0.4712 as=0.4712 pd=2.205 ps=2.205

* END A HOLDS
XHGPA GPA gp_hold VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=3.58 ps=3.58
XHGNA GNA gn_hold_n VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1 ps=1
XHGOA GNA gn_pin VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=3.58 ps=3.58

* END B CLOCK INVERTERS
* as end A, on the complementary clock
XGPPB GPB CKSB gp_rail VDDI sky130_fd_pr__pfet_01v8 w=6.63 l=0.15 nf=2 ad=0.9613 as=1.923 pd=0.58 ps=7.79
XGPNB GPB CKSB VSS VSS sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=2.53 ps=2.53
XGNPB GNB CKSB gn_rail_top VDDI sky130_fd_pr__pfet_01v8 w=4.29 l=0.15 ad=1.244 as=1.244 pd=4.87 ps=4.87
XGNNB GNB CKSB gn_rail_bottom VSS sky130_fd_pr__nfet_01v8 w=1.625 l=0.15 ad=0.4712 as=0.4712 pd=2.205 ps=2.205

* END B HOLDS
XHGPB GPB gp_hold VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=3.58 ps=3.58
XHGNB GNB gn_hold_n VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1 ps=1
XHGOB GNB gn_pin VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=3.58 ps=3.58
.ends cell_front
