section: one pa_section clocked by the lo_buffer, with three off sections on the transformer
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/header.spice
.include ../cells/decap.spice
.include ../cells/lo_buffer.spice
.include ../cells/lo_detect.spice
.include ../cells/pa_section.spice
.include ../cells/xfmr4.spice
.param vdd=1.8
.param period=408.16p
.option klu bypass=1

* SUPPLY
Vvdd vdds 0 {vdd}
Lbond vdds vddb 0.5n
Rbond vddb vdd 0.2
Vpd pd 0 0
XHDR vdd vddi pd 0 header
XDEC vddi vdd 0 decap
Vsec vddi vddis 0

* LO
* Both sources start at their mean value, where a running LO leaves the buffer's self-bias, so the
* clocks are settled from the first period instead of after the 5 ns of the bias time constant.
* Rising zero crossings of LOP fall on whole periods.
Vlop lop_s 0 pwl(0 0 25p 0.3 179.08p 0.3 229.08p -0.3 383.16p -0.3 433.16p 0.3 r=25p)
Vlon lon_s 0 pwl(0 0 25p -0.3 179.08p -0.3 229.08p 0.3 383.16p 0.3 433.16p -0.3 r=25p)
Rlop lop_s lop 50
Rlon lon_s lon 50
XLO lop lon ck ckb vddi 0 lo_buffer
XDET ck ckb lo_detected vddi 0 lo_detect

* CLOCK DISTRIBUTION
CWCK ck 0 40f
CWCKB ckb 0 40f
RWCK0 ck ck0 20
CWCK0 ck0 0 10f
RWCKB0 ckb ckb0 20
CWCKB0 ckb0 0 10f
RWCK1 ck ck1 20
CWCK1 ck1 0 10f
RWCKB1 ckb ckb1 20
CWCKB1 ckb1 0 10f
RWCK2 ck ck2 20
CWCK2 ck2 0 10f
RWCKB2 ckb ckb2 20
CWCKB2 ckb2 0 10f
RWCK3 ck ck3 20
CWCK3 ck3 0 10f
RWCKB3 ckb ckb3 20
CWCKB3 ckb3 0 10f

* CONTROLS
* VDD level through 1 kohm, as from the mapper: EN1..3, EN4..7 and OFF of the section under test
Vena ena_s 0 pwl(0 {vdd} {38.25*period} {vdd} {38.25*period+100p} 0)
Venb enb_s 0 pwl(0 {vdd} {24.25*period} {vdd} {24.25*period+100p} 0)
Voff off_s 0 pwl(0 0 {52.25*period} 0 {52.25*period+100p} {vdd})
Rena ena_s ena 1k
Renb enb_s enb 1k
Roff off_s off 1k
Vok ok 0 {vdd}

* SECTIONS
* An off section's cell fronts hold every GP and GN at 0 V and pass no clock, so the three off
* sections here leave them out and tie the core's inputs low. Their section drivers (the load on
* CK and CKB, OFFI closing the switch) and output stages are the real ones.
.subckt off_section CK CKB PA PB VDDI VSS
XDRIVER CK CKB VDDI VDDI CKS CKSB OFFI VDDI VSS section_driver
XCORE VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS OFFI PA PB VDDI VSS pa_core
CWPA PA VSS 40f
CWPB PB VSS 40f
.ends off_section
XS3 ck3 ckb3 ena ena ena enb enb enb enb off ok pa pb vddis 0 pa_section
XS0 ck0 ckb0 p0a p0b vddi 0 off_section
XS1 ck1 ckb1 p1a p1b vddi 0 off_section
XS2 ck2 ckb2 p2a p2b vddi 0 off_section
Vprimary pa pa_winding 0
XT p0a p0b p1a p1b p2a p2b pa_winding pb rfout 0 xfmr4
RL rfout 0 50

* OFF-STATE RESISTANCE
* a fourth section, the product's own, held off and away from the transformer; its clock inputs are
* tied low so that CK and CKB carry the macro's four section drivers and no more
XROFF 0 0 0 0 0 0 0 0 0 vddi ok opa opb vddi 0 pa_section
Itest opb opa pwl(0 0 0.5n 0 0.6n 5m 1.5n 5m 1.6n -5m)

