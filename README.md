# ratrim

ratrim is a library of delay, hold-fix and programmable-delay standard cells for the IHP SG13G2 process, together with the Python generator that draws them and the characteriser that times them.
Each cell delays its input through one current-starved inverter.
A long-channel source transistor, always on, sits between the switch and the starved node and sets the charge rate through its W/L.
This is the current source of single-phase source-coupled adiabatic logic (Single-Phase Source-Coupled Adiabatic Logic, Section 2), used here in a static stage at 1.2 V.
The cells sit in the kit's 3.78 um rows and abut sg13g2_stdcell cells.
Area, delay and energy are measured against the kit's own cells and reported beside them.

## Commands

```sh
make          # builds the library: GDS and LEF from every recipe in cells/, Liberty and Verilog, and the committed views
make check    # routes the test block, runs the hold study, the size check, the unit tests, sign-off of the library and of the generator's test library, and compares the datasheets
```

Both commands create the virtual environment `.venv` from `pyproject.toml` first, when it is missing or older than that file.
`bash .ci/run` does what CI does on a fresh machine: it installs missing Debian packages, then runs `make check` and prints the pending list.

## From a fresh clone

The machine must have the tools of the table below, with `PDK_ROOT` pointing at the folder that holds `ihp-sg13g2` and `FLOW_HOME` at the `flow` folder of OpenROAD-flow-scripts.

1. `make` draws the cells into `build/gds` and `build/lef`, extracts them with `signoff extract` into `build/extracted`, characterises them into `build/lib` and copies LEF, Liberty and Verilog into `views/`. It takes about 6 minutes on two cores. The committed views must come out unchanged (`git status views/`).
2. `make block` synthesises the shift register `block/skew_shift`, places and routes it in the four hold-repair variants and writes the hold study to `build/block/hold_study.md`. It takes about 6 minutes on two cores, and the routed databases lie in `build/block/VARIANT/results/ihp-sg13g2/skew_shift/VARIANT`.
3. `make check` runs the tests and sign-off on top of that; its last lines give the verdict and the pending list.

To use the cells in a block of your own, include `block/ratrim.mk` in its `config.mk` as the section on the block below shows, with the views of step 1.

## Sign-off

