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
is synthesised to the kit's standard cells. The model, the mapper's own benches and flow, two of the
planted faults and the datasheet are not built yet (signoff/pending lists each, with every figure not
met).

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

Figures are from `make corners` of 2026-12-20, which is `signoff run signoff/combiner_pa.toml --only
spec`, the same runs that CI makes (doc/corners.csv holds every row). Every whole-macro and section
run simulates pa_core **extracted** from its layout with capacitance, in all four sections, and the
other blocks on their **schematic** (transistors with estimated wire loads). Limits are the
specification's; rows marked "project" are the design's own budgets. A figure in bold misses its limit.

| figure (bench) | limit | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| peak output power, code 31 (codes) | >= 13 dBm | 15.24 | **8.11** | **5.61** | 16.29 |
| system efficiency at peak (codes; VDD pin, all blocks) | >= 20 % | **19.39** | **7.71** | **5.36** | **18.66** |
| system efficiency, code 15 (codes) | >= 12 % | 15.6 | 12.55 | **6.53** | 12.99 |
| drop from code 31 to code 15 (codes; function_tt, function) | 5-7 dB | 5.13 | **-0.21** | **1.66** | 5.48 |
| supply power at peak (codes) | <= 200 mW at tt | 172.2 | 83.9 | 67.9 | 228.1 |
| code 7: output, efficiency (codes; the stretch row is on the model) | | 4.40 dBm, 7.6 % | 3.04 dBm, 7.5 % | 1.79 dBm, 6.2 % | 5.04 dBm, 6.6 % |
| wake-up, release to within 1 dB (wakeup) | <= 40 ns | 15.1 | no figure | no figure | 13.1 |
| LO buffer start, release to full-swing CK (wakeup) | <= 40 ns | 12.6 | (18.3) | (16.3) | 12.5 |
| LO_OK after the first full-swing CK (wakeup; project) | <= 5 ns | -0.32 | (0.08) | (2.19) | -3.60 |
| output after wake-up, code 31 (wakeup; project) | >= 13 dBm | 15.37 | no figure | no figure | 16.30 |
| mapper outputs before release, worst % of VDD (wakeup; project) | <= 10 % | 0.025 | (0.25) | (0.73) | 0.027 |
| power-down current (ipd) | <= 20 uA at ff_hot | | | | 0.23 |
| LO buffer self-bias loop phase margin (lobuf_loop, schematic) | >= 45 deg | 88.0 | 84.4 | 88.3 | 92.7 |
| unit-cell on-resistance, sigma/mean of 20 seeded samples (ron_cell) | <= 5 % | 0.18 % | | | |
| off-state resistance PA-PB (section; project) | <= 8 ohm at tt | 5.91 | | | |
| on-time of the output devices (section; project) | >= 150 ps | 183.2 | | **143.7** | 186.5 |
| true gap, least / greatest (section; project) | 0 to 25 ps | 11.7 / 14.4 | | 15.7 / **25.6** | 3.1 / 7.5 |
| crowbar charge an edge (section; project) | <= 0.2 fC | 0.008 | | 0.005 | **0.288** |
| output gates from the rails (section; project) | <= 0.1 V | 0 | | **0.20** | 0 |
| LO source to the output gates (section; project) | <= 350 ps at tt | **414.6** | | | |
| worst device voltage at m = 8 / 4 / 1 / off (section; project) | <= 2.08 V at ff_hot | | | | 2.07 / **2.12** / 2.05 / 1.99 |
| LO stopped: supply current, high / low (lo_loss; project) | <= 2 mA | 0.58 / 1.00 | | 0.23 / 0.19 | 1.03 / 1.67 |
| LO stopped: time to the safe state, high / low (lo_loss; project) | <= 3 ns | 1.83 / 1.84 | | **3.25 / 3.27** | 1.26 / 1.27 |
| LO stopped: worst device voltage, high / low (lo_loss; project) | <= 2.08 V | **2.48** / 1.98 | | **2.35 / 2.35** | 2.06 / 2.06 |
| code steps and power-down: worst device voltage (transitions; project) | <= 2.08 V | | | **2.28** | **2.12** |
| the core alone into one section's load, code 31 (pa_core.toml) | >= 10.04 dBm | 11.34 | | **9.54** | 12.45 |

"No figure": the wakeup bench's final window does not settle at the slow corners, so its post prints
nothing and every wakeup row has no value there; figures in parentheses are what those runs printed
before the post. The core row is from the runs of signoff/pa_core.toml (extracted; 9.93 dBm on its
schematic at ss_cold).

