# Latency attempt 3: every clock stage from S3 on 1.5 times wider

## What was tried

Attempt 1's buffer (S3 6 / 12 um, S4 18 / 45 um), the section driver's clock inverters from
6.5 / 16.7 um to 9.75 / 25 um, and each cell front's four clock inverters 1.5 times wider, so that
every stage after the self-biased input keeps its fanout while driving harder. Section bench at tt
on the extracted core, one cell front a cell, scratch copies of the three cells.

## Figures

| | latency | LO source to CK | PG on | NG on | section power at m = 8 |
|---|---|---|---|---|---|
| as built | 421.0 ps | 192.8 ps | 406.6 | 421.0 | 30.7 mW |
| 1.5 times | 404.0 ps | 198.3 ps | 388.8 | 404.0 | 33.2 mW |

## Why it fails, and what would meet the row

Scaling stages that already run near a fanout of four saves little: 16 ps for 2.5 mW more a section.
The path from the LO source to the output gates has seven inverting stages behind the input coupling
(S1, S2, S3, S4, the section driver, the cell front and the last driver), about 50 to 60 ps each at
tt; the non-overlap skew adds to the latest edge by design. Meeting 350 ps needs one stage fewer on
each side of CK, for example the cell fronts clocked from CK directly with the section's gating left
to their static rails, which changes the block split of the architecture. The row stays unmet with
its best figure, 404 ps in this attempt and 421 ps as built (extracted core).
