# ss_cold attempt 2: the clock chain from S3 on 1.5 times stronger, rails included

## What was tried

After attempt 1, a scratch copy of the cells scaled each stage with its load: the fronts' four clock
inverters per end 1.5 times (XGPPA 7.6, XGPNA 2.25, XGNPA 5, XGNNA 1.9 um), their rail drivers and
decoupling to match (XRPP 30.6, XRTP 21.8, XRBN 7.5 um, 190 fF a rail); the section driver's clock
inverters 1.5 times (XAN 9.8, XAP 25 um), its clock rail driver 78 um and its decoupling 13.5 x 4 um;
the LO buffer's S3 and S4 1.3 times (S3 7.8 / 15.6 um, S4 23.4 / 58.5 um).

## Figures

Section bench, extracted core (scratch copy of the bench with the front's nodes saved):

| figure | row | ss_cold, committed | ss_cold, attempt 2 | ff_hot, committed | ff_hot, attempt 2 |
|---|---|---|---|---|---|
| on_time_ps | >= 150 | 144.8 | 140.4 | 186.5 | 191.0 (from the saved nodes) |
| PMOS / NMOS on-time, ps | | 144.8 / 210.6 | 140.4 / 223.1 | 210.7 / 186.5 | 207.7 / 191.0 |
| gap_min_ps | >= 0 | 16.8 | 16.7 | 3.1 | 2.7 (from the saved nodes) |
| gap_max_ps | <= 25 | 25.6 | 20.1 | 7.5 | 6.6 (from the saved nodes) |
| gate_swing_v | <= 0.1 | 0.196 | 0.057 | 0 | |
| CK high, mid-rail, ps | | 187 | 170 | 207 | 197 |

At ff_hot the bench printed no figure: NG of cell 0 end A now falls from Vtn to half of Vtn within one
time step of the first period, so the turn-off search window closes before the crossing (88 measures
failed); the figures in that column are read from the saved nodes with the bench's definitions.

## What is left

The gates now reach their rails at ss_cold and the gaps fit, but the PMOS on-time got shorter: CK,
loaded by 50 % more section-driver gate with S4 only 1.3 times stronger, is high for 170 ps of the
408 ps period at ss_cold, and every stage after it carries that shortfall to the PMOS. GNA0 still
peaks at 1.02 V at ss_cold.
