* lo_start: LO buffer start-up, steady state and LO activity detector, transient
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.csparam vdd={vdd}
.param tper={1/2.45e9} tedge=50p pw={tper/2-tedge}
* The first burst runs 71 periods from 0 and ends with LOP high. The second runs 25 periods from
* 35 ns, and a step cancels its last return so that LOP ends low.
.param t3={35n+24*tper+tedge+pw}
.include ../cells/lo_buffer.spice
.include ../cells/lo_detect.spice

* LOAD OF ONE CLOCK
* As cells/combiner_pa.spice wires it: a 40 fF trunk, then a 20 ohm / 10 fF branch to each of the four
* section drivers, each ending on that driver's clock inverter (XAN 8.45 um / XAP 21.7 um as in
* cells/section_driver.spice, 34 fF of gate, table cgate_w), running, their outputs on their own drains.
* Until LO_OK rises the product's inverters pull down to a rail held at VDDI and their NMOS barely
* load the clock, so this load is the heavier. Wire as MIM at 2.03 fF/um^2 (table passives): 4.44 x
* 4.44 um for 40 fF, 2.22 x 2.22 um for 10 fF.
.subckt lo_clk_inv IN VDDL VSS
XN Y IN VSS VSS sky130_fd_pr__nfet_01v8 w=8.45 l=0.15 nf=2 ad=1.225 as=2.45 pd=0.58 ps=9.61
XP Y IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=21.7 l=0.15 nf=4 ad=3.146 as=4.72 pd=1.16 ps=12.59
.ends lo_clk_inv
.subckt lo_clk_load IN VDDL VSS
XCW IN VSS sky130_fd_pr__cap_mim_m3_1 w=4.44 l=4.44
R1 IN B1 20
XC1 B1 VSS sky130_fd_pr__cap_mim_m3_1 w=2.22 l=2.22
X1 B1 VDDL VSS lo_clk_inv
R2 IN B2 20
XC2 B2 VSS sky130_fd_pr__cap_mim_m3_1 w=2.22 l=2.22
X2 B2 VDDL VSS lo_clk_inv
R3 IN B3 20
XC3 B3 VSS sky130_fd_pr__cap_mim_m3_1 w=2.22 l=2.22
X3 B3 VDDL VSS lo_clk_inv
R4 IN B4 20
XC4 B4 VSS sky130_fd_pr__cap_mim_m3_1 w=2.22 l=2.22
X4 B4 VDDL VSS lo_clk_inv
.ends lo_clk_load

* LOAD OF LO_OK
* The four section drivers' LO_OK gates (XSTN1 0.84 um NMOS and XSTP1 0.84 um PMOS, about 2 fF, table
* cgate_w) and an estimated 40 fF of wire (MIM 4.44 x 4.44 um).
.subckt lo_ok_gate IN VDDL VSS
XN Y IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
XP Y IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
.ends lo_ok_gate
.subckt lo_ok_load IN VDDL VSS
X1 IN VDDL VSS lo_ok_gate
X2 IN VDDL VSS lo_ok_gate
X3 IN VDDL VSS lo_ok_gate
X4 IN VDDL VSS lo_ok_gate
XCW IN VSS sky130_fd_pr__cap_mim_m3_1 w=4.44 l=4.44
.ends lo_ok_load

* LO SOURCES
* 0.6 Vpp centred on 0 V, 50 ps edges, complementary, each side from 50 ohm. lp/ln stop and restart,
* lq/lm run throughout.
VLP1 lp1 0 pulse(0.3 -0.3 0 {tedge} {tedge} {pw} {tper} 71)
VLP2 lp2 lp1 pulse(0 -0.6 35n {tedge} {tedge} {pw} {tper} 25)
VLP3 lp lp2 pulse(0 -0.6 {t3} {tedge} {tedge} 100n 200n 1)
VLN1 ln1 0 pulse(-0.3 0.3 0 {tedge} {tedge} {pw} {tper} 71)
VLN2 ln2 ln1 pulse(0 0.6 35n {tedge} {tedge} {pw} {tper} 25)
VLN3 ln ln2 pulse(0 0.6 {t3} {tedge} {tedge} 100n 200n 1)
VLQ lq 0 pulse(0.3 -0.3 0 {tedge} {tedge} {pw} {tper})
VLM lm 0 pulse(-0.3 0.3 0 {tedge} {tedge} {pw} {tper})

