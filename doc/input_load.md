# Input load of the single-source cells

A of ratrim_hold_1 and ratrim_dly_s4_1 drives the switch pair of the starved stage and nothing else.
OpenROAD's hold repair takes back an insertion that raises the driving pin's slew by more than 20%, so the specification bounds A of both cells at 1.60 fF, the largest capacitance of A of sg13g2_dlygate4sd3_1 (rows hold_1_input_cap and dly_s4_input_cap, bench input_cap).
Before this change the switches took the unit source width (PMOS 1.01 um), and A loaded 2.60 and 2.52 fF at the fast corner.

The cells now differ from the plan's starting point in three ways:

- The switches take their own widths from the rule table, PMOS 0.38 um and NMOS 0.30 um (`[switch]` in `tech/rules.toml`).
- The PMOS switch is narrower than its source and shares the diffusion node pa with it through a step in the Activ width. The step carries no contact, and the gate gap there is Act.c plus Gat.d, 0.30 um.
- The switch pair stands at a row end (`row_end = true` in the recipe), with a diffusion break between the starved stage and the output inverter. This was not in the plan, and it takes about 0.4 fF off A.

## Coupling to the starved node

The first drawn cells with narrow switches kept the old placement, in which the switch stands between the output inverter and the source.
The starved node m then runs from the sources' drains to the output inverter's gate across the column of A, and its Metal1 trunk ran 0.23 um from the Metal1 of pin A.
These probe runs used the generator of the working tree before the row-end key existed and the characteriser's pin capacitance measurement on the cells extracted by `signoff extract`, with the width set on MPA of a copy of each recipe and CDL (not committed).

| PMOS switch | ratrim_hold_1 A at fast_1p32V_m40C | ratrim_dly_s4_1 A at fast_1p32V_m40C |
| --- | --- | --- |
| 1.01 um (the views of commit 210d0de) | 2.595 fF | 2.518 fF |
| 0.42 um | 1.907 fF | 1.828 fF |
| 0.36 um | 1.837 fF | 1.757 fF |
| 0.30 um | 1.767 fF | 1.687 fF |

So even the narrowest contacted switch missed the 1.60 fF bound.
The extracted ratrim_hold_1 with a 0.30 um switch listed 0.205 fF between A and m.
Because m swings against A, that coupling takes twice its value in charge: with the one capacitor deleted from the extracted netlist, A fell from 1.767 to 1.369 fF.
Deleting A's coupling to both rails instead (0.471 fF) gave 1.296 fF.
The plan's hand estimate, 0.4 fF of A's load that does not scale with gate area, holds only without the coupling to m.

With the switches at a row end, m joins the sources to the output inverter on the far side of the cell and never passes A.
The extracted ratrim_hold_1 now lists 4 aF between A and m.
The diffusion break costs a site in ratrim_dly_s4_1 (8 sites, 14.52 um2, goal 16.33 um2) and none in ratrim_hold_1 (7 sites, 12.70 um2, goal 14.52 um2).

## Switch width

`python -m ratrim.input_load` draws both cells at each PMOS switch width with the rule table of the tree, extracts them with `signoff extract`, and measures A as the characteriser does (charge over swing on a 0.0966 ns ramp, greater of rise and fall) at every corner.
It also measures rise and fall delay at the typical corner, 0.0966 ns input slew and 10 fF, and gives each switch's share of the series resistance of switch and source by the square-law hand formula (resistance taken as L/W).
The table is its run on the tree of commit 96a3684, with the switches at the row ends:

| cell | PMOS switch, um | sites | A at typ, fF | A at slow, fF | A at fast, fF | rise / fall at typ, ps | slower over faster | PMOS switch share | NMOS switch share |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ratrim_dly_s4_1 | 0.30 | 8 | 1.336 | 1.295 | 1.367 | 556.0 / 698.8 | 1.257 | 0.27 | 0.10 |
| ratrim_dly_s4_1 | 0.34 | 8 | 1.361 | 1.318 | 1.395 | 556.8 / 679.1 | 1.220 | 0.24 | 0.10 |
| ratrim_dly_s4_1 | 0.38 | 8 | 1.404 | 1.358 | 1.440 | 557.3 / 662.4 | 1.189 | 0.22 | 0.10 |
| ratrim_dly_s4_1 | 0.42 | 8 | 1.450 | 1.401 | 1.489 | 556.9 / 646.8 | 1.162 | 0.21 | 0.10 |
| ratrim_hold_1 | 0.30 | 7 | 1.315 | 1.274 | 1.347 | 299.3 / 381.6 | 1.275 | 0.42 | 0.18 |
| ratrim_hold_1 | 0.34 | 7 | 1.360 | 1.316 | 1.394 | 299.7 / 367.1 | 1.225 | 0.39 | 0.18 |
| ratrim_hold_1 | 0.38 | 7 | 1.404 | 1.359 | 1.442 | 300.1 / 355.0 | 1.183 | 0.37 | 0.18 |
| ratrim_hold_1 | 0.42 | 7 | 1.449 | 1.401 | 1.489 | 300.6 / 344.7 | 1.147 | 0.34 | 0.18 |

