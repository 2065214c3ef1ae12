* transitions: the whole macro through code steps and a power-down at code 31, worst device voltage
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/combiner_pa.spice
.include ../cells/xfmr4.spice
.param vdd=1.8
.option klu bypass=1

* CODE SEQUENCES
* One run a part, each from reset (code 0). CLK rises every 5 ns from 0.5 ns (200 MHz, so each edge
* meets the LO at another phase); code k of a part reaches the sections at 5.5 + 5 (k - 1) ns.
*   part 1: 31, 15, 31, 7    part 2: 16, 15, 16, 31, then PD at 22.5 ns
*   part 3: 24, 23, 24       part 4: 8, 7, 8
.param part=1
.param c1={part == 1 ? 31 : part == 2 ? 16 : part == 3 ? 24 : 8}
.param c2={part == 1 ? 15 : part == 2 ? 15 : part == 3 ? 23 : 7}
.param c3={part == 1 ? 31 : part == 2 ? 16 : part == 3 ? 24 : 8}
.param c4={part == 1 ? 7 : part == 2 ? 31 : c3}
.param tpd={part == 2 ? 22.5n : 1}
.param tend={part <= 2 ? 25.5n : 18.5n}
.csparam tend={tend}

* SUPPLY
Vvdd vdds 0 {vdd}
Lbond vdds vddb 0.5n
Rbond vddb vdd 0.2

* LO
Vlop lop_s 0 pulse(-0.3 0.3 0 50p 50p 154.08p 408.16p)
Vlon lon_s 0 pulse(0.3 -0.3 0 50p 50p 154.08p 408.16p)
Rlop lop_s lop 50
Rlon lon_s lon 50

* CONTROLS
Vpd pd_s 0 pwl(0 0 {tpd} 0 {tpd+100p} {vdd})
Rpd pd_s pd 100
Vrst rst_s 0 pwl(0 0 0.2n 0 0.3n {vdd})
Rrst rst_s rst_n 100
Vclk clk_s 0 pulse(0 {vdd} 0.45n 100p 100p 2.4n 5n)
Rclk clk_s clk 100
* bit b of CODE steps through c1..c4 between the edges
.param w=100p
Vc0 c0_s 0 pwl(0 {vdd*(c1-2*floor(c1/2))} 3n {vdd*(c1-2*floor(c1/2))} {3n+w} {vdd*(c2-2*floor(c2/2))}
+ 8n {vdd*(c2-2*floor(c2/2))} {8n+w} {vdd*(c3-2*floor(c3/2))} 13n {vdd*(c3-2*floor(c3/2))}
+ {13n+w} {vdd*(c4-2*floor(c4/2))})
Vc1 c1_s 0 pwl(0 {vdd*(floor(c1/2)-2*floor(c1/4))} 3n {vdd*(floor(c1/2)-2*floor(c1/4))}
+ {3n+w} {vdd*(floor(c2/2)-2*floor(c2/4))} 8n {vdd*(floor(c2/2)-2*floor(c2/4))}
+ {8n+w} {vdd*(floor(c3/2)-2*floor(c3/4))} 13n {vdd*(floor(c3/2)-2*floor(c3/4))}
+ {13n+w} {vdd*(floor(c4/2)-2*floor(c4/4))})
Vc2 c2_s 0 pwl(0 {vdd*(floor(c1/4)-2*floor(c1/8))} 3n {vdd*(floor(c1/4)-2*floor(c1/8))}
+ {3n+w} {vdd*(floor(c2/4)-2*floor(c2/8))} 8n {vdd*(floor(c2/4)-2*floor(c2/8))}
+ {8n+w} {vdd*(floor(c3/4)-2*floor(c3/8))} 13n {vdd*(floor(c3/4)-2*floor(c3/8))}
+ {13n+w} {vdd*(floor(c4/4)-2*floor(c4/8))})
Vc3 c3_s 0 pwl(0 {vdd*(floor(c1/8)-2*floor(c1/16))} 3n {vdd*(floor(c1/8)-2*floor(c1/16))}
+ {3n+w} {vdd*(floor(c2/8)-2*floor(c2/16))} 8n {vdd*(floor(c2/8)-2*floor(c2/16))}
+ {8n+w} {vdd*(floor(c3/8)-2*floor(c3/16))} 13n {vdd*(floor(c3/8)-2*floor(c3/16))}
+ {13n+w} {vdd*(floor(c4/8)-2*floor(c4/16))})
Vc4 c4_s 0 pwl(0 {vdd*floor(c1/16)} 3n {vdd*floor(c1/16)} {3n+w} {vdd*floor(c2/16)} 8n {vdd*floor(c2/16)}
+ {8n+w} {vdd*floor(c3/16)} 13n {vdd*floor(c3/16)} {13n+w} {vdd*floor(c4/16)})
Rc0 c0_s code0 100
Rc1 c1_s code1 100
Rc2 c2_s code2 100
Rc3 c3_s code3 100
Rc4 c4_s code4 100

XDUT vdd 0 pd lop lon clk rst_n code0 code1 code2 code3 code4 p0a p0b p1a p1b p2a p2b p3a p3b combiner_pa
XT p0a p0b p1a p1b p2a p2b p3a p3b rfout 0 xfmr4
RL rfout 0 50

.control
save v(vdd) v(xdut.vddi) v(p0a) v(p0b) v(p1a) v(p1b) v(p2a) v(p2b) v(p3a) v(p3b)
tran 10p $&tend

* EXTREMES
meas tran vdd_max_v max v(vdd) from=5.0n to=$&tend
meas tran vddi_max_v max v(xdut.vddi) from=5.0n to=$&tend
let ends_hi = v(p0a)
let ends_lo = v(p0a)
foreach e p0b p1a p1b p2a p2b p3a p3b
  let x = v($e)
  let ends_hi = (ends_hi + x + abs(ends_hi - x)) / 2
  let ends_lo = (ends_lo + x - abs(ends_lo - x)) / 2
end
meas tran end_max_v max ends_hi from=5.0n to=$&tend
meas tran end_min_v min ends_lo from=5.0n to=$&tend

* WORST THIN-OXIDE VOLTAGE
* each end against both rails, each primary across its switch, and the rails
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
meas tran stress_v max stress from=5.0n to=$&tend
print stress_v
rusage all
.endc
.end
