# DEVICE CHOICES
# Sizes in um. A source of weight w has W/L equal to w times the unit's W/L.
# Rungs of the source ladder, named by the cell suffix that uses them
# (Single-Phase Source-Coupled Adiabatic Logic, Section 4). Recipes name a rung.
[ladder]
s1 = 1.0
s2 = 0.5
s4 = 0.25
s8 = 0.125

[unit_source]
nmos_w = 0.30
nmos_l = 0.30
pmos_w = 0.81
pmos_l = 0.30

# Programmable legs share one length and take their weight by width, so
# rung s8 sits at the unit width.
[legs]
l = 2.40

# MOS capacitor on the starved node of a programmable cell, programmable-leg study
[load]
nmos_w = 0.30
l = 2.40

[switch]
pmos_w = 0.36
nmos_w = 0.30
l = 0.13

[output_inverter]
nmos_w = 0.74
pmos_w = 1.12
l = 0.13

# DESIGN RULES
# Values in um, areas in um2, keyed by rule name as the SG13G2 Open Source
# Layout Rules spell it.
[rules]
grid = 0.005        # drawing grid for every shape
"Act.a" = 0.15      # min Activ width
"Act.b" = 0.21      # min Activ space or notch
"Act.c" = 0.23      # min Activ drain/source extension
"Gat.a" = 0.13      # min GatPoly width
"Gat.b" = 0.18      # min GatPoly space or notch
"Gat.c" = 0.18      # min GatPoly end cap past Activ
"Gat.d" = 0.07      # min GatPoly space to Activ
"Gat.e" = 0.09      # min GatPoly area
"Cnt.a" = 0.16      # Cont width, min and max
"Cnt.b" = 0.18      # min Cont space
"Cnt.c" = 0.07      # min Activ enclosure of Cont
"Cnt.d" = 0.07      # min GatPoly enclosure of Cont
"Cnt.e" = 0.14      # min space from Cont on GatPoly to Activ
"Cnt.f" = 0.11      # min space from Cont on Activ to GatPoly
"M1.a" = 0.16       # min Metal1 width
"M1.b" = 0.18       # min Metal1 space or notch
"M1.c" = 0.0        # min Metal1 enclosure of Cont
"M1.c1" = 0.05      # min Metal1 end-cap enclosure of Cont
"M1.d" = 0.09       # min Metal1 area
"M1.e" = 0.22       # min Metal1 space beside a line wider than 0.3 over a run above 1.0
"V1.a" = 0.19       # Via1 width, min and max
"V1.b" = 0.22       # min Via1 space
"V1.c" = 0.01       # min Metal1 enclosure of Via1
"V1.c1" = 0.05      # min Metal1 end-cap enclosure of Via1
"M2.a" = 0.20       # min Metal2 width
"M2.b" = 0.21       # min Metal2 space or notch
"M2.c" = 0.005      # min Metal2 enclosure of Via1
"M2.d" = 0.144      # min Metal2 area
"pSD.c" = 0.18      # min pSD enclosure of P+ Activ in NWell
"pSD.d" = 0.18      # min pSD space to unrelated N+ Activ in PWell
"pSD.i" = 0.30      # min pSD enclosure of a PFET gate outside ThickGateOx
"pSD.j" = 0.30      # min pSD space to an NFET gate outside ThickGateOx
"NW.c" = 0.31       # min NWell enclosure of thin-oxide P+ Activ
"NW.e" = 0.24       # min NWell enclosure of a thin-oxide N+ Activ NWell tie

# M2.c1 (Metal2 end-cap enclosure of Via1) is left out because the kit's rule
# values have no entry for it.
# Layers are named, never numbered, and take their numbers from the kit's
# layer map: Activ, GatPoly, Cont, Metal1, Via1, Metal2, NWell, pSD.
