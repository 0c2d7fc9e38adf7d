# Shortest interval between input edges

A starved stage needs time to settle after an input edge.
Node m and node pa (between the PMOS switch and its source) are still moving for some time after X has switched, so an A edge that arrives too soon after the previous one meets a stage that is not at rest, and the cell answers faster than its settled delay.
Static timing uses the settled delay, so a pulse shorter than the settling time can be cut short or lost while timing still passes.
The second review of the plan pointed this out, and the starved-stage study confirmed it at schematic level (section Short data pulses of the study note).

## Bench

`benches/pulse.sp` holds two copies of ratrim_dly_s4_1 with a 0.1 ns input ramp and a 10 fF load each.
A of the first copy rises after a long low and falls again after an interval T, measured between the 50% points of the two edges.
A of the second copy was high from the start and falls at the same instant, which gives the settled fall delay in the same run.
The control loop starts at T = 5 ns and narrows T in steps of 200 ps until the fall delay of the first copy leaves 5% of the settled one, then steps down again in 50 ps from the last T that held.
The figure is the last T that held, so it is exact to 50 ps.
If even the widest pulse fails, the bench prints no figure and the row fails.

The sign-off row dly_s4_settle reads the figure at every corner on the extracted netlist.
It is a stretch row, printed and gating nothing, because the specification has no limit for it yet.

## Results

The pulse bench of `signoff run signoff/ratrim.toml` on commit 75524af, extracted netlist from `signoff extract`:

| corner | settled fall delay (ps) | shortest interval (ps) | interval over settled delay |
| --- | --- | --- | --- |
| typ_1p20V_25C | 575.4 | 1250 | 2.2 |
| slow_1p08V_125C | 858.2 | 1850 | 2.2 |
| fast_1p32V_m40C | 410.2 | 950 | 2.3 |

An A edge must follow the previous one by at least 2.3 times the settled fall delay for that delay to hold within 5%.

## Second simulation

The same bench on the schematic (`signoff sim signoff/ratrim.toml pulse --corner slow_1p08V_125C --schematic`, run on the tree of commit 3125a46) gave a settled fall delay of 865.7 ps and a shortest interval of 2050 ps.
The study's own sweep of the same schematic gives 865.3 ps, and its fall delay crosses 95% of the settled value between T = 2027 ps (0.950) and T = 2074 ps (0.952), so the two benches agree to within one step.
The extracted cell settles sooner (1850 ps) than the schematic, because the schematic counts the shared diffusion of node pa in full on both devices and so gives pa more capacitance than the drawn cell has.

## Open

Neither the Liberty files nor the block flow use this figure yet.
The plan's fix is to publish the shortest interval for every cell and corner in the datasheet and to fail a block where A can switch sooner; both wait for the characteriser and the block.
