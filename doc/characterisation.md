# Characterisation

The Liberty views are made by `python -m ratrim.characterise` (`make lib`) from the netlists that `signoff extract` writes to `build/extracted`, with the kit's MOS corner sections and the kit's ngspice init file.
Every run is a plain ngspice deck in its own folder under `build/characterise/CORNER/CELL`, with one thread, and the runs of a corner are spread over `--jobs` workers in a fixed order, largest first.
A failed run, an unparsed line or a missing measure stops the characteriser, and no Liberty is written for any corner.
`python -m ratrim.verilog` then writes the Verilog models from the typical Liberty.

## Tables

Delay is taken from 50% of A to 50% of X and transition from 20% to 80%, as in the kit's libraries.
A is driven by an ideal straight ramp whose 0 to 100% time is the slew index divided by 0.6, so that its 20% to 80% time is the index value.
Each run holds one instance of the cell for every load of the table and every select code, all fed by the same ramp, each with a supply of its own.
A rises at 0.5 ns and falls one window later, and each window is the ramp plus a settle time.
At the end of each window X must sit within 1% of VDD of its expected rail, which catches an unsettled output and an edge of the wrong sense.

| axis | values |
| --- | --- |
| slew (ns) | 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 (the kit's) |
| load (pF) | the kit's 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 below 90% of max_capacitance, then max_capacitance |

Loads up to 0.04 pF run apart from the larger ones, with a time step of at most 10 ps and a short settle time.
The larger loads run with a step of at most 30 ps, which keeps delay and transition at 65 fF within 1% of a run at 2 ps at the fast corner, and a settle time of 7 ns (typical), 12 ns (slow) or 5 ns (fast), enough for the slowest code at max_capacitance.
A coarser step is not good enough at small loads, because X then switches in 30 to 60 ps.
With a 50 ps step the 1 fF transitions of ratrim_hold_1 came out 20% to 70% high against sign-off's own simulation, and a 10 ps step keeps them within 2% of a 1 ps reference run.
These step comparisons were run on the extracted cells of commit 3125a46, before the rerouting, and have not been repeated.

## Bends

The small-load runs also hold the load halfway between each pair of index loads up to 0.04 pF that lie more than a factor of 2 apart, which among the kit's loads is only the first pair.
Such a midpoint joins the index where straight-line interpolation between its neighbours misses it by more than 3% and 2 ps in any delay or transition table.
Elsewhere, a parabola through three neighbouring points of a table flags the intervals that it strays from by more than 3% and 2 ps, and the midpoint of each flagged interval is simulated and added.
Each select code keeps its own index, so that a bend in one arc costs no runs for the others.
In the Liberty of commit 75524af the first load interval (1 to 23.4 fF) bends in every cell, and ratrim_pdly2_1 gains slew points between 0.3294 and 2.5074 ns, where its transition at small loads first falls and then rises with the input slew.

## max_capacitance

max_capacitance on X is the load at which the output transition at the slow corner reaches 2.5074 ns, the kit's largest slew index, at the largest input slew and the slowest of all select codes.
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
Leakage is taken at the operating point of every input state, from every source of the instance, so current that a high input feeds into the gates of the programmable cell's legs counts too.
Pin capacitance is the charge that the input's source delivers over a 0.0966 ns ramp divided by VDD, for rise and fall, with the other inputs low and X unloaded.
The select pins have no arc to X; their energy is measured with A and the other select low, at three input slews, and written as internal power of the pin.

## Checks

The unit tests in `tests/test_characterise.py` hold the measurements to hand calculations on cells in `tests/cases/characterise`:

- delay and 20% to 80% transition of a 10 kOhm resistor into 20 and 60 fF, against the closed form of a ramp into an RC low-pass, within 1%
- internal energy of 5 fF inside a cell charged by ideal switches, C V^2 on the rising edge and nothing on the falling one
- leakage of a 1 MOhm resistor across the supply (V^2/R), with a 2 MOhm path from a high input added to it, and 3 fF of pin capacitance
- a cell whose output is the complement of A, which the settle check must refuse

Two tests run a deck written apart from the characteriser on the extracted ratrim_hold_1.
The typical Verilog delays (0.0966 ns and 0.0234 pF, a point of every index) agree with it within 1%, and at the slow corner its transition at the committed max_capacitance lies within 3% under 2.5074 ns.

## Run time

`make lib` prints the wall time of each corner and the ngspice time it used.
The run below is the characterise stage of `.ci/run` on a fresh clone of commit df34ec1 under `taskset -c 2,3` (two cores), with two jobs.

| step | runs | wall time (s) | ngspice time (s) |
| --- | --- | --- | --- |
| max_capacitance search, slow corner | 6 | 11 | 21 |
| typ_1p20V_25C | 51 | 75 | 143 |
| slow_1p08V_125C | 51 | 96 | 183 |
| fast_1p32V_m40C | 49 | 64 | 120 |
| total | 157 | 246 | 467 |

ratrim_pdly2_1 takes 84% of the ngspice time in that run, because its extracted netlist holds 16 devices and 41 capacitors against 6 and 15 for ratrim_hold_1 (`signoff extract` on commit 75524af), and it has four codes.
The plan's estimate of 1.0 to 1.5 s for a run of the whole grid holds for ratrim_hold_1, whose runs take 0.8 s on average, but a run of the four codes of ratrim_pdly2_1 takes up to 12 s at the slow corner.
