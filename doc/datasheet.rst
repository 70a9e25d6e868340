kauswitchamp datasheet
======================

kauswitchamp is a 900 MHz class-E power amplifier for the transmitter of a
wireless sensor node on SKY130. It takes the carrier from a 50 ohm source and
delivers at least 8 dBm into 50 ohm from a 1.35 to 1.65 V supply over -40 to
125 C, 11.0 dBm at typical. Its load network has a finite DC feed: a 5.25 nH
feed coil near resonance with the shunt capacitance replaces the usual choke,
so the wide switch's own drain capacitance is part of the shunt and the
switch's off-state peak stays under the 4.5 V limit at 1.65 V. EN parks the
switch off.

The active circuit (input stage, driver, switch, enable and supply
decoupling) is one drawn cell, kau_core, 408.33 by 238.355 um. The load
network's capacitors C0 and Ct are a drawn cell of their own, kau_network,
49.22 by 28.40 um, and its coils are on the board. The section "Integration"
gives the pads and the bonding.

Block diagram
-------------

::

                               vdd                                     vdd_pa (board)
                                |                                        |
   rfin ==||--[cs]--[inv]-[inv]--[schmitt]--[pulse]--[taper]--+          Lf
          Cc  |  kau_input          kau_driver                | gate     |
              Rf                                              +--[M1]-- drain --C0-- resonator ==Ls== match ==Lm== rfout (50 ohm)
          vss_quiet (own pad)                                      |     |  Csh                          |
   en ---[kau_enable]--- on: input, driver, clamp on gate         vss   vss                              Lt
   decoupling 400 pF from vdd to vss                                                     trap_ground --Ct-- trap
                                                                             (own pad)

   -- on the die (kau_core, kau_network)   == Lf Ls Lt Lm on the board, bond wires counted in (kau_board)

The carrier, through its bond wire, drives an AC-coupled common-source stage
biased at its own trip point through a feedback resistor. Its low-threshold
device returns on a quiet ground (vss_quiet) with a pad and wire of its own,
so the ground bounce of the die's vss does not reach the input, and its load
resistor goes to the die's vdd. Two inverters square its output, a Schmitt
trigger restores the level, and the pulse former makes one pulse from each
rising edge: the squared carrier ANDed with a delayed complement of itself,
the delay a poly resistor charging a MIM capacitor. A charge pump that senses
the switch gate sets the delay's charging current, so the duty follows the
switch gate itself. A five-stage taper drives the 2.4 mm thick-oxide switch
(M1). Because the pulse former answers only to rising edges, a stopped
carrier, EN just raised or a supply ramp always leaves the gate low, and the
switch is never held on across the feed coil.

The load network has the feed coil Lf, a series resonator C0 and Ls of loaded
Q 2, a trap Lt and Ct at 1.8 GHz as the shunt arm of an L-match, and the
match's series coil Lm. C0 and Ct are MIM capacitors on the die
(kau_network); the coils are on the board (kau_board), each a lumped model
with the series loss for Q 15 at 900 MHz on its whole inductance, the 1 nH
bond wire to its pad counted in. Ct returns to the board's ground on its own
pad and wire (trap_ground), never through the die's vss. The core holds
400 pF of decoupling between vdd and vss, half of it directly and half
behind 1.5 ohm.

Pins
----

==========  =========  ==============================================================
pin         direction  function
==========  =========  ==============================================================
rfin        input      carrier, 900 MHz, 0.8 Vpp open circuit behind 50 ohm, AC-coupled
rfout       output     into 50 ohm
en          input      high transmits, low parks the switch; CMOS level, driven through 1 kohm
vdd         supply     input stage, driver and enable, bonded through one wire
vdd_pa      supply     feed coil on the board, at the same voltage as vdd, separate for efficiency
vss         ground     the die's ground: sources, shunt MIM, decoupling, guard rings and substrate,
                       bonded through four wires
ground      ground     the board's ground: carrier source, load, trap and quiet ground return to it
==========  =========  ==============================================================