* DUT 1: LO PRESENT, VDDI FROM 0 TO VDD IN 10 NS
* VDDI rises as fast as the macro's header lets it (ff_hot). Buffer, detector and loads have
* separate supplies of the same waveform, so that the buffer's power and the detector's current are
* measured alone.
VSUP sup 0 pwl(0 0 1n 0 11n {vdd})
RSUP sup vddi 1
VSDET supd 0 pwl(0 0 1n 0 11n {vdd})
RSDET supd vddd 1
VSLD supl 0 pwl(0 0 1n 0 11n {vdd})
RSLD supl vddl 1
RLP lp lop 50
RLN ln lon 50
XBUF lop lon ck ckb vddi 0 lo_buffer
XDET ck ckb lo_ok vddd 0 lo_detect
XLCK ck vddl 0 lo_clk_load
XLCB ckb vddl 0 lo_clk_load
XLOK lo_ok vddl 0 lo_ok_load

* DUT 2: NO LO, THE 10 NS RAMP
VSUP2 sup2 0 pwl(0 0 1n 0 11n {vdd})
RSUP2 sup2 vddi2 1
RLP2 lop2 0 50
RLN2 lon2 0 50
XBUF2 lop2 lon2 ck2 ckb2 vddi2 0 lo_buffer
XDET2 ck2 ckb2 lo_ok2 vddi2 0 lo_detect
XLCK2 ck2 vddi2 0 lo_clk_load
XLCB2 ckb2 vddi2 0 lo_clk_load
XLOK2 lo_ok2 vddi2 0 lo_ok_load

* DUT 3: LO PRESENT, VDDI FROM 0 TO VDD IN 18 NS
* the slowest ramp of the macro (ss_cold)
VSUP3 sup3 0 pwl(0 0 1n 0 19n {vdd})
RSUP3 sup3 vddi3 1
RLP3 lq lop3 50
RLN3 lm lon3 50
XBUF3 lop3 lon3 ck3 ckb3 vddi3 0 lo_buffer
XDET3 ck3 ckb3 lo_ok3 vddi3 0 lo_detect
XLCK3 ck3 vddi3 0 lo_clk_load
XLCB3 ckb3 vddi3 0 lo_clk_load
XLOK3 lo_ok3 vddi3 0 lo_ok_load

* DUT 4: NO LO, THE 18 NS RAMP
VSUP4 sup4 0 pwl(0 0 1n 0 19n {vdd})
RSUP4 sup4 vddi4 1
RLP4 lop4 0 50
RLN4 lon4 0 50
XBUF4 lop4 lon4 ck4 ckb4 vddi4 0 lo_buffer
XDET4 ck4 ckb4 lo_ok4 vddi4 0 lo_detect
XLCK4 ck4 vddi4 0 lo_clk_load
XLCB4 ckb4 vddi4 0 lo_clk_load
XLOK4 lo_ok4 vddi4 0 lo_ok_load

.control
set num_threads=1
tran 1p 52n
let tp = 1/2.45e9
let vh = 0.5*vdd
let v10 = 0.1*vdd
let v90 = 0.9*vdd

