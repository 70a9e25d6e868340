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

Layout: a label with no position
--------------------------------

The first switch cell had no ports, because Magic's label command took "c" as
no valid position and made no label without an error. Labels now give the
position as "center".

Layout: cells renamed by save
-----------------------------

Magic's save with a path renames the cell to that path, so the top cell could
not find the blocks by name and the generated devices were not written. Cells
are now written with cellname filepath and writeall force, and the top reads
the blocks from build/layout.

Layout: a procedure that shadowed a Magic command
-------------------------------------------------

A helper procedure named snap replaced Magic's own snap command, which the
kit's device generators call, so every device came out wrong. It is now
called on_grid.

Layout: small metal and via areas
---------------------------------

The unused gate pad of a single-finger device was under the metal1 minimum
area, a via2 drawn on a 0.43 um bar produced no cut and left the driver's
schmitt_n3 open (LVS), and the landing of on left a metal3 pad under the
minimum area. The pads are widened, the via sits on a pad of its own, and the
landing is enlarged.

Layout: capacitor spacing
-------------------------

The two shunt units 0.44 um apart, and the driver's ramp capacitor near other
metal3, failed capm.2b in the kit's KLayout deck and capm.11 in Magic. The
shunt units are spaced 31.7 um centre to centre and the ramp capacitor moved
into an empty stretch of the nfet row, its tap placed from its own drawn size.

Layout: drain and gate wiring capacitance
-----------------------------------------

The first switch cell stacked 0.5 um strips to metal2 along every finger and
extracted 797 fF from drain to vss. Narrower strips, each stacked only on its
own half, brought it to 471 fF, with 149 fF from drain to gate and about
650 fF on the gate in the core, against the schematic's 60 fF and 80 fF
estimates. With the shunt MIM left at two 30 um units the extracted switch
gave 8.57 dBm at ss_cold against 9.43 dBm on the schematic (pa, ss_cold,
schematic core with the extracted switch). The MIM units are now 27.4 um,
which gave 9.06 dBm in the same run, and the rest of the loss is the gate's
slower edges.

Layout: straps short of the current rule
----------------------------------------

The shared gate strap between the two switch rows carries half the gate
current (15.5 mA RMS), which metal1 and metal2 at 2.9 um could not carry
under the derated rule, and the metal3 column east of the driver could not
carry the driver's discharge current. The strap gained metal3, and the column
is now 4 um of metal3 and metal4 in a 6 um lane.

Switch saturation current, attempts 2 and 3
-------------------------------------------

Both attempts used the 25 um fingers and the servo driver, on the schematic
(pa at tt and ss_cold, switch at ss_hot, scratch copies). Attempt 2 widened the
switch to 3.2 mm (eight groups of sixteen fingers) and trimmed the shunt MIM
units to 28.3 um for the switch's larger drain capacitance. The switch gave
111.5 mA at ss_hot, so the rule was met, but output power fell from 11.57 to
11.25 dBm at tt and from 9.46 to 8.98 dBm at ss_cold, and PAE at tt fell from
35.1% to 33.3%, because the 5.3 pF gate costs driver power and slows the
edges. Attempt 3 added a third to the driver's last two stages for that gate.
It gave 11.33 dBm at tt and 9.29 dBm at ss_cold, with PAE at tt down to 32.5%
and the driver taking 18.4 mW. Neither gave more output power at the slow
corners than the 2.4 mm switch, so the drawn core keeps 2.4 mm and the row
stays unmet at 83.6 mA (ss_hot) on the pending list.

Duty, the poly resistor and MIM spread as much as the gates
-----------------------------------------------------------

Lengthening the resistor from 0.7 to 2.2 um gave duties of 0.42 at tt, 0.52
at ss_hot, 0.46 at ss_cold and 0.29 at ff_cold (scratch decks, schematic). The
kit's res_high_po and cap_mim_m3_1 go high together at the slow corners and
low together at ff_cold, so their product spreads 1.80 times from ff_cold to
ss_hot, about as much as the gate delays (1.9), against the 1.73 that the
0.22 to 0.38 window allows. The only reference that does not spread is the
carrier period, so the pulse former now has a duty servo. Its attempts were
these (pa and keyed at each corner, schematic):

