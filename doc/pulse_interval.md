# Shortest interval between input edges

A starved stage needs time to settle after an input edge.
Node m and the node between a switch and its source are still moving for some time after X has switched, so an A edge that arrives too soon after the previous one meets a stage that is not at rest, and the cell answers faster than its settled delay.
Static timing uses the settled delay, so a pulse shorter than the settling time can be cut short or lost while timing still passes.
The second review of the plan pointed this out, and the starved-stage study confirmed it at schematic level (section Short data pulses of the study note).

We publish the shortest safe interval of every cell in the Liberty and measure it again with the pulse bench.

## Definition

The interval T runs between the 50% points of two A edges.
A high pulse rises from a long low level and falls again after T, and its fall delay is judged.
A low pulse falls from a long high level and rises again after T, and its rise delay is judged.
The judged delay must stay within 5% of the delay of the same edge started from the DC state of its input, at every interval from the longest searched down to T.
Both edges are full ramps of 0.1 ns, X drives 10 fF, and T is found on a grid of 50 ps, so a crossing between two grid points is rounded up.
The search starts at 5 ns and, where 5 ns already fails, goes up to 10 ns.
A case that does not hold even at 10 ns fails the characterisation, and no Liberty is written.
ratrim_pdly2_1 is measured at every select code.

## Liberty

Pin A of every cell carries two attributes in the library's time unit (ns):

| attribute | pulse | judged delay |
| --- | --- | --- |
| `min_pulse_width_high` | high pulse | fall |
| `min_pulse_width_low` | low pulse | rise |

ratrim_pdly2_1 carries the greatest interval over its four codes.

The characteriser runs each cell, code and pulse sense on instances of their own, several intervals side by side in one run, each with a supply of its own, and a reference instance whose A switches once from the DC state of the other level.
Every second edge starts at the instant of the reference edge.
The first run of a case holds nine intervals from 5 ns down to 0.45 ns.
Later runs test up to four intervals of the grid around the point where the delay's move, taken to fall exponentially with the interval, crosses 5%, until the last interval that holds and the next one down that fails are 50 ps apart.
An interval counts as failing when X has not passed half VDD on the first edge by the time the second edge starts, which covers a pulse that the cell swallows.
A missing or garbled measure, an X that is not at its rail at the end of the window, or a search that has not finished after eight rounds stops the characteriser.
The cost is in the note on characterisation (section Shortest pulse on A).

## Bench

`benches/pulse.sp` runs 12 cases side by side: ratrim_dly_s4_1, ratrim_hold_1 and ratrim_pdly2_1 at its four codes, each with a high and a low pulse.
Each case holds a pulsed copy, whose A leaves its DC level at 1 ns and comes back T later, and a reference copy, whose A switches from the other DC level at the instant the pulse ends, each with a 0.1 ns ramp and 10 fF.
Every case narrows its own T from 5 ns in steps of 800 ps until its delay leaves 5% of the reference's, then refines below the last T that held in steps of 200 ps and then 50 ps.
A case whose 5 ns pulse fails widens T in steps of 800 ps up to 10 ns and then refines in the same way.
A case with no T that holds prints no figure, and its row fails.
The run takes 11 to 13 passes of all 24 copies and about 80 s of one core per corner, against about 11 s for the earlier bench of ratrim_dly_s4_1 alone.

| figure | pulse | cell |
| --- | --- | --- |
| `CELL_settle_ps` | high | ratrim_dly_s4_1, ratrim_hold_1, ratrim_pdly2_1_codeXX |
| `CELL_low_settle_ps` | low | the same |
| `ratrim_pdly2_1_settle_ps`, `ratrim_pdly2_1_low_settle_ps` | high, low | greatest over the four codes, printed only when all four have a figure |
| `CELL_settled_fall_ps`, `CELL_settled_rise_ps` | | delay of the reference copies |

ratrim_dly_s4_1_settle_ps keeps its meaning and the value of the earlier bench at every corner.
Every figure has a stretch row in `signoff/ratrim.toml` (dly_s4_settle, dly_s4_low_settle, hold_1_settle and so on), printed and gating nothing, because the specification has no limit for them yet.