These are the pins of the top kauswitchamp, which holds the board model, so
rfin, rfout, vdd_pa and ground are board nodes. The drawn core kau_core has
the pins rfin, en, drain, vdd, vss and vss_quiet, and kau_network the pins
drain, resonator, trap and trap_ground. Their pads are listed in the section
"Integration".

Operating conditions
--------------------

===============================  ================================================
quantity                         range
===============================  ================================================
supply vdd and vdd_pa            1.35 to 1.65 V, equal
temperature                      -40 to 125 C
carrier                          900 MHz, 0.8 Vpp open circuit behind 50 ohm, 100 ps edges
EN                               0 or vdd through 1 kohm, 1 ns edges
load                             50 ohm
power-up                         the carrier starts after vdd and vdd_pa have settled
                                 (20 ns after a 10 ns ramp in the keyed bench)
===============================  ================================================

The sign-off corners are tt (1.5 V, 27 C), ss_hot (1.35 V, 125 C, resistors
and capacitors high), ss_cold (1.35 V, -40 C, high) and ff_cold (1.65 V,
-40 C, low). The peak rows run at 1.65 V at every corner. The lowest carrier level
that each corner takes, bonded, is in the section "Integration".

Electrical characteristics
--------------------------

The table holds every row of the sign-off with its value at each corner, from
the run of `signoff run signoff/kauswitchamp.toml` on this version (the table
is written by `make plots` from that run's values). The amplifier's rows ran
on the drawn core, extracted by Magic with its parallel fingers merged and
every capacitor kept, and on the drawn network capacitors as extracted, with
the board model's coils, wires and pads. The pa, aged, keyed, startup and
model benches hold the die's vdd and vss on ideal supplies; the package rows
bond them as the section "Integration" describes. The block rows ran on the
block schematics. The model row compares the Verilog-A model, fitted
at each corner from block runs, with a pa run on the extracted core at the
same corner. Rows with a range ran ten fixed-seed mismatch samples at tt.

.. include:: characteristics.rst

Two rows and a stretch row are missed. switch_isat, the switch's saturation
current at a gate of 1.35 V at the slow corners, is 83.6 mA at ss_hot against
the 105 mA that the architecture asked as a margin over the switch's peak
current. Three larger switches met it but cost output power at the slow
corners and 1.8 to 2.6 points of PAE at tt, so the drawn switch stays at 2.4
mm (Design failures, "Switch saturation current at the slow corners").
drive_margin is missed at ss_cold, where the bonded amplifier gives 8.97 dBm
at 0.8 Vpp but stops at 0.4 Vpp (section "Integration"). The PAE stretch of
40% is missed at 30.9%, as the architecture's budget of 36% foresaw. The
model's aged stretch (0.4 dB) is met at 0.29 dB. At ss, 1.35 V and -40 C with
the kit's resistors and capacitors low and typical, the crossings' rows of
signoff/kau_crossings.toml give 9.44 and 9.44 dBm on ideal supplies and 9.23
and 9.13 dBm bonded (the document "Crossings").

Integration
-----------

The pads and the board's coils and wires below are in every run; the die's
vdd, vss and en wires are in the package and carrier benches alone. The board
model is circuits/kau_board.spice; the supply, ground and enable wires are in
benches/package.inc.

.. list-table:: Pads of the die
   :header-rows: 1

   * - pad
     - cell pin
     - bonded to
     - wire
     - pad capacitance
   * - rfin
     - kau_core rfin
     - the carrier source, 50 ohm on the board
     - 1 nH and 0.1 ohm
     - 0.15 pF
   * - vss_quiet
     - kau_core vss_quiet
     - the board's ground, carrying the input device's current alone
     - 1 nH and 0.1 ohm
     - 0.15 pF
   * - en
     - kau_core en
     - the host's logic on the die's vss, through 1 kohm
     - none modelled
     - 0.15 pF
   * - vdd
     - kau_core vdd
     - the board's supply
     - 1 nH and 0.1 ohm
     - 0.15 pF
   * - vss, four pads
     - kau_core vss
     - the paddle and the board's ground
     - four wires, 0.25 nH together
     - 0.6 pF
   * - drain
     - kau_core and kau_network drain
     - the feed coil to vdd_pa
     - 1 nH, part of the 5.25 nH feed
     - 0.15 pF
   * - resonator
     - kau_network resonator
     - the series coil
     - 1 nH, part of the 31.8 nH coil
     - 0.15 pF
   * - trap
     - kau_network trap
     - the trap coil from the match node
     - 1 nH, part of the 7 nH trap coil
     - 0.15 pF
   * - trap_ground
     - kau_network trap_ground
     - the board's ground, never the die's vss
     - 1 nH and 0.1 ohm, in series with Ct
     - 0.15 pF

Every pad's capacitance goes to the board's ground. vdd_pa is a board node,
decoupled on the board, and ideal in every bench. The pa, aged, keyed,
startup and model benches hold the die's vdd and vss on ideal supplies, with
the die's vss as the board's ground; the package and carrier benches add the
vdd, vss and en wires and pads above. The coils have Q 15 at 900 MHz on their
whole inductance, the match coil (2.28 nH) is on the board alone.

The core decouples its own supply with 400 pF between vdd and vss: 201 pF of
nfet_01v8 capacitance straight across it and 201 pF behind 1.5 ohm (four
units of 6 ohm each as modelled). Each switch turn-on draws 8 to 10 pC from
vdd in under 100 ps, about ten times what the 1 nH wire delivers in that time,
and the damped half stops the bank's ring with the wire (Design failures,
"Ripple on the bonded die's supply").