.. list-table::
   :header-rows: 1

   * - attempt
     - result
     - kept
   * - sense nfet on the gate, pfet bias, control MIM to vdd
     - slewed far too slowly, pfet_01v8 at l 1 barely conducts at 1.35 V
     - no
   * - resistor bias, mirror sink behind a 12 um sense device
     - duty 0.271 to 0.315, but 7.70 dBm and 25.3% PAE at ss_hot
     - no
   * - tracking nfet that follows the switch's drive
     - duty 0.270 to 0.344, keyed peak 5.23 V at tt and 1.65 V after stops
     - no
   * - charging during one squared phase with one timer
     - either ss_hot at 0.44 or ss_cold at 0.29 with ff_cold at 0.30
     - no
   * - continuous charging with two carrier-watch timers
     - keyed peak 4.57 V at tt and 1.65 V from a wide pulse after a stop
     - no
   * - rest bleed, control MIM to vss, 4 um ramp MIM
     - every row met, but no pulse crossed the threshold after a restart in the driver bench
     - no
   * - 5.5 um ramp MIM, 7 um sink, 300 um last nfet
     - duty 0.311, 0.347, 0.338 and 0.283 at tt, ss_hot, ss_cold and ff_cold, drain at turn-on 0.60 to 0.79 V
     - yes

Against the earlier driver the turn-on voltage fell at every corner (1.30 to
0.79 V at ff_cold), ff_cold gained 1.6 dB, and ss_hot lost 0.65 dB because
its long duty had carried output power.

Servo driver without pulses at ss_cold, extracted
-------------------------------------------------

On the extracted core the servo driver ran at tt, ss_hot and ff_cold with
duties of 0.29, 0.33 and 0.27 (pa, extracted, merged), but at ss_cold the
switch gate stayed at 0 V for the whole pa run, so pa printed no figure there.
The earlier driver, drawn with a 340 um last nfet, lost pulses at the same
corner (six turn-ons in twenty cycles) and ran at a duty of 0.47 at ss_hot.

Cause: a probe of the pulse former's nodes in the extracted pa run at ss_cold
(scratch copy of the run folder, every driver node saved) showed the Schmitt
trigger's stacked 4 um pfets lifting its output from 0 to 1.2 V in about
400 ps with the drawn wiring (9.5 fF on that node, 22 fF on squared, 23 fF and
6.4 fF of coupling to squared on squared_b), against about 250 ps on the
schematic. Its high phase was cut to about 150 ps, so squared fell only to
0.11 V and squared_b rose only to 0.82 V before the next edge. The ramp's
reset nfet then barely conducted, the ramp stayed near 1.35 V, late stayed
low and the nand gave no pulse. The timer high_time also stayed charged, so
awake and the servo's charging were off.

