# Characterisation

The Liberty views are made by `python -m ratrim.characterise` (`make lib`) from the netlists that `signoff extract` writes to `build/extracted`, with the kit's MOS corner sections and the kit's ngspice init file.
Every run is a plain ngspice deck in its own folder under `build/characterise/CORNER/CELL`, with one thread, and the runs of a corner are spread over `--jobs` workers in a fixed order, largest first.
A failed run, an unparsed line or a missing measure stops the characteriser, and no Liberty is written for any corner.
`python -m ratrim.verilog` then writes the Verilog models from the typical Liberty.

## Tables

Delay is taken from 50% of A to 50% of X and transition from 20% to 80%, as in the kit's libraries.
A is driven by an ideal straight ramp whose 0 to 100% time is the slew index divided by 0.6, so that its 20% to 80% time is the index value.
ratrim_pdly2_1 is slower than its tables when the edge on A creeps to its rail, as from a weak driver on a long wire, so setup analysis through it is optimistic there.
Each run holds, for every load of the table and every select code, one instance whose A rises and one whose A falls at 0.5 ns, each started from the DC state of its input and each with a supply of its own (section on edges from the DC state below).
The window of each edge is the ramp plus a settle time.
At the start and at the end of the window X must sit within 1% of VDD of its expected rail, which catches an unsettled output and an edge of the wrong sense.