The macro does not amplify at ss_hot and ss_cold: no stage of the clock chain after CK reaches a rail
plateau within the half period at 1.62 V, so the output devices follow CK's duty and the gates do not
swing (doc/design-notes.md, clock path 16; five attempts in doc/attempts/sscold_*.md). Efficiency at
peak misses at tt and ff_hot on the extracted core: the drawn buses and gate nets cost 2.6 points at
tt (22.3 % with pa_core's schematic, `signoff sim ... codes --corner tt --schematic`). The stress,
latency and transitions rows are recorded as out of reach after three attempts each. Every row not
met stands on signoff/pending with its reason; the verdict is SIGNOFF OPEN.

The 32 codes at tt in doc/typical_tt.csv (make typical) are of the first circuit and have not been
rerun on this one.

![output power and efficiency against code, tt, first circuit](doc/plots/typical_tt.png)

![pa_core as drawn](doc/plots/pa_core_layout.png)

Simulation cost (DR-8, LR-6; ngspice's analysis time, one thread, from the same run): every
whole-macro run holds 2.1-2.2 GB; codes 157-178 CPU-s, wakeup 237-280 s, lo_loss 204-255 s,
transitions 146-228 s a run; the section bench 168-171 s and 1.1 GB; 94 CPU-minutes for the 95 runs
of the specification rows, 13 minutes on 8 cores. .ci/run prints each run's time and memory.

## Pins (top subcircuit combiner_pa, cells/combiner_pa.spice)

| pin | kind | notes |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V; the benches feed VDD through 0.5 nH and 0.2 ohm |
| PD | in, VDD level | 1 = power-down: header off, the macro draws leakage only |
| LOP, LON | in, AC-coupled | 2.45 GHz, each from 50 ohm, 0.6 Vpp, complementary |
| CLK, RST_N | in, VDD level | code clock (up to 200 MHz); asynchronous active-low reset of the mapper to code 0 |
| CODE0..CODE4 | in, VDD level | amplitude code, sampled on CLK rising; **a code takes effect on the second rising CLK edge after it is applied** (a CODE register, then registered decoder outputs) |
| P0A P0B .. P3A P3B | out | the primaries' ends; xfmr4 joins them to RFOUT |

Code mapping: active cells = code + 1; codes 31..24 scale S0 (8..1 cells) with S1..S3 on; 23..16 S1 with
S0 off; 15..8 S2 with S0, S1 off; 7..0 S3 alone. Steps are not uniform (review finding DR-10): see
doc/typical_tt.csv for all 32 codes.

## Commands

Each command sets up its own Python on a fresh machine of this kind (`make setup`: a virtual
environment in build/venv with the pinned packages of requirements.txt); ngspice, Magic, netgen,
KLayout, Yosys, Icarus and `signoff` come with the machine.

- `make test`: builds the device tables, the mapper's netlist check and the extracted core, runs the
  project's tests (pytest), then `signoff run` whole on each configuration in signoff/. This is the
  test command that CI (.ci/run) calls.
- `make layout` draws the section's core, pa_core, with layout/pa_core.py (gdstk) into
  build/layout/pa_core.gds; `make extract` extracts it with capacitance and merges its fingers into
  build/extracted/pa_core_merged.spice, which the benches simulate; `make layout-plot` redraws
  doc/plots/pa_core_layout.png. Neither the GDS nor the extraction is committed.
- `make corners`: every row at every corner it names, through `signoff run --only spec`, into
  doc/corners.csv and the table printed for this README (about 20 minutes on 8 cores).
- `make mismatch`: the unit cell's on-resistance over 40 seeded samples at tt (ron_cell), into
  doc/mismatch_tt.csv for the model.
- `make typical`: output power and system efficiency against all 32 codes at tt (one whole-macro run
  a code). Writes doc/typical_tt.csv and doc/plots/typical_tt.png.
- `make tables` and `make drive`: the kit's device tables and the clock path's timing table
  (build/tables) that the sizes in cells/ cite.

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
- rcpa/: the project's Python: kit corners and tables, the extractor, the sweeps, the finger merge.
- layout/: the gdstk script that draws pa_core, its sizes in one table at the top, and the script of
  its picture.
- rtl/: the enable mapper. tests/: pytest; tests/cases/ holds inputs the project writes itself, and
  tests/faults/ the planted faults that sign-off applies to a copy.
- doc/: design notes (failures, causes, fixes), the review table (design_review.rst), the network
  candidates, the attempt records of unmet rows, the corner, mismatch and 32-code tables, and plots.
