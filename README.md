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

All figures are from the sign-off run of 2026-12-19 (`signoff run signoff/combiner_pa.toml`,
the same runs that CI makes), on the **schematic** (transistors; no block is drawn yet), unless the
row says otherwise. Limits are the specification's (locked); "budget" rows are the plan's.

| figure (bench) | limit | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| peak output power, code 31 (codes) | >= 13 dBm | **15.7** | -10.5 (fails) | -47.2 (fails) | 16.9 |
| system efficiency at peak (codes; VDD pin, all blocks) | >= 20 % | **25.4** | 0.2 (fails) | 0.0 (fails) | 24.9 |
| system efficiency, code 15, 6 dB back-off (codes) | >= 12 % | **17.6** | 0.5 (fails) | 0.0 (fails) | 16.2 |
| drop from code 31 to code 15 (codes; function_tt, function) | 5-7 dB | **5.24** | -1.1 (fails) | -6.7 (fails) | 5.60 |
| supply power at peak (codes) | <= 200 mW at tt | **147** | 39 | 21 | 196 |
| code 7 (12 dB back-off): output, efficiency (codes) | stretch row is on the model | 4.8 dBm, 9.1 % | | | 5.5 dBm, 8.2 % |
| header drop at peak (codes, vddi_drop_peak_mv) | | 32 mV | 12 mV | 6 mV | 33 mV |
| wake-up, release to within 1 dB (wakeup) | <= 40 ns | **16.3** | 26.1 (to a dead output) | 27.8 (to a dead output) | 11.8 |
| LO buffer start, release to full-swing CK (wakeup) | <= 40 ns | **12.1** | 17.9 | 15.6 | 10.0 |
| VDDI at 90 % after release (wakeup) | budget 10-15 ns | 12.2 | 16.8 | 15.0 | 10.0 |
| power-down current (wakeup) | <= 20 uA at ff_hot | 0.19 | 340 (windows disagree; see pending) | 1.0 | -0.57 (below the bench's ~1 uA resolution) |
| mapper outputs at code 31 before release (wakeup, worst % of VDD) | project row <= 10 % | 0.0001 | 0.0009 | 0.0001 | 0.0001 |
| output after wake-up, code 31 (wakeup) | project row >= 13 dBm | 15.8 | -9.7 (fails) | -41.0 (fails) | 16.9 |
| LO buffer self-bias loop phase margin (lobuf_loop) | >= 45 deg | **88.0** | 84.4 | 88.3 | 92.7 |
| unit-cell on-resistance, sigma/mean of 20 seeded samples (ron_cell) | <= 5 % | **0.15 %** (mean 173 ohm differential at 2.6 mA) | | | |
| off-state resistance PA-PB (section) | project row <= 8 ohm at tt | **5.84** | | | 6.45 |
| worst off-device voltage at the primary ends, 4 cells (section) | project row <= 2.08 V at ff_hot | 2.24 | | | 2.43 (fails) |
| section power at m8: total / output stage / cell drivers / section driver (section) | budget: 50 mW cell drivers for four sections | 31.0 / 17.6 / 11.4 / 1.9 mW | | | 38.1 / 22.5 / 13.1 / 2.5 mW |
| true dead time, rising / falling, and crowbar per edge (section) | budget 10-20 ps | 1.0 / 12.1 ps, 0.04 fC | | | -4.5 / -12.4 ps, 2.0 fC |

Not yet built, so not in the table: the model and its agreement rows, the mapper's logic bench and
flow rows, the drawn and extracted section. At the ss corners the macro does not amplify: the cell
drivers' slowed turn-on edge uses up the half period at 1.62 V (doc/design-notes.md). Every row not
met stands on signoff/pending with its reason; the verdict is SIGNOFF OPEN.

The 32 codes at tt (make typical of 2026-12-20, schematic; doc/typical_tt.csv, beside the phasor
estimate): monotonic from -4.4 dBm at code 0 to 15.8 dBm at code 31; code 15 at 10.5 dBm (5.3 dB down,
16.5 %), code 7 at 4.8 dBm (11.0 dB down, 9.2 %); the largest steps are 8 to 7 (1.9 dB) and 1 to 0
(5.2 dB); the phase moves 18 degrees by code 15, 26 by code 7 and 76 at code 0 (DR-10). These single-code
runs settle 2 ns longer than the codes bench, so their code-31 and code-15 figures differ from it by
up to 0.1 dB and 1 point of efficiency.

![output power and efficiency against code, tt](doc/plots/typical_tt.png)

Simulation cost (review finding DR-8; ngspice's transient analysis time, one thread, from the same
run): the whole macro takes about 10.8 CPU-seconds per simulated ns at code 31 (codes at tt: 304 s for
28.1 ns); codes 255-325 s and wakeup 534-607 s (64.1 ns) a corner, against DR-8's budget of 5
CPU-minutes a whole-macro run; the section bench 94-97 s. .ci/run prints each run's time.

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