| axis | values |
| --- | --- |
| slew (ns) | 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 (the kit's) |
| load (pF) | the kit's 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 below 90% of max_capacitance, then max_capacitance |

Loads up to 0.04 pF run apart from the larger ones, with a short settle time.
Loads up to 0.02 pF take a largest time step of 5 ps (typical), 8 ps (slow) or 3 ps (fast), and the loads from 0.02 to 0.04 pF twice that step in runs of their own.
At 23.4 and 39 fF twice the step keeps delay and transition of ratrim_hold_1 and ratrim_pdly2_1 (codes 00 and 11) within 0.23% of a run at 1 ps at every corner, at input slews of 0.0186 and 0.3294 ns, while at 12.2 fF it reaches 0.475%, too close to the 0.5% that the small steps were chosen for, so that load keeps the fine step (runs on the tree of commit e399338).
On one slew of ratrim_pdly2_1 at the typical corner (0.174 ns) the two small-load runs of commit bc5e693 took 3.70 and 2.63 s on one core against 3.44 and 4.37 s when all four loads took the fine step, a fifth less, and every Liberty figure moved by 0.19% at most.
The larger loads run with a step of at most 30 ps, which keeps delay and transition at 65 fF within 1% of a run at 2 ps at the fast corner, and a settle time of 7 ns (typical), 12 ns (slow) or 5 ns (fast), enough for the slowest code at max_capacitance.
A coarser step is not good enough at small loads, because X then switches in 30 to 60 ps.
With a 50 ps step the 1 fF transitions of ratrim_hold_1 came out 20% to 70% high against sign-off's own simulation (extracted cells of commit 3125a46), and the small-load steps of each corner are chosen in the section below.

## Edges from the DC state

Every edge in the tables starts from the DC operating point of its input state.
A run has two sources on A, one that holds 0 V from t=0 and rises at 0.5 ns, and one that holds VDD from t=0 and falls at 0.5 ns.
Each (code, load) pair of the run has an instance on each source, with its own supply and load, and the run covers a single window, the ramp plus the settle time.
Delay, transition and energy of an edge are read on the instance of that edge alone, and the energy is the supply charge of that instance over the window.
The settle check reads X of every instance at 0.5 ns, where it must sit at its starting rail, and at the end of the window, where it must sit at the other rail, each within 1% of VDD.
A run holds at most eight pairs (16 instances), because ngspice takes more time per instance beyond that, so the four codes of ratrim_pdly2_1 take two or three runs for each slew and load group.
The max_capacitance search runs and the energy runs of the select pins take the same form.

We used to measure the fall 2 to 3 ns after the rise on the same instance.
At that time the node between the PMOS switch and its source has not yet discharged to its DC level (0.47 V against 0.23 V in ratrim_dly_s4_1 at the typical corner), so the fall came out fast.
A plain deck of ratrim_pdly2_1 at code 00, the slow corner, 18.6 ps and 1 fF gives a fall delay of 435.2 ps 3 ns after a rise, and 465.7 ps both from the DC state and 100 ns after a rise.

Every deck saves only the node voltages and source currents that its measures read (`.save`).
Saving every internal node of the extracted instances took a fifth of the run time of a batch of ratrim_pdly2_1 (2.33 s against 1.84 s for one slow-corner run of 14 instances), and the 140 printed measures of that run and the Liberty of all three corners came out the same to the last digit (commit 72c9fc5).

Every charge (supply energy, pin capacitance, select pin energy) is read at the window's times off a running trapezoidal integral of the source current, `integ()` of the control language.
The `meas ... integ` of ngspice 45 is not used, because it puts its value at the window start in place of the first time point after it.
On the extracted ratrim_hold_1 at the typical corner it read A's charge 1.2% high over the rise window and 1.2% low over the fall window against the running integral.

### Capacitance window

Each input has a rising and a falling instance of its own, started from the DC state as above, with the other inputs low and X unloaded.
The charge into the pin is read at the start of the 0.161 ns ramp, at the end of the window (ramp plus settle time) and at twice the window.
The characterisation fails when the charge over the window differs from the charge over twice the window by more than 1% of the latter.

The largest difference over the three cells, both edges and every pin, for each settle time we tried:

| settle (ns) | typ_1p20V_25C (%) | slow_1p08V_125C (%) | fast_1p32V_m40C (%) |
| --- | --- | --- | --- |
| 3 | 1.27 | 3.54 | 0.45 |
| 5 | 0.30 | 0.79 | 0.22 |
| 8 | 0.26 | 0.38 | 0.19 |
| 12 | 0.22 | 0.31 | 0.16 |
| 20 | 0.18 | 0.25 | 0.24 |

Each corner takes the shortest settle time whose difference stays under half the limit: 5 ns (typical), 8 ns (slow) and 3 ns (fast).
At short windows the largest difference is the fall of A of ratrim_pdly2_1.
The single-source cells keep drawing 0.1% to 0.6% more charge with every doubling of the window, so their difference does not go to zero with longer windows.

### Small-load time step

The 1 fF output transition at the smallest slew was run at several largest time steps and compared with a run at 1 ps, for ratrim_hold_1, ratrim_dly_s4_1 and ratrim_pdly2_1 at codes 00 and 11.
The table gives the largest difference over those cells and both edges.

| largest step (ps) | typ_1p20V_25C (%) | slow_1p08V_125C (%) | fast_1p32V_m40C (%) |
| --- | --- | --- | --- |
| 2 | 0.05 | 0.04 | 0.12 |
| 3 | 0.14 | 0.08 | 0.32 |
| 4 | 0.27 | 0.11 | 0.58 |
| 5 | 0.36 | 0.15 | 0.68 |
| 6 | 0.65 | 0.23 | 1.59 |
| 8 | 0.84 | 0.36 | 2.45 |
| 10 | 1.66 | 0.58 | 3.82 |

The small-load runs take the largest step within 0.5%: 5 ps (typical), 8 ps (slow) and 3 ps (fast).
Delays move by at most 0.6% over the whole range.

### Run and Liberty changes

All figures of this section were taken on the working tree of the repository before commit, on top of commit 7aeff25, with the extracted cells and LEF of that tree, under `taskset -c 2,3` with two jobs.
Other jobs shared the machine, and three runs of the same characteriser took 245 s, 253 s and 270 s in all, with the same Liberty.
The last of them:

| step | runs | wall time (s) | ngspice time (s) |
| --- | --- | --- | --- |
| max_capacitance search, slow corner | 6 | 8 | 16 |
| typ_1p20V_25C | 74 | 77 | 149 |
| slow_1p08V_125C | 77 | 92 | 176 |
| fast_1p32V_m40C | 72 | 93 | 177 |
| total | 229 | 270 | 518 |

The characteriser of commit 7aeff25 took 179 s and 333 s in two runs on the same machine, the second on cores that other jobs shared, and most of the increase is in the small-load runs, which now take a finer step.

Against the committed Liberty of commit 7aeff25, which was made from the same extracted cells, the largest changes at the typical, slow and fast corners are:

| cell | cell_fall (ps) | cell_fall (%) | cell_rise (%) | transitions (%) | A rise capacitance (%) | A fall capacitance (%) |
| --- | --- | --- | --- | --- | --- | --- |
| ratrim_dly_s4_1 | +16.3 / +21.2 / +11.9 | +3.0 / +2.6 / +3.1 | +0.05 / -0.01 / +0.18 | -0.6 / -0.5 / -1.2 | -0.7 / -0.3 / -0.2 | +3.4 / +4.3 / +2.5 |
| ratrim_hold_1 | +4.4 / +6.2 / +2.2 | +1.1 / +0.9 / +1.0 | +0.13 / +0.05 / +0.36 | -1.4 / -0.6 / -3.0 | -1.0 / -0.5 / -0.5 | +2.7 / +3.1 / +2.3 |
| ratrim_pdly2_1 | +7.2 / +41.2 / +1.9 | +1.8 / +7.0 / +0.7 | +0.17 / +0.05 / +0.31 | -1.2 / +2.7 / -3.4 | +0.1 / +1.7 / +0.3 | +2.3 / +6.7 / +0.5 |

The fall delays move most at the smallest loads, and the largest transition changes sit in the small-load runs, where the finer step removes the excess of the 10 ps step.
The fall transition of ratrim_pdly2_1 at code 00, 18.6 ps and 1 fF rises by 2.7% at the slow corner, with its delay.
The bend search now adds the slew midpoint 1.885 ns to one code of ratrim_pdly2_1 fewer at the typical corner and 0.4851 ns to one code more at the fast corner, and max_capacitance is unchanged.

## Bends

The small-load runs also hold the load halfway between each pair of index loads up to 0.04 pF that lie more than a factor of 2 apart, which among the kit's loads is only the first pair.
Such a midpoint joins the index where straight-line interpolation between its neighbours misses it by more than 3% and 2 ps in any delay or transition table.
Elsewhere, a parabola through three neighbouring points of a table flags the intervals that it strays from by more than 3% and 2 ps, and the midpoint of each flagged interval is simulated and added.
Each select code keeps its own index, so that a bend in one arc costs no runs for the others.
In the Liberty of commit 75524af the first load interval (1 to 23.4 fF) bends in every cell, and ratrim_pdly2_1 gains slew points between 0.3294 and 2.5074 ns, where its transition at small loads first falls and then rises with the input slew.

## max_capacitance

max_capacitance on X is the load at which the output transition at the slow corner reaches 2.5074 ns, the kit's largest slew index, at the smallest and the largest input slew and the slowest of all select codes.
The search took the largest input slew alone until ratrim_pdly2_1 got its narrower PMOS legs: its fall transition at code 00 is then greatest at the smallest input slew, and the table check stopped the characteriser at 2.5185 ns (slow corner, 0.3294 ns input slew, at the max_capacitance that the largest slew gave).
It is found by linear interpolation in a sweep of nine loads from 0.1 to 0.6 pF, rounded down to 1 fF, and stated in all three libraries.
Every table is then checked, and a transition past 2.5074 ns at any corner stops the characteriser.

The Liberty of commit 75524af states:

| cell | max_capacitance (pF) |
| --- | --- |
| ratrim_dly_s4_1 | 0.389 |
| ratrim_hold_1 | 0.399 |
| ratrim_pdly2_1 | 0.370 |

The plan expected the output inverter to limit the load near the kit's 0.3 pF (design review DR-7, measured on an earlier 0.30/0.60 um inverter).
The drawn 0.74/1.12 um inverter drives more, so the load index goes past the kit's last point.

## Power and capacitance

Internal energy is the energy drawn from the instance's supply over each window, less the leakage power of the code times the window, and less C V^2 of the load on the window that charges it.
At codes 00 and 01 of ratrim_pdly2_1 node m still settles after the small-load window, so their fall energy leaves part of the edge out.
Leakage is taken at the operating point of every input state, from every source of the instance, so current that a high input feeds into the gates of the programmable cell's legs counts too.
Pin capacitance is the charge that the input's source delivers over a 0.0966 ns ramp and the settle time after it, divided by VDD, for rise and fall, with the other inputs low and X unloaded (section on the capacitance window).
The select pins have no arc to X; their energy is measured with A and the other select low, at three input slews, and written as internal power of the pin.

## Shortest pulse on A

After the tables of each corner the characteriser finds the shortest interval between A edges of every cell, select code and pulse sense, and writes it to pin A as `min_pulse_width_high` and `min_pulse_width_low`, for ratrim_pdly2_1 the greatest over its codes.
The definition, the search and the figures are in the note on the shortest interval between input edges (sections Definition, Liberty and Results).
Each case takes one run per round, with at most nine intervals and a reference instance, so a run holds at most ten instances.
The window of a run is its longest interval plus the small-load settle time of the corner.

The runs take a largest time step of 20 ps.
At the fast corner it gave the same interval as a step of 3 ps for every cell, code and sense, with moves within 0.1% of the delay of each other near the limit, while 30 ps moved two of the 24 intervals by a step.
The rounds of a corner run as batches of their own, so `make lib` prints their wall time and ngspice time on a line apart from the tables.

## Checks

The unit tests in `tests/test_characterise.py` hold the measurements to hand calculations on cells in `tests/cases/characterise`:

- delay and 20% to 80% transition of a 10 kOhm resistor into 20 and 60 fF, against the closed form of a ramp into an RC low-pass, within 1%
- internal energy of 5 fF inside a cell charged by ideal switches, C V^2 on the rising edge and nothing on the falling one
- leakage of a 1 MOhm resistor across the supply (V^2/R), with a 2 MOhm path from a high input added to it, and 3 fF of pin capacitance
- a cell whose output is the complement of A, which the settle check must refuse
- X one step of 0.1 mV past and inside its 1% limit at each of the four level checks, on either rail
- a pin charge 1.01% and 0.99% off its value over twice the window, on both edges, and a case cell whose A charges through 1 MOhm, which fails the window check in a real run
- the fall delay of the extracted ratrim_dly_s4_1 at the smallest slew and load at every corner, against a plain deck started from the DC state with A high at a 1 ps step (`tests/cases/characterise/dc_fall.sp`), within 0.5%
- the 1 fF transitions of the extracted ratrim_hold_1 at every corner against a run at 1 ps, within 0.5%, and its 23.4 fF delays and transitions at twice that step, within 0.5% as well
- A's fall capacitance of the extracted ratrim_dly_s4_1 at the typical corner against the hand calculation of `benches/study/input_cap_hand.py` (gate, edges and wiring on A), within 25%

The shortest pulse on A has tests of its own in the same file:

- a second edge 5% plus and minus 0.01% off the reference, early and late, on both pulses
- an interval whose first edge had not reached X when the second began, which counts as failing, and each missing pulse measure, a garbled one, an X off its rail at the end of the window and a delay that is not positive, which stop the characteriser
- searches over moves that fall exponentially, at five decay lengths, which must return the crossing rounded up to the grid, and a hold under a failing interval, which does not count
- a search past 5 ns where 5 ns fails, and a delay that does not settle within 10 ns, which fails with no Liberty written
- a search over four codes and both senses answered from a table, and one code that never settles
- real runs of a buffer of lossless lines whose second edge comes 20% early inside a recovery time (`tests/cases/characterise/pulse_cell.spice`), 1475 ps before a fall and 975 ps before a rise, which must give 1500 and 1000 ps, and of one with 10475 ps before a fall, which must fail
- the Liberty attributes in ns on pin A alone, the greatest over the codes in either order, high and low kept apart in either order, and a result without a pulse of every code, which is refused

Two tests run a deck written apart from the characteriser on the extracted ratrim_hold_1.
The typical Verilog delays (0.0966 ns and 0.0234 pF, a point of every index) agree with it within 1%, and at the slow corner its transition at the committed max_capacitance lies within 3% under 2.5074 ns.

## Run time

`make lib` prints the wall time of each corner and the ngspice time it used.
The run below is the characterise stage of `.ci/run` on a fresh clone of commit fc60c52 under `taskset -c 2,3` (two cores), with two jobs, while a second CI run used cores 0 and 1.

| step | runs | wall time (s) | ngspice time (s) |
| --- | --- | --- | --- |
| max_capacitance search, slow corner, two input slews | 12 | 20 | 37 |
| typ_1p20V_25C | 72 | 72 | 137 |
| slow_1p08V_125C | 72 | 65 | 126 |
| fast_1p32V_m40C | 74 | 82 | 159 |
| total | 230 | 239 | 459 |

The stage took 241 s in all, and 254 s in the CI run of commit b8f1343 on cores 0 and 1 at the same time.
`make` on a fresh clone of commit ba35cd6 on cores 0 and 1, with nothing else running, took 321 s for the same runs (typical 100 s, slow 105 s, fast 93 s, search 22 s), with 612 s of ngspice time against 459 s, so the machine itself ran slower, and the plan's 5 minutes was not held in that run.
The characterise stage of `.ci/run` on a fresh clone of commit df34ec1, with one instance for both edges, took 246 s in 157 runs.

The shortest pulse on A adds one line per corner.
Two runs on the tree of commit d0bcae6, `make views` and then `make lib`, under `taskset -c 2,3` with two jobs and other jobs on the machine's other cores, took:

| step | runs | wall time, first run (s) | ngspice time, first run (s) | wall time, second run (s) | ngspice time, second run (s) |
| --- | --- | --- | --- | --- | --- |
| max_capacitance search, slow corner | 12 | 21 | 37 | 20 | 36 |
| typ_1p20V_25C tables | 72 | 66 | 125 | 90 | 172 |
| typ_1p20V_25C shortest pulse | 24 | 11 | 21 | 14 | 28 |
| slow_1p08V_125C tables | 72 | 55 | 105 | 74 | 139 |
| slow_1p08V_125C shortest pulse | 25 | 12 | 22 | 17 | 32 |
| fast_1p32V_m40C tables | 74 | 72 | 137 | 88 | 169 |
| fast_1p32V_m40C shortest pulse | 27 | 15 | 28 | 12 | 24 |
| whole stage | 306 | 253 | 475 | 316 | 600 |

The shortest pulse costs 38 s and 43 s of wall time and 71 s and 84 s of ngspice time, about a seventh of the stage.
`make lib` of commit 72c9fc5 in the same clone took 242 s just before, so the first run stayed within the plan's 5 minutes and the second, in which the tables alone took 273 s, did not.
Most cases finish in two rounds.
The low pulse of ratrim_pdly2_1 at code 00 at the slow corner takes a third, because its second round runs past 5 ns, and three cases at the fast corner take a third because the four intervals of their second round did not yet close the bracket to one step.

With the coarser step of the 23.4 and 39 fF loads (commit bc5e693) the stage took 317 s in `make` on a fresh clone of commit bc5e693 and 337 s in `.ci/run` on a fresh clone of commit 55fdb5b, both on cores 0 and 1:

| step | runs | wall time, make (s) | ngspice time, make (s) | wall time, CI (s) | ngspice time, CI (s) |
| --- | --- | --- | --- | --- | --- |
| max_capacitance search, slow corner | 12 | 16 | 30 | 17 | 31 |
| typ_1p20V_25C tables | 87 | 62 | 119 | 74 | 141 |
| typ_1p20V_25C shortest pulse | 24 | 13 | 25 | 16 | 32 |
| slow_1p08V_125C tables | 87 | 83 | 157 | 97 | 185 |
| slow_1p08V_125C shortest pulse | 25 | 22 | 41 | 21 | 39 |
| fast_1p32V_m40C tables | 91 | 103 | 197 | 97 | 186 |
| fast_1p32V_m40C shortest pulse | 27 | 18 | 35 | 15 | 30 |
| whole stage | 353 | 317 | 604 | 337 | 644 |

The same tables of the fast corner took 154 s of ngspice time in a run on cores 2 and 3 shortly before the make run, so the ngspice time of the same runs varies by about a third on this machine, and neither run held 5 minutes (`plan:char:budget` in the pending list).

In the run of commit df34ec1 ratrim_pdly2_1 took 84% of the ngspice time, because its extracted netlist holds 16 devices and 41 capacitors against 6 and 15 for ratrim_hold_1 (`signoff extract` on commit 75524af), and it has four codes.
The plan's estimate of 1.0 to 1.5 s for a run of the whole grid holds for ratrim_hold_1, whose runs take 0.8 s on average, but a run of the four codes of ratrim_pdly2_1 takes up to 12 s at the slow corner.
