model_fit: three pa_sections on the transformer, S3 stepped through m = 8, 4, 2, 1 and off beside none, one or two running sections, for the model's fit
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
* clocks are settled from the first period. Rising zero crossings of LOP fall on whole periods.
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
* VDD level through 1 kohm, as from the mapper, each change a quarter period after a rising LO crossing.
* S1 and S2 start off and only turn on, since a section's turn-on or turn-off takes the longest to
* settle. S3 meets the loads of codes 7, 0, 1 and 3 alone, 11, 8 and 15 beside S2, and 23, 19 and 17
* beside S1 and S2; then it is off.
*   periods  0-10 10-16 16-22 22-28 28-36 36-42 42-48 48-56 56-62 62-68 68-74
*   S3 m        8     1     2     4     4     1     8     8     4     2   off
*   S2        off   off   off   off     8     8     8     8     8     8     8
*   S1        off   off   off   off   off   off   off     8     8     8     8
Venb enb_s 0 pwl(0 {vdd} {10.25*period} {vdd} {10.25*period+100p} 0 {42.25*period} 0 {42.25*period+100p} {vdd}
+ {56.25*period} {vdd} {56.25*period+100p} 0)
Vena ena_s 0 pwl(0 {vdd} {10.25*period} {vdd} {10.25*period+100p} 0 {22.25*period} 0 {22.25*period+100p} {vdd}
+ {36.25*period} {vdd} {36.25*period+100p} 0 {42.25*period} 0 {42.25*period+100p} {vdd}
+ {62.25*period} {vdd} {62.25*period+100p} 0)
Ven1 en1_s 0 pwl(0 {vdd} {10.25*period} {vdd} {10.25*period+100p} 0 {16.25*period} 0 {16.25*period+100p} {vdd}
+ {36.25*period} {vdd} {36.25*period+100p} 0 {42.25*period} 0 {42.25*period+100p} {vdd})
Voff off_s 0 pwl(0 0 {68.25*period} 0 {68.25*period+100p} {vdd})
Voff2 off2_s 0 pwl(0 {vdd} {28.25*period} {vdd} {28.25*period+100p} 0)
Voff1 off1_s 0 pwl(0 {vdd} {48.25*period} {vdd} {48.25*period+100p} 0)
Renb enb_s enb 1k
Rena ena_s ena 1k
Ren1 en1_s en1 1k
Roff off_s off 1k
Roff2 off2_s off2 1k
Roff1 off1_s off1 1k
Vok ok 0 {vdd}

* SECTIONS
* S0 stays off. An off section's cell fronts hold every GP and GN at 0 V and pass no clock, so S0
* leaves them out and ties the core's inputs low. Their section drivers (the load on CK and
* CKB, OFFI closing the switch) and output stages are the real ones.
.subckt off_section CK CKB PA PB VDDI VSS
XDRIVER CK CKB VDDI VDDI CKS CKSB OFFI VDDI VSS section_driver
XCORE VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS OFFI PA PB VDDI VSS pa_core
CWPA PA VSS 40f
CWPB PB VSS 40f
.ends off_section
XS3 ck3 ckb3 en1 ena ena enb enb enb enb off ok pa pb vddis 0 pa_section
XS0 ck0 ckb0 p0a p0b vddi 0 off_section
XS1 ck1 ckb1 ok ok ok ok ok ok ok off1 ok p1a p1b vddi 0 pa_section
XS2 ck2 ckb2 ok ok ok ok ok ok ok off2 ok p2a p2b vddi 0 pa_section
Vprimary pa pa_winding 0
Vprimary0 p0a p0a_winding 0
Vprimary2 p2a p2a_winding 0
XT p0a_winding p0b p1a p1b p2a_winding p2b pa_winding pb rfout 0 xfmr4
RL rfout 0 50

* TRANSFORMER CAPACITORS
* xfmr4's two MIM sizes alone, each driven by a 2.45 GHz sine, for their value at the corner
Vmim mim_s 0 sin(0 0.1 2.45g)
Vcb mim_s mim_b 0
Vct mim_s mim_t 0
XMIMB mim_b 0 sky130_fd_pr__cap_mim_m3_1 w=38.4 l=38.4
XMIMT mim_t 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(vdd) i(vvdd) i(vsec) v(vddis) v(pa) v(pb) i(vprimary) v(p0a) v(p0b) i(vprimary0)
+ v(p2a) v(p2b) i(vprimary2) v(lop_s) v(mim_s) i(vcb) i(vct)
tran 10p 30.204n
wrdata model_fit.wave v(rfout) v(vdd) i(vvdd) i(vsec) v(vddis) v(pa) v(pb) i(vprimary) v(p0a) v(p0b)
+ i(vprimary0) v(p2a) v(p2b) i(vprimary2) v(lop_s) v(mim_s) i(vcb) i(vct)
* windows of whole LO periods, named by the code whose load S3 meets: from 3.75 periods after an
* enable change and 5.75 after a section turns on
echo "window c7 2.857120e-09 3" > model_fit.windows
echo "window c0 5.714240e-09 3" >> model_fit.windows
echo "window c1 8.163200e-09 3" >> model_fit.windows
echo "window c3 1.061216e-08 3" >> model_fit.windows
echo "window c11 1.387744e-08 3" >> model_fit.windows
echo "window c8 1.632640e-08 3" >> model_fit.windows
echo "window c15 1.877536e-08 3" >> model_fit.windows
echo "window c23 2.204064e-08 3" >> model_fit.windows
echo "window c19 2.448960e-08 3" >> model_fit.windows
echo "window c17 2.693856e-08 3" >> model_fit.windows
echo "window off 2.897936e-08 3" >> model_fit.windows
rusage all
.endc
.end
