.include header.spice
.include decap.spice
.include lo_buffer.spice
.include lo_detect.spice
.include enable_mapper.spice
.include pa_section.spice
.subckt combiner_pa VDD VSS PD LOP LON CLK RST_N CODE0 CODE1 CODE2 CODE3 CODE4 P0A P0B P1A P1B P2A P2B P3A P3B

* BLOCKS
* The mapper runs on VDD and is always on. S0 takes EN0..EN6 as its EN1..EN7, S1 takes EN7..EN13, and so on.
XHDR VDD VDDI PD VSS header
XDEC VDDI VDD VSS decap
XLO LOP LON CK CKB VDDI VSS lo_buffer
XDET CK CKB LO_OK VDDI VSS lo_detect
XMAP CLK RST_N CODE0 CODE1 CODE2 CODE3 CODE4 en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27
+ off0 off1 off2 off3 VDD VSS enable_mapper
XS0 ck0 ckb0 en0 en1 en2 en3 en4 en5 en6 off0 LO_OK P0A P0B vddi0 VSS pa_section
XS1 ck1 ckb1 en7 en8 en9 en10 en11 en12 en13 off1 LO_OK P1A P1B vddi1 VSS pa_section
XS2 ck2 ckb2 en14 en15 en16 en17 en18 en19 en20 off2 LO_OK P2A P2B vddi2 VSS pa_section
XS3 ck3 ckb3 en21 en22 en23 en24 en25 en26 en27 off3 LO_OK P3A P3B vddi3 VSS pa_section

* ESTIMATED WIRE LOADS
* CK and CKB: about 200 um of metal 2, a 40 fF trunk and a 20 ohm, 10 fF branch to each section
CWCK CK VSS 40f
CWCKB CKB VSS 40f
RWCK0 CK ck0 20
CWCK0 ck0 VSS 10f
RWCKB0 CKB ckb0 20
CWCKB0 ckb0 VSS 10f
RWCK1 CK ck1 20
CWCK1 ck1 VSS 10f
RWCKB1 CKB ckb1 20
CWCKB1 ckb1 VSS 10f
RWCK2 CK ck2 20
CWCK2 ck2 VSS 10f
RWCKB2 CKB ckb2 20
CWCKB2 ckb2 VSS 10f
RWCK3 CK ck3 20
CWCK3 ck3 VSS 10f
RWCKB3 CKB ckb3 20
CWCKB3 ckb3 VSS 10f
* mapper outputs to the sections (about 150 um each), LO_OK to the four section drivers
CWEN0 en0 VSS 30f
CWEN1 en1 VSS 30f
CWEN2 en2 VSS 30f
CWEN3 en3 VSS 30f
CWEN4 en4 VSS 30f
CWEN5 en5 VSS 30f
CWEN6 en6 VSS 30f
CWEN7 en7 VSS 30f
CWEN8 en8 VSS 30f
CWEN9 en9 VSS 30f
CWEN10 en10 VSS 30f
CWEN11 en11 VSS 30f
CWEN12 en12 VSS 30f
CWEN13 en13 VSS 30f
CWEN14 en14 VSS 30f
CWEN15 en15 VSS 30f
CWEN16 en16 VSS 30f
CWEN17 en17 VSS 30f
CWEN18 en18 VSS 30f
CWEN19 en19 VSS 30f
CWEN20 en20 VSS 30f
CWEN21 en21 VSS 30f
CWEN22 en22 VSS 30f
CWEN23 en23 VSS 30f
CWEN24 en24 VSS 30f
CWEN25 en25 VSS 30f
CWEN26 en26 VSS 30f
CWEN27 en27 VSS 30f
CWOFF0 off0 VSS 30f
CWOFF1 off1 VSS 30f
CWOFF2 off2 VSS 30f
CWOFF3 off3 VSS 30f
CWOK LO_OK VSS 40f
* VDDI from the header and decap to each section, wide top metal
RWVDDI0 VDDI vddi0 0.1
RWVDDI1 VDDI vddi1 0.1
RWVDDI2 VDDI vddi2 0.1
RWVDDI3 VDDI vddi3 0.1
.ends combiner_pa
