# Hold study on the skew-shift block

The test block `block/skew_shift` is a shift register of eight lanes.
Four stages are clocked by `clk` and four by `clk` after a planted chain of four sg13g2_buf_1, so the eight paths from the last early stage into the first late stage violate hold.
Each ratrim cell is instantiated by name between the first two early stages of one lane, where hold has slack to spare, and ratrim_pdly2_1 takes its code from a register that loads once after reset.
The clock period is 5 ns.
One Yosys netlist is placed and routed in four variants with OpenROAD-flow-scripts (OR_SEED 7), which differ only in the cells that the one hold repair may insert.

We read every figure below off `make block` on the tree of commit 2c5a826, with four variants at a time.
The table is `build/block/hold_study.md` as `python -m ratrim.hold_study run` writes it from that run's routed variants.
OpenSTA times each routed netlist with its OpenRCX parasitics and the flow's kit Liberty beside ours at each corner.

| variant | hold WNS typ / slow / fast, ns | hold TNS fast, ns | setup WNS slow, ns | inserted | area, um2 | internal / switching power, uW | energy per cycle, fJ | recovered WNS / TNS, ps | um2/ps | fJ/ps | setup cost, ps | least skew kept |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| none | -0.286 / -0.460 / -0.193 | -1.513 | +2.540 | 0 (none) | 0.0 | 0.0 / 0.0 | 0 | 0 / 0 | n/a | n/a | 0 | 188% |
| kit | +0.087 / +0.140 / +0.058 | +0.000 | +2.535 | 12 (sg13g2_dlygate4sd3_1) | 196.0 | 32.3 / 3.4 | 178 | 250 / 1513 | 0.130 | 0.118 | 5 | 186% |
| ratrim_hold | +0.191 / +0.300 / +0.127 | +0.000 | +2.538 | 16 (ratrim_hold_1) | 203.2 | 22.1 / 4.3 | 132 | 320 / 1513 | 0.134 | 0.087 | 2 | 186% |
| ratrim | +0.191 / +0.300 / +0.127 | +0.000 | +2.541 | 8 (ratrim_dly_s4_1) | 116.1 | 18.2 / 2.1 | 101 | 320 / 1513 | 0.077 | 0.067 | -1 | 186% |

The recovered slack is taken at the fast corner against the variant without repair, as worst slack and as total negative slack.
Area and energy per ps are per ps of total negative slack recovered, because a single worst path says little when most paths were repaired.
Power is that of the inserted cells at the fast corner, with every input toggling once in two cycles, and energy per cycle is their internal and switching power times the period.
Setup cost is the loss of worst setup slack at the slow corner.

Every variant with a hold repair meets hold at every corner, and the none variant fails it, as the plan expects.
Both ratrim variants repair all eight crossing paths with more margin than the kit's delay gate (+0.127 ns against +0.058 ns at the fast corner) and at 74% and 57% of the kit's energy per cycle. ratrim_hold takes 203.2 um2 for its 16 cells against 196.0 um2 for the kit's 12, and ratrim 116.1 um2.
The kit variant differs from the run of commit 12f8d1d (16 gates, +0.124 ns), because the instantiated ratrim cells changed size and the placement of the whole block moved with them. The run on the tree of commit 96a3684 (0.38 um switch, 1.01 um unit PMOS source) gave the same counts in the ratrim variants and 13 gates in the kit variant.
Sign-off's routed check reads the ratrim_hold variant, which holds every row cell and passes DRC and LVS.

## Input load and the hold repair

OpenROAD's hold repair places a buffer halfway between driver and load and takes it back when the driver's slew rises by more than 20% (or setup gets worse past its margin).
Where two flip-flops sit close together, the new load on Q is mostly the buffer's input pin.
In the run of commit 12f8d1d, A of ratrim_hold_1 was 2.60 fF and A of ratrim_dly_s4_1 2.52 fF at the fast corner, against 1.59 fF on A of sg13g2_dlygate4sd3_1, and both ratrim variants left lanes 1 and 2 unrepaired, where the probe below gave slew ratios of 1.28 and 1.23 for ratrim_hold_1.
With the narrower switches at the row ends, A is 1.46 fF in both cells (note on the input load).

`scripts/hold_slew_probe.tcl` inserts one cell on each crossing path of the none variant's CTS database, at the midpoint the repair uses, with placement parasitics, and prints the driver's slew before and after.
The drivers are the Q pins of `early[3][LANE]`, the slow and fast Liberty are the platform's kit files with ours, and the run is on the tree of commit 2c5a826:

