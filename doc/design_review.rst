Design review table
===================

Each finding below comes from the design review of the plan, held before any layout was drawn, and each one changed the plan or the locked limits.
This table tracks every finding through the project: the failing case, how bad it is, what was done about it, and the test or run that covers it now.
A row whose test does not exist yet says so, and the missing work stands in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR-1
     - A source on the rail side of the switch lets the diffusion between source and switch flood the starved node, so delay does not follow W/L (fast corner 107 to 154 ps over weights 1/1 to 1/8, and the 1/8 fall was faster than 1/4).
       With length-scaled legs, codes 01 and 10 of ratrim_pdly2_1 came within 4 ps of each other.
     - high
     - Single-source cells put the source between switch and starved node and weight it by length.
       Programmable legs stay on the rail side, share one length and take their weight by width or count.
     - The starved-stage study at three corners (``make study``, note ``doc/starved_study.md``) takes every size from the rule table and the recipes, with the 0.36 um PMOS switch, the 1.12 um unit PMOS source, the 0.65 um PMOS legs and 0.34 um MPA of ratrim_pdly2_1 and its 0.30 by 2.40 um capacitor on m.
       On the tree of commit 7abdc51 it shows each ladder step at least 1.475 times slower, rise and fall, at every corner, and a least code step of 26.5 ps (fall, codes 10 to 11, fast_1p32V_m40C), so both rules pass at schematic level.
       The first runs chose the capacitor on m themselves (2.40 um, least step 14.4 ps, and 1.2 um on commit 2c5a826 with the balanced legs of DR-23), and the study now chooses no size.
       The extracted cells run in the same benches and give 1.880 to 2.012 for the step from ratrim_hold_1 to ratrim_dly_s4_1 and a least code step of 28.8 ps.
       The output transition at the largest characterised load stays within 2.5074 ns for every rung and code except ratrim_hold_1 and ratrim_dly_s4_1 at the slow corner at their own max_capacitance, 2.5103 and 2.5163 ns in the schematic against 2.5046 and 2.5032 ns extracted. That load is found on the extracted cell, so the note lists both figures and the study does not fail on them.
       ``tests/test_study.py`` covers a ladder step of 1.2999 and 1.3001, a code step of 7.99 and 8 ps, a transition 0.1 ps past 2.5074 ns, a schematic breach that the extracted cell does or does not share, missing and garbled measures and Liberty entries, and the match between each bench cell and its hand-written CDL.
       On the extracted cells the delay and steps benches (``signoff run signoff/ratrim.toml --only spec`` on the working tree of commit 93a43ed) give a ladder ratio of 1.877 to 1.895 (row dly_s4_ladder) and a least step of 28.847 ps (fast_1p32V_m40C, row pdly2_step), within 0.2% of the study's extracted figures.
   * - DR-2
     - Clock tree synthesis removes the planted skew of the test block (CTS-0036 buffers), or stops with ODB-0370 when the planted buffers are dont_touch.
     - high
     - CTS_ARGS with -no_insertion_delay, and dont_touch lifted before CTS and restored after it (``block/ratrim.mk``).
     - The hold study (``make block`` on commit 12f8d1d, note ``doc/hold_study.md``) finds no CTS-0036 in any variant and 189% to 190% of the planted chain's delay as skew on every crossing path at every corner; it fails on CTS-0036 or under 80%.
       With the flow's own CTS arguments on the same placed block, CTS stopped with ODB-0370 on the dont_touch planted buffers and, with dont_touch lifted, inserted four delay buffers (CTS-0036), a one-off run.
       ``tests/test_hold_study.py`` covers the skew ratio just under and just over 80% and the CTS-0036 check.
   * - DR-3
     - Hold repair picks one buffer type for the whole block, so the routed block would lack the other ratrim cells.
     - high
     - Every ratrim cell is instantiated by name in the block RTL on paths with hold slack to spare.
     - ``signoff run signoff/ratrim.toml`` on commit 12f8d1d passes routed (5 of 5) on the ratrim_hold variant, which uses all three row cells as drawn and passes DRC and LVS.
       ``tests/test_block.py`` checks that the routed netlist of that variant holds every row cell.
   * - DR-4
     - The two devices on the NMOS starving net of ratrim_dly_s4_1 abut and share Activ, so the net has no wire and a routing patch cannot cut it.
     - high
     - The fault patch breaks the net where the drawing step draws it, in the shared Activ.
       In the build of commit 75524af MNS and MNA do share the diffusion na, with no contact on it.
     - ``tests/faults/dly_s4_starve_cut.patch`` cuts a slit through the shared Activ, and sign-off plants it as a fault that lvs must catch (``signoff run signoff/ratrim.toml``).
       ``tests/test_faults.py`` applies it to a copy, rebuilds ratrim_dly_s4_1 and fails if the GDS is unchanged. The patch stops the build if the two devices no longer share Activ or na gains a contact.
   * - DR-5
     - The first absolute delay limits were met by plain buffers (sg13g2_buf_1 66 to 78 ps at the fast corner).
     - medium
     - Delay rows are relative to sg13g2_buf_1 and to the neighbouring ladder cell in the same run.
     - ``benches/delay.sp`` runs sg13g2_buf_1, ratrim_hold_1, ratrim_dly_s4_1 and ratrim_pdly2_1 side by side, and ``tests/test_benches.py`` checks its least picks with stub cells, rise and fall each the smaller in turn.
       On the extracted cells (``signoff run signoff/ratrim.toml`` on commit 75524af, spec table) ratrim_hold_1 adds 128.67 to 288.16 ps over the buffer and ratrim_dly_s4_1 is 1.852 to 1.959 times ratrim_hold_1 at the three corners; with the narrower switches (commit 2c5a826) the figures are 137.75 to 373.90 ps and 1.877 to 1.895.
       ``tests/faults/hold_1_unstarved.patch`` puts both sources at 0.13 um in the recipe and the CDL. Sign-off plants it with ``fails = "spec:hold_1_added"``, its LVS still passes, and the row falls to 16.36 to 50.10 ps, under the limit at two of the three corners (faults check of the same run).
       Since the PMOS switch is narrow (DR-20) the switch alone slows the unstarved stack: in ``signoff run signoff/ratrim.toml`` on commit 96a3684 (0.38 um switch) the fault added 44.35, 68.71 and 122.64 ps at the fast, typical and slow corners, and on commit 2c5a826 (0.36 um switch, 1.12 um unit PMOS) 45.94, 71.16 and 127.05 ps, over the 40 ps limit at all three, while the cell as drawn adds 137.75 to 373.90 ps.
       The specification's 40 ps therefore no longer catches the fault, which stands in ``signoff/pending`` as a listed miss (``ratrim:faults:hold_1_unstarved``, ``finding:hold_1_added_bound``) until the locked limit changes.
       The project's own row hold_1_starved (at least 80 ps on the same figure) lies between the two at the fast corner, and a second fault entry plants the same patch against it: in ``signoff run signoff/ratrim.toml --only spec,faults`` on the tree committed as b9211f6 the drawn cell passes it with 137.75 ps and the planted cell fails it with 45.94 ps.
   * - DR-6
     - Release 2 overran 60 minutes of CI on two cores.
     - high
     - One ngspice run holds an instance per load, release 2 gets its own configuration without faults, and the budget is held from measured stage times.
     - ``.ci/run`` prints each stage's wall time, and the README's build notes hold a whole run on two cores: 2026 s on a fresh clone of 55fdb5b, within the 50 minutes of this row; the pin-access test alone took 81 s on a fresh clone of 153509c.
       Each characterisation run holds an instance of the cell for every load and select code, and ``make lib`` prints the wall time and ngspice time of every corner.
       Release 1 characterised in 246 s on two cores in the characterise stage of ``.ci/run`` on a fresh clone of df34ec1, and in 317 and 337 s with the shortest A pulses on fresh clones of bc5e693 and 55fdb5b, over its 5 minutes (``plan:char:budget`` in the pending list, note ``doc/characterisation.md``).
       A run of the four codes of ratrim_pdly2_1 takes up to 12 s at the slow corner, against the plan's 1.0 to 1.5 s for a run of the whole grid, so the cost of release 2 must be measured again before its budget is set.
   * - DR-7
     - Output slew leaves the kit's slew index (2.5074 ns) at the largest load at the slow corner.
     - medium
     - max_capacitance on X is set where the slow-corner slew reaches 2.5074 ns, and the load index stops there.
     - ``python -m ratrim.characterise`` sets max_capacitance from a slow-corner sweep of nine loads at the smallest and the largest input slew and stops where any table's transition passes 2.5074 ns. The smallest slew joined the sweep when the balanced ratrim_pdly2_1 (DR-23) passed 2.5074 ns at 0.3294 ns input slew with the max_capacitance of the largest slew alone; the Liberty of commit 2c5a826 gives it 0.360 pF.
       ``tests/test_characterise.py`` fails a transition just past the index and a crossing just past it, and a deck written apart from the characteriser finds the slow transition at the committed max_capacitance of ratrim_hold_1 within 3% under 2.5074 ns.
       The drawn 0.74/1.12 um output inverter gives max_capacitance of 0.370 to 0.399 pF in the Liberty of commit 75524af, above the kit's 0.3 pF.
   * - DR-8
     - A select edge inside the A transition moves the delay of ratrim_pdly2_1 outside the range of every code.
     - medium
     - A select bench sweeps select edges across the A transition at every corner, the datasheet states the worst excursion and how long before an A edge a code must be set, and the block loads its codes once after reset.
     - ``benches/select.sp`` sweeps one select pin across the A transition in all 16 cases (pin, direction, level of the other pin, edge of A) at 13 offsets from -1.6 to +1.6 ns.
       Sign-off prints the worst excursion at every corner (stretch row pdly2_select_excursion): 431.41 to 689.13 ps on the extracted 31-site cell, S1 rising with S0 at 0, 200 ps after a falling A (``signoff run signoff/ratrim.toml`` on commit 75524af, spec table).
       The review's 11 ps came from a select edge 17 ps after A; the drawn cell's schematic in the same bench gave 444 ps at the fast corner on the tree of commit 3125a46, so the placement of the edge matters more than extraction (note ``doc/select_bench.md``).
       ``tests/test_benches.py`` checks the bench's worst-case picks and its refusals with stub cells.
       A study on the extracted cell (``signoff sim benches/study/select_settling.toml select_settling`` on the tree of commit 72c9fc5, the balanced cell of DR-23) shows that a code change must precede an A edge by 6 ns (8 ns for 1%) for the timing views to hold within 5% at every corner, 2 ns more than before the balance (commit cedf848); the slow corner sets both (note ``doc/select_bench.md``, section Settling after a code change).
       No limit of the specification bounds this settling time. The datasheet of ratrim_pdly2_1 states the worst excursion of each corner from the sign-off run that it names, the lead time of each corner from the study, and that codes change only while A is quiet.
       The test block takes the code of ratrim_pdly2_1 from a register that loads on the first ``cfg_load`` after reset and then holds, and ``tests/test_block.py`` simulates the RTL in Icarus with three loads in a row and sees the first code stay.
   * - DR-9
     - The plan claimed less area per ps than the kit's delay gates without evidence.
     - medium
     - The claim is dropped, and area per ps of fast-corner delay is reported for every cell.
     - The datasheets (``doc/datasheets``, ``make datasheets`` from the views of commit bc5e693 and ``signoff run signoff/ratrim.toml`` in ``.ci/run`` on a fresh clone of commit 55fdb5b) give the area per ps of fast-corner delay, at 0.0966 ns and 23.4 fF on the greater edge: 0.0444 um2/ps for ratrim_hold_1 against 0.0913 for sg13g2_dlygate4sd1_1, 0.0275 for ratrim_dly_s4_1 against 0.0487 for sg13g2_dlygate4sd3_1, and 0.0847 to 0.1938 over the codes of ratrim_pdly2_1. ``tests/test_datasheet.py`` checks the area per ps and one delay against a hand reading of the Liberty, and ``make check`` makes the datasheets again after sign-off and fails where a file differs from the committed one.
       Before the datasheets, the study gave the schematic figures for a first comparison: ratrim_dly_s4_1 is drawn in 12.70 um2 (7 sites, area figure of the sign-off of commit 75524af) against 16.33 um2 for sg13g2_dlygate4sd3_1, with 386 and 419 ps of fast-corner rise and fall delay against 271 and 277 ps.
       ratrim_hold_1 is drawn in 12.70 um2 (7 sites), under its goal of 14.5152 um2, and ratrim_pdly2_1 in 56.25 um2 (31 sites).
       On the extracted cells the delay bench at the fast corner (``signoff run signoff/ratrim.toml`` on commit 75524af, 0.1 ns ramp, 10 fF) gives 377 and 410 ps for ratrim_dly_s4_1, 204 and 193 ps for ratrim_hold_1, and 505 and 299 ps (code 00) down to 225 and 131 ps (code 11) for ratrim_pdly2_1, rise and fall.
       That is 0.031 to 0.034 um2/ps for ratrim_dly_s4_1 and 0.062 to 0.066 um2/ps for ratrim_hold_1, against the plan's 0.055 um2/ps for sg13g2_dlygate4sd3_1.
       In the routed block (hold study of ``make block`` on commit 12f8d1d) the inserted area per ps of total hold slack recovered at the fast corner is 0.170 um2/ps for the kit's 16 sg13g2_dlygate4sd3_1, 0.133 um2/ps for 12 ratrim_hold_1 and 0.066 um2/ps for 6 ratrim_dly_s4_1, and 0.153, 0.086 and 0.062 fJ/ps; both ratrim variants repaired six of the eight paths (DR-18).

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R2-1
     - A delay cell shortens or loses a data pulse that arrives soon after the previous edge, because the starved node and the node between switch and source have not settled.
       Liberty gives the settled delay, so static timing passes a pulse that the cell cuts.
       This held in simulation: for the weight-1/4 stage at the slow corner (schematic), the fall delay comes within 5% of its settled value only 2.20 D after the previous edge, a pulse of 1.1 D leaves X 42.6% short, and a pulse of 0.85 D or less is lost (D is 943 ps).
     - high
     - The datasheet and Liberty must state the shortest interval between A edges at which the Liberty delay holds within 5%, at every corner, and the block check must fail where A can switch sooner.
     - The starved-stage study's pulse section (``make study``) at schematic level, and the pulse bench on the extracted cell at every corner (stretch row dly_s4_settle, note ``doc/pulse_interval.md``): 950 to 1850 ps in ``signoff run signoff/ratrim.toml`` on commit 75524af, about 2.3 times the settled fall delay.
       The Liberty of every corner carries the shortest high and low pulse of every cell on pin A (``min_pulse_width_high`` and ``min_pulse_width_low``), and the characteriser and the pulse bench give the same figures for every cell, code and corner (note on the shortest interval between input edges, section Results). Each datasheet gives both widths of every corner, and the hold study fails a routed variant where A of a ratrim instance can switch sooner (``tests/test_hold_study.py`` holds margins 1 ps either side of zero). In the test block ratrim_pdly2_1 sees 4.998 ns against its 5.6 ns low pulse at the slow corner in every variant, which stands in the pending list as ``hold_study:VARIANT:pulse_width`` (note on the shortest interval between input edges).
   * - R2-2
     - A select code change while A is quiet can pull the starved node of a programmable cell far enough to pulse X.
     - low
     - The select bench must also hold A at 0 and at 1, run every code change at every corner with the fastest select edge, and fail if X leaves its rail by more than 10% of VDD.
     - ``benches/select.sp`` does so for ratrim_pdly2_1 with select edges of 31 ps, and row pdly2_quiet_glitch holds it to 10% of VDD. X moves by 1.675 to 2.286% of VDD at the three corners (``signoff run signoff/ratrim.toml`` on commit 75524af, spec table).
       ratrim_pdly3_1 is not drawn (``plan:case8.2:select_quiet_glitch``).

