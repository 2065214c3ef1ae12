# ss_cold attempt 8: low-Vt pull-ups in the cell fronts and section drivers, then a re-sized chain

## What was tried

At ss_cold VDD is below Vtn + |Vtp| of the standard devices (0.72 + 0.995 V, table vth), and the
fronts' outputs stopped short of VDDI (GPA0 at most 1.38 V, GNA0 0.99 V) while end B of every section
stayed low. Each candidate was run in a scratch copy of code_point at code 31 that also writes the clock
path (extracted core; not committed), first at ss_cold, then at the other corners and in the section
bench where it worked. "lvt" marks nfet_01v8_lvt at L = 0.15 and pfet_01v8_lvt at L = 0.35; widths in
um, N / P.

Table gmid at ss_cold and |VGS| = 1.6 V: pfet_01v8_lvt carries 99 uA/um at 1.887 fF/um (table cgate_w),
pfet_01v8 83 uA/um at 0.932 fF/um. Driven rail to rail the low-Vt PMOS gives 0.6 times the current per
fF of its input; it wins only while its gate is part-way, 23 against 2.6 uA/um at |VGS| = 1.0 V. A
front inverter of low-Vt devices at the landed tt trip point (GP 1.95 / 5.37, GN 1.625 / 3.85) trips at
0.79 to 0.82 V at ss_cold carrying 21 to 52 uA, against 0.71 V and 3 to 4 uA for the landed one.

| candidate | section driver | front GP | front GN | ss_cold, dBm / % | ss_hot, dBm / % | what the clock path did at ss_cold |
|---|---|---|---|---|---|---|
| landed | 8.45 / 21.7 | 1.95 / 6.63 | 1.625 / 4.29 | 9.13 / - | | GPA0 0.03-1.38 V, GNA0 0.06-0.99 V, end B at most 0.78 V |
| A: fronts' PMOS lvt, same widths | landed | 1.95 / 6.63 lvt | 1.625 / 4.29 lvt | -11.7 | | CKS 0.09-1.37 V, GN 0.72-1.60 V |
| C: A and the drivers' PMOS lvt | 8.45 / 21.7 lvt | as A | as A | -45.8 | | |
| D: fronts lvt at the tt trip point | landed | 1.95 / 5.37 lvt | 1.625 / 3.85 lvt | 7.74 / 6.7 | | CKS 0.04-1.41 V, high 41 %; GN falls to 0.15 V only, NG at most 1.09 V, end A held high |
| E: D and drivers lvt | 8.45 / 19.8 lvt | as D | as D | 8.72 / 7.9 | | CK at most 1.51 V, high 41.2 %; GN at most 1.08 V, end B dead |
| H: fronts lvt at the landed input | landed | 1.37 / 3.76 lvt | 1.14 / 2.7 lvt | 8.76 / 8.7 | | GN at most 1.03 V, end B dead |
| K1: standard, wider pull-ups | 11 / 28.2 | 1.95 / 10.6 | 1.625 / 6.9 | 11.85 / 13.8 | 8.00 / 6.4 | both ends switch; GN at most 1.22 V |
| K2: K1 wider still | 12.7 / 32.5 | 1.95 / 12 | 1.625 / 9.5 | 8.11 / 7.0 | | end B at most 1.01 V |
| K3: K1, driver NMOS lvt | 11 lvt / 28.2 | as K1 | as K1 | 2.93 / 2.3 | | GN falls to 0.20 V only, NG at most 0.96 V, end A held high |
| K5: K1, GN NMOS wider | as K1 | as K1 | 2.6 / 6.9 | 11.29 / 12.2 | | GN at most 1.04 V |
| K6: K1, GN PMOS lvt | as K1 | as K1 | 1.625 / 6.9 lvt | -5.51 / 0.4 | | GN falls to 0.43 V only, NG at most 0.30 V |
| K7: K3 and K5 | 11 lvt / 28.2 | 1.95 / 10.6 | 2.6 / 6.9 | 13.35 / 17.8 | 12.04 / 13.7 | both ends switch, GP 0.09-1.60 V, GN 0.06-1.26 V |
| K8: K7, GN wider | as K7 | as K7 | 3 / 8 | | 12.15 / 13.6 | |
| K9: K8, GP NMOS wider | as K7 | 2.6 / 10.6 | 3 / 8 | | 12.10 / 13.5 | |

