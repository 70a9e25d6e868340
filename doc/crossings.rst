Crossings
=========

Each block's bench and the whole-circuit benches were run once at the
crossings of the specification's ranges that the sign-off corners leave out,
with `make crossings` (configuration benches/crossings.toml), after the
pulse former's Schmitt trigger was doubled, the servo's mirror set to 1.5
times and the last nfet widened to 360 um. These runs are on the schematic
core, without the wiring that extraction adds, and are not part of CI. Every
figure of a whole-circuit bench met the limit of its row, so none was added as
a row; the nearest is the peak at ff_cold_rc_high, 4.42 V against 4.5 V. The
switch's saturation current misses the project's 105 mA rule at two crossings,
as it does at the slow corners.

The driver bench gives no figure at ss_hot_rc_low, and stays a listed miss:
after its 50 ns stop the first three pulses there reach only 0.23, 0.21 and
0.70 V against the 0.70 V switch threshold, and full pulses start in the
fourth cycle, 4.1 ns after the restart, past the bench's 4 ns restart window
(probe of the driver.txt of a rerun at that crossing). The servo's bleed
shortens the first pulses after a stop by design, and the ramp's poly
resistor is at its low end at this crossing. The whole-circuit keyed bench, whose carrier stops and restarts, met
its rows at the same crossing.

.. list-table:: Crossing corners
   :header-rows: 1

   * - name
     - process
     - vdd
     - temperature
     - resistors and capacitors
   * - ss_cold_high
     - ss
     - 1.65 V
     - -40 C
     - high
   * - ff_hot_low
     - ff
     - 1.35 V
     - 125 C
     - low
   * - ss_hot_rc_low
     - ss
     - 1.35 V
     - 125 C
     - low
   * - ff_cold_rc_high
     - ff
     - 1.65 V
     - -40 C
     - high

.. list-table:: Results
   :header-rows: 1

   * - figure
     - ss_cold_high
     - ff_hot_low
     - ss_hot_rc_low
     - ff_cold_rc_high
   * - pa pout_dbm
     - 12.37
     - 10.60
     - 9.79
     - 12.93
   * - pa drain_eff_pct
     - 55.6
     - 50.0
     - 47.1
     - 57.7
   * - pa vpeak_v
     - 4.23
     - 3.56
     - 3.34
     - 4.42
   * - pa h2_dbc
     - -42.4
     - -36.4
     - -36.7
     - -42.3
   * - pa duty
     - 0.286
     - 0.360
     - 0.366
     - 0.292
   * - pa drain_on_v
     - 0.59
     - 0.52
     - 0.58
     - 0.49
   * - keyed vpeak_v
     - 4.23
     - 3.56
     - 3.34
     - 4.42
   * - keyed off_dbm
     - -137
     - -156
     - -155
     - -134
   * - startup settle_ns
     - 45.6
     - 25.6
     - 30.0
     - 41.1
   * - loop pm_deg
     - 92.1
     - 97.1
     - 92.4
     - 96.9
   * - network h2_rejection_db
     - 33.6
     - 29.5
     - 29.5
     - 33.6
   * - switch isat_135_ma
     - 91.2
     - 113.5
     - 83.6
     - 135.6
   * - driver duty
     - 0.287
     - 0.362
     - no figure
     - 0.294
   * - driver fall_ps
     - 41.6
     - 62.6
     - no figure
     - 35.0
   * - driver gate_static_mv
     - 7.2e-08
     - 0.12
     - no figure
     - 8.3e-06
   * - enable gate_parked_mv
     - 15.3
     - 24.9
     - 24.8
     - 11.8
   * - input low_0p8_v / high_0p8_v
     - 0.003 / 1.645
     - 0.014 / 1.345
     - 0.008 / 1.344
     - 0.003 / 1.646

Mismatch at ff_cold was not run again for the servo driver. It was run
before, with ten fixed-seed samples of the pa and keyed benches on the earlier
driver, and gave a pa peak at 1.65 V from 3.80 to 3.89 V and a keyed peak from
3.92 to 4.02 V against the 4.5 V limit.

The model bench came after these runs and was not run at the crossings. It
runs at the four sign-off corners in CI.