* CROWBAR REPLICA
* The extracted core's devices carry no names, so a copy of cell 0 end A's output pair, at the
* schematic's sizes, sees the same gate, drain and supply voltages through unity-gain sources.
Erepg rpg 0 xs3.xcore.xa0_pg 0 1
Erepng rng 0 xs3.xcore.xa0_ng 0 1
Erepd rd 0 pa 0 1
Erepv rvdd 0 vddis 0 1
XREPP rd rpg rvdd rvdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=1.74 ps=14.32
XREPN rd rng 0 0 sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=4 ad=1.885 as=2.827 pd=1.16 ps=8.24

* THRESHOLD REFERENCES
* output-device sizes at 100 nA * W / L: v(vtn) = Vtn, v(vtp) = VDDI - |Vtp|
Irefn vddis vtn 8.667u
XRN vtn vtn 0 0 sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=4 ad=1.885 as=2.827 pd=1.16 ps=8.24
Irefp vtp 0 24u
XRP vtp vtp vddis vddis sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=1.74 ps=14.32

.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(vdd) i(vvdd) i(vsec) i(vprimary) v(vddis) v(pa) v(pb) v(opa) v(opb) v(vtn) v(vtp)
+ v(ck3) v(xs3.cks) v(xs3.offi) v(xs3.gpa0) v(xs3.gna0)
+ v(xs3.xcore.xa0_pg) v(xs3.xcore.xa0_ng) v(xs3.xcore.xb0_pg) v(xs3.xcore.xb0_ng) v(xs3.xcore.swg)
+ @m.xrepp.msky130_fd_pr__pfet_01v8[id] @m.xrepn.msky130_fd_pr__nfet_01v8[id]
+ @m.xs3.xdriver.xap.msky130_fd_pr__pfet_01v8[id] @m.xs3.xdriver.xbp.msky130_fd_pr__pfet_01v8[id]
tran 5p 25.0n

* WINDOWS
let tper = 408.16p
let m8_start = 14 * tper
let m8_stop = 24 * tper
let m4_start = 28 * tper
let m4_stop = 38 * tper
let m1_start = 42 * tper
let m1_stop = 52 * tper
let off_start = 56 * tper
let off_stop = 61 * tper

* NAMES
let vddi = v(vddis)
let pga = v(xs3.xcore.xa0_pg)
let nga = v(xs3.xcore.xa0_ng)
let pgb = v(xs3.xcore.xb0_pg)
let ngb = v(xs3.xcore.xb0_ng)
let swg = v(xs3.xcore.swg)
let fails = 0

* THRESHOLDS
let vtn_level = 1e30
let vtp_level = 1e30
let vddi_m8 = 1e30
meas tran vtn_level avg v(vtn) from=$&m8_start to=$&m8_stop
meas tran vtp_level avg v(vtp) from=$&m8_start to=$&m8_stop
meas tran vddi_m8 avg vddi from=$&m8_start to=$&m8_stop
let fails = fails + (vtn_level gt 1e29) + (vtp_level gt 1e29) + (vddi_m8 gt 1e29)
let half = vddi_m8 / 2

* POWER
* The drawn core's devices are renumbered by extraction, so the power into the primary stands for
* the output stage: the section's losses are the rest.
let side_a = (vddi - v(pa)) / (abs(vddi - v(pa)) + 1u)
let isd = @m.xs3.xdriver.xap.msky130_fd_pr__pfet_01v8[id] + @m.xs3.xdriver.xbp.msky130_fd_pr__pfet_01v8[id]
let psec = vddi * i(vsec)
let pprim = (v(pa) - v(pb)) * i(vprimary)
let psd = vddi * isd
let p_sec_m8 = 1e30
let p_prim_m8 = 1e30
let p_sd_m8 = 1e30
let p_sec_m4 = 1e30
let p_sec_m1 = 1e30
let p_sec_off = 1e30
meas tran p_sec_m8 avg psec from=$&m8_start to=$&m8_stop
meas tran p_prim_m8 avg pprim from=$&m8_start to=$&m8_stop
meas tran p_sd_m8 avg psd from=$&m8_start to=$&m8_stop
meas tran p_sec_m4 avg psec from=$&m4_start to=$&m4_stop
meas tran p_sec_m1 avg psec from=$&m1_start to=$&m1_stop
meas tran p_sec_off avg psec from=$&off_start to=$&off_stop
let fails = fails + (p_sec_m8 gt 1e29) + (p_prim_m8 gt 1e29) + (p_sd_m8 gt 1e29)
let fails = fails + (p_sec_m4 gt 1e29) + (p_sec_m1 gt 1e29) + (p_sec_off gt 1e29)

