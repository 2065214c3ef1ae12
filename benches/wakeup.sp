* wakeup: the whole macro from power-down to a settled output at code 31
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/combiner_pa.spice
.include ../cells/xfmr4.spice
.param vdd=1.8
.param trel=7.5n
.csparam trel={trel}
.option klu bypass=1

* POWER-DOWN STATE FOR THE OPERATING POINT
* PD = 1 holds the header's gate at VDD and its mirror node at 0, and the damped decap's node sits at VDD
* through its resistor. Without these the operating point needs gmin stepping and lands far from them.
.ic v(xdut.xhdr.g)={vdd} v(xdut.xhdr.nb)=0 v(xdut.xdec.vddd)={vdd}

* SUPPLY
Vvdd vdds 0 {vdd}
Lbond vdds vddb 0.5n
Rbond vddb vdd 0.2

* LO RUNNING THROUGHOUT
Vlop lop_s 0 pulse(-0.3 0.3 0 50p 50p 154.08p 408.16p)
Vlon lon_s 0 pulse(0.3 -0.3 0 50p 50p 154.08p 408.16p)
Rlop lop_s lop 50
Rlon lon_s lon 50

* CONTROLS
* reset released, two CLK edges load code 31 (a code takes effect on the second), CLK stops, PD released
Vpd pd_s 0 pwl(0 {vdd} {trel} {vdd} {trel+100p} 0)
Rpd pd_s pd 100
Vrst rst_s 0 pwl(0 0 0.2n 0 0.3n {vdd})
Rrst rst_s rst_n 100
Vclk clk_s 0 pwl(0 0 0.45n 0 0.55n {vdd} 2.95n {vdd} 3.05n 0 5.45n 0 5.55n {vdd} 6.45n {vdd} 6.55n 0)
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
set wr_singlescale
set wr_vecnames
save v(rfout) v(vdd) i(vvdd) v(vdds) v(xdut.vddi) v(xdut.ck) v(xdut.lo_ok)
+ v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.en4) v(xdut.en5) v(xdut.en6) v(xdut.en7)
+ v(xdut.en8) v(xdut.en9) v(xdut.en10) v(xdut.en11) v(xdut.en12) v(xdut.en13) v(xdut.en14)
+ v(xdut.en15) v(xdut.en16) v(xdut.en17) v(xdut.en18) v(xdut.en19) v(xdut.en20) v(xdut.en21)
+ v(xdut.en22) v(xdut.en23) v(xdut.en24) v(xdut.en25) v(xdut.en26) v(xdut.en27)
+ v(xdut.off0) v(xdut.off1) v(xdut.off2) v(xdut.off3)
tran 10p 38.0n

* MAPPER OUTPUTS AT CODE 31 BEFORE THE RELEASE
* worst distance of an output from its rail, in % of VDD (EN high, OFF low)
meas tran vdd_v avg v(vdds) from=7.0n to=7.4n
let state_worst_pct = 0
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27
  meas tran s_en find v(xdut.en$n) at=7.4n
  let d = 100 * abs(vdd_v - s_en) / vdd_v
  let state_worst_pct = (state_worst_pct + d + abs(state_worst_pct - d)) / 2
end
foreach n 0 1 2 3
  meas tran s_off find v(xdut.off$n) at=7.4n
  let d = 100 * abs(s_off) / vdd_v
  let state_worst_pct = (state_worst_pct + d + abs(state_worst_pct - d)) / 2
end
print state_worst_pct

* SUPPLY AND LO START
* The LO buffer's start is CK's first rise above 90 % and fall below 10 % of VDD after the release,
* and LO_OK is timed from it: CK can sit latched at VDDI for a while before the clocks run.
let v90 = 0.9 * vdd_v
let v10 = 0.1 * vdd_v
let vmid = 0.5 * vdd_v
meas tran t_v90 when v(xdut.vddi)=$&v90 rise=1 td=$&trel
meas tran ck_hi when v(xdut.ck)=$&v90 rise=1 td=$&trel
meas tran ck_lo when v(xdut.ck)=$&v10 fall=1 td=$&ck_hi
meas tran ok_hi when v(xdut.lo_ok)=$&vmid rise=1 td=$&trel
let t_vddi90_ns = 1e9 * (t_v90 - trel)
let t_lo_start_ns = 1e9 * (ck_lo - trel)
let t_lo_ok_ns = 1e9 * (ok_hi - ck_lo)
print t_vddi90_ns t_lo_start_ns t_lo_ok_ns

* WAVEFORMS FOR THE EXTRACTOR AND THE DATASHEET
* the final window, six LO periods from 28 ns after the release (ss_cold wakes in about 23 ns by budget)
wrdata wakeup.wave v(rfout) v(vdd) i(vvdd) v(xdut.vddi) v(xdut.ck) v(xdut.lo_ok)
echo "window final 35.5e-9 6" > wakeup.windows
rusage all
.endc
.end
