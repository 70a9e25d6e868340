Benches
=======

Every bench is a plain ngspice deck with one thread, fed through a real source
impedance and loaded by its next stage. The Python post script of each
transient bench prints no figure when a window, a measure or the window
agreement fails.

The benches that drive the whole amplifier (pa, package, aged, keyed, startup)
run on the drawn core in the sign-off: the netlist extracted from build/layout
by Magic, with the parallel fingers of each device merged by
layout/merge_fingers.py and every extracted capacitor kept (`make merged`),
plus the drawn network capacitors (kau_network) and the board model
(circuits/kau_board.spice) with its coils, bond wires and pads. The pa, aged,
keyed and startup benches hold the die's vdd and vss on ideal supplies; the
package bench bonds them through benches/package.inc (vdd through 1 nH and 0.1
ohm, vss through 0.25 nH, pads on vdd, vss and en). Rows on the switch gate
read the inner net xdut.xcore.gate in the pa and keyed runs. The block benches
(switch, driver, input, enable, loop, network) are design benches on the block
schematics, because the flat extracted core has no block boundaries to drive;
the network bench alone runs on a drawn cell, the network's capacitors as the
sign-off extracts them, with the board model. network_h2 is therefore judged
on that extraction, and input_low, input_high, switch_isat and stability on
the schematics.

The model bench is a command too (kaumeas/model.py). It writes its block
decks behind the sign-off's header and netlist, each in a folder of its own
under the run folder, fits the model from them, evaluates the compiled model
in ngspice until the switch's on-state drain voltage settles within 2 mV, and
then runs the pa deck at the same corner. It leaves the fitted model cards in
fitted.json, which `make sweep` and `make plots` read from runs of their own.
Any failed run, fit or measure ends it with no figure.

The aged bench is a command (kaumeas/aged.py). It reads the netlist that the
sign-off gives it, finds every nfet_g5v0d10v5 below the amplifier by its
model, whatever its name, and writes the list into its deck, where each device
gets the calibrated mobility cut. No figure is printed unless the devices
found add up to the switch's 2400 um within 0.5%.

.. list-table::
   :header-rows: 1

   * - bench
     - deck
     - netlist
     - what it shows
     - ngspice CPU a run
   * - pa
     - benches/pa.sp
     - extracted core
     - power, efficiency, PAE, peak, second harmonic, supply, duty, drain voltage at turn-on, gate edges and losses over two 20-cycle windows that must agree
     - 28 s (ss_cold)
   * - package
     - benches/package.sp with benches/package.inc
     - extracted core, bonded
     - output, second harmonic, drain efficiency and supply at 0.8 Vpp, output at 0.4 Vpp after the carrier falls over ten periods, drain peak and die supply ripple against the die's vss, output with the carrier stopped at its mean; each level's figures only once its two 20-period windows agree
     - 79 s (tt)
   * - carrier
     - benches/carrier.sp with benches/package.inc, in benches/carrier.toml for make carrier
     - extracted core, bonded
     - output at one carrier level and frequency from the start of the run, once two 20-period windows agree; outside the sign-off
     - 33 s (ss_cold, 0.8 Vpp)
   * - aged
     - kaumeas/aged.py with benches/aged.sp
     - extracted core
     - fresh and aged power at ss_hot, with the copy's threshold rise and current cut
     - 68 s (ss_hot, schematic)
   * - keyed
     - benches/keyed.sp
     - extracted core
     - parked output and gate, peak through EN edges, carrier stops and restarts and a supply ramp, idle current, gate with the carrier stopped
     - 61 s (ss_cold)
   * - startup
     - benches/startup.sp
     - extracted core
     - settling after EN rises with the carrier on, over 1.1 us
     - 75 s (ss_cold)
   * - model
     - kaumeas/model.py with model/switch.sp, parked.sp, drive.sp and network.sp, then benches/pa.sp
     - switch and network schematics, extracted core
     - the Verilog-A model fitted from the block runs, against the transistors' output power (err_db), with the model's own power, efficiency, peak, turn-on voltage, losses, fitted duty and on-resistance, and the aged loss with the aged switch copy's conductance
     - 76 s (tt), of which the pa run and the plain-load run take most
   * - loop
     - benches/loop.sp
     - block schematic
     - input stage phase margin, loop broken at the feedback resistor
     - 0.3 s
   * - network
     - benches/network.sp
     - network capacitors extracted, board model
     - drain load and second-harmonic rejection of the load network
     - 0.2 s
   * - switch
     - benches/switch.sp
     - block schematic
     - on-resistance, saturation current, drain and gate capacitance
     - 0.3 s
   * - driver
     - benches/driver.sp
     - block schematic
     - duty, gate edges, driver power, first and settled pulse, gate with static inputs; the settled window starts 33 ns in, past the servo's start-up
     - 60 s
   * - input
     - benches/input.sp
     - block schematic
     - resting level, output levels and duty at 0.8 and 0.3 Vpp, power
     - 1.5 s
   * - enable
     - benches/enable.sp
     - block schematic
     - parked gate, on and onb levels, delays, static power
     - 2 s

The CPU times of pa, package, carrier, keyed and start-up are the user time of
one ngspice run on the merged extraction of the core, with the servo driver,
timed on a copy of the run folder that `signoff sim` wrote at the corner
given. The merged netlist had 85 devices against the 571 of Magic's extraction
before the decoupling was drawn, and has 97 against 1,191 now. A pa run at
ss_cold on the schematic core with the switch's extraction took 76 s unmerged
and 32 s merged, with output power within 0.01 dB, which is why the sign-off
simulates the merged netlist. The times of the block benches are from the
schematic at tt; the driver bench holds three drivers with their switches over
100 ns. The aged time was taken on the schematic before the core was drawn.
The package and carrier times were taken on this version, with the direct
decoupling merged into one device and each damped unit into one; the others
were taken before the decoupling was drawn and were not taken again. The whole
of `.ci/run` on a clean clone with an empty HOME took 1404 s of wall time on
eight cores, with the model compiled, the tests, layout, extraction and the
four sign-off runs (the amplifier, the core, the network and the crossings
kept as rows), the model bench at four corners and its fault among them.