The package rows of the sign-off run (package bench, extracted core and
network, bonded as above; the peak at 1.65 V):

=================  ================  ========  ========  ========  ========
row                limit             tt        ss_hot    ss_cold   ff_cold
=================  ================  ========  ========  ========  ========
package_pout       at least 8 dBm    10.68     8.81      8.97      12.12
package_h2         at most -30 dBc   -47.4     -41.6     -42.0     -41.2
package_peak       at most 4.5 V     3.99      3.85      3.92      4.10
package_ripple     at most 100 mV    38.7      38.2      37.6      45.2
drive_margin       at most 1 dB      -0.00     0.04      61.8      -0.00
package_stopped    at most -40 dBm   -218.4    -227.6    -244.4    -202.7
=================  ================  ========  ========  ========  ========

Bonded, the output falls by 0.36 dB at tt, 0.31 dB at ss_hot, 0.35 dB at
ss_cold and 0.37 dB at ff_cold against the pa run on ideal supplies. At
ss_cold the amplifier gives 8.97 dBm at 0.8 Vpp, and after the carrier falls
to 0.4 Vpp it stops (-52.9 dBm), so drive_margin is missed there; the
package_h2 figure at ss_cold is that of the 0.8 Vpp carrier. At 0.8 Vpp the
switch gate's pulse is the same width within 5 ps in every period from the
60th to the 100th at every corner (the switch gate of the sign-off's package
runs, read above 0.8 V), so the output is a steady carrier. Four attempts at
the input path and two further sizes are in Design failures, "Drive margin at
ss_cold". With the carrier stopped at its mean the output is below -200 dBm at
every corner, so the ground bounce does not keep the amplifier running.

The lowest carrier level and the output across the band come from `make
carrier` on this version (benches/carrier.toml, outside CI): the bonded
amplifier on the extracted core and network, each level and frequency from
the start of a run, output in dBm once two 20-period windows agree. The
lowest level is the lowest one whose output, and that of every level above
it, is within 1 dB of the output at 0.8 Vpp; the levels are in Vpp open
circuit behind 50 ohm, and the band runs are at 0.8 Vpp.

