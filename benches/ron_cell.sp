* ron_cell: on-resistance of one unit cell, each end in turn, from a short transient
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cell_front.spice
.include ../cells/pa_core.spice
.param vdd=1.8
.option klu

* CELL 0 THROUGH ITS FRONT
* The clock is held high for the first nanosecond (one end high through its PMOS, the other low through
* its NMOS) and low for the second. Cells 1 to 7 are tri-stated and the switch is open. 560 ohm across the
* ends draws about 2.6 mA, a cell's share of the primary current at code 31; at twice that the
* devices near saturation (a 13 um NMOS saturates at about 6 mA, table gmid).
Vdd vddi 0 {vdd}
Vck ck_s 0 pulse({vdd} 0 1n 50p 50p 2n 4n)
Rck ck_s cks 50
Vckb ckb_s 0 pulse(0 {vdd} 1n 50p 50p 2n 4n)
Rckb ckb_s cksb 50
XF0 cks cksb vddi 0 gpa gna gpb gnb vddi 0 cell_front
XCORE gpa gna gpb gnb 0 vddi 0 vddi 0 vddi 0 vddi 0 vddi 0 vddi 0 vddi 0 vddi 0 vddi 0 vddi 0 vddi 0 vddi 0 vddi 0 vddi
+ 0 pa pb vddi 0 pa_core
Rload pa pb 560

* DIFFERENTIAL ON-RESISTANCE
* ron = (VDDI - |v(pa) - v(pb)|) / i with i = |v(pa) - v(pb)| / 560: the PMOS of the high end in series
* with the NMOS of the low end; ron_ohm is the mean of the two states
.control
save v(pa) v(pb) v(vddi)
tran 2p 2n
let vab = v(pa) - v(pb)
meas tran vd_1 avg vab from=0.6n to=0.9n
meas tran vd_2 avg vab from=1.6n to=1.9n
meas tran vdd_a avg v(vddi) from=0.6n to=0.9n
let ron_1_ohm = (vdd_a - abs(vd_1)) / (abs(vd_1) / 560)
let ron_2_ohm = (vdd_a - abs(vd_2)) / (abs(vd_2) / 560)
let ron_ohm = (ron_1_ohm + ron_2_ohm) / 2
print ron_1_ohm ron_2_ohm ron_ohm
rusage all
.endc
.end