Fix: the Schmitt trigger's six devices and the squaring inverter have two
fingers each, twice their widths at the same ratios, so its trip points stay
where they were. With that alone the switch pulsed at ss_cold, but gave
7.90 dBm against the 8 dBm of the row pout, at a duty of 0.30, the drain at
0.74 V at turn-on and a gate rise of 146 ps (pa, ss_cold, extracted, merged).
Tried on copies of the extracted netlist at ss_cold: a switch-type sense
device (nfet_g5v0d10v5, so the servo would see the switch's own threshold)
gave 8.02 dBm and a duty of 0.30; a narrower tracking device (0.42 um) 8.67
dBm but 0.355 at ss_hot; the charge pump's mirror at 1.5 times instead of
1.75 times 8.54 dBm, with 0.35 at ss_hot and 0.30 at tt. The mirror at 1.5
times was kept. After the rebuild the pa runs give 10.93, 8.57, 8.96 and
12.50 dBm at tt, ss_cold, ss_hot and ff_cold with duties of 0.30, 0.32, 0.35
and 0.28 (pa at each corner, extracted, merged), and start-up settles in
70 ns at ss_cold (startup, ss_cold, extracted, merged).

Gate fall with the drawn gate wiring
------------------------------------

The drawn gate bus adds about 650 fF to the 4 pF switch gate, and the 280 um
last nfet gave a 68.5 ps gate fall at tt on the extracted core against the
60 ps of the row gate_fall_tt. The last nfet was raised to 340 um (68 fingers
of 5 um), which gave 53 ps at tt on the schematic core with the extracted
switch, but 59.8 ps on the extracted core (pa, tt, extracted, merged), at the
row's edge, and 59.9 ps with the servo's mirror at 1.5 times (copy of the
extracted netlist). The last nfet is now 360 um, 72 fingers, as many as each
pfet above it, and the fall is 57.9 ps at tt (pa, tt, extracted, merged).

Runt pulses after a carrier stop at ss_hot_rc_low
-------------------------------------------------

At the crossing ss_hot_rc_low (ss, 1.35 V, 125 C, resistors and capacitors
low) the driver bench gives no figure: after its 50 ns stop the first three
switch-gate pulses reach only 0.23, 0.21 and 0.70 V against the 0.70 V
threshold, and full pulses start 4.1 ns after the restart, past the bench's
4 ns restart window (driver bench rerun at that crossing, block schematics;
doc/crossings.rst). Cause: the servo's bleed pulls the control node down while
the carrier is stopped, so that the first pulses after a restart are short,
and with the ramp's poly resistor at its low end they are too short to pass
the taper at 1.35 V and 125 C. Not fixed: the whole-circuit keyed bench, which
stops and restarts the carrier, meets its rows at that crossing, and no row of
the specification bounds the pulses lost after a restart; the bench's miss
stays listed in doc/crossings.rst.

Model 0.7 to 1 dB above the transistors
---------------------------------------

The first model took the switch as its small-signal on-resistance at a gate
of vdd (2.26 ohm at tt, switch bench) for the duty at the switch threshold
(0.30), with the shunt from the parked core (4.58 pF). It gave 11.97 dBm at tt
against 10.93 dBm from the transistors. Three scratch runs at tt located the
error. An ideal switch with the same resistance and duty in the built network
gave 12.03 dBm, so the network analysis and the sinusoidal branch current were
not at fault. The switch schematic driven by the gate waveform recorded from
the pa run gave 10.92 dBm, so the switch under its real gate carried all of
it. The gate reaches 1.3 V within 50 ps but vdd only at the end of the pulse,
and the switch runs at 0.15 to 0.2 V in the on state, where its conductance is
about 13% below the 50 mV value. The model's switch is now the rectangle with
the same mean and mean-square conductance as the conductance waveform that
the core's gate makes in a plain-load run, read from the switch's conductance
table at the model's own on-state drain voltage. That gives 11.28 dBm at tt
(0.35 dB). The gate's charge through the gate-drain capacitance (about 2 pC
per edge, which lifts the drain by 0.4 V at turn-on) is not in the model and
was worth a further 0.18 dB in a scratch calculation at tt.

On-state voltage settling slowly at ss_cold
-------------------------------------------

At ss_cold the fitted on-resistance rises with the on-state voltage that it
produces, so plain substitution moved the voltage by less each step and had
not settled (within 2 mV) after eight steps. The model bench now takes secant
steps after the first, and settles in three (0.405 V).

Sweep tuner running off to a short
----------------------------------

The first sweep tuned the shunt and series reactance with a Powell hybrid
root search on the logarithm of w C R. At the design feed it stepped to a
shunt of about 10^12 times the design value, where the drain is held at zero
and both tuning conditions are met trivially. The tuner now searches w C R
from 0.05 to 20 and X / R from -3 to 5 by bounded least squares, starting each
feed from its neighbour's result.

Model bench without a figure under the feed-coil fault
------------------------------------------------------

The first sign-off run with the planted feed-coil slip (52.5 nH) failed to
catch it. The model bench missed the transistors by 0.61 to 0.77 dB at tt,
ss_hot and ff_cold, but at ss_cold the switch's on-state voltage ran past the
0.8 V end of its conductance table, the secant steps were held at the end, and
the bench printed nothing. A run with no figure is not a catch. The
conductance table now reaches 2 V, and a voltage heading past it ends the
bench with that message at once. The fault then gives 0.81 dB at ss_cold.

Pads on the resonator and trap
------------------------------

With 0.15 pF on every pad, the network tuned without pads moved its drain load
from 87.8 + j16.3 ohm to 113 + j22 ohm and its trap from 1.80 to 1.60 GHz (a
scratch calculation of the network at 900 MHz with the trap's 1 nH ground wire
counted). The pad on the resonator node lifts the high impedance behind C0,
and the pad across Ct, with the ground wire, pulls the trap down. The network
was retuned with the pads, its wires and the drain load of the unpadded
design held, and with the resonator coil left at 31.8 nH so the loaded Q stays
2.

