* pa_core: the core alone, all sixteen ends switching at 2.45 GHz into a primary-like load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/pa_core.spice
.param vdd=1.8
.option klu
* --- BENCH DRIVERS
.subckt bench_inverter in out vddi vss wn=1 wp=2
XN out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XP out in vddi vddi sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends bench_inverter
* Two stages, so the slow PMOS edge of one cancels that of the other and the core sees a 50 % duty
* cycle at every corner (one 2/4 um stage alone gives 40 % at ss_cold).
.subckt bench_driver in out vddi vss wn=1 wp=2
X1 in mid vddi vss bench_inverter wn={max(wn/2, 0.5)} wp={wp/2}
X2 mid out vddi vss bench_inverter wn={wn} wp={wp}
.ends bench_driver
* --- SUPPLY
Vdd vddi 0 {vdd}
* --- CLOCK INPUTS
* The last stages stand in for cell_front's: 2/4 um into each GP, 1/2 um into each GN (its nor2
* pulls up like a 2 um PMOS). End A follows the LO, end B its complement.
Vina ina_s 0 pulse(0 {vdd} 0 50p 50p 154.08p 408.16p)
Vinb inb_s 0 pulse({vdd} 0 0 50p 50p 154.08p 408.16p)
Rina ina_s ina 50
Rinb inb_s inb 50
XGPA0 ina gpa0 vddi 0 bench_driver wn=2 wp=4
XGNA0 ina gna0 vddi 0 bench_driver wn=1 wp=2
XGPB0 inb gpb0 vddi 0 bench_driver wn=2 wp=4
XGNB0 inb gnb0 vddi 0 bench_driver wn=1 wp=2
XGPA1 ina gpa1 vddi 0 bench_driver wn=2 wp=4
XGNA1 ina gna1 vddi 0 bench_driver wn=1 wp=2
XGPB1 inb gpb1 vddi 0 bench_driver wn=2 wp=4
XGNB1 inb gnb1 vddi 0 bench_driver wn=1 wp=2
XGPA2 ina gpa2 vddi 0 bench_driver wn=2 wp=4
XGNA2 ina gna2 vddi 0 bench_driver wn=1 wp=2
XGPB2 inb gpb2 vddi 0 bench_driver wn=2 wp=4
XGNB2 inb gnb2 vddi 0 bench_driver wn=1 wp=2
XGPA3 ina gpa3 vddi 0 bench_driver wn=2 wp=4
XGNA3 ina gna3 vddi 0 bench_driver wn=1 wp=2
XGPB3 inb gpb3 vddi 0 bench_driver wn=2 wp=4
XGNB3 inb gnb3 vddi 0 bench_driver wn=1 wp=2
XGPA4 ina gpa4 vddi 0 bench_driver wn=2 wp=4
XGNA4 ina gna4 vddi 0 bench_driver wn=1 wp=2
XGPB4 inb gpb4 vddi 0 bench_driver wn=2 wp=4
XGNB4 inb gnb4 vddi 0 bench_driver wn=1 wp=2
XGPA5 ina gpa5 vddi 0 bench_driver wn=2 wp=4
XGNA5 ina gna5 vddi 0 bench_driver wn=1 wp=2
XGPB5 inb gpb5 vddi 0 bench_driver wn=2 wp=4
XGNB5 inb gnb5 vddi 0 bench_driver wn=1 wp=2
XGPA6 ina gpa6 vddi 0 bench_driver wn=2 wp=4
XGNA6 ina gna6 vddi 0 bench_driver wn=1 wp=2
XGPB6 inb gpb6 vddi 0 bench_driver wn=2 wp=4
XGNB6 inb gnb6 vddi 0 bench_driver wn=1 wp=2
XGPA7 ina gpa7 vddi 0 bench_driver wn=2 wp=4
XGNA7 ina gna7 vddi 0 bench_driver wn=1 wp=2
XGPB7 inb gpb7 vddi 0 bench_driver wn=2 wp=4
XGNB7 inb gnb7 vddi 0 bench_driver wn=1 wp=2
* switch held open, as in a running section
XSWI vddi sw vddi 0 bench_inverter wn=1 wp=2
* --- CORE AND LOAD
* One section's load at code 31, all four sections driving in phase (python3 -m rcpa.network --load)
XDUT gpa0 gna0 gpb0 gnb0 gpa1 gna1 gpb1 gnb1 gpa2 gna2 gpb2 gnb2 gpa3 gna3 gpb3 gnb3
+ gpa4 gna4 gpb4 gnb4 gpa5 gna5 gpb5 gnb5 gpa6 gna6 gpb6 gnb6 gpa7 gna7 gpb7 gnb7 sw pa pb vddi 0 pa_core
RL pa pl 119.4
LL pl pb 2.28n
.control
set num_threads=1
save v(pa) v(pb) v(pl) v(vddi) i(vdd)
tran 1p 4.89796n
* fundamental in the load over the last eight LO periods
let vr = v(pa) - v(pl)
let wt = 2 * pi * 2.45e9 * time
let vc = vr * cos(wt)
let vs = vr * sin(wt)
meas tran qc integ vc from=1.63265n to=4.89796n
meas tran qs integ vs from=1.63265n to=4.89796n
meas tran idd avg i(vdd) from=1.63265n to=4.89796n
meas tran vdd_v avg v(vddi) from=1.63265n to=4.89796n
let amplitude = 2 * sqrt(qc^2 + qs^2) / 3.26531n
let pout_mw = 1e3 * amplitude^2 / (2 * 119.4)
let pout_dbm = 10 * log10(pout_mw)
let pdc_mw = -1e3 * vdd_v * idd
let eff_pct = 100 * pout_mw / pdc_mw
print pout_dbm pout_mw pdc_mw eff_pct
rusage all
.endc
.end