* STEADY STATE, LO RUNNING
let pbuf = -i(vsup)*v(sup)
let idet = -i(vsdet)
meas tran pbuf_w avg pbuf from=20n to=28n
meas tran idet_a avg idet from=20n to=28n
meas tran idet_stop_a avg idet from=32n to=34n
let p_buf_mw = 1e3*pbuf_w
let i_det_ua = 1e6*idet_a
let i_det_stop_ua = 1e6*idet_stop_a
echo "p_buf_mw = $&p_buf_mw"
echo "i_det_ua = $&i_det_ua"
echo "i_det_stop_ua = $&i_det_stop_ua"
meas tran ck_max_v max v(ck) from=20n to=28n
meas tran ck_min_v min v(ck) from=20n to=28n
meas tran ckb_max_v max v(ckb) from=20n to=28n
meas tran ckb_min_v min v(ckb) from=20n to=28n
meas tran ta when v(ck)=$&v10 rise=1 td=25n
meas tran tb when v(ck)=$&v90 rise=1 td=$&ta
meas tran tc when v(ck)=$&v90 fall=1 td=25n
meas tran td when v(ck)=$&v10 fall=1 td=$&tc
meas tran te when v(ckb)=$&v10 rise=1 td=25n
meas tran tf when v(ckb)=$&v90 rise=1 td=$&te
meas tran tg when v(ckb)=$&v90 fall=1 td=25n
meas tran th when v(ckb)=$&v10 fall=1 td=$&tg
let ck_rise_ps = 1e12*(tb - ta)
let ck_fall_ps = 1e12*(td - tc)
let ckb_rise_ps = 1e12*(tf - te)
let ckb_fall_ps = 1e12*(th - tg)
echo "ck_rise_ps = $&ck_rise_ps"
echo "ck_fall_ps = $&ck_fall_ps"
echo "ckb_rise_ps = $&ckb_rise_ps"
echo "ckb_fall_ps = $&ckb_fall_ps"
* skew: CKB's fall after CK's rise, at VDD/2
meas tran tck when v(ck)=$&vh rise=1 td=25n
let tfrom = tck - 150e-12
meas tran tckb when v(ckb)=$&vh fall=1 td=$&tfrom
let skew_ps = 1e12*(tckb - tck)
echo "skew_ps = $&skew_ps"

* LO_OK WITH NO LO, THROUGH BOTH RAMPS
meas tran nolo_fast max v(lo_ok2) from=0 to=52n
meas tran nolo_slow max v(lo_ok4) from=0 to=52n
let ok_max_nolo_v = (nolo_fast + nolo_slow + abs(nolo_fast - nolo_slow))/2
echo "ok_max_nolo_v = $&ok_max_nolo_v"

* LO_OK AFTER THE LO STOPS AND RESTARTS
* fall after LOP stopped high at 28.80 ns, if LO_OK was high before
meas tran okhi1 max v(lo_ok) from=27n to=28.8n
if okhi1 gt vh
  meas tran tf1 when v(lo_ok)=$&vh fall=1 td=28n
  let ok_fall_high_ns = 1e9*(tf1 - 28.8005e-9)
  let toff = tf1 + 1e-9
  meas tran ok_max_off_v max v(lo_ok) from=$&toff to=35n
else
  echo "Error: ok_fall_high_ns not measured: the event did not happen in the run"
  meas tran ok_max_off_v max v(lo_ok) from=30n to=35n
end
echo "ok_fall_high_ns = $&ok_fall_high_ns"
* rise in LO periods after CK's first full-swing rise once the LO restarts at 35 ns, and fall
* after LOP stopped low
let tstop2 = 35e-9 + 24*tp + 25e-12
meas tran okhi2 max v(lo_ok) from=35n to=$&tstop2
if okhi2 gt vh
  meas tran tck2 when v(ck)=$&v90 rise=1 td=35n
  meas tran tok2 when v(lo_ok)=$&vh rise=1 td=35n
  let ok_rise_cycles = (tok2 - tck2)/tp
  meas tran tf2 when v(lo_ok)=$&vh fall=1 td=$&tok2
  let ok_fall_low_ns = 1e9*(tf2 - tstop2)
else
  echo "Error: ok_rise_cycles not measured: the event did not happen in the run"
  echo "Error: ok_fall_low_ns not measured: the event did not happen in the run"
end
echo "ok_rise_cycles = $&ok_rise_cycles"
echo "ok_fall_low_ns = $&ok_fall_low_ns"

* LO_OK AFTER THE LO STARTS IN A RAMP
* The LO starts when CK or CKB first rises above 90 % of VDD, whichever is first. The wakeup bench
* times LO_OK from CK's first such rise. Early in a ramp the cross-coupled pair holds one clock at VDDI
* before the LO can flip it, and that clock crosses 90 % 1-2 ns before the clocks run (ss_cold), on
* either side.
meas tran tok1 when v(lo_ok)=$&vh rise=1
meas tran ckhi1 when v(ck)=$&v90 rise=1
meas tran ckbhi1 when v(ckb)=$&v90 rise=1
meas tran tok3 when v(lo_ok3)=$&vh rise=1
meas tran ckhi3 when v(ck3)=$&v90 rise=1
meas tran ckbhi3 when v(ckb3)=$&v90 rise=1
let t_lo_ok_fast_ns = 1e9*(tok1 - (ckhi1 + ckbhi1 - abs(ckhi1 - ckbhi1))/2)
let t_lo_ok_slow_ns = 1e9*(tok3 - (ckhi3 + ckbhi3 - abs(ckhi3 - ckbhi3))/2)
let t_lo_ok_ns = (t_lo_ok_fast_ns + t_lo_ok_slow_ns + abs(t_lo_ok_fast_ns - t_lo_ok_slow_ns))/2
echo "t_lo_ok_fast_ns = $&t_lo_ok_fast_ns"
echo "t_lo_ok_slow_ns = $&t_lo_ok_slow_ns"
echo "t_lo_ok_ns = $&t_lo_ok_ns"