| lane | Q slew before, ns | after ratrim_hold_1 | after ratrim_dly_s4_1 | after sg13g2_dlygate4sd3_1 |
| --- | --- | --- | --- | --- |
| 0 | 0.0407 | 0.90 | 0.87 | 0.89 |
| 1 | 0.0433 | 0.79 | 0.82 | 0.81 |
| 2 | 0.0295 | 1.06 | 1.03 | 1.06 |
| 3 | 0.0406 | 0.82 | 0.84 | 0.83 |
| 4 | 0.0295 | 1.06 | 1.03 | 1.06 |
| 5 | 0.0304 | 1.05 | 1.01 | 1.04 |
| 6 | 0.0457 | 0.87 | 0.85 | 0.87 |
| 7 | 0.0401 | 0.80 | 0.83 | 0.82 |

The columns after the first give the ratio of the slew after to the slew before.
The lanes are numbered afresh by this run's placement, so they do not match the lanes of commit 12f8d1d.
Every ratio stays under 1.20. ratrim_hold_1 raises the slew as much as the kit's gate, to within 0.01, although its A is 0.14 fF lighter. The probe reports only the total, so the share of the wire to each cell's pin is not known.

OpenROAD 26Q2 has a second fault in the same code.
A taken-back insertion sets its count of inserted buffers to zero, so in the run of commit 12f8d1d the log's Buffers column stayed at 0 and no RSZ-0032 line was written although the ratrim_hold variant inserted 12 cells, and the repair stops once a pass ends with a count no greater than at its start.
We read this behaviour in OpenROAD's public RepairHold source and saw its symptoms in both ratrim variants' CTS logs of that run. In the run of commit 2c5a826 the log of the ratrim_hold variant reports 16 inserted buffers, the count in its database.
In the run of commit 12f8d1d it did not change the result, because the repair had stopped with only lanes 1 and 2 left.
The study therefore counts inserted cells from the database and the routed netlist and never from the log.

## Hold-repair sequence

| step | what runs | cells it may insert |
| --- | --- | --- |
| floorplan | dont_touch on the planted buffers and the instantiated cells | |
| placement and port buffering | the flow's own repair | kit cells, every ratrim cell dont_use |
| CTS | dont_touch lifted from those instances, then `clock_tree_synthesis -sink_clustering_enable -repair_clock_nets -no_insertion_delay` | clock buffers |
| after CTS | dont_touch back, the flow's repair call (setup, and hold with a margin of -100 ns, so no hold path) | setup repair only |
| after CTS | one `repair_timing -hold` with the variant's set and every other buffer dont_use, buffer pruning off for this call, then detailed placement | the allowed set, each cell kept dont_touch afterwards |
| after global routing | the flow's repair calls, as after CTS | setup repair only |
| final report | dont_touch lifted from every instance | |

The flow's cts.tcl runs its repair right after CTS and before any hook, so `SKIP_CTS_REPAIR_TIMING` skips it and the post-CTS hook makes the same call once dont_touch is back.
The flow's final report connects every instance to the supply nets, but not a dont_touch one, and sign-off's LVS of the block found the supply pins of all kept and inserted cells open until the last hook lifted dont_touch.
The hold repair runs after CTS with placement parasitics.
In a trial with the same repair in a post-global-route hook instead (on the tree of commit b10faa6, not committed), the kit's gate left one of the eight paths unrepaired as well, while after CTS it repairs all eight.

The study checks the sequence on every variant.
Outside the one repair no log line may report hold violations found or hold buffers inserted, and every flow repair call that is not setup-only must report no hold violation (RSZ-0033).
Every instance named hold<N> in the routed netlist must be in the record that the one repair writes, every recorded cell must match the variant's set, and every ratrim cell must be either kept or recorded.
`tests/test_hold_study.py` covers these checks, and `tests/test_block.py` reads the flow's resolved Liberty lists and the snippet's settings through `make print-VAR`.

## Clock tree and skew

With the flow's own CTS arguments on the none variant's placed database, `clock_tree_synthesis` stopped with ODB-0370 on the dont_touch planted buffers, and with dont_touch lifted it inserted four delay buffers (CTS-0036) to balance the late half (a one-off run, not repeated in CI).
With `-no_insertion_delay` no variant logs CTS-0036.

The study divides the skew that hold sees on each crossing path (capture clock arrival minus launch clock arrival) by the planted chain's delay on the same path.
All four variants keep 189% to 190% at every corner, more than the chain itself, because the tree that CTS built after the chain adds its own latency to the late half and nothing balances it.
A hand reading of the full clock report of lane 1 in the kit variant at the fast corner gives a launch arrival of 0.1398 ns and a capture arrival of 0.4673 ns, and the chain runs from 0.1418 ns at its input to 0.3145 ns at the output of the last planted buffer, so 0.3275 ns of skew over 0.1727 ns of chain is 190%.