* CROWBAR
* current from VDDI through both output devices of cell 0 end A to VSS, taken from the replica pair
* and integrated over each edge from 20 ps before the first threshold crossing to 20 ps after the
* last; outside the edges it is the off device's leakage
* The kit's MOSFETs report a reverse drain current with the sign of a forward one, so each
* current takes the sign of its own drain-source voltage.
let ipa = @m.xrepp.msky130_fd_pr__pfet_01v8[id] * side_a
let ina = @m.xrepn.msky130_fd_pr__nfet_01v8[id] * v(pa) / (abs(v(pa)) + 1u)
let ipp = (ipa + abs(ipa)) / 2
let inp = (ina + abs(ina)) / 2
let icb = (ipp + inp - abs(ipp - inp)) / 2
let qcb = 0

* EDGES, PERIOD BY PERIOD
* Each period is anchored on NG of cell 0 end A well below Vtn. A device turns off at the last
* crossing of its threshold and on at the first, so a gate that a Miller step pushes back across
* its threshold counts against the gap; the on-time runs from the last crossing. The search for
* the turning-on edge starts 100 ps early, so an overlap reads as a negative gap. A fast edge can
* cross the threshold and the deeper level within one time step, so each last-crossing search runs
* 10 ps past the deeper crossing.
let k = 0
let on_p = 1
let on_n = 1
let gap_low = 1
let gap_high = -1
let swing = -1
let high_a = 0
let high_b = 0
let n_deep_low = vtn_level / 2
let n_deep_high = (vtn_level + vddi_m8) / 2
let p_deep_low = vtp_level / 2
let p_deep_high = (vtp_level + vddi_m8) / 2
let quarter = tper / 4
repeat 8
  let tk = m8_start + k * tper
  let tk_end = tk + tper
  let n_deep_f = 1e30
  let n_off = 1e30
  let p_on = 1e30
  let p_deep_f = 1e30
  let p_on_last = 1e30
  let p_deep_r = 1e30
  let p_off = 1e30
  let n_on = 1e30
  let n_deep_r = 1e30
  let n_on_last = 1e30
  let n_deep_f2 = 1e30
  let n_off2 = 1e30
  meas tran n_deep_f when v(xs3.xcore.xa0_ng)=$&n_deep_low fall=1 td=$&tk
  let n_deep_f_late = n_deep_f + 10p
  let t_from = n_deep_f - quarter
  meas tran n_off when v(xs3.xcore.xa0_ng)=$&vtn_level fall=last from=$&t_from to=$&n_deep_f_late
  let t_from = n_off - 100p
  meas tran p_on when v(xs3.xcore.xa0_pg)=$&vtp_level fall=1 td=$&t_from
  meas tran p_deep_f when v(xs3.xcore.xa0_pg)=$&p_deep_low fall=1 td=$&p_on
  let p_deep_f_late = p_deep_f + 10p
  let t_from = p_on - 10p
  meas tran p_on_last when v(xs3.xcore.xa0_pg)=$&vtp_level fall=last from=$&t_from to=$&p_deep_f_late
  meas tran p_deep_r when v(xs3.xcore.xa0_pg)=$&p_deep_high rise=1 td=$&p_deep_f
  let p_deep_r_late = p_deep_r + 10p
  let t_from = p_deep_r - quarter
  meas tran p_off when v(xs3.xcore.xa0_pg)=$&vtp_level rise=last from=$&t_from to=$&p_deep_r_late
  let t_from = p_off - 100p
  meas tran n_on when v(xs3.xcore.xa0_ng)=$&vtn_level rise=1 td=$&t_from
  meas tran n_deep_r when v(xs3.xcore.xa0_ng)=$&n_deep_high rise=1 td=$&n_on
  let n_deep_r_late = n_deep_r + 10p
  let t_from = n_on - 10p
  meas tran n_on_last when v(xs3.xcore.xa0_ng)=$&vtn_level rise=last from=$&t_from to=$&n_deep_r_late
  meas tran n_deep_f2 when v(xs3.xcore.xa0_ng)=$&n_deep_low fall=1 td=$&n_deep_r
  let n_deep_f2_late = n_deep_f2 + 10p
  let t_from = n_deep_f2 - quarter
  meas tran n_off2 when v(xs3.xcore.xa0_ng)=$&vtn_level fall=last from=$&t_from to=$&n_deep_f2_late
  let fails = fails + (n_deep_f gt 1e29) + (n_off gt 1e29) + (p_on gt 1e29) + (p_deep_f gt 1e29)
  let fails = fails + (p_on_last gt 1e29) + (p_deep_r gt 1e29) + (p_off gt 1e29) + (n_on gt 1e29)
  let fails = fails + (n_deep_r gt 1e29) + (n_on_last gt 1e29) + (n_deep_f2 gt 1e29) + (n_off2 gt 1e29)
  let on_p_k = p_off - p_on_last
  let on_n_k = n_off2 - n_on_last
  let gap_rise_k = p_on - n_off
  let gap_fall_k = n_on - p_off
  let on_p = (on_p + on_p_k - abs(on_p - on_p_k)) / 2
  let on_n = (on_n + on_n_k - abs(on_n - on_n_k)) / 2
  let gap_low = (gap_low + gap_rise_k - abs(gap_low - gap_rise_k)) / 2
  let gap_low = (gap_low + gap_fall_k - abs(gap_low - gap_fall_k)) / 2
  let gap_high = (gap_high + gap_rise_k + abs(gap_high - gap_rise_k)) / 2
  let gap_high = (gap_high + gap_fall_k + abs(gap_high - gap_fall_k)) / 2
  let w0 = (n_off + p_on - abs(n_off - p_on)) / 2 - 20p
  let w1 = (n_off + p_on + abs(n_off - p_on)) / 2 + 20p
  let q_rise = 1e30
  meas tran q_rise integ icb from=$&w0 to=$&w1
  let w0 = (p_off + n_on - abs(p_off - n_on)) / 2 - 20p
  let w1 = (p_off + n_on + abs(p_off - n_on)) / 2 + 20p
  let q_fall = 1e30
  meas tran q_fall integ icb from=$&w0 to=$&w1
  let fails = fails + (q_rise gt 1e29) + (q_fall gt 1e29)
  let qcb = qcb + q_rise + q_fall
  let vddi_k = 1e30
  let pga_min = 1e30
  let pga_max = 1e30
  let nga_min = 1e30
  let nga_max = 1e30
  let pgb_min = 1e30
  let pgb_max = 1e30
  let ngb_min = 1e30
  let ngb_max = 1e30
  meas tran vddi_k avg vddi from=$&tk to=$&tk_end
  meas tran pga_min min pga from=$&tk to=$&tk_end
  meas tran pga_max max pga from=$&tk to=$&tk_end
  meas tran nga_min min nga from=$&tk to=$&tk_end
  meas tran nga_max max nga from=$&tk to=$&tk_end
  meas tran pgb_min min pgb from=$&tk to=$&tk_end
  meas tran pgb_max max pgb from=$&tk to=$&tk_end
  meas tran ngb_min min ngb from=$&tk to=$&tk_end
  meas tran ngb_max max ngb from=$&tk to=$&tk_end
  let fails = fails + (vddi_k gt 1e29) + (pga_min gt 1e29) + (pga_max gt 1e29) + (nga_min gt 1e29)
  let fails = fails + (nga_max gt 1e29) + (pgb_min gt 1e29) + (pgb_max gt 1e29) + (ngb_min gt 1e29) + (ngb_max gt 1e29)
  let d1 = (pga_min + nga_min + abs(pga_min - nga_min)) / 2
  let d2 = (pgb_min + ngb_min + abs(pgb_min - ngb_min)) / 2
  let d3 = vddi_k - (pga_max + nga_max - abs(pga_max - nga_max)) / 2
  let d4 = vddi_k - (pgb_max + ngb_max - abs(pgb_max - ngb_max)) / 2
  let d5 = (d1 + d2 + abs(d1 - d2)) / 2
  let d6 = (d3 + d4 + abs(d3 - d4)) / 2
  let d7 = (d5 + d6 + abs(d5 - d6)) / 2
  let swing = (swing + d7 + abs(swing - d7)) / 2
  let par = 1e30
  let paf = 1e30
  let pbr = 1e30
  let pbf = 1e30
  meas tran par when v(pa)=$&half rise=1 td=$&tk
  meas tran paf when v(pa)=$&half fall=1 td=$&par
  meas tran pbr when v(pb)=$&half rise=1 td=$&tk
  meas tran pbf when v(pb)=$&half fall=1 td=$&pbr
  let fails = fails + (par gt 1e29) + (paf gt 1e29) + (pbr gt 1e29) + (pbf gt 1e29)
  let high_a = high_a + paf - par
  let high_b = high_b + pbf - pbr
  let k = k + 1
