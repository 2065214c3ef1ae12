* code_point: the whole macro at one code, set by the parameter code (make typical sweeps it)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/combiner_pa.spice
.include ../cells/xfmr4.spice
.param vdd=1.8
.param code=31
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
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
Vclk clk_s 0 pwl(0 0 0.95n 0 1.05n {vdd} 3.45n {vdd} 3.55n 0 5.95n 0 6.05n {vdd} 8.45n {vdd} 8.55n 0)
Rclk clk_s clk 100
* CODE bits
Vc0 c0_s 0 {vdd*b0}
Vc1 c1_s 0 {vdd*b1}
Vc2 c2_s 0 {vdd*b2}
Vc3 c3_s 0 {vdd*b3}
Vc4 c4_s 0 {vdd*b4}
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
tran 10p 19.7n
wrdata code_point.wave v(rfout) v(vdd) i(vvdd) v(lop_s)
* ten LO periods from 9.5 ns after the code reaches the sections: at the low codes the supply network
* recovers more slowly than the output settles
echo "window point 15.5e-9 10" > code_point.windows
rusage all
.endc
.end
