# ss_cold attempt 9: CK at 50 % duty at the slow corners (the LO buffer's S2 on low-Vt devices)

## What was tried

With the landed cells CK and CKB are high only 44.7 to 45.6 % of the period at ss_cold (lo_start and a
scratch copy of code_point that writes the clock path, code 31, extracted core), and attempt 8 named
that short high time as a limit. The self-biased S1 is low-Vt and idles at its own trip point, while S2,
of standard devices at Wp / Wn = 1.5, trips lower at ss_cold where the standard PMOS is weak (|Vtp|
0.995 V against Vtn 0.72 V, table vth). S2 was made a copy of S1 (nfet_01v8_lvt 3 / 0.15 um,
pfet_01v8_lvt 6 / 0.35 um), so that it trips where S1 idles at every corner.

## Figures

| | landed | S2 as S1 |
|---|---|---|
| lo_start ss_cold: CK / CKB high, % | 44.7 / 44.6 | 50.9 / 50.9 |
| lo_start ss_cold: skew, ps | -21.5 | 3.6 |
| lo_start tt: CK high, %; buffer power, mW | | 50.8; 7.31 |
| code_point ss_cold, code 31: output, dBm | 9.13 | -7.21 |
| ss_cold: CKS high, %, and swing, V | 47.9, 0-1.50 | 39.2, 0-1.44 |
| ss_cold: GNA0, V | 0.06-0.99 | 0.49-1.48 |
| ss_cold: NG of cell 0 end A, V | -0.06-1.63 | -0.07-0.24 (never turns the NMOS on) |
| code_point ss_hot, code 31: output, dBm | 11.24 (codes) | 8.47 |

## What is left

CK's short high time was compensating the chain after it rather than causing the loss. Every rising
edge after CK is a PMOS pull-up, slow at ss_cold, and each one shortens its node's high time: CKS
loses 6.5 % of the period against CK's low time with the landed buffer and 8.5 % with CK at 52 %. With
CK at 50 % the section driver's slow CKS rise leaves GN high for two thirds of the period, so pa_core's
NMOS-gate driver never lifts NG and every end stays high. The loss is spread over the chain's pull-ups
(attempt 8: stronger pull-ups trade it for overlap and stress at ff_hot), so a symmetric CK alone
cannot restore the slow corners. Not taken: S2 stays on standard devices.