=======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  =======  =======  =======
corner   lowest  0.15    0.2     0.25    0.3     0.35    0.4     0.5     0.6     0.8     863 MHz  900 MHz  928 MHz
=======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  =======  =======  =======
tt       0.15    10.68   10.68   10.68   10.68   10.68   10.68   10.68   10.68   10.68   10.94    10.68    10.27
ss_hot   0.15    8.70    8.72    8.74    8.76    8.77    8.78    8.79    8.80    8.81    9.24     8.81     8.34
ss_cold  0.5     -56.86  -54.94  -53.80  -53.24  -       -       8.96    8.94    8.97    9.53     8.97     8.38
ff_cold  0.15    12.12   12.12   12.12   12.12   12.12   12.12   12.12   12.12   12.12   12.11    12.12    11.93
=======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  =======  =======  =======

A dash is a run that gave no figure. At ss_cold the output at 0.35 Vpp did
not settle (-53.11 then -52.98 dBm), the run at 0.4 Vpp stopped ngspice at
64 ns on a timestep too small at vss, a failed simulation rather than a
circuit result, and from 0.15 to 0.3 Vpp the amplifier gives no output, so
at ss_cold it works from 0.5 Vpp up, across the band.

Typical characteristics
-----------------------

.. figure:: waveforms.png

   Drain and switch gate at tt, 1.5 V, 27 C, on the extracted core and
   network (make plots).

.. figure:: supply_temperature.png

   Output power and drain efficiency at tt over supply (27 C) and over
   temperature (1.5 V), transistors on the extracted core and network and the
   model fitted at tt (make plots).

In the sign-off's pa run at tt on the extracted core and network, the switch
turns on with the drain at 0.51 V, and the drain peaks at 3.62 V at 1.5 V.

EN timing and start-up
----------------------

On ideal supplies, EN raised with the carrier running brings the output
within 1 dB of its settled level in 33 ns at tt, 40 ns at ss_hot, 26 ns at
ss_cold and 33 ns at ff_cold (startup bench, extracted core and network,
sign-off run; the row allows 1000 ns). No start-up run was made with the die
bonded; bonded, the package bench at ss_cold reaches a steady pulse width
(section "Integration").

With EN low the enable clamp holds the switch gate below 0.01 mV, and on
ideal supplies the output is below -133 dBm at every corner with the carrier
running (keyed bench, extracted core and network, sign-off run). With the die
bonded the carrier reaches the output through the die's ground wires at a far
higher level, which no sign-off row measures.

EN edges, a carrier stopped high or low and a supply ramp with EN high never
hold the switch on: on ideal supplies the drain stays under 4.17 V at 1.65 V
through the whole sequence (peak_edges), whose carrier starts 20 ns after the
10 ns supply ramp, and with the carrier stopped the gate rests below 0.01 mV
(driver_static). A carrier that already runs while the supplies ramp is
outside the power-up condition of the section "Operating conditions", and
with a fast ramp it can lift the drain above the 4.5 V limit, depending on
its phase. No sign-off row covers it.

Aged operation
--------------

The aged bench repeats ss_hot (1.35 V, 125 C) with every switch device's
threshold raised 2.5% through the kit's own threshold parameter and its
mobility cut so that saturation current falls 9% in all, both measured on a
copy of one switch group before the amplifier runs. Output power falls by 0.22
dB on the extracted core and network against the 0.8 dB limit. The model, with
the on-resistance of the aged switch copy, gives 0.29 dB at ss_hot against its
0.4 dB stretch.

Model
-----

model/kauswitchamp.va is a static Verilog-A module, compiled by OpenVAF (`make
model`), that solves the class-E stage on the network actually built. The
switch is an on-resistance for the on-duty and open otherwise, the current
into the series branch is a sinusoid, and the drain voltage and feed current
are solved in closed form over each interval. The fundamental of the drain
voltage must equal the branch current times the load and series reactance,
which gives the current's amplitude and phase. The module's input is the
supply at its vdd terminal and the temperature, and its parameters are the
feed inductance and loss, the whole shunt capacitance, the series branch's
resistance and reactance at 900 MHz and the share of its power reaching the
load, the duty, and the on-resistance with its temperature exponent and gate
threshold. It gives output power, drain efficiency, peak, the drain voltage
and slope at turn-on, supply current and the losses in the switch and the
feed coil.

