.include section_driver.spice
.include cell_front.spice
.include pa_core.spice

.subckt pa_section CK CKB EN1 EN2 EN3 EN4 EN5 EN6 EN7 OFF LO_OK PA PB VDDI VSS
XDRIVER CK CKB OFF LO_OK CKS CKSB OFFI VDDI VSS section_driver

* CELL FRONTS
* Cell 0 has no enable, so a running section is never left undriven while EN and OFF change.
XF0 CKS CKSB VDDI OFFI GPA0 GNA0 GPB0 GNB0 VDDI VSS cell_front
XF1 CKS CKSB EN1 OFFI GPA1 GNA1 GPB1 GNB1 VDDI VSS cell_front
XF2 CKS CKSB EN2 OFFI GPA2 GNA2 GPB2 GNB2 VDDI VSS cell_front
XF3 CKS CKSB EN3 OFFI GPA3 GNA3 GPB3 GNB3 VDDI VSS cell_front
XF4 CKS CKSB EN4 OFFI GPA4 GNA4 GPB4 GNB4 VDDI VSS cell_front
XF5 CKS CKSB EN5 OFFI GPA5 GNA5 GPB5 GNB5 VDDI VSS cell_front
XF6 CKS CKSB EN6 OFFI GPA6 GNA6 GPB6 GNB6 VDDI VSS cell_front
XF7 CKS CKSB EN7 OFFI GPA7 GNA7 GPB7 GNB7 VDDI VSS cell_front

XCORE GPA0 GNA0 GPB0 GNB0 GPA1 GNA1 GPB1 GNB1 GPA2 GNA2 GPB2 GNB2 GPA3 GNA3 GPB3 GNB3
+ GPA4 GNA4 GPB4 GNB4 GPA5 GNA5 GPB5 GNB5 GPA6 GNA6 GPB6 GNB6 GPA7 GNA7 GPB7 GNB7 OFFI PA PB VDDI VSS pa_core

* ESTIMATED WIRE LOADS
* Estimates for a first floor plan (eight cells in a row of about 150 um, the switch centred
* between the ends) until the section is drawn: the clock lines and OFFI run along the row
* (150 um of metal 2 at 0.2 fF/um); each end's clock inverters sit beside that end of the core
* (20 um); the ends are wide metal 4 and 5 buses to the section's pads.
CWCKS CKS VSS 30f
CWCKSB CKSB VSS 30f
CWOFFI OFFI VSS 30f
CWGPA0 GPA0 VSS 4f
CWGNA0 GNA0 VSS 4f
CWGPB0 GPB0 VSS 4f
CWGNB0 GNB0 VSS 4f
CWGPA1 GPA1 VSS 4f
CWGNA1 GNA1 VSS 4f
CWGPB1 GPB1 VSS 4f
CWGNB1 GNB1 VSS 4f
CWGPA2 GPA2 VSS 4f
CWGNA2 GNA2 VSS 4f
CWGPB2 GPB2 VSS 4f
CWGNB2 GNB2 VSS 4f
CWGPA3 GPA3 VSS 4f
CWGNA3 GNA3 VSS 4f
CWGPB3 GPB3 VSS 4f
CWGNB3 GNB3 VSS 4f
CWGPA4 GPA4 VSS 4f
CWGNA4 GNA4 VSS 4f
CWGPB4 GPB4 VSS 4f
CWGNB4 GNB4 VSS 4f
CWGPA5 GPA5 VSS 4f
CWGNA5 GNA5 VSS 4f
CWGPB5 GPB5 VSS 4f
CWGNB5 GNB5 VSS 4f
CWGPA6 GPA6 VSS 4f
CWGNA6 GNA6 VSS 4f
CWGPB6 GPB6 VSS 4f
CWGNB6 GNB6 VSS 4f
CWGPA7 GPA7 VSS 4f
CWGNA7 GNA7 VSS 4f
CWGPB7 GPB7 VSS 4f
CWGNB7 GNB7 VSS 4f
CWPA PA VSS 40f
CWPB PB VSS 40f
.ends pa_section
