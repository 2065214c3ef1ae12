# rescaling-combiner-pa

A SKY130 hard macro for a 2.45 GHz low-power radio: a 5-bit digitally scaled class-D power amplifier.
Four differential sections of eight inverter unit cells drive a four-way series-combining transformer,
reconfigured by the amplitude code: inside the section being scaled, unused unit cells are tri-stated;
whole sections switch off in the order left, right, left, right, and an off section drives both of its
primary ends low and closes a thin-gate NMOS switch across its primary, so the series loop of the
secondaries still flows through it at low loss (the technique of "Digitally-scalable
Transformer-combining Power Amplifier Techniques", doctoral dissertation, 2012, chapter 5). It powers
down between bursts through a slew-controlled PMOS header and has a defined wake-up.

Status: every block on transistors, hand-written SPICE on the kit's devices, and the section's core
(pa_core) drawn with a gdstk script, checked (DRC in KLayout and Magic, LVS in netgen) and extracted
with capacitance; every whole-macro bench simulates the extracted core in all four sections. The mapper
is synthesised to the kit's standard cells and has its own benches and flow; the Verilog-A envelope
model and the datasheet are built, and the four planted faults are caught. The slow corners still
compress (signoff/pending lists every figure not met).

## Block diagram

```
 VDD ─┬─ header (hvt PMOS, slew-controlled both ways) ─ VDDI ─┬─ decap (150 pF on VDDI)
      │        ▲ PD   + a second segment while VDD < ~1.7 V   ├─ lo_buffer: LOP, LON ─► CK, CKB
      ├─ decap (100 pF, and 800 pF behind 1.1 ohm: Q <= 1)   ├─ lo_detect: CK, CKB ─► LO_OK
      ├─ enable_mapper (kit cells, always on)                └─ pa_section ×4 (S0..S3)
      │    CLK, RST_N, CODE[4:0] ─► EN[27:0], OFF[3:0]            PxA, PxB ─► xfmr4 ─► RFOUT ─ 50 Ω
 pa_section = section_driver (OFFI = OFF or not LO_OK; CKS, CKSB held high when off)
              + 8 × cell_front (one a cell, both ends; EN/OFFI gating on static rails;
                cell 0 has no enable) + pa_core (drawn and extracted)
 pa_core    = per cell and end a PMOS-gate and an NMOS-gate driver skewed for non-overlap
              and the output devices (NMOS 13 um, PMOS 36 um), + the primary switch and its driver
 xfmr4      = four primaries of 10 nH, each behind a 3 pF DC block, four series secondaries of 2 nH
              (n = 0.45), k = 0.8, Q = 10 on every winding, C_t = 1.0 pF (kit MIMs), outside the macro
```

## Results

Figures are from the last sign-off run of 2026-12-21, with the header's finish and second segment
(`signoff run` of each configuration, as `make test`
runs it; doc/corners.csv holds every row and doc/datasheet.md every figure with its view). Every
whole-macro and section run simulates pa_core **extracted** from its layout with capacitance, in all
four sections, and the other blocks on their **schematic** (transistors with estimated wire loads).
Limits are the specification's; rows marked "project" are the design's own budgets. A figure in bold
misses its limit.

| figure (bench) | limit | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| peak output power, code 31 (codes) | >= 13 dBm | 15.36 | 13.03 | **11.59** | 16.17 |
| system efficiency at peak (codes; VDD pin, all blocks) | >= 20 % | 20.63 | **17.24** | **14.09** | **18.78** |
| system efficiency, code 15 (codes) | >= 12 % | 13.26 | 12.71 | 12.78 | **11.53** |
| drop from code 31 to code 15 (codes; function_tt, function) | 5-7 dB | 5.26 | **4.51** | **3.39** | 5.41 |
| supply power at peak (codes) | <= 200 mW at tt | 166.6 | | | |
| wake-up, release to within 1 dB (wakeup) | <= 40 ns | 14.69 | 23.67 | 23.67 | 11.43 |
| LO buffer start, release to full-swing CK (wakeup) | <= 40 ns | 12.55 | 18.32 | 16.67 | 10.07 |
| LO_OK after the first full-swing CK (wakeup; project) | <= 5 ns | 0.81 | 2.01 | 1.96 | 0.00 |
| output after wake-up, code 31 (wakeup; project) | >= 13 dBm | 15.36 | **12.96** | **11.48** | 16.17 |
| mapper outputs before release, worst % of VDD (wakeup; project) | <= 10 % | 0.032 | 0.24 | 0.70 | 0.029 |
| power-down current, CLK stopped (ipd) | <= 20 uA at ff_hot | | | | 0.36 |
| LO buffer self-bias loop phase margin (lobuf_loop, schematic) | >= 45 deg | 89.8 | 86.5 | 84.9 | 93.8 |
| unit-cell on-resistance, sigma/mean of 20 seeded samples (ron_cell) | <= 5 % | 0.17 % | | | |
| model against transistors, code 31 / code 15 (model_check) | <= 0.5 dB | (0.11 / 0.00) | no figure | no figure | (0.03 / 0.02) |
| mapper bench failures / unknowns after reset (logic_bench, RTL) | 0 | 0 / 0 | | | |
| mapper routed: DRC / antenna violations; setup / hold slack slow, fast (logic_flow) | 0; >= 0 ns | 0 / 0; 1.87 / 0.10, 3.29 / 0.38 | | | |
| off-state resistance PA-PB (section; project) | <= 8 ohm at tt | 5.91 | | | |
| on-time of the output devices (section; project) | >= 150 ps | 182.8 | | 151.8 | 175.4 |
| true gap, least / greatest (section; project) | 0 to 25 ps | 10.3 / 23.2 | | 13.59 / 24.34 | 3.87 / 16.86 |
| crowbar charge an edge (section; project) | <= 0.2 fC | 0.011 | | 0.003 | 0.186 |
| output gates from the rails (section; project) | <= 0.1 V | 0 | | 0.035 | 0 |
| LO source to the output gates (section; project) | <= 350 ps at tt | **399.6** | | | |
| worst device voltage at m = 8 / 4 / 1 / off (section; project) | <= 2.08 V at ff_hot | | | | 2.072 / **2.125** / 2.057 / 1.986 |
| LO stopped: supply current, high / low (lo_loss; project) | <= 2 mA | 1.13 / 0.69 | | 0.36 / 0.35 | 1.71 / 1.83 |
| LO stopped: time to the safe state, high / low (lo_loss; project) | <= 3 ns | 1.63 / 1.64 | | 2.72 / 2.70 | 1.16 / 1.18 |
| LO stopped: worst device voltage, high / low (lo_loss; project) | <= 2.08 V | 1.97 / 1.97 | | 1.72 / 1.77 | 2.07 / 2.06 |
| code steps and power-down: worst device voltage (transitions; project) | <= 2.08 V | | | **2.22** | **2.14** |
| the core alone into one section's load, code 31 (pa_core.toml) | >= 10.04 dBm | 11.29 | | **9.45** | 12.41 |

"No figure": the model's fit stops at the slow corners (at ss_hot on its own check, m = 4 1.39 dB off
against 1.0 dB; at ss_cold on its window c8, 0.21 dB between periods against 0.2 dB), so sign-off
gives the model rows no value at any corner; figures in parentheses are what the runs printed. The
core row is from the runs of signoff/pa_core.toml (extracted).