On the network tuned for a duty of 0.3 with q = 1.1 and an ideal switch it
gives P R / vdd^2 = 0.912 and a peak of 2.634 vdd, and driven at duties of 0.2
and 0.4 the same network peaks at 2.576 and 2.669 vdd (tests/test_model.py,
with the choke and q = 1.41 rows at a duty of 0.5 as well).

The model bench (command bench model, kaumeas/model.py) fits the parameters at
each corner from block runs alone:

=====================  ==========================================================
parameter              run
=====================  ==========================================================
feed coil, load,       network capacitors as extracted with the board model, AC
                       at 900 MHz, driven at the drain
series reactance,
network gain
shunt capacitance      extracted core with EN low, AC at the drain biased at vdd
duty, on-resistance    extracted core into a plain 90 ohm drain load: its gate
                       waveform through the switch's conductance table gives the
                       rectangle with the same mean and mean-square conductance,
                       read at the model's own on-state drain voltage
conductance table,     switch schematic, DC, fresh and with the aged shift
temperature exponent   calibrated on a copy, and at 27 and 77 C
driver power           the same plain-load run, vdd supply
=====================  ==========================================================

It then runs the transistor pa bench at the same corner and prints err_db, the
absolute difference in output power. In the sign-off run it agrees within 0.27
dB at tt, 0.16 dB at ss_hot, 0.28 dB at ss_cold and 0.16 dB at ff_cold, above
the transistors at every corner. The model's drain efficiency is 0.9 point
above the transistors' at tt and at ff_cold, 1.1 below at ss_hot and 3.1
below at ss_cold, where the fitted on-resistance (5.4 ohm) carries the
switch's weak gate drive. The model leaves out the gate's charge through the
gate-drain capacitance, about 2 pC an edge, which lifts the drain by 0.4 V at
turn-on and was worth about 0.2 dB at tt in a scratch calculation.

The planted circuit fault feed_coil_decimal_slip writes the board's feed coil
as 42.5 nH for 4.25 nH (43.5 nH with its bond wire for 5.25 nH). The model,
refitted from the faulty network, misses the transistors by 0.59 dB at tt,
0.60 dB at ss_hot, 0.35 dB at ss_cold and 0.62 dB at ff_cold, so the
sign-off's model row fails.

Feed-inductance sweep
---------------------

.. figure:: sweep.png

   The model's peak at 1.65 V, output power and aged loss against feed
   inductance, each network retuned at a duty of 0.3, with three transistor
   points on retuned networks.

`make sweep` retunes the shunt and series reactance for each feed from
4.5 nH to 250 nH. The results and the three transistor checks are in
the document "Feed-inductance sweep". At a fixed design duty the peak
hardly depends on the feed, while the tuned shunt falls from 5.3 pF to 0.6 pF
and output power from 11.1 to 3.1 dBm toward a choke.

Design values
-------------

================================  ===========================================  ==================================================
quantity                          value                                        reason
================================  ===========================================  ==================================================
feed inductance                   5.25 nH, Q 15 (1.98 ohm), its 1 nH bond      w Lf / R = 0.34 and q = 1.1 with the shunt; within 0.15 dB of the sweep's most power, clear of the end of the tuned family near 4.3 nH
                                  wire counted in
drain load                        87.95 + j21.5 ohm at 900 MHz on the drawn    P R / vdd^2 = 0.91 gives 18.9 mW at 1.35 V before the network's 19% loss and the switch's, enough for 8 dBm at the slow corners; a lower load raises the switch current past what 2.4 mm carries there
                                  capacitors, extracted (network bench, tt);
                                  88.0 + j15.2 ohm on their schematic
shunt at the drain                4.73 pF at 1.5 V (model bench, tt): 4.58 pF  w C R = 2.35; a choke-fed design would allow 0.36 pF, less than the switch alone
                                  from the extracted core with EN low and
                                  0.15 pF from the drain pad
on-duty                           0.32 at the switch threshold at tt, 0.30     the tuned network's peak moves only between 2.56 and 2.68 vdd for duties of 0.2 to 0.4
                                  to 0.39 over the corners
