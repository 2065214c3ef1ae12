* ipd: power-down supply current of the whole macro, settled, device bypass off
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/combiner_pa.spice
.include ../cells/xfmr4.spice
.param vdd=1.8
* Bypass stays off: with it, the 800 pF MOS decap reported hundreds of uA that it cannot carry.
.option klu

* POWER-DOWN STATE FOR THE OPERATING POINT
* PD = 1 holds the header's gate at VDD and its mirror node at 0, and the damped decap's node sits at VDD
* through its resistor. Without these the operating point needs gmin stepping and lands far from them.
.ic v(xdut.xhdr.g)={vdd} v(xdut.xhdr.nb)=0 v(xdut.xdec.vddd)={vdd}
+ v(xhr.g)={vdd} v(xhr.nb)=0

* SUPPLY
Vvdd vdds 0 {vdd}
Lbond vdds vddb 0.5n
Rbond vddb vdd 0.2

* LO STOPPED
* The LO reaches only gates and a poly resistor through its coupling capacitors, so it adds no DC; held,
* it lets the run take long steps through the settled windows.
Vlop lop_s 0 0
Vlon lon_s 0 0
Rlop lop_s lop 50
Rlon lon_s lon 50

* CONTROLS
* PD high throughout; reset released, then two CLK edges load code 31 as before a burst, and CLK stays low
Vpd pd_s 0 {vdd}
Rpd pd_s pd 100
Vrst rst_s 0 pwl(0 0 0.5n 0 0.6n {vdd})
Rrst rst_s rst_n 100
Vclk clk_s 0 pwl(0 0 1.45n 0 1.55n {vdd} 3.95n {vdd} 4.05n 0 6.45n 0 6.55n {vdd} 7.45n {vdd} 7.55n 0)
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

* HEADER REPLICA
* A header beside the macro on its own sensed supply, its VDD and VDDI copied from the macro's, so it sees
* the terminal voltages of its twin inside. The VDD pin feeds only the header, the decap (no DC once
* settled) and the mapper, so the mapper's share is the rest. A mapper replica would add 0.7 GB.
Ehs vddh_s 0 vdd 0 1
Vhs vddh_s vddh 0
Evi vddir_s 0 xdut.vddi 0 1
Vvi vddir_s vddir 0
XHR vddh vddir pd 0 header

.control
set wr_singlescale
save i(vvdd) i(vhs) v(xdut.vddi)
tran 100p 60n

* TWO WINDOWS AFTER SETTLING
let isup = -i(vvdd)
let ihdr = i(vhs)
meas tran ipd1 avg isup from=30n to=40n
meas tran ipd2 avg isup from=50n to=60n
meas tran ihdr2 avg ihdr from=50n to=60n
meas tran vddi_pd avg v(xdut.vddi) from=50n to=60n
let ipd1_ua = 1e6 * ipd1
let ipd2_ua = 1e6 * ipd2
let ipd_header_ua = 1e6 * ihdr2
let ipd_mapper_ua = 1e6 * (ipd2 - ihdr2)
let ipd_agree_pct = 100 * abs(ipd1 - ipd2) / abs(ipd2)
let vddi_pd_mv = 1e3 * vddi_pd
print ipd1_ua ipd2_ua ipd_agree_pct ipd_header_ua ipd_mapper_ua vddi_pd_mv

* JUDGED ONLY WHEN SETTLED AND POSITIVE
if ipd1 <= 0 or ipd2 <= 0
  echo "Error: a negative power-down current is not a reading"
else
  if ipd_agree_pct > 10
    echo "Error: the two windows disagree by more than 10 %: not settled"
  else
    let ipd_ua = ipd2_ua
    print ipd_ua
  end
end
rusage all
.endc
.end