## Results

The Liberty figures come from `make views` on the tree of commit d0bcae6, the bench figures from `signoff sim signoff/ratrim.toml pulse` on the same tree, both on the extracted cells of `signoff extract`.
The two agree at every case and corner.

| cell | code | high pulse typ / slow / fast (ps) | low pulse typ / slow / fast (ps) |
| --- | --- | --- | --- |
| ratrim_dly_s4_1 | | 1450 / 2100 / 1100 | 1250 / 1800 / 900 |
| ratrim_hold_1 | | 500 / 800 / 350 | 600 / 850 / 450 |
| ratrim_pdly2_1 | 00 | 1600 / 2850 / 1050 | 3800 / 5600 / 2900 |
| ratrim_pdly2_1 | 01 | 900 / 1650 / 650 | 2200 / 3250 / 1700 |
| ratrim_pdly2_1 | 10 | 700 / 1200 / 450 | 1650 / 2450 / 1250 |
| ratrim_pdly2_1 | 11 | 550 / 950 / 400 | 1350 / 2000 / 1000 |

The high pulse of ratrim_dly_s4_1 gives the same 1450, 2100 and 1100 ps as the sign-off of commit 2c5a826.
An A edge of a single-source cell must follow the previous one by 1.4 to 2.4 times its settled delay at 10 fF.
ratrim_pdly2_1 needs longer for a low pulse than for a high one at every code, and longest at code 00, its slowest.

Near the limit the move changes by 0.2% to 2% of the delay per 50 ps, so a figure whose crossing lies close to a grid point can shift by a step with the time step of the run.
The characteriser's largest step of 20 ps gives every interval of a run at 3 ps at the fast corner, and 30 ps moved two of them by one step.

## Low pulse of ratrim_pdly2_1 at code 00

At code 00 node m and node pl charge towards VDD through the base PMOS leg alone, whose current falls away as pl nears VDD, so m takes several ns to reach VDD after A falls.
A rise that comes before then starts from a lower m and reaches X early.
A characteriser deck on the extracted cell at the slow corner, on the same tree, put m 52 mV and pl 48 mV under VDD at the second edge after 5 ns, and 27 mV and 26 mV after 6 ns.
The rise delay then moves by -7.3% after 5 ns, -5.3% after 5.5 ns, -3.8% after 6 ns, -2.0% after 7 ns and -0.3% after 10 ns, so the shortest low pulse at the slow corner is 5600 ps.
This is why the search goes past 5 ns.
It is also longer than the 5 ns clock period of the test block.

## Second simulation on the schematic

The earlier bench on the schematic (`signoff sim signoff/ratrim.toml pulse --corner slow_1p08V_125C --schematic`, run on the tree of commit 3125a46) gave a settled fall delay of 865.7 ps and a shortest high pulse of 2050 ps for ratrim_dly_s4_1.
The study's own sweep of the same schematic gives 865.3 ps, and its fall delay crosses 95% of the settled value between T = 2027 ps (0.950) and T = 2074 ps (0.952), so the two agree to within one step.
The extracted cell settles sooner than the schematic, because the schematic counts the shared diffusion of node pa in full on both devices and so gives pa more capacitance than the drawn cell has.

## Use in the datasheets and the block

Each datasheet gives both widths of every corner from the Liberty beside the pulse bench's figures.
The hold study reads the widths from our Liberty of each corner and fails a routed variant where A of a ratrim instance can switch sooner, taking the clock period less the spread of arrivals at A as the shortest interval (note on the hold study).
In the test block keep_pdly (ratrim_pdly2_1) sees intervals of 4.998 ns at the slow corner against its 5.6 ns low pulse, in every variant (`python -m ratrim.hold_study run` on the routed block of commit 2c5a826 with the Liberty of commit 54e552b), so each variant stands in the pending list as `hold_study:VARIANT:pulse_width`.
