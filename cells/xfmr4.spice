.subckt xfmr4 P0A P0B P1A P1B P2A P2B P3A P3B RFOUT VSS

* PRIMARIES
* L_p 10 nH: a section alone sees its own primary's reactance, and a larger L_p lowers the current at
* its switching instants (16-18 mA at ff_hot, section) for the same efficiency (rcpa.network).
* R = w0 L / 10 (Q = 10 at 2.45 GHz).
* C_b 3 pF (table passives) blocks the DC path through a primary when the LO stops with PA high and PB
* low. It resonates with L_p at 0.92 GHz, so an off section's shorted primary stays inductive, and it
* sits on the winding's side of PA, so both ends of the switch keep their DC path through the cells.
XCB0 P0A p0c sky130_fd_pr__cap_mim_m3_1 w=38.4 l=38.4
RP0 p0c p0m 15.39
LP0 p0m P0B 10n
XCB1 P1A p1c sky130_fd_pr__cap_mim_m3_1 w=38.4 l=38.4
RP1 p1c p1m 15.39
LP1 p1m P1B 10n
XCB2 P2A p2c sky130_fd_pr__cap_mim_m3_1 w=38.4 l=38.4
RP2 p2c p2m 15.39
LP2 p2m P2B 10n
XCB3 P3A p3c sky130_fd_pr__cap_mim_m3_1 w=38.4 l=38.4
RP3 p3c p3m 15.39
LP3 p3m P3B 10n

* SECONDARIES IN SERIES
* L_s 2 nH, n = 0.45: the best of peak power and efficiency at ss_hot in the phasor estimate
LS0 VSS s0m 2n
RS0 s0m s1 3.079
LS1 s1 s1m 2n
RS1 s1m s2 3.079
LS2 s2 s2m 2n
RS2 s2m s3 3.079
LS3 s3 s3m 2n
RS3 s3m s4 3.079

* COUPLING
* k 0.8, the highest on-chip value allowed; sections couple only through the secondary loop
K0 LP0 LS0 0.8
K1 LP1 LS1 0.8
K2 LP2 LS2 0.8
K3 LP3 LS3 0.8

* LOOP CAPACITOR
* C_t 1.0 pF (table passives) leaves the loop inductive, so the secondaries reflect a capacitive part
* that cancels most of L_p with four sections on: load angle about 16 deg at code 31, 49 at code 15
* and 68 at code 7 (tt)
XCT s4 RFOUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends xfmr4