The header changed in two ways (design notes, header 5-6). Its gate used to finish its fall on the
mirror's small current, so the header was fully on only 27-30 ns after release at the slow corners
(supply bench) and the wake-up bench's final window was still rising there; a detector now pulls the
gate down once VDDI is near VDD, and every wake-up row has its figure at every corner. And at 1.62 V
the clock path swings only just, so the header's drop cost far more output than its share of the
supply: a second segment of the main switch's size, switched on by a comparator while VDD is below
about 1.65-1.79 V (by corner, with hysteresis) and only once the main header is fully on, lifts code 31
from 12.67 to 13.03 dBm at ss_hot and from 9.47 to 11.59 dBm at ss_cold. At 1.8 and 1.98 V it stays
off, so tt and ff_hot keep the landed header; the detectors draw about 0.1 mA (a scratch operating
point), and code 15 at ff_hot reads 11.53 % (11.61 before). With the ends switching fully at ss_cold,
the worst device voltage through the code steps there rose from 2.17 to 2.22 V.

At ss_cold code 31 still compresses, and ss_hot holds the power row by 0.03 dB. Every rising edge of
the clock path after CK is a PMOS pull-up, slow at 1.62 V where VDD is below Vtn + |Vtp| of the
standard devices (doc/design-notes.md, clock path 16-22). Nine attempts on the clock path are recorded
(doc/attempts/sscold_*.md); the best reached 13.35 dBm at ss_cold but let the ends overlap at ff_hot.
The codes and code_point windows start once the supply network has recovered from the code step
(design notes, extractor 6): code 31 gives 20.63 % at tt, and code 15 misses 12 % at ff_hot.