end

* LATENCY
* hop by hop from the LO edges of period 16, each hop under half a period: LOP rising makes CK
* rise, CKS fall, GP and GN rise, PG and NG fall; LOP falling the reverse
let lo_rise = 16 * tper
let lo_fall = lo_rise + tper / 2
let h_ck_r = 1e30
let h_cks_f = 1e30
let h_gp_r = 1e30
let h_gn_r = 1e30
let h_pg_f = 1e30
let h_ng_f = 1e30
meas tran h_ck_r when v(ck3)=$&half rise=1 td=$&lo_rise
meas tran h_cks_f when v(xs3.cks)=$&half fall=1 td=$&h_ck_r
meas tran h_gp_r when v(xs3.gpa0)=$&half rise=1 td=$&h_cks_f
meas tran h_gn_r when v(xs3.gna0)=$&half rise=1 td=$&h_cks_f
meas tran h_pg_f when v(xs3.xcore.xa0_pg)=$&half fall=1 td=$&h_gp_r
meas tran h_ng_f when v(xs3.xcore.xa0_ng)=$&half fall=1 td=$&h_gn_r
let h_ck_f = 1e30
let h_cks_r = 1e30
let h_gp_f = 1e30
let h_gn_f = 1e30
let h_pg_r = 1e30
let h_ng_r = 1e30
meas tran h_ck_f when v(ck3)=$&half fall=1 td=$&lo_fall
meas tran h_cks_r when v(xs3.cks)=$&half rise=1 td=$&h_ck_f
meas tran h_gp_f when v(xs3.gpa0)=$&half fall=1 td=$&h_cks_r
meas tran h_gn_f when v(xs3.gna0)=$&half fall=1 td=$&h_cks_r
meas tran h_pg_r when v(xs3.xcore.xa0_pg)=$&half rise=1 td=$&h_gp_f
meas tran h_ng_r when v(xs3.xcore.xa0_ng)=$&half rise=1 td=$&h_gn_f
let fails = fails + (h_ck_r gt 1e29) + (h_cks_f gt 1e29) + (h_gp_r gt 1e29) + (h_gn_r gt 1e29)
let fails = fails + (h_pg_f gt 1e29) + (h_ng_f gt 1e29) + (h_ck_f gt 1e29) + (h_cks_r gt 1e29)
let fails = fails + (h_gp_f gt 1e29) + (h_gn_f gt 1e29) + (h_pg_r gt 1e29) + (h_ng_r gt 1e29)
let lat_pg_on = h_pg_f - lo_rise
let lat_ng_off = h_ng_f - lo_rise
let lat_pg_off = h_pg_r - lo_fall
let lat_ng_on = h_ng_r - lo_fall
let lat1 = (lat_pg_on + lat_ng_off + abs(lat_pg_on - lat_ng_off)) / 2
let lat2 = (lat_pg_off + lat_ng_on + abs(lat_pg_off - lat_ng_on)) / 2
let latency = (lat1 + lat2 + abs(lat1 - lat2)) / 2
let lo_buffer_r = h_ck_r - lo_rise
let lo_buffer_f = h_ck_f - lo_fall

