# Hold study on the skew-shift block

The test block `block/skew_shift` is a shift register of eight lanes.
Four stages are clocked by `clk` and four by `clk` after a planted chain of four sg13g2_buf_1, so the eight paths from the last early stage into the first late stage violate hold.
Each ratrim cell is instantiated by name between the first two early stages of one lane, where hold has slack to spare, and ratrim_pdly2_1 takes its code from a register that loads once after reset.
The clock period is 5 ns.
One Yosys netlist is placed and routed in four variants with OpenROAD-flow-scripts (OR_SEED 7), which differ only in the cells that the one hold repair may insert.

We read every figure below off `make block` on the tree of commit 12f8d1d, on cores 2 to 7 with four variants at a time.
The table is `build/block/hold_study.md` as `python -m ratrim.hold_study run` writes it from that run's routed variants, with the power columns of the current study.
OpenSTA times each routed netlist with its OpenRCX parasitics and the flow's kit Liberty beside ours at each corner.

| variant | hold WNS typ / slow / fast, ns | hold TNS fast, ns | setup WNS slow, ns | inserted | area, um2 | internal / switching power, uW | energy per cycle, fJ | recovered WNS / TNS, ps | um2/ps | fJ/ps | setup cost, ps | least skew kept |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| none | -0.289 / -0.464 / -0.195 | -1.538 | +2.539 | 0 (none) | 0.0 | 0.0 / 0.0 | 0 | 0 / 0 | n/a | n/a | 0 | 189% |
| kit | +0.188 / +0.297 / +0.124 | +0.000 | +2.531 | 16 (sg13g2_dlygate4sd3_1) | 261.3 | 43.0 / 4.1 | 235 | 319 / 1538 | 0.170 | 0.153 | 8 | 189% |
| ratrim_hold | -0.294 / -0.471 / -0.197 | -0.391 | +2.532 | 12 (ratrim_hold_1) | 152.4 | 16.4 / 3.3 | 99 | -3 / 1147 | 0.133 | 0.086 | 7 | 189% |
| ratrim | -0.290 / -0.466 / -0.195 | -0.387 | +2.538 | 6 (ratrim_dly_s4_1) | 76.2 | 13.0 / 1.3 | 71 | -1 / 1151 | 0.066 | 0.062 | 1 | 189% |

The recovered slack is taken at the fast corner against the variant without repair, as worst slack and as total negative slack.
Area and energy per ps are per ps of total negative slack recovered, because a single worst path says little when most paths were repaired.
Power is that of the inserted cells at the fast corner, with every input toggling once in two cycles, and energy per cycle is their internal and switching power times the period.
Setup cost is the loss of worst setup slack at the slow corner.

Only the kit variant meets hold.
The two ratrim variants leave lanes 1 and 2 unrepaired, and their per-ps figures therefore cover six of the eight paths.
Both misses stand in `signoff/pending` as `hold_study:ratrim_hold:hold` and `hold_study:ratrim:hold`.
Sign-off's routed check reads the ratrim_hold variant, which holds every row cell and passes DRC and LVS; the ratrim variant misses hold on the same paths and is no better a choice.

## Why the ratrim variants miss hold

OpenROAD's hold repair places a buffer halfway between driver and load and takes it back when the driver's slew rises by more than 20% (or setup gets worse past its margin).
On lanes 1 and 2 the two flip-flops sit close together, so the new load on Q is mostly the buffer's input pin.
A of ratrim_hold_1 is 2.60 fF and A of ratrim_dly_s4_1 2.52 fF at the fast corner, against 1.59 fF on A of sg13g2_dlygate4sd3_1 and 1.50 fF on D of sg13g2_dfrbpq_1 in the flow's Liberty.

`scripts/hold_slew_probe.tcl` inserts one cell on each crossing path of the none variant's CTS database, at the midpoint the repair uses, with placement parasitics, and prints the driver's slew before and after (run on the tree of commit 12f8d1d):

| lane | Q slew before, ns | after ratrim_hold_1 | after ratrim_dly_s4_1 | after sg13g2_dlygate4sd3_1 |
| --- | --- | --- | --- | --- |
| 0 | 0.0453 | 0.95 | 0.94 | 0.85 |
| 1 | 0.0295 | 1.28 | 1.26 | 1.06 |
| 2 | 0.0318 | 1.23 | 1.21 | 1.03 |
| 3 | 0.0355 | 1.07 | 1.06 | 0.88 |
| 4 | 0.0344 | 1.04 | 1.02 | 0.86 |
| 5 | 0.0347 | 1.09 | 1.08 | 0.89 |
| 6 | 0.0406 | 1.00 | 0.99 | 0.83 |
| 7 | 0.0347 | 1.09 | 1.08 | 0.89 |

The columns after the first give the ratio of the slew after to the slew before.
Lanes 1 and 2 are exactly the two that both ratrim variants leave unrepaired, and the kit's delay gate stays under 1.20 on every lane.
By linear interpolation between the kit's gate and ratrim_hold_1 on lane 1, A would have to stay under about 2.2 fF for this block.
Most of the load on A is the PMOS switch, 1.01 um wide by the rule table (0.131 of 0.170 um2 of gate), so the fix is a narrower switch in the cells, which changes every cell's delay and is not part of this study (`finding:hold_1_input_cap` in the pending list).

OpenROAD 26Q2 has a second fault in the same code.
A taken-back insertion sets its count of inserted buffers to zero, so the log's Buffers column stays at 0 and no RSZ-0032 line is written although the ratrim_hold variant inserted 12 cells, and the repair stops once a pass ends with a count no greater than at its start.
We read this behaviour in OpenROAD's public RepairHold source and see its symptoms in both ratrim variants' CTS logs.
Here it did not change the result, because the repair had stopped with only lanes 1 and 2 left.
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

## Hand checks

- Inserted area: `tests/test_block.py` counts the hold<N> instances of the routed netlists and multiplies each by its Liberty area; the kit variant's 16 sg13g2_dlygate4sd3_1 give 261.3 um2, as the study reports.
- Switching power: hold51 of the kit variant drives 5.35 fF (1.60 fF of pin, 3.74 fF of wire) at 1e8 transitions per second and 1.32 V, and 0.5 x 5.35 fF x 1.32 V x 1.32 V x 1e8/s is 0.466 uW, against 0.4663 uW from OpenSTA.
- Internal power: the Liberty gives sg13g2_dlygate4sd3_1 about 0.0269 pJ per transition at the fast corner at small slew and load, and 1e8 transitions per second make 2.69 uW, against 2.6914 uW from OpenSTA.

Per inserted cell, sg13g2_dlygate4sd3_1 takes 14.7 fJ per cycle and ratrim_hold_1 8.2 fJ, at this activity and the fast corner.