* CLOCKS' START AFTER THE RAMP
* One-period windows from VDDI at 90 %, on a 1 ps grid (index = time / 1 ps). The clocks have started
* at the first window from which every window swings within 10 % of both rails with a duty of
* 50 +- 5 %. DUT 1's windows end before the first stop (10.0 + 40 x 0.408 = 26.3 ns).
meas tran t90 when v(vddi)=$&v90 rise=1
let i90 = floor(t90/1e-12)
let nper = tp/1e-12
linearize v(ck) v(ckb)
let i90 = tran1.i90
let nper = tran1.nper
let vh = tran1.vh
let v10 = tran1.v10
let v90 = tran1.v90
let k = 0
let tgood = -1
repeat 40
  let ia = floor(i90 + k*nper)
  let ib = floor(i90 + (k + 1)*nper) - 1
  let s1 = v(ck)[$&ia,$&ib]
  let s2 = v(ckb)[$&ia,$&ib]
  let duty_ck = mean(s1 gt vh)
  let duty_ckb = mean(s2 gt vh)
  let good = (vecmax(s1) ge v90) and (vecmin(s1) le v10) and (vecmax(s2) ge v90) and (vecmin(s2) le v10) and (abs(duty_ck - 0.5) le 0.05) and (abs(duty_ckb - 0.5) le 0.05)
  if good
    if tgood lt 0
      let tgood = ia*1e-12
    end
  else
    let tgood = -1
  end
  let k = k + 1
end
if tgood lt 0
  echo "Error: t_start_ns not measured: the event did not happen in the run"
else
  let t_start_ns = 1e9*(tgood - tran1.t90)
end
echo "t_start_ns = $&t_start_ns"

* CLEAN CLOCKS AFTER THE RESTART
* the first of three clean periods in a row after 35 ns (24 windows, to 44.8 ns)
let i35 = floor(35e-9/1e-12)
let k = 0
let nrun = 0
let tclean = -1
repeat 24
  let ia = floor(i35 + k*nper)
  let ib = floor(i35 + (k + 1)*nper) - 1
  let s1 = v(ck)[$&ia,$&ib]
  let s2 = v(ckb)[$&ia,$&ib]
  let duty_ck = mean(s1 gt vh)
  let duty_ckb = mean(s2 gt vh)
  let good = (vecmax(s1) ge v90) and (vecmin(s1) le v10) and (vecmax(s2) ge v90) and (vecmin(s2) le v10) and (abs(duty_ck - 0.5) le 0.05) and (abs(duty_ckb - 0.5) le 0.05)
  if good
    let nrun = nrun + 1
    if nrun eq 3
      if tclean lt 0
        let tclean = (ia - 2*nper)*1e-12
      end
    end
  else
    let nrun = 0
  end
  let k = k + 1
end
if tclean lt 0
  echo "Error: restart_clean_ns not measured: the event did not happen in the run"
else
  let restart_clean_ns = 1e9*(tclean - 35e-9)
end
echo "restart_clean_ns = $&restart_clean_ns"
* duty over ten LO periods from 20 ns, in %
let ia = 20000
let ib = floor(20000 + 10*nper) - 1
let ck_duty_pct = 100*mean(v(ck)[$&ia,$&ib] gt vh)
let ckb_duty_pct = 100*mean(v(ckb)[$&ia,$&ib] gt vh)
echo "ck_duty_pct = $&ck_duty_pct"
echo "ckb_duty_pct = $&ckb_duty_pct"
.endc
.end
