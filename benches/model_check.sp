* model_check: the whole macro stepped through codes 31, 24, 15 and 8 by CLK, for the model's comparison
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/combiner_pa.spice
.include ../cells/xfmr4.spice
.param vdd=1.8
.option klu bypass=1
* --- supply: bond wire and pin
Vvdd vdds 0 {vdd}
Lbond vdds vddb 0.5n
Rbond vddb vdd 0.2
* --- LO: 2.45 GHz, 0.6 Vpp from 50 ohm each side, 50 ps edges (AC-coupled inside the macro)
Vlop lop_s 0 pulse(-0.3 0.3 0 50p 50p 154.08p 408.16p)
Vlon lon_s 0 pulse(0.3 -0.3 0 50p 50p 154.08p 408.16p)
Rlop lop_s lop 50
Rlon lon_s lon 50
* --- digital inputs at the VDD level through 100 ohm, 100 ps edges
Vpd pd_s 0 0
Rpd pd_s pd 100
Vrst rst_s 0 pwl(0 0 0.2n 0 0.3n {vdd})
Rrst rst_s rst_n 100
* CLK rises every 5.5 ns from 0.5 ns; a code reaches the sections on the second edge after it is
* applied, so 31 holds from 6.0 ns, 24 from 11.5 ns, 15 from 17.0 ns and 8 from 22.5 ns
Vclk clk_s 0 pulse(0 {vdd} 0.45n 100p 100p 2.65n 5.5n)
Rclk clk_s clk 100
Vc0 c0_s 0 pwl(0 {vdd} 3.0n {vdd} 3.1n 0 8.5n 0 8.6n {vdd} 14.0n {vdd} 14.1n 0)
Vc1 c1_s 0 pwl(0 {vdd} 3.0n {vdd} 3.1n 0 8.5n 0 8.6n {vdd} 14.0n {vdd} 14.1n 0)
Vc2 c2_s 0 pwl(0 {vdd} 3.0n {vdd} 3.1n 0 8.5n 0 8.6n {vdd} 14.0n {vdd} 14.1n 0)
Vc3 c3_s 0 {vdd}
Vc4 c4_s 0 pwl(0 {vdd} 8.5n {vdd} 8.6n 0)
Rc0 c0_s code0 100
Rc1 c1_s code1 100
Rc2 c2_s code2 100
Rc3 c3_s code3 100
Rc4 c4_s code4 100
XDUT vdd 0 pd lop lon clk rst_n code0 code1 code2 code3 code4 p0a p0b p1a p1b p2a p2b p3a p3b combiner_pa
XT p0a p0b p1a p1b p2a p2b p3a p3b rfout 0 xfmr4
RL rfout 0 50
.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(vdd) i(vvdd) v(lop_s)
tran 10p 27.8n
wrdata model_check.wave v(rfout) v(vdd) i(vvdd) v(lop_s)
* windows of eight LO periods from 2 ns after each code reaches the sections: the output is flat by
* then, the supply network still recovers, so only output power and phase are compared
echo "window c31 8.0e-9 8" > model_check.windows
echo "window c24 13.5e-9 8" >> model_check.windows
echo "window c15 19.0e-9 8" >> model_check.windows
echo "window c8 24.5e-9 8" >> model_check.windows
rusage all
.endc
.end