Findings after release 1's cells were built
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR-10
     - Cells that pass every drawn check cannot be routed in a block.
       One instance of ratrim_hold_1 or ratrim_dly_s4_1 between two sg13g2_inv_1, routed by OpenROAD on the ihp-sg13g2 platform, stops with DRT-0073 (no access point on A), because the cell's own Metal2 lies over pin A or within M2.b of every Via1 Metal2 pad on it.
       On the views of commit 3125a46: ratrim_hold_1 failed 14 of 28 placements with the platform's settings (every flipped row) and 28 of 28 with every via on the pin, ratrim_dly_s4_1 28 of 28 either way, and ratrim_pdly2_1 28 of 28 on X with every via on the pin.
     - high
     - The router keeps every other net's Metal2 at least M2.b from the Metal2 pad of every Via1 that fits wholly on a signal pin, in the model and again in a check of the drawn cell, and offers vertical Metal2 jumpers so that internal Metal2 runs vertically where it can (note ``doc/metal2_tracks.md``).
     - ``tests/test_pin_access.py`` runs OpenROAD on every cell of the library and of the generator's test library at the seven site offsets in four orientations, in both modes, and fails on any DRT-0073 or detailed-route violation; every cell passes.
       Its fixtures are the old ratrim_hold_1 LEF (must fail), a copy with the Metal2 OBS exactly M2.b clear of every Via1 pad on A (must pass) and one 5 nm short (must fail).
       ``tests/test_route.py`` covers the pad positions, the model's exclusion and the drawn check at M2.b and one step inside it.
   * - DR-11
     - The first pin test asked only that a pin's Metal1 crosses a track of the 0.48 um grid and ignored the cell's own Metal2, so it passed ratrim_hold_1 and ratrim_dly_s4_1 while a block router could not reach their pin A.
     - high
     - The rule is what the router checks: an access point on every signal pin at every offset and a clean detailed route.
     - The same pin-access test, which replaced the test of Metal1 crossing a track.
   * - DR-12
     - The platform's 0.42 um Metal2 tracks could be taken for the kit's 0.48 um Metal2 pitch in the template, or the other way round.
     - medium
     - The template holds both: ``[pins]`` m2_pitch from the technology LEF, used for the pin bars, and ``[platform_tracks]`` from the platform's make_tracks.tcl, used by the pin-access test and the track count.
     - ``tests/test_template.py`` checks each against its own source, and fails a value one 5 nm step off and the two pitches swapped.
   * - DR-13
     - A block that loads the kit's Liberty beside ours never offers a ratrim cell to hold repair.
       OpenROAD 26Q2 keeps only buffers whose footprint marks a delay cell once any loaded buffer has one, as the kit's dlygate4sd1 to dlygate4sd3 do, and our Liberty had no cell_footprint while it set ``in_place_swap_mode : match_footprint``.
       With the committed typical Liberty of commit b100463 beside the kit's, the resizer kept the three kit delay gates alone.
     - high
     - Every cell has a footprint that holds ``dlygate``, named after its width in sites and its pins, so that cells of one width and one set of pins share one; ratrim_hold_1 has ``ratrim_dlygate7_a_x`` and ratrim_dly_s4_1, a site wider since DR-20, ``ratrim_dlygate8_a_x`` (note ``doc/block_views.md``).
     - ``tests/test_hold_buffers.py`` loads the kit's and our typical Liberty and LEF into OpenROAD, lists the buffers kept for hold repair and finds ratrim_hold_1 and ratrim_dly_s4_1 among them, and finds both missing with a copy of our Liberty stripped of its footprints.
       With the footprints the resizer chooses ratrim_dly_s4_1 as its hold buffer, and the ratrim variant of the block's hold study inserted it (note ``doc/hold_study.md``).
   * - DR-14
     - ``w=1.0u`` for ``w=1.01u`` on MPA in the hand-written CDL of ratrim_hold_1 passes sign-off's lvs, whose size tolerance is 1%.
       It was the one survivor of a random draw of seven faults (seed 20261220) from nineteen candidates over the three recipes, the rule table and the CDL, as reported with the issue that asked for this row; the draw was not rerun here.
       One 5 nm grid step is within 1% of every size of 0.50 um or more, so the same slip passes on the widths 0.60, 0.74, 1.01 and 1.12 um and the lengths 0.60, 1.20 and 2.40 um of the three cells (arithmetic on the CDL, not a run).
     - low
     - The tolerance is sign-off's and stays as it is. ``make sizes`` (``python -m ratrim.sizes``, a stage of ``make check``) holds every device size of the hand-written CDL to the extracted layout exactly, device by device on the same nets.
     - ``tests/faults/hold_1_mps_1u.patch`` (a 5 nm slip on MPS, 1.115 for 1.12 um, since MPA is now 0.36 um wide, DR-20) is planted by sign-off with ``fails = "lvs"``, which passes it, and that item stands in ``signoff/pending`` as a 'tool:' row.
       A second fault entry plants it with ``command = "make sizes"``, which fails on it (``signoff run signoff/ratrim.toml --only spec,faults`` on the tree committed as b9211f6).
       ``tests/test_sizes.py`` checks one grid step off in the CDL and in the layout, on either side, in width and length, devices on other nets, missing and extra devices, and unreadable input; ``tests/test_faults.py`` checks that the patch applies and changes the CDL alone.
   * - DR-15
     - A unit NMOS length of 0.40 um makes an NMOS leg of weight 1/8 0.225 um wide, narrower than a contacted Activ (Cnt.a plus twice Cnt.c, 0.30 um), and the generator's own shape check does not look at Activ enclosure of Cont.
       The case ``tests/cases/recipes/nmos_l40_leg.toml``, ratrim_dly_s4_1 with its NMOS source as such a leg, with its own rule table and CDL, built at 11 sites with the generator of commit b100463; the kit's DRC then reported Cnt.c twice and lvs passed.
       ratrim_pdly2_1 under the same rule table found no routing at 31 to 34 sites.
     - high
     - The recipe step refuses any device narrower than Cnt.a plus twice Cnt.c, read from the rule table, before the placer runs, and names the device, its width and the rule.
     - ``tests/test_recipe.py`` builds the case and expects the refusal at the recipe step with no GDS or LEF left, loads a device exactly 0.30 um wide, refuses one at 0.295 um, follows a looser Cnt.c in the table, and fails a table without Cnt.a or Cnt.c.
   * - DR-16
     - OpenROAD's antenna check could not see our gates, because no LEF pin had an antenna area, and the model of ratrim_pdly2_1 gave X zero delay after A in simulation while S0 or S1 was unknown.
     - medium
     - The generator writes ``ANTENNAGATEAREA`` and ``ANTENNADIFFAREA`` from the drawn shapes, and the model has an ``ifnone`` path with the delay of code 11, the least of any code (note ``doc/block_views.md``).
     - ``tests/test_lef.py`` compares the gate area of A of ratrim_hold_1 and S1 of ratrim_pdly2_1 with sums over the recipe's devices and the diffusion area of X of ratrim_hold_1 with a sum from the drawn Activ, and the same tracing on four kit cells with the kit's own LEF.
       ``tests/test_simulation.py`` runs Icarus on the model at every known and unknown select state, and shows the zero delay again on a copy without the ``ifnone`` path.
   * - DR-17
     - The flow's own repair calls after CTS and after global routing repair setup and hold together, with whatever cells are not dont_use, so kit cells would fix hold before any ratrim repair ran; the call after CTS also runs before a post-CTS hook could restore dont_touch.
     - high
     - The snippet ``block/ratrim.mk`` sets ``HOLD_SLACK_MARGIN`` to -100 ns, so the flow's calls repair setup only, skips the flow's call after CTS and makes it again in the post-CTS hook once dont_touch is back, and runs exactly one ``repair_timing -hold`` with the variant's cells, buffer pruning off for that call alone, every ratrim cell dont_use outside it.
     - The hold study (``make block`` on commit 12f8d1d) checks every variant's CTS and global-route logs for hold findings or insertions outside the one repair, every hold<N> instance against the repair's record, every inserted cell against the variant's set, and every ratrim instance against the kept and recorded ones.
       ``tests/test_hold_study.py`` covers each check with a failing and a passing case, and ``tests/test_block.py`` reads the snippet's settings and the flow's Liberty lists through ``make print-VAR``.
   * - DR-18
     - OpenROAD's hold repair takes back an insertion that raises the driver's slew by more than 20%, and A of ratrim_hold_1 (2.60 fF) and of ratrim_dly_s4_1 (2.52 fF) load a short flip-flop path far more than the 1.50 fF D pin they replace.
       In the block of commit 12f8d1d, two of the eight crossing paths stayed unrepaired in both ratrim variants, while the kit's sg13g2_dlygate4sd3_1 (1.59 fF) repaired all eight.
     - high
     - The switches take their own widths from the rule table (PMOS 0.36 um, NMOS 0.30 um) and stand at a row end, so the starved node's wire never passes A, and A is 1.46 fF in both cells at the fast corner (DR-20, DR-24, note ``doc/input_load.md``).
     - The hold study of ``make block`` on commit 2c5a826 meets hold at every corner in both ratrim variants (+0.127 ns at the fast corner, 16 ratrim_hold_1 and 8 ratrim_dly_s4_1), with no pending row left, and ``scripts/hold_slew_probe.tcl`` on the same tree gives slew ratios of 0.79 to 1.06 for ratrim_hold_1 against 0.81 to 1.06 for the kit's gate (note ``doc/hold_study.md``). The run on commit 96a3684, with the 0.38 um switch, met hold as well.
   * - DR-19
     - The flow's final report connects every instance to the supply nets but not a dont_touch one, so the kept and inserted cells had open supply pins in the database and sign-off's LVS of the block failed on them.
     - medium
     - The snippet's final-report hook lifts dont_touch from every instance after routing.
     - ``signoff run signoff/ratrim.toml`` on commit 12f8d1d passes the block's LVS in the routed check.