The project is signed off by the `signoff` command, which is installed on the machine and is not part of this repository.
`make check` runs `signoff run signoff/ratrim.toml`.
A run is signed off only when the last line reads `SIGNOFF PASS`.
It then runs `signoff run signoff/variants.toml --only drc,lvs,lef` on the generator's test library, which ends in `SIGNOFF PARTIAL` because it runs three checks only, and fails on any item not listed in `signoff/pending`.
`SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, each with its reason, and the library is then not signed off.
A row whose reason starts with `tool:` marks an item that sign-off itself cannot judge for this library, with the own check that stands in.
Sign-off's lvs passes a device size within 1%, so `make sizes` (a stage of `make check`) holds every device size of the hand-written CDL to the extracted layout exactly.
After sign-off, `make check` makes the datasheets again with the command in their first line and fails where a file differs from the committed one (stage datasheets-check).
`signoff/ratrim.limits.toml` is the locked specification and is never edited here.

## Tools

| tool | used for |
| --- | --- |
| IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2` | layer map, design rules, device models, kit cells |
| Python 3.11 with ortools, z3-solver, klayout, numpy, matplotlib, pytest (pinned in `pyproject.toml`) | generator, studies, datasheets, tests |
| ngspice 45 | characterisation, studies and benches |
| KLayout, Magic, Netgen | DRC, extraction and LVS inside sign-off |
| OpenROAD, with the ihp-sg13g2 platform of OpenROAD-flow-scripts under `$FLOW_HOME` | the test block, pin-access test, Metal2 track grid of the template |
| OpenSTA (`sta`) | timing and power of the routed block in the hold study |
| Icarus Verilog (`iverilog`, Debian's package where none is installed) | simulation test of the Verilog models |
| `signoff` | the project's sign-off |
| make, rsync, patch, git | build and fault planting |

Every package the project imports comes from PyPI under the name it is imported by.

## Cells

| cell | function | sites | status |
| --- | --- | --- | --- |
| ratrim_dly_s4_1 | X = A, starved inverter with source weight 1/4, then output inverter | 8 | drawn and characterised; DRC, abutment, LVS, PEX, LEF, logic, Liberty and arcs clean; A at most 1.60 fF; pin access at every offset |
| ratrim_hold_1 | X = A, source weight 1/2, smallest area | 7 | drawn and characterised; DRC, abutment, LVS, PEX, LEF, logic, Liberty and arcs clean; A at most 1.60 fF; pin access at every offset |
| ratrim_pdly2_1 | X = A, base leg of weight 1/8 and legs of 1/8 (S0) and 2/8 (S1) | 31 | drawn and characterised; DRC, abutment, LVS, PEX, LEF, logic, Liberty and arcs clean; rise and fall in balance; pin access at every offset |

The programmable cell has one select inverter per pin instead of the two of the plan, because the generator found no routing for the larger cell (`doc/pdly2_layout.md`).
In the two single-source cells the switches are narrower than their sources (PMOS 0.36 um against a 1.12 um unit PMOS source, NMOS 0.30 um) and stand at a row end, so A loads 1.46 fF at the fast corner, less than A of the kit's sg13g2_dlygate4sd3_1 (`doc/input_load.md`).
ratrim_pdly2_1 takes PMOS legs of 0.65 um and a 0.34 um PMOS switch from its recipe, so that rise and fall agree within 9% at every code at the typical corner (`doc/pdly2_layout.md`).
Everything of the plan that is not built yet stands in `signoff/pending`.

## Views

| view | committed in | made by |
| --- | --- | --- |
| LEF | `views/lef/NAME.lef` | the generator |
| Liberty | `views/lib/ratrim_CORNER.lib` for typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C | `python -m ratrim.characterise` on the extracted cells |
| Verilog | `views/verilog/NAME.v` | `python -m ratrim.verilog` from the typical Liberty |
| datasheet | `doc/datasheets/NAME.md`, with a delay plot and a layout picture | `make datasheets RUN="..."` from the committed Liberty and LEF, the kit's nearest delay gate and the figures of the last sign-off run, which RUN names |

`make` extracts the cells with `signoff extract`, characterises them into `build/lib` and writes the Verilog into `build/verilog`, then copies all views into `views/`, and sign-off compares the committed views with the ones just built.
The Liberty uses the kit's units, thresholds and index values, and ratrim_pdly2_1 has one arc from A to X for each select code, with `when` and `sdf_cond`.
Every cell has a `cell_footprint` that holds `dlygate`, shared by cells of the same width and pins, so that OpenROAD's hold repair counts it as a delay cell beside the kit's.
Pin A of every cell carries `min_pulse_width_high` and `min_pulse_width_low` in ns, the shortest interval between A edges at which the delay of the second edge stays within 5% of its settled value, with 0.1 ns ramps and 10 fF on X, for ratrim_pdly2_1 the greatest over its codes (note on the shortest interval between input edges).
A larger load or a slower edge on A needs a longer interval.
Every signal pin of the LEF carries `ANTENNAGATEAREA` or `ANTENNADIFFAREA`, traced by the generator from the drawn shapes.
Each Verilog model is a `buf` with a specify block whose delays are read from the typical tables at 0.0966 ns and 0.0234 pF, with one conditional path per select code and an `ifnone` path with the delay of the fastest code for an unknown select.
Icarus honours the specify block only with `iverilog -gspecify`.
Every measured edge starts from the DC state of its input, with one instance on a rising and one on a falling A in each run.
How the tables are made, and what max_capacitance each cell has, is in `doc/characterisation.md`, and what a block flow reads from the views is in `doc/block_views.md`.

A block flow must read the kit's technology LEF first, then the kit's cell LEF, then ours, because our LEFs name the site CoreSite, which only the technology LEF defines.
Read in another order, OpenROAD warns with ODB-0186 and then discards the technology LEF with ODB-0292.

```sh
.venv/bin/python -m ratrim.hold_buffers --lib views/lib/ratrim_typ_1p20V_25C.lib --lef views/lef/ratrim_hold_1.lef --lef views/lef/ratrim_dly_s4_1.lef
```

lists the buffers that OpenROAD's hold repair keeps with the kit's typical library loaded, and the one it chooses.

## Layout generator

A recipe in `cells/NAME.toml` lists the devices by role (switch, source, leg, inverter, load), their nets and the cell's pins. A source or leg names a rung of the ladder in the rule table (s1, s2, s4, s8); a source takes its weight by length, a leg by width at the legs' common length, and a switch takes the width of its type from the table's `[switch]`.
A device marked `row_end = true` stands first or last in its row; the single-source cells mark their switches, so the starved node's wire never passes the gate on A.
Two devices of unequal width that share an uncontacted node step the Activ between their gates, and the gap there is Act.c plus Gat.d (0.30 um), which the placer weighs against a diffusion break by the width each costs.
The generator expands it with the sizes of `tech/rules.toml`, places the PMOS and NMOS rows with OR-Tools CP-SAT (width first, then diffusion breaks, then gate alignment, then net span, each solved in turn), assigns channel tracks for Metal1 and Metal2 and a Metal2 track over each row with CP-SAT, draws the layout with klayout.db, and writes the LEF abstract from the drawn shapes.
Each signal pin gets a Metal1 bar centred on the kit's 0.48 um Metal2 grid. The cell's own Metal2 keeps M2.b from the Metal2 pad of every Via1 that fits wholly on a signal pin, and a net on a Metal1 trunk may cross other trunks with a vertical Metal2 jumper, so internal Metal2 runs vertically where the cell allows it (`doc/metal2_tracks.md`).
Where the cell is wider than the simple lower bound of its rows, or routes a net on Metal2, z3 proves that one site less, or Metal1 alone, has no solution within the placer's rules and the router's options, and the outcome is written to `build/proof/NAME.toml`. A proof that z3 cannot decide within its resource count fails the build.
Both solvers run with one worker, a fixed seed and deterministic limits, so every machine draws the same GDS.
Every placer stage must reach a proven optimum except net span, which may keep its best placement at the limit (`doc/pdly2_layout.md`). Nets enter both models in the order the recipe and the frame meet them, never by name, so a renamed net gives the same layout.
When the router finds no way at the placer's least width, the cell is placed again one site wider, with the spare room spread into the narrowest gaps between devices ahead of gate alignment, and routed again.
After three widenings the build fails with an error that names the cell, the step and every width tried.
Any other failed step, and any shape of the routed cell that breaks a width, space, notch, cut or area rule of the table, also names the cell and the step and leaves no GDS or LEF for that cell.

```sh
.venv/bin/python -m ratrim.build cells/ratrim_dly_s4_1.toml --out build
.venv/bin/python -m ratrim.build RECIPE --rules TABLE --out DIR    # with another rule table
```

The hand-written netlist `cells/NAME.cdl` is the schematic for LVS and is never derived from the recipe or the layout.
`tech/template.toml` holds the row frame read from the kit's cells, and `tech/rules.toml` holds every design rule the generator uses under its name in the SG13G2 Open Source Layout Rules.
`make gds` first runs `python -m ratrim.kit check tech/rules.toml tech/template.toml`, which compares every rule and every template value with the kit under `$PDK_ROOT` (and the Metal2 tracks with the platform under `$FLOW_HOME`), and stops the build on any difference, naming the rule or edge with the table's value and the kit's.

## Generator test library

`tests/cases/recipes/ratrim_var_*.toml` are variants of ratrim_dly_s4_1 that cover what release 1 and release 2 will draw: every ladder weight on both sources, both asymmetric pairs of neighbouring weights, an output inverter of two fingers, a narrower unit PMOS, a source gate on A and a looser Cnt.f.
Each has a hand-written CDL beside it, and a case that needs another rule table finds it under the same name in `tests/cases/recipes/rules/`.
`make variants` builds them into `build/variants`, and `make check` signs them off with `signoff run signoff/variants.toml --only drc,lvs,lef` after the product run.
The widths and the deck's findings are in `doc/recipe_variants.md`.

## Studies and benches

`make study` extracts the cells and reruns the starved-stage schematic study, which rewrites `doc/starved_study.md`.
The study takes every size from the rule table and the recipes and judges it at schematic level at the three corners, with the extracted cells in the same benches beside it.
It fails when a ladder step, a code step of ratrim_pdly2_1 or an output transition at the largest characterised load breaks the plan's acceptance rule in the schematic. Rise and fall balance and each rung's switch share are reported and never fail it.
With the cells drawn and extracted, `make study` took 91 to 108 s on two cores in three runs (`taskset -c 6,7`, JOBS=2, trees of commits 2898547, 93a43ed and 7abdc51).
On a fresh clone of commit 2b1c224 it took 235 s on the same two cores, of which 40 s installed the virtual environment, 121 s drew the cells, 2 s extracted them and about 72 s ran the study, and the note came out unchanged but for the commit it names.
`.venv/bin/python -m ratrim.input_load` draws and extracts the single-source cells at several PMOS switch widths and prints A's capacitance at every corner, the rise and fall balance and each switch's share of the current (`doc/input_load.md`).
Sign-off runs every bench in `benches/` on the extracted cells at the three corners, and the specification's rows read their figures.

| bench | figures |
| --- | --- |
| `delay.sp` | rise and fall delay of sg13g2_buf_1, ratrim_hold_1, ratrim_dly_s4_1 and ratrim_pdly2_1 (every code) in one run, 0.1 ns ramp, 10 fF; the delay ratrim_hold_1 adds over the buffer, the ladder ratio of ratrim_dly_s4_1 over ratrim_hold_1, and the greater of rise and fall delay over the lesser for every cell and code |
| `steps.sp` | delay of ratrim_pdly2_1 at every code and the least step between neighbouring codes |
| `select.sp` | the worst delay of ratrim_pdly2_1 outside the range of its codes when a select pin switches during the A transition, and the largest excursion of X while A is quiet and the code changes (`doc/select_bench.md`) |
| `pulse.sp` | the shortest interval between A edges at which each release-1 cell keeps its settled delay within 5%, for a high pulse (fall delay) and a low pulse (rise delay), ratrim_pdly2_1 at every code and the greatest over its codes, 0.1 ns ramps, 10 fF (`doc/pulse_interval.md`) |
| `input_cap.sp` | capacitance of A of every release-1 cell, the greater of rise and fall, on the characteriser's ramp with each edge from the DC state of A, over the longest of its windows (`doc/input_load.md`) |

`tests/test_pin_access.py` places 28 instances of every cell of both libraries between two sg13g2_inv_1 in OpenROAD, at the seven site offsets against the platform's 0.42 um Metal2 tracks in four orientations, and fails on any pin without an access point (DRT-0073) or any detailed-route violation, with the platform's own settings and with every Via1 wholly on its pin (`scripts/pin_access.tcl`).
`python -m ratrim.pin_access LEF...` runs the same check from the command line, and `python -m ratrim.tracks LEF...` counts the Metal2 tracks over each cell that its own Metal2 blocks, on both grids.

The fault `tests/faults/hold_1_unstarved.patch` gives ratrim_hold_1 sources of minimum length in the recipe and the CDL alike, so it passes LVS, and sign-off must see the delay row hold_1_added fail. Since the PMOS switch is 0.36 um wide, the unstarved cell adds more than the specification's 40 ps at every corner, so that entry is a listed miss in `signoff/pending`; a second entry plants the same patch against our row hold_1_starved (at least 80 ps), which catches it with 45.9 ps at the fast corner (`doc/input_load.md`).
The fault `tests/faults/hold_1_mps_1u.patch` writes MPS of ratrim_hold_1 as 1.115 um wide in the CDL against 1.12 um drawn. Sign-off's LVS passes sizes within 1%, so its lvs entry stands in `signoff/pending` as a 'tool:' row, and a second entry plants the patch against `make sizes`, which catches it. The random fault draw found the same slip on MPA (1.0 for 1.01 um) while MPA was as wide as its source, and the patch moved to MPS when the switch became 0.36 um wide, where a 5 nm slip is 1.4%.
`tests/test_hold_buffers.py` runs the hold-buffer listing with our typical Liberty and with a copy stripped of its footprints, and `tests/test_simulation.py` simulates ratrim_pdly2_1 in Icarus at every known and unknown select state.

## Block

`block/skew_shift` is a shift register of eight lanes, four stages clocked by `clk` and four by `clk` delayed through a planted chain of four sg13g2_buf_1, so data leaves the early half before the late half's clock arrives and hold fails where the halves meet.
Each ratrim cell is instantiated by name in one lane of the early half, where hold has slack to spare, and the selects of ratrim_pdly2_1 come from a configuration register that loads once after reset.
`make block` synthesises the RTL once and places and routes it with OpenROAD-flow-scripts in four variants side by side, one core each, then runs the hold study (`python -m ratrim.hold_study run`):

| variant | cells allowed in the one hold repair |
| --- | --- |
| none | no hold repair |
| kit | the kit's buffers and delay gates |
| ratrim_hold | ratrim_hold_1 |
| ratrim | every ratrim cell |

The study times each routed variant in OpenSTA with its extracted parasitics and the kit's and our Liberty at all three corners, and writes `build/block/hold_study.md` and `.json`.
It fails on delay buffers from clock tree synthesis (CTS-0036), on less than 80% of the planted skew kept, on hold met without repair or missed with it at any corner, on a hold cell from any repair but the one, on an inserted cell outside the variant's set, on a ratrim cell that neither the RTL nor that repair placed, and where A of a ratrim cell can switch sooner than the min pulse width of pin A in our Liberty of that corner.
A failure listed in `signoff/pending` under `hold_study:VARIANT:CHECK` is printed as a listed miss, and a listed row with nothing failing under it fails the study.
Every repaired variant meets hold at every corner, and both ratrim variants do so in less area and energy than the kit's delay gate (`doc/hold_study.md`).
Sign-off's routed check reads the ratrim_hold variant.

### Using ratrim cells in a block

A block on the ihp-sg13g2 platform of OpenROAD-flow-scripts includes `block/ratrim.mk` at the end of its `config.mk`, with `RATRIM_HOME` set to the clone (here one beside the block's folder):

```make
RATRIM_HOME = $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../ratrim)
export RATRIM_KEEP = planted* keep_*       # instances that must reach the GDS as written
export RATRIM_HOLD_CELLS = ratrim_hold_1   # cells allowed in the one hold repair, or none
include $(RATRIM_HOME)/block/ratrim.mk
```

The snippet adds our LEF, GDS (built by `make`) and the Liberty of all three corners to the platform's lists, makes every ratrim cell dont_use, and sets `CORNERS = slow fast` unless the block sets its own.
It gives clock tree synthesis `-no_insertion_delay`, so a skew that the design means is kept, and takes over the flow's repair after CTS so that dont_touch is back on the kept instances first.
The flow's repair calls after CTS and after global routing fix setup only, because `HOLD_SLACK_MARGIN` is -100 ns, and one `repair_timing -hold` after CTS inserts hold cells from the allowed set alone, with buffer pruning off for that call.
The snippet sets `PRE_FLOORPLAN_TCL`, `PRE_CTS_TCL`, `POST_CTS_TCL` and `PRE_FINAL_REPORT_TCL`, so a block with hooks of its own must source ours from them.

Static timing uses the settled delay of each cell, which holds only when A has been quiet for the cell's `min_pulse_width_high` or `min_pulse_width_low` of pin A in our Liberty (up to 5.6 ns for ratrim_pdly2_1 at code 00 at the slow corner, see its datasheet), which are measured with 0.1 ns ramps and 10 fF on X and grow with the load and the input slew.
OpenSTA 3.1.0 checks pulse widths at clock pins only (`report_check_types -min_pulse_width` on the routed ratrim_hold variant of the test block with the slow Liberty of commit 55ee181 lists no pin of a ratrim cell), so a block must keep A of each ratrim cell quiet that long itself; the hold study of the test block checks it from the clock period and the arrivals at A.
A code of ratrim_pdly2_1 must be set at least 6 ns before an edge of A (8 ns for the delay within 1%).

## Repository

| path | holds |
| --- | --- |
| src/ratrim/ | generator, characteriser, Liberty and Verilog writers, studies, kit readers |
| tech/ | row template and rule table |
| cells/ | recipes and hand-written CDL |
| views/ | committed LEF, Liberty and Verilog, rebuilt by `make views` |
| benches/ | ngspice decks |
| block/ | the flow snippet and its hooks, and the test block `skew_shift` with its RTL, SDC, flow configuration and study table |
| signoff/ | sign-off configurations of the library and of the generator's test library, locked limits, pending list |
| tests/ | unit tests, tests/cases (inputs we wrote, among them the generator's test library), tests/fixtures (files taken from elsewhere), tests/faults |
| doc/ | study notes and the design review table |
| scripts/ | build helpers, the OpenROAD scripts of the pin-access test and the hold-buffer listing, the OpenSTA script of the hold study and the slew probe of `doc/hold_study.md` |

## Build notes

`.ci/run` prints each stage's wall time.
The run below is `.ci/run` on a fresh clone of commit 55fdb5b under `taskset -c 0,1` (two cores), with CI=true and an empty HOME, while the rest of the machine was mostly idle.
It took 2026 s and failed only in its last stage, because the committed datasheets then came from an older sign-off.
Each datasheet names the sign-off run it is made from in its first line.

| stage | wall time (s) |
| --- | --- |
| install (virtual environment and pip packages, made by `make check`) | 38 |
| kit (rule table and template against the kit) | 0 |
| generate (three cells, two builds at a time) | 120 |
| extract (`signoff extract` of the three cells) | 2 |
| sizes (CDL sizes against the extracted layout) | 0 |
| characterise (three cells at three corners with the shortest A pulses, two ngspice runs at a time) | 337 |
| variants (nine recipe variants, two builds at a time, ahead of the tests that read them) | 46 |
| block (synthesis once, then the four variants of the test block, two at a time on one core each) | 413 |
| hold-study (OpenSTA on the four routed variants at three corners) | 5 |
| tests (pytest, 1200 tests, with builds of the fault copies and of recipe cases, the pin-access test and the hold-buffer listing) | 434 |
| sign-off (benches at three corners, models, the routed block and the seven planted faults) | 611 |
| variants-signoff (drc, lvs and lef of eight variants) | 15 |
| datasheets-check (the datasheets made again and compared) | 5 |
| total | 2026 |

The characterise stage took 241 to 254 s in the CI runs of commits fc60c52 and b8f1343, before the shortest A pulses joined it; those add 38 to 43 s, and the saved vectors and the coarser step for the 23.4 and 39 fF loads took about a fifth off the heaviest runs (`doc/characterisation.md`).
The same stage took 317 s in `make` on a fresh clone of commit bc5e693 and 337 s in the run above, over the 5 minutes of release 1; the ngspice time of the same runs varies by about a third on this machine, so the budget is not held (`plan:char:budget` in `signoff/pending`).
Sign-off grew from 464 s to 611 s with the pulse bench of all three cells (about 80 s of one core per corner) and the two fault entries that plant an existing patch against the exact size check and the project's starving row.

One variant of the block takes 184 to 192 s on one core by the flow's own totals in `make block` on commit 12f8d1d, most of it in OpenROAD's pin access during global and detailed routing.

The pin-access test alone (`tests/test_pin_access.py`, 24 OpenROAD runs of the twelve cells and six of the fixtures, two at a time) took 81 s on a fresh clone of commit 153509c under `taskset -c 0,1` with JOBS=2.

Metal2 tracks over each cell that its own Metal2 blocks, from `python -m ratrim.tracks views/lef/*.lef` on commit 96a3684 (the kit's 0.48 um grid has one alignment; the platform's 0.42 um grid gives the least and greatest over the seven site offsets, drawn and mirrored; the variants are in `doc/metal2_tracks.md`):

| cell | tracks over the cell, 0.48 um grid | blocked | tracks over the cell, 0.42 um grid | blocked |
| --- | --- | --- | --- | --- |
| ratrim_dly_s4_1 | 9 | 0 | 9 to 10 | 0 |
| ratrim_hold_1 | 8 | 0 | 8 to 9 | 0 |
| ratrim_pdly2_1 | 32 | 18 | 35 to 36 | 20 |

Release 1 characterises in 253 to 337 s on two cores with the shortest A pulses, against 5 minutes, and the time of each corner is in `doc/characterisation.md`.
On the tree of commit 153509c one build of ratrim_pdly2_1 takes about 60 s on one core, and the other two cells 7 s (ratrim_dly_s4_1) and 16 s (ratrim_hold_1), each measured with `python -m ratrim.build cells/NAME.toml`.
The programmable cell routes at the placer's least width of 31 sites, so no widening is tried; a recipe change that made it widen to 33 sites brought the build back to about 5 minutes on the tree of commit 3125a46.
A planted fault rebuilds only the cells whose recipe, or any part of the generator, is newer than their GDS, so hold_1_unstarved rebuilds ratrim_hold_1 alone.
The select bench took about 50 s per corner on one core at the slow corner on the tree of commit 3125a46, the largest share of the spec check.

Notes on measurements that differ from the plan's assumptions are in `doc/`: the Metal2 track grids and pin access in a block, with the Metal2 tracks each cell blocks (`doc/metal2_tracks.md`), the shortest interval between input edges (`doc/pulse_interval.md`), the widths at which recipe variants route, which can exceed the placer's least width (`doc/recipe_variants.md`), the layout of ratrim_pdly2_1 with its one select inverter per pin (`doc/pdly2_layout.md`), the characterisation and its max_capacitance above the kit's 0.3 pF (`doc/characterisation.md`), the hold study of the test block (`doc/hold_study.md`), the load on A and the switch widths that bring it under the kit's delay gate, where the starved node's coupling to A decided the placement (`doc/input_load.md`), and the select bench, whose worst excursion of 431.41 to 689.13 ps (`signoff run signoff/ratrim.toml` on commit 75524af) far exceeds the plan's 11 ps, with the settling time after a code change (`doc/select_bench.md`).