We take 0.38 um, the narrowest width of the sweep at which rise and fall agree within 20% in both cells, and which puts A at 1.44 fF at the fast corner against the aim of 1.45 fF.
The fall (m rising through the PMOS switch and source) is the slower edge at every width, and the margin to 1.20 is small (1.183 and 1.189).
Lengthening the NMOS unit would centre it, but it would also narrow the NMOS legs of ratrim_pdly2_1 below a contacted Activ, so the NMOS unit stays at 0.30 by 0.30 um and the PMOS unit stays at 1.01 um, within one finger.
No rung sets more than half the current through its switch: the PMOS switch carries 0.37 of the resistance at weight 1/2 and 0.22 at 1/4.
At weight 1/1 (release 2) the same switch would carry 0.54, so the cell of that rung takes a wider switch and must report its own input load.

ratrim_pdly2_1 keeps a 1.01 um PMOS switch by its recipe, and its layout is unchanged (its LEF is byte for byte the committed one).
A of ratrim_pdly2_1 is 2.24 fF at the typical corner and 2.13 to 2.33 fF over the corners (stretch row pdly2_input_cap), with no bound.

The starved-stage study (`make study`) predates the switches' own widths and still sizes the PMOS switch with the source, so its balance figures are those of the old stage.

## The unstarved fault

The fault `tests/faults/hold_1_unstarved.patch` sets both sources of ratrim_hold_1 to the switch length, 0.13 um, in recipe and CDL, and row hold_1_added (at least 40 ps over sg13g2_buf_1) was to catch it.
With the 1.01 um switch the row fell to 16.36 to 50.10 ps under the fault, under the limit at two corners.
With the 0.38 um switch, the switch itself limits the current of the unstarved stack, and in `signoff run signoff/ratrim.toml` on the tree of commit 96a3684 the fault adds 44.35 ps (fast), 68.71 ps (typical) and 122.64 ps (slow), over the limit at every corner.
The cell as drawn adds 129.35 to 352.54 ps, so a single bound on the figure cannot separate the two at every corner either.
The fault stays in the list as a listed miss, and `signoff/pending` holds the finding.

## Sign-off figures

The input_cap bench takes the characteriser's ramp, windows and time step.
It reads each edge's charge off a running trapezoidal integral of the source current, because the `integ` measure of ngspice 45 drops the first time step of a window that starts just after a breakpoint, which puts the fall capacitance up to 2% low.
The rise is the greater edge in every cell and corner, so the bounded figure does not depend on that difference.

| cell | input_cap at typ / slow / fast, fF | Liberty capacitance at fast, fF |
| --- | --- | --- |
| ratrim_hold_1 | 1.3885 / 1.3464 / 1.4348 | 1.4416 |
| ratrim_dly_s4_1 | 1.3905 / 1.3443 / 1.4377 | 1.4404 |

These are from `signoff run signoff/ratrim.toml` on the tree of commit 96a3684.

## Hand calculation

`benches/study/input_cap_hand.py` adds up A of an extracted netlist from the PSP model card of the typical section of `cornerMOSlv.lib`: the gate charge of each device on A over its effective channel, the overlap, fringe and gate-bulk charge of its two edges, and every wiring capacitor on A.
For ratrim_hold_1 at the typical corner:

| part | fF |
| --- | --- |
| gate, MPA 0.38 by 0.13 um and MNA 0.30 by 0.13 um | 0.338 |
| source and drain edges of both devices | 0.602 |
| wiring on A (to VDD 0.187, to VSS 0.244, to m and pa 0.008) | 0.439 |
| total | 1.379 |

The hand figure is 1.8% under the characteriser's 1.404 fF (the typical Liberty) and 0.7% under the bench's 1.3885 fF.
It counts no swing of pa and na against A. Counting both at a full rail gives 1.687 fF, 20% over, so the two bracket the simulated value.