.. list-table::
   :header-rows: 1

   * - element
     - without pads
     - with pads and wires
   * - C0
     - 1.10 pF (23.3 um MIM)
     - 0.99 pF (22 um MIM)
   * - series coil
     - 31.8 nH
     - 31.8 nH, 1 nH of it the bond wire
   * - trap
     - 6.21 nH and 1.26 pF (24.9 um MIM)
     - 7 nH coil (its 1 nH wire counted in), a 1 nH ground wire and 0.86 pF
       (20.5 um MIM)
   * - match coil
     - 6.38 nH
     - 2.28 nH
   * - feed coil
     - 5.25 nH
     - 5.25 nH, 1 nH of it the bond wire

The network bench on the schematic gives 88.0 + j15.2 ohm at tt and 39.3 dB of
second-harmonic rejection. A smaller series coil would have lost less in its
own resistance, but it lowers the loaded Q and was not taken.

Ripple on the bonded die's supply
---------------------------------

Bonded through 1 nH, the core's supply rippled by 580 mV peak to peak at tt
(package bench with ideal supplies behind the wires), because every switch
turn-on draws its 8 to 10 pC in under 100 ps. Ideal capacitors across the die's
supply gave 144 mV with 100 pF and 71 mV with 200 pF, but 200 pF alone rang
with the wire near 356 MHz and kept ringing 78 ns after a carrier stop. A
damped share (a capacitor behind about 2 ohm) stopped the ring.

At ss_cold with the new input stage and a 0.4 Vpp carrier, 220 pF (120 pF
direct and 100 pF behind 2 ohm) and 300 pF (150 pF behind 1.5 ohm) let the
pulses settle into a pattern that repeated every third period, with 3.7 dB
less output and 121 mV of ripple (package bench, schematic core). The
wire's resonance with the bank sat near a third of the carrier, and the
pulse former's width, set by a ramp current that follows vdd, fed the ripple
back. Moving the servo's capacitor from vss to vdd did not help. 200 pF direct
and 200 pF behind 1.5 ohm settled at every corner, with 32 to 64 mV of ripple.

Drive margin at ss_cold
-----------------------

Before the change, the input path at ss_cold (1.35 V, -40 C) gave no switch
pulses at 0.4 and 0.6 Vpp and 8.64 dBm at 0.7 Vpp (pa bench with the carrier
scaled, extracted core, die pins, no pads). The input inverter rests at its
trip point with both devices barely on, 30 uA at ss_cold, and its gain at
900 MHz with a 200 fF load is 0.84 (a scratch AC run at the operating point).

Attempt 1 made the inverter's devices low-threshold (36/72 um), for a gain of
about 7 at ss_cold. At die pins the path then squared 0.3 Vpp in the input
bench, but in the pa run at ss_cold 0.4 Vpp held the switch gate high for two
whole periods and then stopped, and 0.6 and 0.7 Vpp did not settle (8.04 then
7.98 dBm at 0.7 Vpp). Bonded, the output at ss_cold fell to -25 to -5 dBm at
0.8 Vpp, and at ff_cold the amplifier kept running with the carrier stopped,
at 8.6 dBm near 1.17 GHz. The die's vss moved by 0.22 Vpp against the board,
and with the higher gain that bounce alone drove the input. Not kept.

Attempt 2 made the input stage a common-source stage: a low-threshold nfet
whose source returns through the footer on a quiet ground of its own pad and
wire, with a 1.6 kohm load to the die's vdd. The carrier and the input device
then share the board's ground, and the load keeps the output on the die's
rails. The carrier stopped gave -195 dBm or less at every corner, bonded. At
ss_cold, though, the Schmitt trigger's low threshold is 0.25 V, and the stage's
output at 0.4 Vpp dipped only briefly below it, so the trigger's output never
reached the rail and the amplifier stopped (package bench, schematic core).

Attempt 3 added two inverters after the common-source stage, which square its
output for the trigger and keep the output high while parked. Bonded with
ideal decoupling, drive_margin was met at tt, ss_hot and ff_cold with under
0.01 dB, and at ss_cold on the schematic core once the decoupling was enlarged
(the section above). On the extracted core, bonded, ss_cold still gave no
output at 0.4 Vpp (-52.7 dBm), an output that did not settle at 0.6 and 0.7
Vpp (3.14 then -4.68 dBm and 7.86 then 8.08 dBm in two 20-period windows), and
7.56 dBm at 0.8 Vpp (carrier bench with every pad, each level from the start
of the run). This is the design kept: in the package bench at ss_cold it gives
7.56 dBm at 0.8 Vpp and -52.7 dBm after the fall to 0.4 Vpp, so package_pout
and drive_margin stay open there. The restorer's output was high for 53 to 59%
of a period at 0.4 Vpp, and the Schmitt trigger, whose output rises at ss_cold
against its hysteresis device, made runts from the short low times that were
left.

