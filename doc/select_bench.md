# Select bench of ratrim_pdly2_1

The code S1 S0 of ratrim_pdly2_1 switches a leg of weight 1/8 (S0) and a leg of weight 2/8 (S1) beside the base leg of the starved stage.
The Liberty and Verilog views hold for a code that is steady while A switches.
`benches/select.sp` measures what happens when it is not, and sign-off runs it at every corner on the extracted cell for rows pdly2_select_excursion (printed, no limit) and pdly2_quiet_glitch (at most 10% of VDD).

## Bench

The deck is one transient run with three groups of cells, each cell loaded with 10 fF.

| group | cells | stimulus |
| --- | --- | --- |
| swept cases | 16 cases at 13 offsets | one select pin switches at an offset from the 50% point of A, both with 0.1 ns ramps |
| static codes | 8 | each code with a rising and a falling A |
| quiet A | 24 | A held at 0 and at 1, every change from one code to another, 31 ps select ramps |

The 16 cases are every combination of the pin that switches, its direction, the level of the other pin and the A edge.
The offsets are -1.6, -1.1, -0.7, -0.4, -0.2, 0, 0.1, 0.2, 0.3, 0.4, 0.6, 1.0 and 1.6 ns, so the window reaches past the slowest code (1.45 ns at the slow corner in `signoff run signoff/ratrim.toml` on commit 75524af) on both sides of A.

For every swept cell the deck measures the delay from the 50% point of A to the first and to the last crossing of X through 50% in the direction of A.
The excursion is the distance of either crossing outside the range of the four static codes for the same A edge, and the row takes the greatest one over all cells.
The deck echoes its case and offset beside it.
The quiet-A figure is the largest swing of X away from its rail, in percent of VDD.

The excursion is left unprinted, so that its row fails, in three cases:

- a delay of a static code or a swept cell cannot be measured,
- the slowest static code is slower than the window reaches on either side of A,
- X of a swept cell has not reached its new level when the run ends, 1.5 ns after the latest select edge.

`tests/test_benches.py` runs the committed deck against stub cells of known delay.
It checks the greatest excursion with S1 before S0 and rise before fall and then the other way round, quiet-A swings just past 10% from either rail, and each of the three cases above.

## Offsets and run time

The measurements of this section were made on the extracted cell of commit 3125a46, before the rerouting, and the sign-off of commit 75524af does not repeat them.
The first version of the deck swept 33 offsets 100 ps apart (552 cells) and ended 3 ns after the latest select edge.
It took about 150 to 200 s per corner on one core, which three corners in sign-off could not afford.

At every corner the worst excursion comes from the same case, S1 rising with S0 at 0 while A falls, 200 to 300 ps after A.
Its peak is broad.
A sweep of that case alone in 10 ps steps, from -0.1 to +0.6 ns, finds a peak less than 1% above the best point of the 100 ps grid.
The other cases peak before A, in curves that are flat over a few hundred ps.
We therefore keep 100 ps steps from 0 to 0.4 ns and space the other offsets further apart.
The latest crossing of X we saw was 2.0 ns after A at the slow corner, 1.1 ns before the shortened run ends.
A print step of 100 ps instead of 50 ps would save another 10%, but it moves the quiet-A figure at the fast corner by 6%, so the deck keeps 50 ps.

Both decks on the same extracted cell, with the 33-offset deck run from a copy:

| corner | worst excursion, 33 offsets (ps) | worst excursion, 13 offsets (ps) | 10 ps sweep of the worst case (ps) | quiet A, 33 offsets (%) | quiet A, 13 offsets (%) |
| --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | 501.9 | 501.8 | 502.9 | 1.986 | 1.986 |
| slow_1p08V_125C | 690.5 | 690.6 | 690.7 | 2.131 | 2.131 |
| fast_1p32V_m40C | 433.0 | 432.1 | 432.8 | 1.541 | 1.551 |

At the slow corner on one core (`signoff sim signoff/ratrim.toml select --corner slow_1p08V_125C -j 1`) the new deck takes 51 to 52 s, against 161 to 185 s for the 33-offset deck, the two run in turn twice on the same machine.
The deck tests with stub cells went from 134 s to 34 s on two workers.

## Results

The select bench of `signoff run signoff/ratrim.toml` on commit 75524af, on the extracted 31-site cell:

| corner | static rise (ps) | static fall (ps) | worst excursion (ps) | case | offset (ps) | quiet A (% of VDD) |
| --- | --- | --- | --- | --- | --- | --- |
| typ_1p20V_25C | 346.7 to 806.8 | 187.8 to 431.1 | 502.7 | S1 rising, S0 at 0, A falling | +200 | 2.14 |
| slow_1p08V_125C | 593.4 to 1450.1 | 288.6 to 689.7 | 689.1 | S1 rising, S0 at 0, A falling | +200 | 2.29 |
| fast_1p32V_m40C | 223.6 to 504.6 | 131.1 to 299.6 | 431.4 | S1 rising, S0 at 0, A falling | +200 | 1.68 |

The quiet-A figure is far inside its 10% limit.

The plan expected about 11 ps outside the range of the codes.
That was a schematic figure, from a run with the select edge 17 ps after A.
The extracted cell moves far more, by up to 689.1 ps at the slow corner, within 1 ps of the fall delay of its slowest code (689.7 ps).
The schematic of the drawn cell in the same bench gave 444 ps at the fast corner on the tree of commit 3125a46 (`signoff sim signoff/ratrim.toml select --schematic --corner fast_1p32V_m40C`), so most of the difference comes from where the select edge lands and not from the parasitics.

