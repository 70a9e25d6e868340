Benches
=======

Every bench is a plain ngspice deck with one thread, fed through a real source
impedance and loaded by its next stage. The Python post script of each
transient bench prints no figure when a window, a measure or the window
agreement fails.

.. list-table::
   :header-rows: 1

   * - bench
     - deck
     - what it shows
     - ngspice CPU at tt
   * - pa
     - benches/pa.sp
     - power, efficiency, PAE, peak, second harmonic, supply, duty and losses over two 20-cycle windows that must agree
     - 19 s
   * - aged
     - benches/aged.sp
     - fresh and aged power at ss_hot, with the copy's threshold rise and current cut
     - 36 s (ss_hot)
   * - keyed
     - benches/keyed.sp
     - parked output, peak through EN edges, carrier stops and restarts and a supply ramp, idle current, gate with the carrier stopped
     - 42 s
   * - startup
     - benches/startup.sp
     - settling after EN rises with the carrier on, over 1.1 us
     - 61 s
   * - loop
     - benches/loop.sp
     - input stage phase margin, loop broken at the feedback resistor
     - 0.3 s
   * - network
     - benches/network.sp
     - drain load and second-harmonic rejection of the load network
     - 0.2 s
   * - switch
     - benches/switch.sp
     - on-resistance, saturation current, drain and gate capacitance
     - 0.3 s
   * - driver
     - benches/driver.sp
     - duty, gate edges, driver power, first and settled pulse, gate with static inputs
     - 24 s
   * - input
     - benches/input.sp
     - resting level, output levels and duty at 0.8 and 0.3 Vpp, power
     - 1.5 s
   * - enable
     - benches/enable.sp
     - parked gate, on and onb levels, delays, static power
     - 2 s

The CPU times are ngspice user time for one run of each deck at tt (aged at
ss_hot) on the schematic, each deck rerun once from the sign-off run's own
folder. The whole CI took 268 s on eight cores.
