# Metal2 tracks and pin access

A cell is usable in a block only if OpenROAD's detailed router can drop a Via1 onto every signal pin and leave on Metal2.
Our pins are Metal1, and every Metal2 shape the generator draws goes into the LEF as OBS, so the cell's own Metal2 decides whether a pin can be reached.

## Two track grids

Two Metal2 grids apply to a cell, and the template holds each one apart, read from its own source.

| grid | value | source | template entry | used by |
| --- | --- | --- | --- | --- |
| kit | pitch 0.48 um, offset 0 | technology LEF, LAYER Metal2 PITCH and OFFSET | `[pins]` m2_pitch, m2_offset | the router, which centres each pin's Metal1 bar on an x of this grid |
| platform | x pitch 0.42 um, offset 0 | make_tracks.tcl of the ihp-sg13g2 platform of OpenROAD-flow-scripts | `[platform_tracks]` | the pin-access test (`scripts/pin_access.tcl`) and the track count (`python -m ratrim.tracks`) |

The template check compares `[pins]` with the technology LEF and `[platform_tracks]` with make_tracks.tcl, so a value copied into the wrong table fails there.
The block's tracks are 0.42 um apart, so the seven site offsets k * 0.48 um (k = 0 to 6) lie differently on them, and the pattern repeats every 3.36 um.
The router reaches a pin off its tracks, so a pin need not sit on either grid; the kit grid only fixes where our generator puts the pin bar.

## Rule for the cell's own Metal2

At every position where a Via1 fits wholly on a signal pin's Metal1, the Metal2 pad of that via must clear every other Metal2 of the cell by M2.b (0.21 um).
Via1's Metal1 pad is 0.29 by 0.21 um in either orientation, and the kit's single-cut Via1 definitions give Metal2 pads of 0.29 by 0.20 um and 0.20 by 0.29 um.
The generator takes both Metal2 pads at every such position, so that every one of those definitions stays usable.
The via centres are found on the 5 nm grid over the pin's whole Metal1, so a position that needs two pieces of the pin is found as well.

The router keeps the rule in three places:

- an option of another net whose Metal2 comes within M2.b of the pads on a pin's fixed Metal1 is never offered;
- each option that draws a pin's Metal1 carries the pads of that Metal1, and the model excludes it together with any Metal2 piece or Metal2 trunk of another net within M2.b;
- the routed cell is checked against the pads of each pin's whole drawn Metal1, and a hit fails the build.

Internal Metal2 runs vertically where it can.
A net whose trunk is on Metal1 can reach a contact pad through a jumper: a via on the pad, a vertical Metal2 strip and a via onto the trunk, which crosses the Metal1 trunks of other nets between them.
A jumper costs a tenth of a Metal2 trunk in the router's objective, so a cell takes a horizontal Metal2 trunk only where no routing with jumpers exists.
In ratrim_pdly2_1 that is the case for m, pl and nl: with Metal2 trunks taken away from either m or pl and nl, its placement has no routing (one run of the router each, not a proof).

## Pin-access test

`tests/test_pin_access.py` runs OpenROAD on every cell of the library (views/lef) and of the generator's test library (build/variants/lef), and on three fixtures.
`scripts/pin_access.tcl` reads the platform's technology LEF, the kit's cell LEF and the cell's LEF, and places 28 instances of the cell, each between two sg13g2_inv_1: the seven site offsets against the platform's Metal2 tracks, each in the four orientations R0, MX, MY and R180, with flipped ones in flipped rows.
The left inverter drives every input pin and the right one takes every output.
Then global_route and detailed_route run with the platform's make_tracks.tcl and routing layers Metal2 to Metal5.
The detailed router names every instance pin without an access point (DRT-0073) before it stops, so one run shows every failing placement.

The test runs each cell in two modes, and both must give no DRT-0073 and no violation:

| mode | detailed_route options | what it shows |
| --- | --- | --- |
| flow | none, as the platform's flow runs | the cell routes in a block as the flow is set up |
| pin | `-via_in_pin_bottom_layer Metal1 -via_in_pin_top_layer Metal1` | each pin can be reached with a via wholly on the pin, without free Metal1 beside it |

Any other error line, a missing summary line, a non-zero exit or a run longer than the 600 s guard fails the test.
The LEF first goes through our own LEF reader, because OpenROAD accepts an inverted RECT without a word.

### Fixtures

The three fixtures are copies of the ratrim_hold_1 LEF as it was before this repair, in tests/cases/lef:

| fixture | Metal2 OBS | flow | pin |
| --- | --- | --- | --- |
| hold_1_committed | RECT 0.79 1.725 2.985 1.925, 0.19 um above the top of the Via1_XX pad at 1.535 | 14 of 28 fail (every MX and R180) | 28 of 28 fail |
| hold_1_m2b_exact | moved up to 1.745, exactly M2.b | pass, no violation | pass, no violation |
| hold_1_m2b_short | moved up to 1.740, one 5 nm step short | 14 of 28 fail | 28 of 28 fail |

Every Via1 that fits wholly on pin A has its centre at y = 1.435 um, so the OBS clears or misses the Via1_XX pad (0.29 by 0.20 um) at every position at once.

## Results

Before the repair, on the committed views and on `make variants` of the same tree (`python -m ratrim.pin_access`, failing placements out of 28):

