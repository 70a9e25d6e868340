kauswitchamp datasheet
======================

kauswitchamp is a 900 MHz class-E power amplifier for the transmitter of a
wireless sensor node on SKY130. It takes the carrier from a 50 ohm source and
delivers at least 8 dBm into 50 ohm from a 1.35 to 1.65 V supply over -40 to
125 C, 10.9 dBm at typical. Its load network has a finite DC feed: a 5.25 nH
feed coil near resonance with the shunt capacitance replaces the usual choke,
so the wide switch's own drain capacitance is part of the shunt and the
switch's off-state peak stays under the 4.5 V limit at 1.65 V. EN parks the
switch off.

The active circuit (input stage, driver, switch and enable) is one drawn cell,
kau_core, 404.2 by 73.4 um. The load network's coils are off the die and its
MIM capacitors follow the coils.

Block diagram
-------------

::

               vdd                                                    vdd_pa
                |                                                        |
   rfin ---||--[inv]--+--[schmitt]--[pulse]--[taper]--+ gate            Lf 5.25 nH
           Cc    |    |  kau_driver                   |                  |
                Rf    |                               |  [M1] ===+====== drain --C0--L0--+--Lm-- rfout
                 +----+  kau_input                    |   |  Csh                  Lt       (50 ohm)
   en ---[kau_enable]--- on ---> input, driver; clamp on gate                          Ct
                                                          vss                          vss
   |<--------------------------- kau_core (drawn) ---------------->|<---- kau_network ---->|

The carrier is squared by an AC-coupled inverter biased at its own trip point
through a feedback resistor. A Schmitt trigger restores the level, and the
pulse former makes one pulse from each rising edge: the squared carrier ANDed
with a delayed complement of itself, the delay a poly resistor charging a MIM
capacitor. A charge pump that senses the switch gate sets the delay's
charging current, so the duty follows the switch gate itself. A five-stage
taper drives the 2.4 mm thick-oxide switch (M1). Because the pulse former
answers only to rising edges, a stopped carrier, EN just raised or a supply
ramp always leaves the gate low, and the switch is never held on across the
feed coil.

The load network (kau_network) has the feed coil Lf, a series resonator C0
and L0 of loaded Q 2, a trap Lt and Ct at 1.8 GHz as the shunt arm of an
L-match, and the match's series coil Lm. Each coil is a lumped model with the
series loss for Q 15 at 900 MHz.

Pins
----

========  =========  ==============================================================
pin       direction  function
========  =========  ==============================================================
rfin      input      carrier, 900 MHz, 0.8 Vpp open circuit behind 50 ohm, AC-coupled
rfout     output     into 50 ohm
en        input      high transmits, low parks the switch; CMOS level, driven through 1 kohm
vdd       supply     input stage, driver and enable
vdd_pa    supply     feed coil, at the same voltage as vdd, separate for efficiency
vss       ground     sources, shunt MIM bottom plate, guard ring and substrate
========  =========  ==============================================================

The drawn core kau_core has the pins rfin, en, drain, vdd and vss. Its drain
pin joins the switch drain and the shunt MIM to the feed coil and the series
resonator.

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
===============================  ================================================

The sign-off corners are tt (1.5 V, 27 C), ss_hot (1.35 V, 125 C, resistors
and capacitors high), ss_cold (1.35 V, -40 C, high) and ff_cold (1.65 V,
-40 C, low). The peak rows run at 1.65 V at every corner.

Electrical characteristics
--------------------------

