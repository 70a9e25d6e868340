Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. Each finding below is a case that failed on paper,
with the change made for it and the bench that now covers it. Cases 1 to 8
come from that first round. Cases A and B were added by a second reading of
the plan during the transistor design. Cases 9 to 16 come from the second
round, which read the transistor netlists, the pa waveforms at the four
corners and the plan's sections on the drawn core and the model. Cases 17 to
21 come from the third round, which read the plan's part beyond the
specification (the amplifier as bonded, stepped output power and the
controller) against the extracted core. Cases 20 and 21 concern the segmented
switch, which is not built yet, so nothing covers them today.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - EN rising after park, a supply ramp with EN high or a stopped carrier
       leaves the input stage away from its trip point, the driver holds the
       switch on for about 20 ns and the released feed coil rings the drain to
       7 to 12 V.
     - high
     - The pulse former makes each pulse from a rising edge of the squared
       carrier (the carrier ANDed with its own delayed complement), so any
       static input gives a low gate.
     - keyed bench (EN edges, carrier stopped high and low, supply ramp with EN
       high), row peak_edges at 1.65 V at every corner, and the planted fault
       that ANDs the carrier with its delayed copy
   * - 2
     - A duty set by inverter skew shrinks to 0.16 at ss_hot and vanishes at
       ss_cold, because gate delays spread 1.7 to 3 times over the corners.
     - high
     - The pulse width comes from a poly resistor and MIM capacitor. The
       network is tuned for a duty of 0.3, and the peak stays within 2.56 to
       2.68 vdd from 0.2 to 0.4. The drawn driver still spreads from 0.21
       (ff_cold) to 0.42 (ss_hot), which is kept as a design failure.
     - pa and driver benches print the duty at the switch threshold at every
       corner; the corner crossings are run once outside CI
   * - 3
     - The budget left out the feed coil's loss and sized the switch on its
       small-signal on-resistance. A 1.2 mm switch saturates at 30 mA at the
       slow corners, so neither 10 dBm at tt nor 8 dBm at ss is reached.
     - high
     - The feed coil's loss is counted, the switch is 2.4 mm sized on
       saturation current at 1.35 V, the load is 88 ohm with q near 1.1.
     - pa prints the loss in the switch and in each coil and the switch peak
       current; the switch bench gives on-resistance and saturation current at
       every corner
   * - 4
     - A low-pass L-match at loaded Q 3 gives only -28 to -30 dBc of second
       harmonic, less at ff_cold with low capacitance.
     - high
     - A series Lt and Ct trap at 1.8 GHz is the match's shunt arm, and the
       series resonator's loaded Q drops to 2.
     - network bench (second-harmonic rejection at low, nominal and high
       capacitance) and row h2 at every corner
   * - 5
     - The aged shift cannot go on the kit's switch subcircuit as planned.
       Altering the inner delvto replaces the kit's own ss shift and mulu0 of
       0.91 cuts only 7%, so loss_db reads 0 dB and passes.
     - high
     - The threshold moves through the kit's hook
       sw_vth0_sky130_fd_pr__nfet_g5v0d10v5_mc with alterparam and reset, and
       mulu0 is found on a copy of a switch group for a 9% cut in all. loss_db
       is printed only when the copy shows 2.5 +- 0.2% and 9 +- 0.5%.
     - aged bench at ss_hot; measurement tests that withhold loss_db for a
       missing or wrong shift
   * - 6
     - The start-up figure took the run's own last window as settled, so an
       amplifier that never starts reads 0 ns.
     - medium
     - Settled means at least 8 dBm and flat within 0.1 dB over the last
       100 ns. The figure is the last exit from 1 dB of it, and none is
       printed otherwise.
     - startup bench; measurement tests with a never-started, a late and an
       overshooting envelope
   * - 7
     - pa started with the carrier at one rail, so its window sat inside the
       self-bias recovery and the duty drifted by 0.012.
     - medium
     - The carrier source starts mid-edge at its own mean, and figures are
       printed only when two consecutive 20-cycle windows agree (0.05 dB,
       0.005 of duty, 20 mV).
     - pa bench; measurement test with windows that disagree
   * - 8
     - A 1.5 us start-up run and an extracted core could push CI past
       30 minutes.
     - medium
     - The start-up run is 1.1 us, and each bench's CPU time is recorded.
     - CPU time table in the README, taken at tt on the schematic
   * - A
     - With the carrier stopped, the input stage rests at its own trip point.
       Mismatch of 20 mV in each direction could leave both inputs of the
       pulse former's AND reading high, so the switch stays on and the next
       release rings the drain.
     - high
     - A Schmitt trigger with 0.31 to 0.51 V of hysteresis over the corners
       restores the level ahead of the pulse former and holds a rail while
       the carrier is stopped. The keyed bench holds each carrier stop for
       150 ns, past the bias recovery.
     - keyed bench, project rows gate_stopped (ten mismatch samples at tt)
       and driver_static (every corner) on the gate of the extracted core
   * - B
     - After a carrier stop the first pulse charges the feed coil from rest,
       and the delay node starts further from its threshold, so the first
       release could take the drain to 4.7 to 5.1 V at 1.65 V.
     - high
     - The delay node is pulled to its rail in every low half-cycle, so the
       first pulse after an idle period is no wider than the settled ones. The
       keyed bench restarts the carrier from a settled bias with EN high.
     - keyed bench, row peak_edges at 1.65 V at every corner; the driver bench
       prints the first and the settled pulse widths
   * - 9
     - The peak row carries mismatch samples, which run at tt alone, so the
       steady peak at 1.65 V was never simulated at the other corners.
     - high
     - A second row, peak_corners, holds pa's peak at 1.65 V at every corner.
     - row peak_corners in the sign-off run
   * - 10
     - The duty spread from 0.21 at ff_cold to 0.42 at ss_hot, so the switch
       turned on at 1.3 V after a rebound at ff_cold and late near 1 V at
       ss_hot.
     - medium
     - The pulse width is set mostly by the poly resistor and MIM delay, and
       pa prints the drain voltage at turn-on (drain_on_v) beside the duty.
     - pa's duty and drain_on_v at every corner; measurement tests of both
   * - 11
     - 50 um switch fingers have about 50 ps of poly delay at their middles,
       which no simulation shows because the kit has no gate resistance.
     - medium
     - 96 fingers of 25 um in eight groups of twelve, contacted at both ends.
     - the gate-resistance calculation in the layout notes; gate fall read
       from the extracted pa run (rows gate_fall_tt and gate_fall_slow)
   * - 12
     - The aged bench altered the switch by instance name, which the flat,
       renumbered extraction does not keep.
     - high
     - The aged bench is a command that reads the netlist it is given, alters
       every nfet_g5v0d10v5 it finds, and withholds loss_db unless they add
       up to the switch's 2400 um.
     - aged at ss_hot on the extracted core; tests with a netlist that misses
       or adds one finger
   * - 13
     - A model built on the tuned finite-feed solution describes a different
       network at each duty.
     - high
     - The model solves the built network in closed form at the duty fitted
       from the core's own gate, and the sweep retunes the network at the
       design duty.
     - tests/test_model.py (0.91 and 2.63 vdd at a duty of 0.3, 2.56 and 2.68
       vdd at 0.2 and 0.4 on the same network); the model row at every corner
       on the extracted core, and at tt on the schematics in make sweep
   * - 14
     - With the core flat, no block bench reaches its drawn block.
     - medium
     - Rows on the switch gate read the inner net in the extracted pa and
       keyed runs. The block benches stay design benches on the block
       schematics.
     - the netlist column of the results table in the README
   * - 15
     - The extracted core has several times the schematic's devices, so CI
       could pass 30 minutes.
     - medium
     - The sign-off runs on the project's own netlist with the parallel
       fingers of the extraction merged and every capacitor kept.
     - CPU time of each bench in doc/benches.rst and the CI log;
       tests of the finger merge
   * - 16
     - The 35 um coupling capacitor is larger than the kit's MIM generator
       allows, and the input stage's onb port connected to nothing.
     - low
     - Two 25 um units, and the port is removed.
     - LVS of the core in signoff/kau_core.toml
   * - 17
     - The pads detune the network. The resonator pad moves the drain load
       from 88 + j15 to 116 + j25 ohm and the trap pad moves the trap from
       1.8 to 1.7 GHz, so bonded output falls to about 7 dBm at the slow
       corners.
     - high
     - The pads are in every run through the board model, and the network is
       retuned with them (C0 0.99 pF, trap coil 7 nH and 0.86 pF with a 1 nH
       ground wire, match coil 2.28 nH), giving 88 + j15 ohm again at tt.
     - rows pout and package_pout at every corner, trap_rejection on the
       drawn capacitors, network bench's drain load
   * - 18
     - A trap returned through the die's vss carries the ground bounce to the
       match node, about -25 dBc of second harmonic bonded.
     - high
     - Ct returns on its own pad and bond wire (trap_ground) to the board's
       ground, counted in the trap's inductance.
     - rows package_h2 and package_peak at every corner
   * - 19
     - At ss_cold the input path stops below 0.7 Vpp, and the ground bounce
       of 0.16 to 0.29 Vpp in step with the carrier is more than the margin
       left at 0.8 Vpp. A higher gain alone lets the bounce keep the
       amplifier running with the carrier stopped.
     - high
     - The input stage is a common-source stage whose device returns on a
       quiet ground of its own pad and wire, with its load to the die's vdd,
       followed by two inverters that square it for the unchanged Schmitt
       trigger. The core's decoupling is sized against the ring with the
       bond wire.
     - rows drive_margin, package_stopped and package_ripple at every corner;
       the runs at 0.4, 0.6, 0.7 and 0.8 Vpp at ss_cold in the design
       failures. drive_margin is still open at ss_cold, where the output is
       8.97 dBm at 0.8 Vpp and -52.9 dBm at 0.4 Vpp (signoff/pending)
   * - 20
     - The segment latch follows the pulse former while the pulse reaches
       each segment 60 to 170 ps later, so a code change can cut a segment's
       pulse, and a 32 MHz clock lands at only eight carrier phases.
     - high
     - Two-stage resynchronisation in the carrier domain, the latch held
       closed until the pulse has left the segment, each clamp from the
       latched enable, and code changes at 16 or more carrier phases.
     - not built yet (steps in signoff/pending); rows steps_peak and
       ramp_peak once the segmented switch and the controller exist
   * - 21
     - One ladder of whole units cannot hold the step rows at every corner.
     - medium
     - Two half-unit segments, and the ladder checked with the model at every
       corner before it is fixed.
     - not built yet (steps in signoff/pending); rows steps_largest,
       steps_smallest and steps_range once the segmented switch exists
   * - 22
     - At ss, 1.35 V and -40 C with low or typical passives the Schmitt
       trigger's slow rise left squared low too briefly to reset the ramp.
     - high
     - Low-threshold Schmitt pfets, started's pfet doubled.
     - rows cold_pout and cold_package_pout (signoff/kau_crossings.toml)