The drawn core's end rows were redrawn: the drivers take only the columns their fingers use, the
NMOS-gate driver abuts the output devices, and the output's drains no longer cross the gap between
the gate tracks: each PMOS-gate net carries 9.04 fF of
wiring and each NMOS-gate net 7.34 fF (make extract), against 10.4 and 7.0 fF, with PG's coupling
to PA down from 1.90 to 1.19 fF; the rest is inside the devices' own drawing, so the architecture's 4
and 3 fF stay open (doc/attempts/gate_nets_1.md). On the faster edges the section bench at ff_hot
missed its m = 8 stress by 1 mV, and the four end drivers were re-tuned: the section rows at ss_cold
are now met, code 31 at ss_cold rose from 8.72 to 9.47 dBm, and code 31 at ss_hot fell from 12.95
to 12.67 dBm (design notes, drawn core 5-7). The latency, stress and
transitions rows are recorded as out of reach after three attempts each. Every row not met stands on
signoff/pending with its reason; the verdict is SIGNOFF OPEN.

The envelope model (model/, `make model`) is fitted at each corner from block benches and agrees with
the whole macro within 0.11 dB at codes 31, 24, 15 and 8 at tt and ff_hot (model_check); it is
monotonic over the 32 codes under seeded mismatch, and gives 6.8 % at code 7 at tt against the 8 %
stretch row. The mapper passes its bench in Icarus and Verilator over all 32 x 32 code pairs and its
reset test, and routes through the stock OpenROAD flow with positive slack at both corners.

Crossed corners (`make crossed`, doc/crossed_corners.csv, outside CI; the sweep of 2026-12-21 on the
design as committed): at ten crossings of process, supply, temperature and passives the design misses
the core's row at ss_hot_lowrc, ss_cold_lowrc and sf_cold, the off-state resistance and the gate swing
at ss_hot_lowrc, the on-time at ss_cold_lowrc, the greatest gap at ss_cold_hv and fs_cold, the crowbar
at ff_hot_highrc by 0.0009 fC, and the stress at m = 1 and m = 4 at 1.98 V away from ff_hot; the
header's inrush reads 40.8 mA at ss_cold_hv against the architecture's 40 mA, and ipd gives no value at
seven crossings (design notes, crossed corners; signoff/pending). The no-LO pulse of LO_OK found there
is fixed.

The datasheet, [doc/datasheet.md](doc/datasheet.md), is generated from the sign-off run, make typical
and make model, and `make test` compares it with its own run.

![output power and efficiency against code](doc/plots/datasheet_codes.png)

![pa_core as drawn](doc/plots/pa_core_layout.png)