## Pulse width at A

A starved cell whose A switches again before its starved node has settled answers faster than its settled delay (Shortest interval between input edges), so a block must never give A of a ratrim cell a shorter pulse than the cell allows.
Our Liberty gives that limit on pin A of every cell as `min_pulse_width_high` and `min_pulse_width_low`, in ns, at each corner.
The study fails a routed variant where A of any ratrim instance can switch sooner than the larger of the two.

- The shortest interval between A edges is the clock period less the spread of arrivals at A, from the greatest max arrival to the least min arrival over rise and fall.
- OpenSTA gives the four arrivals as the pin properties `arrival_max_rise`, `arrival_max_fall`, `arrival_min_rise` and `arrival_min_fall`, in the same run as the hold and setup reports.
- The margin is that interval less the larger width. The study reports the least margin of each variant and corner with its instance, and a negative margin fails under `hold_study:VARIANT:pulse_width`.
- The study fails at once, naming cell, corner and attribute, when a placed ratrim cell has no width in our Liberty or a width that is not a positive number. It also fails at once when OpenSTA prints no arrival line for a ratrim instance of the routed netlist, or an arrival of INF, which it gives a pin that no path reaches.

Note that `get_property` of an arrival in OpenSTA 3.1.0 ends in a segmentation fault when no timing report has run before it, so the study script reads the arrivals after its reports.
The script also fails on a block with more than one clock, because the interval takes the period of the one clock.

`python -m ratrim.hold_study run` on the routed variants of `make block` on commit 2c5a826, with the Liberty of commit 54e552b, whose widths the characteriser wrote, gives these least margins:

| variant | least margin typ / slow / fast, ns | instance | width typ / slow / fast, ns |
| --- | --- | --- | --- |
| none | +1.197 / -0.602 / +2.100 | keep_pdly | 3.800 / 5.600 / 2.900 |
| kit | +1.197 / -0.602 / +2.100 | keep_pdly | 3.800 / 5.600 / 2.900 |
| ratrim_hold | +1.197 / -0.602 / +2.100 | keep_pdly | 3.800 / 5.600 / 2.900 |
| ratrim | +1.197 / -0.602 / +2.100 | keep_pdly | 3.800 / 5.600 / 2.900 |

The low pulse of ratrim_pdly2_1 at code 00 needs 5.6 ns at the slow corner (Shortest interval between input edges), more than the 5 ns clock of the block, so every variant fails at the slow corner and stands in the pending list as `hold_study:VARIANT:pulse_width`.

Before the characteriser wrote the widths, a trial with 1.45 ns (typical), 2.10 ns (slow) and 1.10 ns (fast) on both levels of every cell, the pulse bench's figures of ratrim_dly_s4_1 in sign-off of commit 2c5a826, gave least margins of +2.893 to +3.900 ns at hold42, hold44 and keep_dly (working tree of commit 5e130a1).

Every A in the block is driven by a register, directly or through one more hold cell, and each single-corner run gives equal min and max arrivals.
The spread is therefore only the difference between the rise and fall arrival, at most 36 ps, and the margin is close to the period less the width.

In a hand reading of the trial's least margin of the ratrim_hold variant at the typical corner, `report_arrival hold42/A` gives 0.640205 ns rising and 0.676072 ns falling, min and max alike, and `report_checks` through hold42/A shows the same arrivals on the rising and the falling path from `early[3][4]` through hold50.
The interval is 5 ns less 0.035867 ns, or 4.964 ns, and less 1.45 ns it leaves 3.514 ns, as the study reports.

## Hand checks

These were made on the run of commit 12f8d1d and not repeated.

- Inserted area: `tests/test_block.py` counts the hold<N> instances of the routed netlists and multiplies each by its Liberty area; the kit variant's 16 sg13g2_dlygate4sd3_1 give 261.3 um2, as the study reports.
- Switching power: hold51 of the kit variant drives 5.35 fF (1.60 fF of pin, 3.74 fF of wire) at 1e8 transitions per second and 1.32 V, and 0.5 x 5.35 fF x 1.32 V x 1.32 V x 1e8/s is 0.466 uW, against 0.4663 uW from OpenSTA.
- Internal power: the Liberty gives sg13g2_dlygate4sd3_1 about 0.0269 pJ per transition at the fast corner at small slew and load, and 1e8 transitions per second make 2.69 uW, against 2.6914 uW from OpenSTA.

Per inserted cell, sg13g2_dlygate4sd3_1 took 14.7 fJ per cycle and ratrim_hold_1 8.2 fJ in that run, at this activity and the fast corner. In the run of commit 2c5a826 they take 14.8 and 8.3 fJ.
