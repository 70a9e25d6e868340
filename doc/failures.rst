Design failures
===============

Each failure met while designing is kept here with its cause and its fix, or
with the reason it stands.

Input stage below 0.5 Vpp at ss_cold
------------------------------------

At ss_cold (1.35 V, -40 C) the input stage does not square a 0.3 Vpp carrier.
Its output swings only from 0.47 V to 0.70 V (input bench, ss_cold, schematic).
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

Skewed inverter as the level restorer
-------------------------------------

The first driver read the input stage's resting level with an inverter whose
pfet was a fifth of its nfet. Its trip point moved only 50 mV below the input
stage's rest at tt and 15 mV at ss_cold (a DC sweep at each corner), far less
than the 150 mV intended, because both devices sit near threshold there.
The restorer is now a Schmitt trigger whose thresholds (0.56 and 0.92 V at
tt, 0.48 and 0.85 V at ss_cold) straddle the rest at every corner.

Delay node not reset
--------------------

With a 2 um reset device the pulse former's delay node reached only 0.97 V in
the carrier's low half-cycle, so each pulse started from a different level and
the duty crept from 0.24 to 0.28 over 50 ns as the input bias settled (pa at
tt, schematic). The reset device is now 16 um on the charging side and 8 um
on the reset side, and the first pulse after a 50 ns stop is within 8 ps of
the settled ones at every corner (driver bench).

Gate held high at ss_cold
-------------------------

A three-stage taper of about six, with the delay set mostly by the reset
device, left the gate at vdd at ss_cold: the delay grew past the carrier's
high time, the pulse former's low gaps narrowed to a few hundred picoseconds,
and the last two stages could not pass them (probe of the pa run at ss_cold,
schematic). The switch then conducted continuously. The delay is now set by
the poly resistor with wide series devices, the taper is five stages of about
three, and the last pfet is 720 um so that the short pulse reaches the rail at
ss_cold.

Duty outside 0.22 to 0.38
-------------------------

The driver bench reads a duty at the switch threshold of 0.31 at tt, 0.34 at
ss_cold, 0.42 at ss_hot and 0.21 at ff_cold. The pulse still carries the gate
delays of the reset device, the late inverter and the taper, which spread
1.9 times from ff_cold to ss_hot, while the poly resistor and MIM capacitor
part is short. Every row of the specification is met at these duties on the
schematic (sign-off run), so the window is a missed plan budget. A longer RC
part with a shorter gate part is the fix to try.

Driver power
------------

The driver takes 14.7 mW at tt against a budget of 12 mW (driver bench,
schematic), because the last pfet was doubled to reach the rail at ss_cold.
Total supply power stays at 36 mW against the specification's 50 mW.

A loop variable inside a device name
------------------------------------

The aged bench first named the switch devices as
@m.xdut.xswitch.$device.msky130_fd_pr__nfet_g5v0d10v5, which ngspice reads as
one variable called device.msky130_fd_pr__nfet_g5v0d10v5, so the run stopped.
The name is now written with {$device}. Each device's mulu0 is read back
after the alter, and loss_db is withheld when any device missed the cut.

Switch saturation current at the slow corners
---------------------------------------------

The plan sizes the switch so that its saturation current at a 1.35 V gate is
at least 1.5 times the peak switch current at both slow corners. The 2.4 mm
switch gives 83.7 mA at ss_hot and 87.9 mA at ss_cold (switch bench), against
peaks of 71.8 and 68.9 mA (pa bench), so the margin is 1.2. The peak is higher
than the 50 mA assumed when the width was chosen, because the network
settled at 88 ohm with q near 1.1. Output power and drain efficiency still
meet their rows at both slow corners (9.1 dBm and 52% at worst, sign-off run,
schematic). The row switch_isat is kept unmet on the pending list.

A first attempt widened the switch to 3.3 mm (eleven groups), cut the shunt
MIM to two 28.2 um squares to hold the drain capacitance at 4.9 pF, and
widened the last two driver stages for the 5.5 pF gate. The switch then gave
115 mA at ss_hot and 121 mA at ss_cold against peaks of 73 and 67 mA, so the
rule was met. Output power did not rise (9.06 dBm at ss_cold against 9.13),
the driver took 19.5 mW at tt, and PAE at tt fell from 34.3% to 31.7% (pa and
driver benches at each corner, schematic, scratch copy). The 2.4 mm switch
was kept, because the slow-corner power is set by the network and the gate
drive rather than by the switch's saturation current.