Findings of the third review
----------------------------

The review of the revised input load, after the block's first hold study, found the three faults below in the plan's section on input load.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR-20
     - Switches of 0.42 um PMOS and 0.30 um NMOS do not bring A under the bound. A line through A of sg13g2_inv_1 and sg13g2_dlygate4sd3_1 at the fast corner leaves 0.41 fF that does not scale with gate area, so such switches give about 1.61 fF.
       On the drawn cells it was worse: with the switch between the output inverter and the source, the starved node's Metal1 ran 0.23 um from pin A, and its 0.205 fF of coupling counts twice because m swings against A. A 0.30 um PMOS switch left A of ratrim_hold_1 at 1.77 fF at the fast corner.
     - high
     - The bound is the kit's gate at its largest corner, 1.60 fF on the largest capacitance that the Liberty gives A. The switches take their own widths from the rule table, chosen from the extracted load of drawn cells (PMOS 0.36 um with a 1.12 um unit PMOS source after DR-24, NMOS 0.30 um), and stand at a row end (``row_end`` in the recipe), so m never passes A.
     - Spec rows hold_1_input_cap and dly_s4_input_cap (bench ``input_cap`` at three corners): 1.4585 and 1.4609 fF at the fast corner in ``signoff run signoff/ratrim.toml`` on commit 2c5a826.
       The switch-width study ``python -m ratrim.input_load`` on the same tree, and a hand calculation of A of ratrim_hold_1 from the extracted netlist at the typical corner, 0.9% under the characteriser (note ``doc/input_load.md``).
       ``tests/test_benches.py`` runs the bench on stub cells of known capacitance, greater edge in both orders and a missing figure; ``tests/test_place.py`` checks that the switches stand at a row end and that the placer matches its enumerator with the key.
   * - DR-21
     - A narrow switch takes over the current from its source: a 0.42 by 0.13 um PMOS switch carries 34% of the series resistance at weight 1/2 and 51% at 1/1, and restoring the rise of ratrim_hold_1 by a 1.45 um PMOS source would cost 9 sites, over the 14.5152 um2 goal.
     - medium
     - The PMOS unit source stays within one finger: it is 1.12 um, widened from 1.01 um when the DC-started fall put ratrim_dly_s4_1 past 20% (DR-24). Rise over fall is 1.154 for ratrim_hold_1 and 1.130 for ratrim_dly_s4_1 at 10 fF with the 0.36 um switch, which carries 0.40 and 0.25 of the resistance. A rung where the switch would carry more than half (weight 1/1, 0.57) takes a wider switch.
     - ``python -m ratrim.input_load`` on commit 2c5a826 reports each cell's switch share beside its delay and balance (note ``doc/input_load.md``); ``tests/test_input_load.py`` checks the share against the hand figures of this row and the balance in both orders.
       Both area goals pass in sign-off on the same tree (12.701 and 14.515 um2). The NMOS unit was not lengthened, because that would narrow the NMOS legs of ratrim_pdly2_1 below a contacted Activ.
   * - DR-22
     - A step in the Activ width at a node without a contact breaks Act.c, which the rule table lacked: with a 0.18 um gate gap, the step edges stand 0.11 um from the wider device's gate.
     - medium
     - Act.c joins the rule table under the kit's name and value. A stepped node takes a gate gap of Act.c plus Gat.d, 0.30 um, in the placer and its enumerator, and the generator's own shape check tests Act.c and Gat.d on the drawn Activ.
     - ``tests/test_route.py`` draws a switch narrower than its source with one step and no contact on the stepped node, and the shape check passes a 0.30 um gap and fails 0.295 um. ``tests/test_recipe.py`` fails a rule table without the switch widths or Act.c, and with a garbled width. ``tests/test_rules.py`` compares Act.c with the kit.
       The kit's DRC passes the rebuilt cells in ``signoff run signoff/ratrim.toml`` on commits 96a3684 and 2c5a826.

