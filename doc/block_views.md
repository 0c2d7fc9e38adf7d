# What a block flow reads from the views

A block flow loads our Liberty and LEF beside the kit's and simulates our Verilog beside the kit's models.
Four conventions of those views decide whether OpenROAD offers our cells to hold repair, whether its antenna check sees our gates, and whether a gate-level simulation with an unknown select gives a delay at all.

## Footprints and hold repair

OpenROAD's hold repair first filters the buffers it may insert.
Once any loaded buffer has a footprint that marks a delay cell, it keeps only the buffers whose footprint also marks one.
A footprint marks a delay cell when it holds `dlygate`, `DLY` or `DEL`, and the kit's delay gates carry dlygate4sd1, dlygate4sd2 and dlygate4sd3.
We read this behaviour off the installed OpenROAD 26Q2 with `python -m ratrim.hold_buffers`, which loads the kit's and our typical Liberty and LEF, lists the buffers at `set_debug_level RSZ resizer 1` and reads the hold buffer that `report_buffers -filtered` names.

| our Liberty | buffers kept for hold repair | buffer chosen |
| --- | --- | --- |
| without cell_footprint | sg13g2_dlygate4sd1_1, sg13g2_dlygate4sd2_1, sg13g2_dlygate4sd3_1 | sg13g2_dlygate4sd3_1 |
| with cell_footprint | the three kit delay gates, ratrim_hold_1 and ratrim_dly_s4_1 | ratrim_dly_s4_1 |

The first row is a run of `python -m ratrim.hold_buffers` on the views of commit b100463, the second on those of commit 06e3ae1.
Without a footprint our Liberty still set `in_place_swap_mode : match_footprint`, so no ratrim cell was ever a candidate while the kit's library was loaded.

Every cell now has a footprint named after its width in sites and its pins, so cells of the same size and pins share one, as the kit's drives of one function do.
Since the switches moved to the row ends (note on the input load), ratrim_dly_s4_1 is a site wider than ratrim_hold_1 and the two no longer share one:

| cell | cell_footprint |
| --- | --- |
| ratrim_hold_1 | ratrim_dlygate7_a_x |
| ratrim_dly_s4_1 | ratrim_dlygate8_a_x |
| ratrim_pdly2_1 | ratrim_dlygate31_a_s0_s1_x |

The resizer ranks hold buffers by the least delay over the corners per unit area and takes ratrim_dly_s4_1 once it may, so a block that loads our library will repair hold with it unless the cell is marked dont_use.
The hold study of the block will measure what that choice costs in area and energy against the kit's delay gates.

## Antenna areas

Every signal pin of our LEF carries its antenna area, written by the generator from the drawn shapes.
An input pin gets `ANTENNAGATEAREA`, the GatPoly over Activ on the pin's net, and an output pin gets `ANTENNADIFFAREA`, the net's Activ outside GatPoly.
The net is traced from the pin's Metal1 through Cont, Metal1, Via1 and Metal2 with KLayout's netlist extraction.
The same tracing on the kit's layouts of sg13g2_inv_1, sg13g2_inv_4, sg13g2_buf_1, sg13g2_buf_4, sg13g2_dlygate4sd3_1, sg13g2_nand2_1, sg13g2_mux2_1 and sg13g2_dfrbpq_1 gives every area of the kit's LEF to the fourth decimal, so the two follow one definition.

| pin | area (um2) | hand sum |
| --- | --- | --- |
| A of ratrim_hold_1 | 0.1703 gate | 1.01 x 0.13 (MPA) + 0.30 x 0.13 (MNA) |
| S1 of ratrim_pdly2_1 | 1.5375 gate | 0.60 x 2.40 (MN1) + 0.45 x 0.13 (MPI1) + 0.30 x 0.13 (MNI1) |
| X of ratrim_hold_1 | 0.6324 diffusion | (1.12 + 0.74) x 0.34, the drain ends of MPO and MNO |

The drain ends are 0.34 um long, Cnt.c plus Cnt.a plus Cnt.f from the Activ edge to the gate.

## Unknown select in simulation

The model of ratrim_pdly2_1 has one conditional path per code.
With S0 or S1 unknown no condition holds, and before this change X followed A with zero delay in Icarus.
An `ifnone` path now carries the least delay of any code at the specify point, that of code 11 (0.4305 ns rise, 0.2614 ns fall in the Verilog of commit 06e3ae1), because the least delay is the pessimistic one on a hold path.
The model says so in its header.
Note that Icarus ignores specify blocks unless it runs with `-gspecify`.

## Reading order

Our LEFs name the site CoreSite, which only the kit's technology LEF defines.
A flow must read the kit's technology LEF first, then the kit's cell LEF, then ours.
Read first, our LEF gives ODB-0186 (unknown site CoreSite) and ODB-0176 (undefined layer Metal1), and OpenROAD 26Q2 then discards the technology LEF with ODB-0292.