* STRESS
* abs(Vds), abs(Vgs), abs(Vgd) of cell 0's output devices (the other cells' gates are either the
* same or at a rail, which the drain terms cover) and of the switch, PA-PB across it
let s = abs(vddi - v(pa))
let s = (s + abs(v(pa)) + abs(s - abs(v(pa)))) / 2
let s = (s + abs(pga - v(pa)) + abs(s - abs(pga - v(pa)))) / 2
let s = (s + abs(nga - v(pa)) + abs(s - abs(nga - v(pa)))) / 2
let s = (s + abs(vddi - pga) + abs(s - abs(vddi - pga))) / 2
let s = (s + abs(nga) + abs(s - abs(nga))) / 2
let s = (s + abs(vddi - v(pb)) + abs(s - abs(vddi - v(pb)))) / 2
let s = (s + abs(v(pb)) + abs(s - abs(v(pb)))) / 2
let s = (s + abs(pgb - v(pb)) + abs(s - abs(pgb - v(pb)))) / 2
let s = (s + abs(ngb - v(pb)) + abs(s - abs(ngb - v(pb)))) / 2
let s = (s + abs(vddi - pgb) + abs(s - abs(vddi - pgb))) / 2
let s = (s + abs(ngb) + abs(s - abs(ngb))) / 2
let s = (s + abs(v(pa) - v(pb)) + abs(s - abs(v(pa) - v(pb)))) / 2
let s = (s + abs(swg - v(pa)) + abs(s - abs(swg - v(pa)))) / 2
let stress = (s + abs(swg - v(pb)) + abs(s - abs(swg - v(pb)))) / 2
let stress_m8_v = 1e30
let stress_m4_v = 1e30
let stress_m1_v = 1e30
let stress_off_v = 1e30
meas tran stress_m8_v max stress from=$&m8_start to=$&m8_stop
meas tran stress_m4_v max stress from=$&m4_start to=$&m4_stop
meas tran stress_m1_v max stress from=$&m1_start to=$&m1_stop
meas tran stress_off_v max stress from=$&off_start to=$&off_stop
let fails = fails + (stress_m8_v gt 1e29) + (stress_m4_v gt 1e29) + (stress_m1_v gt 1e29) + (stress_off_v gt 1e29)