Rows of the balance and characterisation repair
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR-23
     - Rise and fall of ratrim_pdly2_1 differed by 1.94 to 2.30 times at the typical corner at 0.0966 ns and 1 fF (Liberty of commit 7aeff25), against the plan's 20%, so a pulse through the cell at code 00 changed width by 361 to 394 ps.
     - high
     - The PMOS legs are 0.65 um wide and MPA 0.34 um, set in the recipe, with the weights 1 : 1 : 2 kept by device count (note ``doc/pdly2_layout.md``, section on rise and fall).
     - The typical Liberty of commit 2c5a826 gives at most 1.087 over every code and load up to 23.4 fF. The delay bench prints the ratio of every cell and code as stretch rows (``hold_1_rise_fall``, ``dly_s4_rise_fall``, ``pdly2_code00_rise_fall`` to ``pdly2_code11_rise_fall``), and ``tests/test_benches.py`` checks with stub cells that unequal rise and fall in both orders print the greater over the lesser and that a missing edge leaves the ratio out.
       Rows pdly2_step and pdly2_quiet_glitch pass in ``signoff run signoff/ratrim.toml`` on the same tree.
   * - DR-24
     - The characteriser measured each fall 2 to 3 ns after the rise on the same instance, before the node between the PMOS switch and its source had recovered, so fall delays came out short (ratrim_dly_s4_1 by up to 3.1%, ratrim_pdly2_1 at code 00 and the slow corner by 30 ps, 6.5%). A's capacitance window of 3 ns closed while charge still arrived, and the 10 ps step of the small loads put their transitions about 1.4% high.
     - medium
     - Every edge starts from the DC state of its input: each run has a rising and a falling A source and an instance on each. Pin charge is read off a running integral and checked against a window twice as long (within 1%), with settle times of 5, 8 and 3 ns by corner, and the small loads run at 5, 8 and 3 ps (note ``doc/characterisation.md``).
       The later fall moved ratrim_dly_s4_1 past the 20% balance at the 0.38 um switch, so its unit PMOS source went to 1.12 um and its switch to 0.36 um (note ``doc/input_load.md``).
     - ``tests/test_characterise.py``: the fall delay of ratrim_dly_s4_1 at the smallest slew and load at every corner against a plain deck started from the DC state, within 0.5%; the settle check and the window check one step past and inside each limit; A's fall capacitance of ratrim_dly_s4_1 at the typical corner against the hand calculation, within 25%; the small-load step against a 1 ps run.
       ``make lib`` on commit 2c5a826 and the CI run in the README's build notes.
   * - DR-25
     - Fall energy of ratrim_pdly2_1 at codes 00 and 01 stops before node m settles.
     - low
     - Stated in its datasheet and the characterisation note.
     - None yet. The energy study stands open in ``signoff/pending``.