switch                            nfet_g5v0d10v5, 2.4 mm in 96 fingers of      saturation current at the slow corners, poly delay of about 8 ps a finger contacted at both ends
                                  25 um, L 0.5 um
series resonator                  31.8 nH, Q 15 (12.0 ohm), its 1 nH wire      loaded Q 2 at the drain load; C0 is 0.11 pF below the unpadded 1.10 pF because the resonator pad lifts the node behind it
                                  counted in, and C0 0.99 pF (22 um MIM)
second-harmonic trap              7 nH coil, Q 15 (2.64 ohm), its wire         1.8 GHz with the trap and ground pads; the match's shunt arm, -30 dBc with margin at ff_cold; its own ground keeps the die's bounce off the match node
                                  counted in, Ct 0.86 pF (20.5 um MIM) and a
                                  1 nH ground wire of its own
match coil                        2.28 nH, Q 15 (0.86 ohm), on the board       with the trap's capacitive arm at 900 MHz, brings 50 ohm to the drain load with the pads counted
                                  alone
pads                              0.15 pF each to the board's ground, 0.6 pF   the bonding of the architecture's section "The amplifier as it is bonded"
                                  on the four vss pads
decoupling                        400 pF between vdd and vss: 201 pF direct,   8 to 10 pC a switch turn-on in under 100 ps against under 1 pC through the 1 nH wire; the damped half stops the ring with the wire
                                  201 pF behind 1.5 ohm
input stage                       nfet_01v8_lvt 48 um common-source stage      gain ahead of the Schmitt trigger without the ground bounce at its source; see section "Integration" for the drive margin it reaches
                                  on vss_quiet, res_high_po load (1.41 by 5
                                  um), 20 kohm feedback, 2.5 pF coupling
================================  ===========================================  ==================================================

The shunt, with the drain pad, sits 0.23 pF below the value that the sweep
tunes for 5.25 nH at a duty of 0.3 (4.96 pF), because the drawn drain wiring
came out at 0.36 pF against the 0.6 pF estimated in the schematic. Adding it
back would bring the drain at turn-on nearer zero, but 0.45 pF more shunt cost
about 0.5 dB of output power at tt in a scratch calculation of the same
class-E analysis (switch fitted from the small-signal on-resistance, not a
committed run), and ss_hot, the worst corner, has 1.13 dB over its 8 dBm
limit in the sign-off run. The design keeps the smaller shunt.

Layout and area
---------------

.. figure:: kau_core_layout.png

   kau_core as drawn by layout/kau_core.tcl.

kau_core measures 408.33 by 238.355 um (97,327 um2, the area figure of the
sign-off run of signoff/kau_core.toml), most of it the decoupling. The switch
is eight groups of twelve 25 um fingers placed symmetrically about one drain
bus, inside a p+ guard ring, with the shunt MIM on the drain bus and the
driver's last stage beside it feeding the gate bus from its middle. The
decoupling fills a band north of the input stage and the driver: four rows of
nfet_01v8 capacitors (20 by 4 um fingers) straight across the supply and four
behind their res_generic_po resistors, joined on a metal4 plane that drops
onto the switch's source plate. The layout passes DRC and netgen LVS in
`signoff run signoff/kau_core.toml`, whose row pout_core gives the output power
on the same merged extraction that the amplifier's rows simulate.

kau_network, drawn by layout/kau_network.tcl, measures 49.22 by 28.40 um
(1,397.8 um2, the area figure of the sign-off run of
signoff/kau_network.toml). It holds C0 (a 22 um cap_mim_m3_1 unit, 0.99 pF)
and Ct (20.5 um, 0.86 pF) side by side, each with its bottom plate on a
metal3 pin at the south edge and its top plate on a metal4 pin at the north
edge. It passes DRC and LVS in that run, and its network bench gives
trap_rejection on its extraction with the board model.

The layout notes, with the finger gate-resistance calculation, are kept beside
the layout script.