Simulation cost (DR-8, LR-6; ngspice's analysis time, one thread, from the same run, `python3 -m
rcpa.cputime` on its folders): every whole-macro run holds 2.1-2.2 GB; ipd 60 CPU-s, codes 266-312 s,
wakeup 371-423 s, lo_loss 267-296 s, transitions 208-311 s, model_check up to 560 s for the fit and the
macro together; the section bench 193-224 s and 1.1 GB; the model's fit 179-196 s and 1.2 GB; the
mapper's flow 192 CPU-s; 167.6 CPU-minutes over the 63 runs in combiner_pa's run folder. Wakeup,
model_check and some codes and transitions runs exceed the 300 CPU-s budget of a whole-macro run on
this run's host, where an earlier sign-off run of the same day read 311-344 s for wakeup and 437 s for
model_check, and the run of 2026-12-20 202-233 s and 342 s (signoff/pending, run_cost).

## Pins (top subcircuit combiner_pa, cells/combiner_pa.spice)

| pin | kind | notes |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V; the benches feed VDD through 0.5 nH and 0.2 ohm |
| PD | in, VDD level | 1 = power-down: the header is off. With CLK held static the macro draws leakage only (ipd); the mapper stays powered from VDD, so a running CLK adds its switching current |
| LOP, LON | in, AC-coupled | 2.45 GHz, each from 50 ohm, 0.6 Vpp, complementary |
| CLK, RST_N | in, VDD level | code clock (up to 200 MHz); asynchronous active-low reset of the mapper to code 0 |
| CODE0..CODE4 | in, VDD level | amplitude code, sampled on CLK rising; **a code takes effect on the second rising CLK edge after it is applied** (a CODE register, then registered decoder outputs) |
| P0A P0B .. P3A P3B | out | the primaries' ends; xfmr4 joins them to RFOUT |

Code mapping: active cells = code + 1; codes 31..24 scale S0 (8..1 cells) with S1..S3 on; 23..16 S1 with
S0 off; 15..8 S2 with S0, S1 off; 7..0 S3 alone. Steps are not uniform (review finding DR-10): see
doc/typical_tt.csv for all 32 codes.

## Commands

Each command sets up its own Python on a fresh machine of this kind (`make setup`: a virtual
environment in build/venv with the pinned packages of requirements.txt). ngspice, Magic, netgen,
KLayout, OpenVAF, Yosys, Icarus, Verilator, OpenROAD's flow and `signoff` come with the machine.

| command | what it does |
|---|---|
| `make test` | the test command that CI calls: tables, netlist check, extracted core and compiled model, pytest, `signoff run` on each configuration, then the datasheet compared with that run |
| `make typical` | output power, phase and efficiency of all 32 codes at tt on transistors, into doc/typical_tt.csv |
| `make corners` | every row at every corner (`signoff run --only spec`), into doc/corners.csv |
| `make mismatch` | the unit cell's on-resistance over 40 seeded samples at tt, into doc/mismatch_tt.csv |
| `make crossed` | each block's shortest bench at ten crossed corners, outside CI, into doc/crossed_corners.csv |
| `make layout` | pa_core drawn by layout/pa_core.py into build/layout/pa_core.gds (`make layout-plot` redraws its picture) |
| `make extract` | pa_core extracted with capacitance and its fingers merged, build/extracted/pa_core_merged.spice |
| `make model` | the envelope model fitted at every corner, its AM-AM and AM-PM sweeps into doc/model_sweeps.csv |
| `make logic` | the mapper's testbenches in Icarus and Verilator, then the stock OpenROAD flow |
| `make datasheet` | doc/datasheet.md and its plots from the last sign-off run, make typical and make model |
| `make tables`, `make drive` | the device tables and the clock path's timing table that the sizes in cells/ cite |

Neither GDS nor extraction output is committed.

While designing, one bench at one corner: `signoff sim signoff/combiner_pa.toml BENCH --corner tt`
(add `--schematic` to simulate pa_core's schematic; the section bench reads the extracted core's net
names and needs the extracted core). `python3 -m rcpa.network` prints the phasor estimate of the
network.

## Sign-off

`signoff` is a tool this project needs (installed on the machine, not part of the project). It judges
what the project builds; its last line decides, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN
means that everything that failed stands on signoff/pending with its reason; SIGNOFF FAIL fails CI.
The configuration is signoff/combiner_pa.toml (kind models), which includes an unchanged copy of the
locked limits, signoff/combiner_pa.limits.toml. At present the verdict is SIGNOFF OPEN.
The drawn core has a configuration of its own, signoff/pa_core.toml (kind analog): DRC in KLayout and
Magic, LVS in netgen, extraction, and one row on the core alone at tt, ss_cold and ff_hot (bench
benches/pa_core.sp: output power into one section's load at code 31).

## Layout of the repository

- cells/: one block a file, hand-written SPICE with each size's reason beside the device;
  cells/enable_mapper.spice is generated from rtl/enable_mapper.sv by `python3 -m rcpa.synth`.
- benches/: plain ngspice decks, each a bench of signoff/combiner_pa.toml (codes, wakeup, ipd,
  lobuf_loop, ron_cell, section, lo_loss, transitions; lo_start, supply and code_point are design
  checks with no row) and benches/pa_core.sp of signoff/pa_core.toml.
- rcpa/: the project's Python: kit corners and tables, the extractor, the sweeps (corners, crossed
  corners, mismatch), the finger merge.
- layout/: the gdstk script that draws pa_core, its sizes in one table at the top, and the script of
  its picture.
- model/: the Verilog-A envelope model; rcpa/model.py fits it and runs its two benches.
- rtl/: the enable mapper; benches/logic/ its testbenches and reference model. tests/: pytest;
  tests/cases/ holds inputs the project writes itself, and tests/faults/ the planted faults that
  sign-off applies to a copy.
- doc/: design notes (failures, causes, fixes), the review table (design_review.rst), the network
  candidates, the attempt records of unmet rows, the corner, mismatch and 32-code tables, and plots.
