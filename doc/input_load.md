# Input load of the single-source cells

A of ratrim_hold_1 and ratrim_dly_s4_1 drives the switch pair of the starved stage and nothing else.
OpenROAD's hold repair takes back an insertion that raises the driving pin's slew by more than 20%, so the specification bounds A of both cells at 1.60 fF, the largest capacitance of A of sg13g2_dlygate4sd3_1 (rows hold_1_input_cap and dly_s4_input_cap, bench input_cap).
Before this change the switches took the unit source width (PMOS 1.01 um), and A loaded 2.60 and 2.52 fF at the fast corner.

The cells now differ from the plan's starting point in four ways:

- The switches take their own widths from the rule table, PMOS 0.36 um and NMOS 0.30 um (`[switch]` in `tech/rules.toml`).
- The unit PMOS source is 1.12 um wide, one finger, where it was 1.01 um, to keep rise and fall within 20% with the narrow switch.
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
It also measures rise and fall delay at the typical corner, 0.0966 ns input slew and 10 fF, each edge started from the DC state of its input, and gives each switch's share of the series resistance of switch and source by the square-law hand formula (resistance taken as L/W).

The first choice was 0.38 um with the 1.01 um unit PMOS source (run on the tree of commit 96a3684): A at 1.44 fF at the fast corner and rise over fall at 1.183 (ratrim_hold_1) and 1.189 (ratrim_dly_s4_1), with every fall taken 3 ns after a rise.
Once the characteriser started every fall from the DC state of A (note on characterisation), the same study on the working tree after commit f47d3df gave 1.204 for ratrim_dly_s4_1 at 0.38 um, past the 20% of the plan.
A wider switch trades load for balance and was not enough: at 0.40 um the study gave 1.190 at 10 fF with 1.46 fF on A, but the typical Liberty of that tree gave 1.206 at 1 fF. So we widened the unit PMOS source to one full finger instead.
With 1.12 um the fall through the PMOS source is faster and the rise a little slower, because the wider source adds to the starved node.
The table is the run on the tree of commit 2c5a826:

| cell | PMOS switch, um | sites | A at typ_1p20V_25C, fF | A at slow_1p08V_125C, fF | A at fast_1p32V_m40C, fF | rise / fall at typ, ps | slower over faster | PMOS switch share | NMOS switch share |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ratrim_dly_s4_1 | 0.30 | 8 | 1.319 | 1.283 | 1.358 | 592.1 / 701.1 | 1.184 | 0.29 | 0.10 |
| ratrim_dly_s4_1 | 0.34 | 8 | 1.392 | 1.354 | 1.433 | 592.4 / 679.1 | 1.146 | 0.26 | 0.10 |
| ratrim_dly_s4_1 | 0.36 | 8 | 1.414 | 1.375 | 1.456 | 592.8 / 669.6 | 1.130 | 0.25 | 0.10 |
| ratrim_dly_s4_1 | 0.38 | 8 | 1.438 | 1.398 | 1.482 | 592.3 / 660.0 | 1.114 | 0.24 | 0.10 |
| ratrim_dly_s4_1 | 0.40 | 8 | 1.460 | 1.419 | 1.506 | 592.6 / 652.0 | 1.100 | 0.23 | 0.10 |
| ratrim_dly_s4_1 | 0.42 | 8 | 1.482 | 1.439 | 1.529 | 592.9 / 644.7 | 1.087 | 0.22 | 0.10 |
| ratrim_hold_1 | 0.30 | 7 | 1.291 | 1.257 | 1.331 | 311.8 / 382.5 | 1.227 | 0.45 | 0.18 |
| ratrim_hold_1 | 0.34 | 7 | 1.336 | 1.299 | 1.377 | 312.2 / 367.2 | 1.176 | 0.42 | 0.18 |
| ratrim_hold_1 | 0.36 | 7 | 1.413 | 1.375 | 1.456 | 312.4 / 360.5 | 1.154 | 0.40 | 0.18 |
| ratrim_hold_1 | 0.38 | 7 | 1.444 | 1.405 | 1.488 | 312.7 / 354.3 | 1.133 | 0.39 | 0.18 |
| ratrim_hold_1 | 0.40 | 7 | 1.466 | 1.426 | 1.511 | 312.9 / 348.7 | 1.114 | 0.38 | 0.18 |
| ratrim_hold_1 | 0.42 | 7 | 1.488 | 1.447 | 1.534 | 313.1 / 343.5 | 1.097 | 0.37 | 0.18 |