The table holds every row of the sign-off with its value at each corner, from
the run of `signoff run signoff/kauswitchamp.toml` on this version (the table
is written by `make plots` from that run's values). The amplifier's rows ran
on the drawn core, extracted by Magic with its parallel fingers merged and
every capacitor kept, with the load network as its schematic. The block rows
ran on the block schematics. The model row compares the Verilog-A model, fitted
at each corner from block runs, with a pa run on the extracted core at the
same corner. Rows with a range ran ten fixed-seed mismatch samples at tt.

.. include:: characteristics.rst

Two rows are missed. switch_isat, the switch's saturation current at a gate of
1.35 V at the slow corners, is 83.6 mA at ss_hot against the 105 mA that the
architecture asked as a margin over the switch's peak current. Three larger
switches met it but cost output power at the slow corners and 1.8 to 2.6
points of PAE at tt, so the drawn switch stays at 2.4 mm (Design failures,
"Switch saturation current at the slow corners"). The PAE stretch of 40% is
missed at 31.1%, as the architecture's budget of 36% foresaw. The model's aged
stretch (0.4 dB) is met.

Typical characteristics
-----------------------

.. figure:: waveforms.png

   Drain and switch gate at tt, 1.5 V, 27 C, on the extracted core.

.. figure:: supply_temperature.png

   Output power and drain efficiency at tt over supply (27 C) and over
   temperature (1.5 V), transistors on the extracted core and the model
   fitted at tt.

In the sign-off's pa run at tt on the extracted core, the switch turns on with
the drain at 0.66 V, after the gate has lifted it from its 0.35 V minimum
through the gate-drain capacitance. The drain peaks at 3.62 V at 1.5 V.

EN timing and start-up
----------------------

EN raised with the carrier running brings the output within 1 dB of its
settled level in 42 ns at tt, 57 ns at ss_hot, 70 ns at ss_cold and 31 ns at
ff_cold (startup bench, extracted core; the row allows 1000 ns).

With EN low the enable clamp holds the switch gate below 0.01 mV and the
output is below -138 dBm at every corner with the carrier running (keyed
bench, extracted core, sign-off run). EN edges, a carrier stopped high or low and a supply ramp with EN high
never hold the switch on: the drain stays under 4.27 V at 1.65 V through the
whole sequence (peak_edges), and with the carrier stopped the gate rests
below 0.01 mV (driver_static).

Aged operation
--------------

The aged bench repeats ss_hot (1.35 V, 125 C) with every switch device's
threshold raised 2.5% through the kit's own threshold parameter and its
mobility cut so that saturation current falls 9% in all, both measured on a
copy of one switch group before the amplifier runs. Output power falls by
0.29 dB on the extracted core against the 0.8 dB limit. The model, with the
on-resistance of the aged switch copy, gives 0.39 dB at ss_hot against its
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
feed coil, load,       load network schematic, AC at 900 MHz, driven at the drain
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

It then runs the transistor pa bench at the same corner and prints err_db,
the absolute difference in output power. In the sign-off run it agrees within
0.35 dB at tt, 0.20 dB at ss_hot, 0.21 dB at ss_cold and 0.26 dB at ff_cold,
above the transistors except at ss_cold. The model's drain efficiency is 1.7
points above the transistors' at tt and 1.9 at ff_cold, 0.5 below at ss_hot
and 4.6 below at ss_cold, where the fitted on-resistance (9.8 ohm) carries the
switch's weak gate drive. The
model leaves out the gate's charge through the gate-drain capacitance, about
2 pC an edge, which lifts the drain by 0.4 V at turn-on and was worth about
0.2 dB at tt in a scratch calculation.

The planted circuit fault feed_coil_decimal_slip writes the feed coil as
52.5 nH. The model, refitted from the faulty network, puts the turn-on at the
drain's peak and misses the transistors by 0.65 dB at tt, so the sign-off's
model row fails.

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
and output power from 11.0 to 3.2 dBm toward a choke.

Design values
-------------

================================  ===========================================  ==================================================
quantity                          value                                        reason
================================  ===========================================  ==================================================
feed inductance                   5.25 nH, Q 15 (1.98 ohm)                     w Lf / R = 0.34 and q = 1.1 with the shunt; within 0.1 dB of the sweep's most power, clear of the end of the tuned family near 4.3 nH
drain load                        87.9 + j16.0 ohm at 900 MHz                  P R / vdd^2 = 0.91 gives 18.9 mW at 1.35 V before the network's 19% loss and the switch's, enough for 8 dBm at the slow corners; a lower load raises the switch current past what 2.4 mm carries there
shunt at the drain                4.58 pF at 1.5 V (model bench's parked       w C R = 2.27; a choke-fed design would allow 0.36 pF, less than the switch alone
                                  run, extracted core, tt): switch 1.19 pF
                                  (switch bench, schematic), MIM 3.04 pF
                                  (two 27.4 um units), drain wiring 0.36 pF
on-duty                           0.30 at the switch threshold at tt, 0.28     the tuned network's peak moves only between 2.56 and 2.68 vdd for duties of 0.2 to 0.4
                                  to 0.35 over the corners
switch                            nfet_g5v0d10v5, 2.4 mm in 96 fingers of      saturation current at the slow corners, poly delay of about 8 ps a finger contacted at both ends
                                  25 um, L 0.5 um
second-harmonic trap              6.21 nH and 1.24 pF at 1.8 GHz               the match's shunt arm, -30 dBc with margin at ff_cold
================================  ===========================================  ==================================================

The shunt sits 0.38 pF below the value that the sweep tunes for 5.25 nH at a
duty of 0.3 (4.96 pF), because the drawn drain wiring came out at 0.36 pF
against the 0.6 pF estimated in the schematic. Adding it back would bring the
drain at turn-on nearer zero, but 0.45 pF more shunt cost about 0.5 dB of
output power at tt in a scratch calculation of the same class-E analysis
(switch fitted from the small-signal on-resistance, not a committed run), and
ss_cold has only 0.57 dB over its 8 dBm limit in the sign-off run.
The design keeps the smaller shunt.

Layout and area
---------------

.. figure:: kau_core_layout.png

   kau_core as drawn by layout/kau_core.tcl.

kau_core measures 404.2 by 73.4 um (29,687 um2). The switch is eight groups
of twelve 25 um fingers placed symmetrically about one drain bus, inside a
p+ guard ring, with the shunt MIM on the drain bus and the driver's last stage
beside it feeding the gate bus from its middle. The layout passes DRC and
netgen LVS in `signoff run signoff/kau_core.toml`, whose row pout_core gives
the output power on Magic's unmerged extraction. The layout notes, with the
finger gate-resistance calculation, are kept beside the layout script.
