# Latency attempt 2: one stage fewer in the LO buffer

## What was tried

S3 removed, S2 doubled to 6 / 9 um and the cross-coupled pair to 2 / 4 um, and S4 fed from the other
side (CK from ZN, CKB from ZP) so that CK keeps the phase of LOP with three inversions. Section bench
at tt on the extracted core, one cell front a cell, scratch copy of cells/lo_buffer.spice.

## Figures

| | latency | LO source to CK | on-time | gap min / max | gate swing |
|---|---|---|---|---|---|
| as built | 421.0 ps | 192.8 ps | 180.7 ps | 11.7 / 15.1 ps | 0 V |
| S3 removed | 425.1 ps | 182.0 ps | 149.2 ps | 19.7 / 22.4 ps | 0.063 V |

## Why it fails

The buffer lost 11 ps, but S2 now drives S4's 47 fF at a fanout of about 3.5 with a Wp / Wn chosen
for its old load, so CK's duty moved: the section's on-time fell to 149 ps (row 150 ps), the gap grew
on both edges, and the latest gate edge came 10 ps later. Re-balancing the duty would take back part
of the 11 ps.