We take 0.36 um, which puts A at 1.456 fF in both cells at the fast corner against the aim of 1.45 fF, with rise and fall within 15.4% at 10 fF.
In the typical Liberty the greater over the lesser stays at or under 1.164 for every load up to 23.4 fF at 0.0966 ns (1.139 for ratrim_dly_s4_1).
The fall (m rising through the PMOS switch and source) is the slower edge at every width.
The NMOS unit stays at 0.30 by 0.30 um, because a longer one would narrow the NMOS legs of ratrim_pdly2_1 below a contacted Activ.
No rung sets more than half the current through its switch: the PMOS switch carries 0.40 of the resistance at weight 1/2 and 0.25 at 1/4.
At weight 1/1 (release 2) the same switch would carry 0.57, so the cell of that rung takes a wider switch and must report its own input load.
At 0.34 um ratrim_hold_1 routes differently and A comes out 0.08 fF lower than the trend of the other widths, so the table is not smooth between neighbouring widths.

ratrim_pdly2_1 sets its own PMOS switch (0.34 um) and PMOS legs (0.65 um) in its recipe for its balance (note on the layout of ratrim_pdly2_1), so the rule table's switch and unit PMOS do not reach it.
A of ratrim_pdly2_1 is 1.47 fF at the typical corner and 1.42 to 1.51 fF over the corners in its Liberty, with no bound.

The starved-stage study (`make study`) takes these widths from the rule table and the recipes and gives each rung's switch shares beside its delays.
On the tree of commit 7abdc51 the slower over the faster schematic delay at the typical corner is at most 1.156 over every rung and code, against 1.145 and 1.124 for the extracted ratrim_hold_1 and ratrim_dly_s4_1 in the same bench.

## The unstarved fault

The fault `tests/faults/hold_1_unstarved.patch` sets both sources of ratrim_hold_1 to the switch length, 0.13 um, in recipe and CDL, and row hold_1_added (at least 40 ps over sg13g2_buf_1) was to catch it.
With the 1.01 um switch the row fell to 16.36 to 50.10 ps under the fault, under the limit at two corners.
With the narrow switch, the switch itself limits the current of the unstarved stack, and in `signoff run signoff/ratrim.toml` on the tree of commit 2c5a826 the fault adds 45.94 ps (fast), 71.16 ps (typical) and 127.05 ps (slow), over the limit at every corner (44.35, 68.71 and 122.64 ps with the 0.38 um switch of commit 96a3684).
The cell as drawn adds 137.75 to 373.90 ps, and at least 137.75 ps at the fast corner, where the unstarved cell adds the least.
A bound between the two at the fast corner therefore separates them, and our own row hold_1_starved asks for at least 80 ps on the same figure.
A second fault entry plants the same patch against it, and in `signoff run signoff/ratrim.toml --only spec,faults` on the tree committed as b9211f6 the drawn cell passes with 137.75 ps and the planted one fails with 45.94 ps.
The entry against the specification's row stays in the list as a listed miss, because the locked limit can change only with the specification's owner, and `signoff/pending` holds the finding.

## Sign-off figures

The input_cap bench takes the characteriser's ramp, and each edge has its own instance started from the DC state of A, over the characteriser's longest window (8.161 ns, that of the slow corner).
It reads each edge's charge off a running trapezoidal integral of the source current, because the `integ` measure of ngspice 45 drops the first time step of a window that starts on a breakpoint.

| cell | input_cap at typ / slow / fast, fF | Liberty capacitance at fast, fF |
| --- | --- | --- |
| ratrim_hold_1 | 1.4145 / 1.3752 / 1.4585 | 1.4557 |
| ratrim_dly_s4_1 | 1.4168 / 1.3751 / 1.4609 | 1.4563 |
| ratrim_pdly2_1 (stretch row) | 1.4666 / 1.4236 / 1.5123 | 1.5111 |

These are from `signoff run signoff/ratrim.toml` on the tree of commit 2c5a826, and the Liberty is that of the same tree.
The rise is the greater edge in every cell and corner.

## Hand calculation

`benches/study/input_cap_hand.py` adds up A of an extracted netlist from the PSP model card of the typical section of `cornerMOSlv.lib`: the gate charge of each device on A over its effective channel, the overlap, fringe and gate-bulk charge of its two edges, and every wiring capacitor on A.
For ratrim_hold_1 at the typical corner, on the tree of commit 2c5a826:

| part | fF |
| --- | --- |
| gate, MPA 0.36 by 0.13 um and MNA 0.30 by 0.13 um | 0.329 |
| source and drain edges of both devices | 0.586 |
| wiring on A (to VDD 0.174, to VSS 0.303, to m and pa 0.007) | 0.485 |
| total | 1.400 |

The hand figure is 0.9% under the typical Liberty (1.413 fF) and 1.0% under the bench (1.4145 fF).
It counts no swing of pa and na against A. Counting both at a full rail gives 1.700 fF, 20% over, so the two bracket the simulated value.
