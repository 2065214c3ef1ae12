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
      │        ▲ PD                                          ├─ lo_buffer: LOP, LON ─► CK, CKB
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

Figures are from the sign-off run of 2026-12-21 (`signoff run` of each configuration, as `make test`
runs it; doc/corners.csv holds every row and doc/datasheet.md every figure with its view). Every
whole-macro and section run simulates pa_core **extracted** from its layout with capacitance, in all
four sections, and the other blocks on their **schematic** (transistors with estimated wire loads).
Limits are the specification's; rows marked "project" are the design's own budgets. A figure in bold
misses its limit.

| figure (bench) | limit | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| peak output power, code 31 (codes) | >= 13 dBm | 15.36 | **12.67** | **9.47** | 16.17 |
| system efficiency at peak (codes; VDD pin, all blocks) | >= 20 % | 20.57 | **16.44** | **9.73** | **18.78** |
| system efficiency, code 15 (codes) | >= 12 % | 13.26 | 12.63 | 12.31 | **11.61** |
| drop from code 31 to code 15 (codes; function_tt, function) | 5-7 dB | 5.26 | **4.27** | **1.57** | 5.41 |
| supply power at peak (codes) | <= 200 mW at tt | 167.0 | | | |
| wake-up, release to within 1 dB (wakeup) | <= 40 ns | (15.51) | no figure | no figure | (12.65) |
| LO buffer start, release to full-swing CK (wakeup) | <= 40 ns | (12.55) | (18.33) | (17.08) | (10.47) |
| LO_OK after the first full-swing CK (wakeup; project) | <= 5 ns | (0.85) | (2.03) | (2.01) | (-0.35) |
| output after wake-up, code 31 (wakeup; project) | >= 13 dBm | (15.36) | no figure | no figure | (16.17) |
| mapper outputs before release, worst % of VDD (wakeup; project) | <= 10 % | (0.013) | (0.27) | (0.73) | (0.014) |
| power-down current, CLK stopped (ipd) | <= 20 uA at ff_hot | | | | 0.23 |
| LO buffer self-bias loop phase margin (lobuf_loop, schematic) | >= 45 deg | 89.8 | 86.5 | 84.9 | 93.8 |
| unit-cell on-resistance, sigma/mean of 20 seeded samples (ron_cell) | <= 5 % | 0.17 % | | | |
| model against transistors, code 31 / code 15 (model_check) | <= 0.5 dB | (0.10 / 0.01) | no figure | no figure | (0.03 / 0.02) |
| mapper bench failures / unknowns after reset (logic_bench, RTL) | 0 | 0 / 0 | | | |
| mapper routed: DRC / antenna violations; setup / hold slack slow, fast (logic_flow) | 0; >= 0 ns | 0 / 0; 1.87 / 0.10, 3.29 / 0.38 | | | |
| off-state resistance PA-PB (section; project) | <= 8 ohm at tt | 5.91 | | | |
| on-time of the output devices (section; project) | >= 150 ps | 182.8 | | 150.3 | 175.4 |
| true gap, least / greatest (section; project) | 0 to 25 ps | 10.3 / 23.2 | | 12.85 / 24.06 | 3.86 / 16.85 |
| crowbar charge an edge (section; project) | <= 0.2 fC | 0.011 | | 0.005 | 0.186 |
| output gates from the rails (section; project) | <= 0.1 V | 0 | | 0.048 | 0 |
| LO source to the output gates (section; project) | <= 350 ps at tt | **399.6** | | | |
| worst device voltage at m = 8 / 4 / 1 / off (section; project) | <= 2.08 V at ff_hot | | | | 2.072 / **2.125** / 2.057 / 1.987 |
| LO stopped: supply current, high / low (lo_loss; project) | <= 2 mA | 0.83 / 0.86 | | 0.31 / 0.33 | 1.78 / 1.61 |
| LO stopped: time to the safe state, high / low (lo_loss; project) | <= 3 ns | 1.63 / 1.64 | | 2.74 / 2.74 | 1.16 / 1.18 |
| LO stopped: worst device voltage, high / low (lo_loss; project) | <= 2.08 V | 1.97 / 1.97 | | 1.72 / 1.76 | 2.07 / 2.07 |
| code steps and power-down: worst device voltage (transitions; project) | <= 2.08 V | | | **2.17** | **2.14** |
| the core alone into one section's load, code 31 (pa_core.toml) | >= 10.04 dBm | 11.29 | | **9.45** | 12.41 |

"No figure": the wakeup bench's final window does not settle at the slow corners (its periods differ
by 0.41 dB at ss_hot and 0.85 dB at ss_cold, against 0.2 dB), and the model's fit refuses the slow
corners, so sign-off gives those rows no value at any corner; figures in parentheses are what the
runs printed. The core row is from the runs of signoff/pa_core.toml (extracted).

At ss_hot and ss_cold code 31 still compresses. Every rising edge of the clock path after CK is a PMOS
pull-up, slow at 1.62 V where VDD is below Vtn + |Vtp| of the standard devices, and the fronts leave the
gate drivers' inputs short of the rails (doc/design-notes.md, clock path 16-22). Nine attempts are
recorded (doc/attempts/sscold_*.md); the best reached 13.35 dBm at ss_cold but let the ends overlap at
ff_hot. The codes and code_point windows start once the supply network has recovered from the
code step (design notes, extractor 6): code 31 gives 20.57 % at tt, and code 15 misses 12 % at ff_hot.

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

Crossed corners (`make crossed`, doc/crossed_corners.csv, outside CI, on the design before the
detector's change, the settled windows and the drawn core's redraw): at ten crossings of process, supply, temperature and
passives the design misses the core's row at ss_hot_lowrc, ss_cold_lowrc and sf_cold, the off-state
resistance at ss_hot_lowrc and the stress at m = 1 and m = 4 at 1.98 V away from ff_hot; ipd gives no
value at seven of them (design notes, crossed corners; signoff/pending). The no-LO pulse of LO_OK found
there is fixed.

The datasheet, [doc/datasheet.md](doc/datasheet.md), is generated from the sign-off run, make typical
and make model, and `make test` compares it with its own run.

![output power and efficiency against code](doc/plots/datasheet_codes.png)

![pa_core as drawn](doc/plots/pa_core_layout.png)

Simulation cost (DR-8, LR-6; ngspice's analysis time, one thread, from the same run, `python3 -m
rcpa.cputime` on its folders): every whole-macro run holds 2.1-2.2 GB; ipd 48 CPU-s, codes 187-274 s, wakeup
311-344 s, lo_loss 216-236 s, transitions 160-240 s, model_check up to 437 s for the fit and the
macro together; the section bench 130-186 s and 1.1 GB; the model's fit 143-164 s and 1.2 GB; the
mapper's flow 122 CPU-s; 134 CPU-minutes over the 63 runs in combiner_pa's run folder. Wakeup and
model_check exceed the 300 CPU-s budget of a whole-macro run on this run's host, where these
benches took 202-233 s and 342 s in the run of 2026-12-20 (signoff/pending, run_cost).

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