K7 at tt: 15.27 dBm and 18.06 % (eff_point_pct; 19.4 % landed). At ss_hot its ends are high 77 to 79 %
of the period: GN falls only to 0.16 V and NG is high 30 % of the period.

Section bench (extracted core) of the two candidates that made both ends switch at ss_cold:

| row | landed (ss_cold / ff_hot) | K1 ss_cold | K1 ff_hot | K7 ss_cold | K7 ff_hot |
|---|---|---|---|---|---|
| section_on_time, ps | 148.0 / 179.5 | 156.5 | 156.8 | 174.2 | 177.1 |
| section_gap_min, ps | 20.8 / 3.5 | 31.9 | 6.6 | 1.7 | -14.3 |
| section_gap_max, ps | 25.3 / 11.1 | 35.8 | 14.0 | 19.9 | 3.0 |
| section_crowbar, fC | - / 0.191 | 0.00002 | 0.124 | 0.019 | 1.31 |
| section_gate_swing, V | 0.056 / - | 0.169 | 0 | 0.034 | 0 |
| section_stress_m8, V | - / 2.077 | 1.678 | 2.127 | 1.724 | 2.148 |
| section_stress_m4, V | | | 2.126 | | 2.173 |
| section_stress_m1, V | - / 2.062 | | 2.060 | | 2.077 |

Not run: the section bench at tt for either, code_point at ff_hot for either, and every low-Vt
candidate other than K7 beyond ss_cold.

## What was found

- A low-Vt pull-up in a front raises the inverter's trip point, so its output falls later and less far.
  pa_core's turn-on drivers XDNP and XDPP are standard PMOS: NG rises only once GN is below
  VDDI - |Vtp| (about 0.58 V at ss_cold), so GN must fall close to 0 V for most of the half period. D, H
  and K6 lost exactly that low phase. Their input is also twice as large for the same full-swing
  current, so the section driver or CK slows (E: each driver's input 30 to 48 fF at ss_cold, 72 fF more
  on CK, CK high 41.2 % against 45.6 %).
- The outputs that pa_core needs at ss_cold are two different shapes: GP high (above about 1.0 V) long
  enough for the weak XDPN to pull PG down, and GN low (under about 0.3 V) long enough for the weak
  XDNP to pull NG up. With CK high only 44 to 46 % of the period, both hold only if the driver's trip
  point is low (CKS low longer: low-Vt NMOS) and the GN inverter's pull-down is strong. K7 does that and
  gives 13.35 dBm at ss_cold.
- The same skew eats the dead time that pa_core's last stage sets: K7's ends overlap by 14.3 ps at
  ff_hot (1.31 fC an edge), stress_m8 and stress_m4 rise over 2.08 V there, and at ss_hot, where CK is
  high 49 %, the ends are held high 77 % of the period (12.04 dBm). K1, without the skew, keeps the gap
  at ff_hot but opens it to 35.8 ps at ss_cold and lifts stress_m8 to 2.127 V.

## What is left

No candidate gives 13 dBm at both ss_cold and ss_hot with the section rows met; the cells stay as
landed. The front's two outputs need opposite trip points at ss_cold (GP early up, GN early down), and
any trip-point skew in the fronts or drivers is taken from the gap that DR-15 sets in pa_core's last
stage, which has 3.5 ps left at ff_hot. A duty that does not follow CK's 44 to 46 % at the slow corners
(the LO buffer's S4, or a CK load lighter than the four drivers' 30 fF each) would free that skew.
