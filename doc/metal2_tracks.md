# Metal2 tracks of the block flow

The plan puts every pin across an x on the 0.48 um grid, the Metal2 PITCH and OFFSET of the kit's technology LEF (LAYER Metal2, DIRECTION VERTICAL, PITCH 0.48, OFFSET 0.0).
The generator does that: each signal pin has a Metal1 segment 0.43 um wide and 0.21 um tall centred on an x of that grid, which holds a Via1 with its enclosure.

The ihp-sg13g2 platform of OpenROAD-flow-scripts makes its tracks differently.
Its make_tracks.tcl (in `$FLOW_HOME/platforms/ihp-sg13g2`) gives Metal2 an x pitch of 0.42 um and Metal1 a y pitch of 0.48 um, the two pitches swapped against the technology LEF.
A block routed with that platform therefore has its vertical Metal2 tracks every 0.42 um, and only one x in seven of the 0.48 um grid falls on such a track (their common multiple is 3.36 um).

We keep the technology LEF's grid, because that is the kit's own statement of the Metal2 pitch.
A pin segment is 0.43 um long, so it always contains at least one x of the 0.42 um grid, but the via on that x may not have its full enclosure inside the segment.
The routed block will show whether the detailed router reaches every pin, and that check belongs to the block's issue.