* LOAD PHASE
* angle of the primary's impedance at the fundamental, V(PA - PB) against the winding current
let wt = 2 * pi * 2.45e9 * time
let vp = v(pa) - v(pb)
let vpc = vp * cos(wt)
let vps = vp * sin(wt)
let ipc = i(vprimary) * cos(wt)
let ips = i(vprimary) * sin(wt)
let states = 0
let load_phase_m8_deg = 0
let load_phase_m4_deg = 0
let load_phase_m1_deg = 0
repeat 3
  let w0 = m8_start
  let w1 = m8_stop
  if states eq 1
    let w0 = m4_start
    let w1 = m4_stop
  end
  if states eq 2
    let w0 = m1_start
    let w1 = m1_stop
  end
  let a_vc = 1e30
  let a_vs = 1e30
  let a_ic = 1e30
  let a_is = 1e30
  meas tran a_vc integ vpc from=$&w0 to=$&w1
  meas tran a_vs integ vps from=$&w0 to=$&w1
  meas tran a_ic integ ipc from=$&w0 to=$&w1
  meas tran a_is integ ips from=$&w0 to=$&w1
  let fails = fails + (a_vc gt 1e29) + (a_vs gt 1e29) + (a_ic gt 1e29) + (a_is gt 1e29)
  let re = a_vc * a_ic + a_vs * a_is
  let im = a_vc * a_is - a_vs * a_ic
  let angle = (atan(im / re) + pi * (re lt 0) * (2 * (im ge 0) - 1)) * 180 / pi
  if states eq 0
    let load_phase_m8_deg = angle
  end
  if states eq 1
    let load_phase_m4_deg = angle
  end
  if states eq 2
    let load_phase_m1_deg = angle
  end
  let states = states + 1
end

