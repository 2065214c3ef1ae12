* lo_loss: the whole macro at code 31 with its LO stopped, then back at full or weak amplitude
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/combiner_pa.spice
.include ../cells/xfmr4.spice
.param vdd=1.8
.option klu bypass=1

* LO EVENTS
* One run a part. Part 1 stops the LO high, then starts it again; part 2 stops it low, then brings
* it back at a twentieth of its amplitude (30 mVpp). Each stop falls inside a half period at the level
* held, so the source takes no step. Supply current is read over five LO periods from 10 ns after the
* stop, once the decoupling has recharged through the header (it takes about 8 ns after the sections
* stop), and from 6 ns after the return.
.param part=1
.param tlo=408.16p
.param tstop={part == 1 ? 20*tlo+120p : 20*tlo+324p}
.param tback={50*tlo+120p}
.param held={part == 1 ? 0.3 : -0.3}
.param weak={part == 1 ? 1 : 0.05}
.param tend=28.6n
.csparam tstop={tstop}
.csparam tback={tback}
.csparam tend={tend}
.csparam tlo={tlo}

* SUPPLY
Vvdd vdds 0 {vdd}
Lbond vdds vddb 0.5n
Rbond vddb vdd 0.2

* LO SOURCES
* stopped is 1 while the level is held; gain is 1, or the weak amplitude after the stop
Vwave wave 0 pulse(-0.3 0.3 0 50p 50p 154.08p {tlo})
Vstop stopped 0 pwl(0 0 {tstop} 0 {tstop+1p} 1 {tback} 1 {tback+1p} 0)
Vgain gain 0 pwl(0 1 {tback} 1 {tback+1p} {weak})
Blop lop_s 0 v = v(stopped) > 0.5 ? {held} : v(gain) * v(wave)
Blon lon_s 0 v = v(stopped) > 0.5 ? {-held} : -v(gain) * v(wave)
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
+ v(xt.p0c) v(xt.p1c) v(xt.p2c) v(xt.p3c) v(xt.p0m) v(xt.p1m) v(xt.p2m) v(xt.p3m)
tran 10p $&tend

* SUPPLY CURRENT WITH THE LO STOPPED, AND AFTER IT CAME BACK
let isup = -i(vvdd)
let tw1 = tstop + 10e-9
let te1 = tw1 + 5 * tlo
let tw2 = tback + 6e-9
let te2 = tw2 + 5 * tlo
meas tran i_stop avg isup from=$&tw1 to=$&te1
meas tran i_back avg isup from=$&tw2 to=$&te2
let i_stop_ma = 1e3 * i_stop
let i_back_ma = 1e3 * i_back
print i_stop_ma i_back_ma
meas tran ok_back avg v(xdut.lo_ok) from=$&tw2 to=$&te2
print ok_back

* DC PRIMARY CURRENT
* the mean current through each primary's series resistance (RP of xfmr4, behind its blocking
* capacitor) over both windows
let rp = 15.39
let idc_ma = 0
foreach s 0 1 2 3
  let ip = (v(xt.p{$s}c) - v(xt.p{$s}m)) / rp
  foreach w 1 2
    let tw = tw$w
    let te = te$w
    meas tran ipm avg ip from=$&tw to=$&te
    let d = 1e3 * abs(ipm)
    let idc_ma = (idc_ma + d + abs(idc_ma - d)) / 2
  end
end
print idc_ma

* TIME TO THE SAFE STATE
* every primary end low: their sum under 0.2 V from then until the LO returns. The last fall before
* the return counts, since irregular sections can have every end low for a moment while they run.
let ends = v(p0a) + v(p0b) + v(p1a) + v(p1b) + v(p2a) + v(p2b) + v(p3a) + v(p3b)
let ends_stopped = ends * (time lt tback)
meas tran safe when ends_stopped=0.2 fall=last td=$&tstop
let t_safe_ns = 1e9 * (safe - tstop)
print t_safe_ns

* WORST THIN-OXIDE VOLTAGE
* each end against both rails, each primary across its switch, and the rails, from the stop on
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
meas tran stress_v max stress from=$&tstop to=$&tend
print stress_v
rusage all
.endc
.end