Attempt 4 lifted the first restorer inverter's trip point with a pfet three
times its nfet (6 um against 2 um, where it was twice). The same runs then
gave 8.04 dBm at 0.4 Vpp and 8.57 dBm at 0.8 Vpp, each settled, while 0.6 and
0.7 Vpp still did not settle (7.39 then 7.18 dBm and 8.26 then 7.92 dBm;
carrier bench with every pad, extracted core). In the package bench, where the
carrier falls from 0.8 to 0.4 Vpp over ten periods, the output at 0.8 Vpp is
8.57 dBm with -40.9 dBc of second harmonic, but after the fall the amplifier
stops. The mean of the common-source output, which the 20 kohm feedback
resistor holds equal to the gate's through the 2.5 pF coupling, sits at 0.62 V
at 0.8 Vpp and was 0.71 to 0.76 V in the 60 ns after the fall. Meanwhile the
restorer's output is high for up to 78% of a period, the Schmitt trigger's
output stays below 0.8 V and the pulse former stops, and it does not start
again within the 70 periods of the bench (a copy of the package deck with the
input path's nodes saved, extracted core, before the supply pads of the next
section were added). A restorer whose trip follows that mean, such as a second
self-biased inverter coupled through its own capacitor, is the next step; it
was neither built nor run. Attempt 4 was not kept. With it, the model bench's
drive run at ss_cold (the extracted core into a plain 90 ohm load on ideal
supplies) did not settle: its fitted on-resistance was 9.199 then 9.252 ohm in
its two windows, because the switch gate's width crept by about 2 ps every 25
to 55 periods (the sign-off's model bench in a CI run on a clean clone), and
was still moving at period 180 in a longer copy of that run. With the pfet at
twice its nfet the model bench fits at ss_cold and agrees with the transistors
within 0.40 dB (a run on a copy of the netlists).

Two further sizes were tried at ss_cold on copies of the extracted netlist and
the schematics with the device widths changed, and neither was kept. With the
first restorer pfet four times its nfet (8 um), 0.6 Vpp settled at 8.61 dBm,
but 0.4 Vpp did not (7.01 then 7.15 dBm), and a copy of the package deck with
the 0.4 Vpp level held to 500 ns stopped ngspice at 22 ns on a timestep too
small at vss. With the Schmitt trigger's pfets 1.5 times wider (12, 12 and 6
um, their ratios kept) and the restorer of attempt 4, neither 0.4 Vpp (8.71
then 8.63 dBm) nor 0.6 Vpp (-0.94 then 0.74 dBm) settled, and in that long
copy the switch gate had no pulse from period 55 to period 104 at 0.8 Vpp and
then pulsed in every period at 0.4 Vpp. Each size moves the level at which the
bonded path at ss_cold fails to settle, so the restorer's trip and the
trigger's drive are not the cause alone. With attempt 4 and 0.4 Vpp held long
after the fall, the gate pulsed again from about period 183 but skipped pulses
in a changing pattern to period 449, with the servo's control moving between
0.03 and 0.47 V. The pulse former, the carrier watch and the servo at ss_cold
with the bonded supply and ground are where the next attempt must look.

Since the mend of the section "Stopped at ss and -40 C with resistors and
capacitors low", the package bench at ss_cold gives 8.97 dBm at 0.8 Vpp, so
package_pout is met there, but after the fall to 0.4 Vpp the output is still
-52.9 dBm and drive_margin stays open (sign-off run of `.ci/run`).

Bonded runs at ff_cold
----------------------