* SWITCH TIMING AT TURN-OFF
* from OFFI rising to the switch gate's first crossing of mid-rail, against the last rise of cell
* 0's gates
let t_offi = 1e30
meas tran t_offi when v(xs3.offi)=$&half rise=1 td=$&m1_stop
let t_switch = 1e30
meas tran t_switch when v(xs3.xcore.swg)=$&half cross=1 td=$&m1_stop
let t_pga = 1e30
let t_nga = 1e30
let t_pgb = 1e30
let t_ngb = 1e30
meas tran t_pga when v(xs3.xcore.xa0_pg)=$&half rise=last
meas tran t_nga when v(xs3.xcore.xa0_ng)=$&half rise=last
meas tran t_pgb when v(xs3.xcore.xb0_pg)=$&half rise=last
meas tran t_ngb when v(xs3.xcore.xb0_ng)=$&half rise=last
let fails = fails + (t_offi gt 1e29) + (t_switch gt 1e29) + (t_pga gt 1e29) + (t_nga gt 1e29) + (t_pgb gt 1e29) + (t_ngb gt 1e29)
let t_cells = (t_pga + t_nga + abs(t_pga - t_nga)) / 2
let t_cells = (t_cells + t_pgb + abs(t_cells - t_pgb)) / 2
let t_cells = (t_cells + t_ngb + abs(t_cells - t_ngb)) / 2
let t_cells = (t_cells + t_offi + abs(t_cells - t_offi)) / 2

* OFF-STATE RESISTANCE
let vo = v(opa) - v(opb)
let vo_pos = 1e30
let vo_neg = 1e30
meas tran vo_pos avg vo from=1.2n to=1.5n
meas tran vo_neg avg vo from=2.0n to=2.5n
let fails = fails + (vo_pos gt 1e29) + (vo_neg gt 1e29)

* FIGURES
* A failed measure keeps the value it had, so the sentinels above count the failures and nothing
* is printed from a run that has one.
if fails gt 0
  echo "Error: section: $&fails measures failed, no figure printed"
else
  let p_sec_m8_mw = 1e3 * p_sec_m8
  let p_prim_m8_mw = 1e3 * p_prim_m8
  let p_secdrv_m8_mw = 1e3 * p_sd_m8
  let p_loss_m8_mw = 1e3 * (p_sec_m8 - p_prim_m8)
  let p_sec_m4_mw = 1e3 * p_sec_m4
  let p_sec_m1_mw = 1e3 * p_sec_m1
  let p_sec_off_mw = 1e3 * p_sec_off
  let on_time_ps = 1e12 * (on_p + on_n - abs(on_p - on_n)) / 2
  let on_time_pmos_ps = 1e12 * on_p
  let on_time_nmos_ps = 1e12 * on_n
  let gap_min_ps = 1e12 * gap_low
  let gap_max_ps = 1e12 * gap_high
  let crowbar_fc = 1e15 * qcb / 16
  let gate_swing_v = (swing + abs(swing)) / 2
  let duty_a_pct = 100 * high_a / (8 * tper)
  let duty_b_pct = 100 * high_b / (8 * tper)
  let latency_ps = 1e12 * latency
  let latency_pg_on_ps = 1e12 * lat_pg_on
  let latency_pg_off_ps = 1e12 * lat_pg_off
  let latency_ng_on_ps = 1e12 * lat_ng_on
  let latency_ng_off_ps = 1e12 * lat_ng_off
  let latency_lo_buffer_ps = 1e12 * (lo_buffer_r + lo_buffer_f) / 2
  let switch_skew_ps = 1e12 * (t_switch - t_cells)
  let switch_delay_ps = 1e12 * (t_switch - t_offi)
  let roff_ohm = (vo_pos - vo_neg) / 10m
  print p_sec_m8_mw p_prim_m8_mw p_loss_m8_mw p_secdrv_m8_mw p_sec_m4_mw p_sec_m1_mw p_sec_off_mw
  print on_time_ps on_time_pmos_ps on_time_nmos_ps gap_min_ps gap_max_ps crowbar_fc gate_swing_v
  print duty_a_pct duty_b_pct
  print latency_ps latency_pg_on_ps latency_pg_off_ps latency_ng_on_ps latency_ng_off_ps latency_lo_buffer_ps
  print stress_m8_v stress_m4_v stress_m1_v stress_off_v
  print load_phase_m8_deg load_phase_m4_deg load_phase_m1_deg
  print switch_delay_ps switch_skew_ps roff_ohm
end

* EXTRACTOR INPUT
wrdata section.wave v(rfout) v(vdd) i(vvdd)
echo "window m8 5.71424e-9 10" > section.windows
echo "window m4 11.42848e-9 10" >> section.windows
echo "window m1 17.14272e-9 10" >> section.windows
rusage all
.endc
.end
