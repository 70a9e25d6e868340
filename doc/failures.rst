Design failures
===============

Each failure met while designing is kept here with its cause and its fix, or
with the reason it stands.

Input stage below 0.5 Vpp at ss_cold
------------------------------------

At ss_cold (1.35 V, -40 C) the input stage does not square a 0.3 Vpp carrier.
Its output swings only from 0.46 V to 0.71 V (input bench, ss_cold, schematic).
At 1.35 V and -40 C the pfet_01v8 carries about 0.2 uA/um at the trip point, so
both devices sit below threshold and the gain at 900 MHz collapses. Wider
devices stop helping at the drawn size. About 0.5 Vpp is needed at this
corner, and the 0.8 Vpp carrier of the specification is squared rail to rail
at every corner. A pfet_01v8_lvt at L 0.35 squares 0.3 Vpp at ss_cold in a
scratch run but moves the trip point by up to 0.24 V, which the driver's first
stage would have to follow. The 0.3 Vpp sensitivity stays a missed block
budget, not a row of the specification.

A pulse source that starts at a rail
------------------------------------

The first input-stage runs started the carrier from a plain pulse source,
whose operating point sits at -0.4 V. The coupling capacitor then charged to
the wrong level, and the bias took longer to recover than the run lasted.
Every bench now starts the carrier mid-edge at its own mean (a negative delay
of half an edge).
