* lo_loss: the whole macro at code 31 with its LO stopped high, restarted, stopped low and weak
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/combiner_pa.spice
.include ../cells/xfmr4.spice
.param vdd=1.8
.option klu bypass=1

* LO EVENTS
* Each stop falls inside a half period at the level held, so the source takes no step. The weak LO is
* a fifth of the amplitude, too little for the buffer's self-biased first stage to square up.
.param tlo=408.16p
.param tstophigh={20*tlo+120p} trestart={33*tlo+120p} tstoplow={46*tlo+324p} tweak={59*tlo+324p}
.csparam tstophigh={tstophigh}
.csparam tstoplow={tstoplow}
.csparam tweak={tweak}

* SUPPLY
Vvdd vdds 0 {vdd}
Lbond vdds vddb 0.5n
Rbond vddb vdd 0.2

* LO SOURCES
* stopped: 1 while held; held: the level held; gain: 1, then 0.2 once weak
Vwave wave 0 pulse(-0.3 0.3 0 50p 50p 154.08p {tlo})
Vstop stopped 0 pwl(0 0 {tstophigh} 0 {tstophigh+1p} 1 {trestart} 1 {trestart+1p} 0 {tstoplow} 0 {tstoplow+1p} 1
+ {tweak} 1 {tweak+1p} 0)
Vheld held 0 pwl(0 0.3 {tstoplow} 0.3 {tstoplow+1p} -0.3)
Vgain gain 0 pwl(0 1 {tweak} 1 {tweak+1p} 0.2)
Blop lop_s 0 v = v(stopped) > 0.5 ? v(held) : v(gain) * v(wave)
Blon lon_s 0 v = v(stopped) > 0.5 ? -v(held) : -v(gain) * v(wave)
Rlop lop_s lop 50
Rlon lon_s lon 50

* CONTROLS
* reset released, two CLK edges load code 31, CLK stops
Vpd pd_s 0 0
Rpd pd_s pd 100
Vrst rst_s 0 pwl(0 0 0.2n 0 0.3n {vdd})
Rrst rst_s rst_n 100
Vclk clk_s 0 pwl(0 0 0.45n 0 0.55n {vdd} 2.95n {vdd} 3.05n 0 5.45n 0 5.55n {vdd} 7.95n {vdd} 8.05n 0)
Rclk clk_s clk 100
Vc c_s 0 {vdd}
Rc0 c_s code0 100
Rc1 c_s code1 100
Rc2 c_s code2 100
Rc3 c_s code3 100
Rc4 c_s code4 100

XDUT vdd 0 pd lop lon clk rst_n code0 code1 code2 code3 code4 p0a p0b p1a p1b p2a p2b p3a p3b combiner_pa
XT p0a p0b p1a p1b p2a p2b p3a p3b rfout 0 xfmr4
RL rfout 0 50

.control
save i(vvdd) v(vdd) v(xdut.vddi) v(xdut.lo_ok) v(p0a) v(p0b) v(p1a) v(p1b) v(p2a) v(p2b) v(p3a) v(p3b)
+ v(xt.p0m) v(xt.p1m) v(xt.p2m) v(xt.p3m)
tran 10p 29.0n

* SUPPLY CURRENT WITH THE LO STOPPED
* windows of 2 ns from 3.2 ns after each stop, past the detector's 3 ns
let isup = -i(vvdd)
let tw1 = tstophigh + 3.2e-9
let tw2 = tstoplow + 3.2e-9
let tw3 = tweak + 2.5e-9
let te1 = tw1 + 2e-9
let te2 = tw2 + 2e-9
let te3 = tw3 + 2e-9
meas tran i_high avg isup from=$&tw1 to=$&te1
meas tran i_low avg isup from=$&tw2 to=$&te2
meas tran i_weak avg isup from=$&tw3 to=$&te3
let i_stop_high_ma = 1e3 * i_high
let i_stop_low_ma = 1e3 * i_low
let i_weak_ma = 1e3 * i_weak
let i_stop_ma = (i_stop_high_ma + i_stop_low_ma + abs(i_stop_high_ma - i_stop_low_ma)) / 2
print i_stop_high_ma i_stop_low_ma i_weak_ma i_stop_ma
meas tran ok_weak avg v(xdut.lo_ok) from=$&tw3 to=$&te3
print ok_weak

* DC PRIMARY CURRENT
* the mean current through each primary's series resistance over the stopped and weak windows
let rp = 9.236
let idc_ma = 0
foreach s 0 1 2 3
  let ip = (v(p{$s}a) - v(xt.p{$s}m)) / rp
  foreach w 1 2 3
    let tw = tw$w
    let te = te$w
    meas tran ipm avg ip from=$&tw to=$&te
    let d = 1e3 * abs(ipm)
    let idc_ma = (idc_ma + d + abs(idc_ma - d)) / 2
  end
end
print idc_ma

* TIME TO THE SAFE STATE
* every primary end low: their sum under 0.2 V, from each stop
let ends = v(p0a) + v(p0b) + v(p1a) + v(p1b) + v(p2a) + v(p2b) + v(p3a) + v(p3b)
meas tran safe_high when ends=0.2 fall=1 td=$&tstophigh
meas tran safe_low when ends=0.2 fall=1 td=$&tstoplow
let t_safe_high_ns = 1e9 * (safe_high - tstophigh)
let t_safe_low_ns = 1e9 * (safe_low - tstoplow)
let t_safe_ns = (t_safe_high_ns + t_safe_low_ns + abs(t_safe_high_ns - t_safe_low_ns)) / 2
print t_safe_high_ns t_safe_low_ns t_safe_ns

* WORST THIN-OXIDE VOLTAGE
* each end against both rails, each primary across its switch, and the rails, from code 31 on
let vi = v(xdut.vddi)
let stress = vi
let stress = (stress + v(vdd) + abs(stress - v(vdd))) / 2
foreach s 0 1 2 3
  let a = v(p{$s}a)
  let b = v(p{$s}b)
  foreach x a b abs(a-b) vi-a vi-b
    let t = $x
    let stress = (stress + t + abs(stress - t)) / 2
  end
end
meas tran stress_v max stress from=6.0n to=29.0n
print stress_v
rusage all
.endc
.end
