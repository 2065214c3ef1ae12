# Stress attempt 3: a resistive load for a single section

## What was tried

The current at the switching instant is small only if the section's load is close to resistive.
We searched the phasor estimate for the network that makes the single-section state (one section
driving, three shorted) least inductive: L_p 4-15 nH, L_s 4-20 nH, k = 0.8, C_t 0.1-3.9 pF.
Resonating L_p with a series capacitor was not tried again: it collapses the 31-to-15 drop and puts
3-7 V across the open switch (review findings DR-12 and DR-13).

## Figures

Phasor estimate, single section with eight cells at ff_hot, and code 31 at tt:

| network | load angle, one section | primary current at switching, m = 4 | code 31 pout | code 31 efficiency |
|---|---|---|---|---|
| F (chosen) | 69 deg | 15.4 mA | 15.5 dBm | 25.5 % |
| L_p 10 nH, L_s 4 nH, C_t 0.6 pF | 61 deg | 13.5 mA | 15.3 dBm | 21.5 % |
| L_p 10 nH, L_s 13 nH, C_t 0.2 pF | 48 deg | 11.6 mA | 13.2 dBm | 11.0 % |
| L_p 15 nH, L_s 13 nH, C_t 0.2 pF | 47 deg | 8.4 mA | 12.5 dBm | 11.2 % |

The least inductive single-section load that keeps 20 % efficiency at code 31 is 61 deg.

## Why it fails

With one section on, its reflected load is the loop's resistance (50 ohm plus the windings) seen
through w0 M. To cancel the section's own reactance the loop must look inductive by about its own
resistance, which needs w0 L_s of at least 2 R / k^2, about 200 ohm (13 nH) here. Four such
secondaries at Q = 10 add 80 ohm of loss to a 50 ohm load, and a shorted primary of an off section
reflects k^2 w0 L_s / Q of loss each, so efficiency at code 31 and code 15 collapses (11 %) before the
angle comes below 45 deg. Where the efficiency rows hold, the angle stays at 60 deg or more, the
current at switching is nearly its peak, and attempt 1's overshoot follows.