The package bench at ff_cold first stopped at 10.6 ns on a timestep too small
at vdd_wire, the node between the supply's wire and the die. The bench then
had no pads on the die's vdd, vss and en, although every pad has its 0.15 pF.
Gear integration ran ff_cold but stopped the carrier bench at ss_cold at
15 ns on the same node. With the three missing pads in the bonding (0.15 pF on
vdd and on en, 0.6 pF on the four vss pads, each to the board's ground) and the
default integration, both ran, and ss_cold gave 8.567 dBm in either bench at
0.8 Vpp.

Stopped at ss and -40 C with resistors and capacitors low
----------------------------------------------------------

At ss, 1.35 V and -40 C the sign-off corner takes the kit's resistors and
capacitors high. With them low, the switch gate crossed its threshold once in
the pa run's 20-period window, so pa gave no figure, and bonded it did not
switch at all; with them typical the pa run gave 8.45 dBm but, bonded, the
output did not settle and the drain reached 4.81 V at 1.35 V (pa and package
at ss_cold_rc_low and ss_cold_rc_typical, signoff/kau_crossings.toml,
extracted core, merged).

Cause: in a copy of the pa run at ss_cold_rc_low with the driver's nodes
saved, the Schmitt trigger's output was above half of vdd for 0.29 of a period
(0.34 with typical and 0.38 with high passives). Its standard pfets sit near
threshold at 1.35 V and -40 C, so its rise against the hysteresis pfet took
204 ps (20 to 80%) against a fall of 82 ps, and its low threshold was 0.25 V.
squared was low for under a third of the period, squared_b peaked at 1.22 V,
the ramp's reset left the ramp at 0.35 to 0.45 V, and the carrier watch's
high_time was never reset, so the servo's control rested near 0 V. The low
resistors lift the common-source stage's output against the restorer's trip,
which took the last of the margin.

Tried at ss_cold with the three sets of passives, at ss_hot, tt and ff_cold,
on copies of the extracted netlist with devices changed, and the last three on
the rebuilt layout (pa deck, and the package deck for the bonded runs):

.. list-table::
   :header-rows: 1

   * - attempt
     - result
     - kept
   * - Schmitt trigger's pfets twice as wide
     - squared high for 0.48 of a period at ss_cold_rc_low, but 0.40 at ss_cold
       and 0.32 at ss_hot, too short to hold a pulse: no pulse at ss_cold
     - no
   * - pulse former set by an edge detector and cleared once the ramp has run
     - the latch could not re-arm within a period at ss: one pulse every second
       period at every ss corner
     - no
   * - ramp cleared as soon as it trips, or by an inverter of its own
     - the clearing still needed squared's short low phase, and each stopped at
       ss_cold_rc_low
     - no
   * - Schmitt trigger's pfets low-threshold (L 0.35) at the old widths, or
       at 0.75 of them
     - squared high for 0.40 of a period at ss_cold; at 0.75 the pulse at
       ss_cold_rc_low filled squared's high phase in some periods and swung
       from 250 to 450 ps (7.7 dBm, unsettled)
     - no
   * - 0.75 of the widths and started's pfet doubled
     - steady on ideal supplies, but bonded the pulse at ss_cold still swung
       with a five-period pattern
     - no
   * - 0.6 of the widths and started's pfet doubled
     - steady at every corner, on ideal supplies and bonded
     - yes

Fix: the Schmitt trigger's pfets are pfet_01v8_lvt at L 0.35 (4.8, 4.8 and
2.4 um). A low threshold gains most where the standard pfet sits near
threshold, at 1.35 V and -40 C, and the longer channel gives the gain back
when hot. Its thresholds are now 0.46 and 0.97 V at ss_cold, 0.65 and 1.00 V
at tt, 0.60 and 0.91 V at ss_hot and 0.71 and 1.08 V at ff_cold (a 100 ns
ramp up and down at the driver's input, schematic). started's pfet is 8 um,
because its slow rise on the long track to the nand cut each pulse short of
squared's high phase. After the change the pa runs give 9.44 and 9.44 dBm at
ss_cold_rc_low and ss_cold_rc_typical and 9.31 dBm at ss_cold, and bonded
9.23, 9.13 and 8.97 dBm (sign-off runs of `.ci/run`, extracted core, merged).
The ten mismatch samples at ss_cold are in the document "Crossings".

The core's sign-off on Magic's own extraction
---------------------------------------------

The core's configuration simulated pout_core on Magic's unmerged extraction,
which with the decoupling holds 1,191 devices against the merged netlist's 97.
In a CI run on a clean clone, its pa runs took about 15 minutes each at tt,
ss_hot and ss_cold (10.80, 8.83 and 9.04 dBm, where the merged netlist gives
9.00 dBm at ss_cold in a run of its own), and at ff_cold the switch threshold
search, a DC sweep of the whole circuit, was still in gmin stepping after 25
minutes. That run was stopped. signoff/kau_core.toml now names the merged
netlist as the core's extraction, as the amplifier's configuration does, and
make merged extracts through layout/extract.toml, whose library and limits
that configuration includes.
