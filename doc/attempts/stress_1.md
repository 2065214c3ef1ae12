# Stress attempt 1: re-choosing the network

## What was tried

We swept L_p (4-20 nH), n (0.3-1.4), k (0.65-0.8), C_t (0.2 pF to a short) and a DC-blocking C_b
(none to 7 pF, never resonant at the LO) in the phasor estimate, `python3 -m rcpa.network --sweep`,
and kept the networks that meet the binding rows in the estimate. Six of them (A to F in
doc/network_candidates.md) were simulated on the section bench at ff_hot and tt, and A, B and F in
the whole macro at tt.

## Figures

Section bench at ff_hot, schematic, worst thin-oxide voltage (limit 2.08 V):

| | m8 | m4 | m2 | open switch, m4 | N = 1 primary current at switching, m4 |
|---|---|---|---|---|---|
| A, L_p 6 nH (first cut) | 2.255 | 2.426 | 2.281 | 2.581 | 23.5 mA |
| B, L_p 10 nH | 2.047 | 2.139 | 2.168 | 2.227 | 14.8 mA |
| F, L_p 10 nH, C_b 3 pF (chosen) | 2.073 | 2.175 | 2.197 | 2.271 | 16.3 mA |

F's best figure is 2.073 V with all eight cells on and 2.197 V at m = 2; the open switch sees 2.27 V.

## Why it fails

The section bench is the single-section state (codes 0-7): the three other primaries are shorted, so
the section sees its own L_p with only a small reflected resistance, 65-75 deg inductive in every
network that keeps the binding rows (69 deg for F at ff_hot). The primary current at a switching instant is then
nearly its peak, about V / (w0 L_p), and flows through the devices that have just turned on.

A larger L_p lowers that current, but the four-section state must still deliver the peak power,
so the reflected resistance and with it the winding losses grow (Q = 10): in the estimate the peak
power at ss_hot falls from 14.2 dBm at 10 nH (F) to 13.3 dBm at 13 nH (E) and 12.5 dBm at 18 nH, below
the 13 dBm row once extraction adds its wiring loss.

Lowering the current does not close the budget either. The overshoot is about the current times
R_on / m, until a cell saturates (about 6 mA a cell at ff_hot). For any primary current above a few mA
some m between 1 and 8 sits just below saturation, and there the end is pushed 0.2-0.3 V past its rail:
B and F reach 2.17-2.20 V at m = 2 with 12-13 mA. Only a current below about 1 mA at the switching
instant would keep a single cell within 0.13 V of the rail (146 ohm for both devices at ff_hot), which
no network of this output power gives.