## Why S1 rising disturbs X

The study deck below also holds one cell of the worst case with the edge at +200 ps, beside code 00 held.
It was run on the extracted cell of commit 3125a46, before the rerouting, and the figures of this section come from that run.
At the typical corner, with times from the 50% point of A:

| time (ps) | s1b (V) | pl (V) | m (V) | X (V) | X of code 00 (V) |
| --- | --- | --- | --- | --- | --- |
| 200 | 1.22 | 0.74 | 0.64 | 1.12 | 1.12 |
| 300 | 0.79 | 0.67 | 0.68 | 0.93 | 0.94 |
| 400 | 0.53 | 0.43 | 0.62 | 0.78 | 0.67 |
| 500 | 0.33 | 0.27 | 0.59 | 0.76 | 0.36 |
| 600 | 0.17 | 0.40 | 0.57 | 0.79 | 0.08 |
| 700 | 0.09 | 0.63 | 0.58 | 0.84 | 0.01 |
| 800 | 0.06 | 0.73 | 0.63 | 0.83 | 0.00 |
| 900 | 0.04 | 0.79 | 0.71 | 0.67 | 0.00 |
| 1000 | 0.03 | 0.84 | 0.78 | 0.35 | 0.00 |

When A falls, the PMOS switch joins m to pl and m charges through the base leg.
Up to S1's 50% point the cell follows code 00.
s1b then falls slowly, in about 400 ps from 0.8 V to 0.1 V, because one select inverter with a 0.30 um NMOS drives the gates of both 2/8 PMOS legs (two devices of 1.01 by 2.40 um in the cell of this run; the balanced cell has legs of 0.65 um).
While s1b falls, pl falls with it, from 0.74 V to 0.27 V at 500 ps, although the legs that s1b turns on join pl to VDD.
Code 00 holds pl at 0.74 V or above in the same time.
m stops at 0.68 V and sinks back to 0.57 V, and X, which had fallen to 0.76 V, rises again to 0.85 V at 750 ps.
Only when s1b is near its rail do the legs pull pl up, m rises again, and X crosses 50% at about 920 ps instead of 421 ps.
pl follows s1b down and no conducting path in the cell pulls it towards VSS while A is low, so the charge leaves pl through the gate capacitance of the two 2/8 legs, whose drain it is.
The slow corner shows the same sequence, with the least pl at 0.31 V at 680 ps.
At the fast corner the edge comes later in the transition, and X has already crossed 50% at 300 ps, close to code 00 (293 ps).
pl falls to 0.30 V at 400 ps, X turns back above 50% at about 420 ps and reaches 0.97 V, then falls through 50% again at 725 ps.
X then carries two falling edges for one edge of A, and the bench reports the second.

## Settling after a code change

`benches/study/select_settling.sp` changes one select pin a lead time ahead of the 50% point of A, in every one of the 16 cases, and compares the delay with a copy held at the new code.
It is run with `signoff sim benches/study/select_settling.toml select_settling`, which extracts the same cell, and CI does not run it.
The figures below come from that run on the tree of commit 72c9fc5, whose ratrim_pdly2_1 is the balanced cell of commit 2c5a826 (PMOS legs 0.65 um, MPA 0.34 um).
The cell before the balance (run on commit cedf848) settled within 5% from 4 ns and within 1% from 6 ns at every corner; the balanced cell is slower to settle at the slow corner.
The delay counts to the last crossing of X, at a time step of at most 20 ps.

At every corner the case that stays away longest is S1 falling with S0 at 0 while A rises, the change from code 10 to code 00:

| lead (ns) | typ delay (ps) | typ change | slow delay (ps) | slow change | fast delay (ps) | fast change |
| --- | --- | --- | --- | --- | --- | --- |
| held | 758.8 | | 1359.4 | | 475.0 | |
| 0.5 | 1057.4 | +39.3% | 1670.3 | +22.9% | 670.2 | +41.1% |
| 1 | 997.8 | +31.5% | 1858.1 | +36.7% | 602.8 | +26.9% |
| 1.5 | 907.5 | +19.6% | 1747.6 | +28.6% | 543.7 | +14.5% |
| 2 | 850.0 | +12.0% | 1639.5 | +20.6% | 511.7 | +7.7% |
| 3 | 793.6 | +4.6% | 1501.7 | +10.5% | 485.7 | +2.2% |
| 4 | 772.2 | +1.8% | 1432.2 | +5.4% | 478.2 | +0.7% |
| 6 | 760.9 | +0.3% | 1378.8 | +1.4% | 475.3 | +0.1% |
| 8 | 759.1 | 0.0% | 1364.6 | +0.4% | 475.1 | 0.0% |

At leads under 2 ns other cases move further but settle sooner.
At the slow corner S1 rising with S0 at 0 before a falling A gives 1169.7 ps against 602.6 ps at 0.5 ns, and S1 falling with S0 at 0 before a falling A gives 559.8 ps against 1279.1 ps at 1 ns.

Taking every case into account, the delay stays within 5% of the held code from a lead of 3 ns (typical and fast) and 6 ns (slow), and within 1% from 6 ns (typical), 8 ns (slow) and 4 ns (fast).
A code change must therefore precede an A edge by at least 6 ns for the timing views to hold within 5% at every corner, and by 8 ns for 1%, which is 2 ns more than the architecture plan states (section Programmable legs).
No limit of the specification bounds this settling time. The datasheet of ratrim_pdly2_1 states it.
The select bench reaches only 1.6 ns ahead of A, well inside this settling time.