| cell | flow | pin |
| --- | --- | --- |
| ratrim_dly_s4_1 | 28 (A) | 28 (A) |
| ratrim_hold_1 | 14 (A, MX and R180) | 28 (A) |
| ratrim_pdly2_1 | 0 | 28 (X) |
| ratrim_var_inv2 | 0 | 24 (X) |
| ratrim_var_loose_cntf, narrow_pmos, p2_n4, s8 | 28 (A) | 28 (A) |
| ratrim_var_s1 | 14 (A, R0 and MY) | 28 (A) |
| ratrim_var_s2 | 14 (A, MX and R180) | 28 (A) |
| ratrim_var_mns_gate_a, p4_n2 | 0 | 0 |

After the repair every cell of both libraries passes both modes with no violation (`tests/test_pin_access.py` in `.ci/run` on a fresh clone of commit 153509c).

Metal2 tracks over each cell that its own Metal2 blocks (`python -m ratrim.tracks views/lef/*.lef build/variants/lef/*.lef` on commit 153509c).
A track is blocked where a 0.20 um Metal2 wire on it, running the full row height, would come closer than M2.b to the cell's Metal2.
The platform grid gives the least and greatest count over the seven offsets, with the cell as drawn and mirrored.

| cell | sites | blocked of the tracks over the cell, kit grid | blocked, platform grid | before the repair, kit grid | before, platform grid |
| --- | --- | --- | --- | --- | --- |
| ratrim_dly_s4_1 | 7 | 2 of 8 | 1 to 2 of 8 to 9 | 4 | 4 |
| ratrim_hold_1 | 7 | 3 of 8 | 4 of 8 to 9 | 5 | 6 to 7 |
| ratrim_pdly2_1 | 31 | 18 of 32 | 20 of 35 to 36 | 18 | 20 |
| ratrim_var_inv2 | 11 | 9 of 12 | 11 of 12 to 13 | 9 | 10 to 11 |
| ratrim_var_loose_cntf | 8 | 2 of 9 | 2 of 9 to 10 | 7 | 7 to 8 |
| ratrim_var_mns_gate_a | 7 | 0 of 8 | 0 of 8 to 9 | 0 | 0 |
| ratrim_var_narrow_pmos | 7 | 2 of 8 | 1 to 2 of 8 to 9 | 6 | 6 to 7 |
| ratrim_var_p2_n4 | 8 | 2 of 9 | 2 of 9 to 10 | 5 | 5 |
| ratrim_var_p4_n2 | 7 | 5 of 8 | 5 to 6 of 8 to 9 | 3 | 3 to 4 |
| ratrim_var_s1 | 7 | 4 of 8 | 3 to 4 of 8 to 9 | 5 | 6 to 7 |
| ratrim_var_s2 | 7 | 3 of 8 | 4 of 8 to 9 | 5 | 6 to 7 |
| ratrim_var_s8 | 10 | 1 of 11 | 1 to 2 of 11 to 12 | 4 | 4 |

The widths of four variants changed with the repair, so their counts before and after are over different widths.
ratrim_dly_s4_1 and ratrim_hold_1 now hold vertical Metal2 only (one jumper on VDD, and jumpers on VDD and m).
ratrim_pdly2_1 keeps its Metal2 trunks, which now clear pin X.
ratrim_var_p4_n2 blocks more tracks than before: its VDD trunk stays on Metal2 and now runs 1.72 um along the lowest channel track, clear of the pins, where it ran 0.90 um before.

### With the switches at the row ends

Since the switches stand at a row end (note on the input load), the starved node no longer crosses the cell, and ratrim_dly_s4_1, ratrim_hold_1 and most variants route in Metal1 alone.
Counts from `python -m ratrim.tracks views/lef/*.lef build/variants/lef/*.lef` on commit 96a3684:

| cell | sites | blocked of the tracks over the cell, kit grid | blocked, platform grid |
| --- | --- | --- | --- |
| ratrim_dly_s4_1 | 8 | 0 of 9 | 0 of 9 to 10 |
| ratrim_hold_1 | 7 | 0 of 8 | 0 of 8 to 9 |
| ratrim_pdly2_1 | 31 | 18 of 32 | 20 of 35 to 36 |
| ratrim_var_inv2 | 10 | 5 of 11 | 6 to 7 of 11 to 12 |
| ratrim_var_loose_cntf | 8 | 0 of 9 | 0 of 9 to 10 |
| ratrim_var_mns_gate_a | 8 | 0 of 9 | 0 of 9 to 10 |
| ratrim_var_narrow_pmos | 8 | 0 of 9 | 0 of 9 to 10 |
| ratrim_var_p2_n4 | 8 | 0 of 9 | 0 of 9 to 10 |
| ratrim_var_p4_n2 | 8 | 0 of 9 | 0 of 9 to 10 |
| ratrim_var_s1 | 7 | 3 of 8 | 3 to 4 of 8 to 9 |
| ratrim_var_s2 | 7 | 0 of 8 | 0 of 8 to 9 |
| ratrim_var_s8 | 10 | 4 of 11 | 4 to 5 of 11 to 12 |

ratrim_pdly2_1 is drawn as before.

## Where the measurements differ from the issue

- With the platform's own settings and the cell in an R0 row, the old ratrim_hold_1 routed at all seven offsets, because the router set its Via1 partly below pin A, clear of the strap. It failed in flipped rows (MX, R180) and whenever the via had to sit on the pin. The report of 7 of 7 failures matches those cases.
- The old ratrim_dly_s4_1 failed at all seven offsets in every orientation and both modes here, against 6 of 7 in the report.
- The old ratrim_pdly2_1, reported to route at every offset, failed in pin mode at every placement: its m trunk on Metal2 lay 0.19 um from the Via1 pads on X.
- Keeping Metal2 clear of the pads widens four cells of the generator's test library (doc/recipe_variants.md).
