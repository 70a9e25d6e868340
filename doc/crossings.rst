Crossings
=========

Each block's bench and the whole-circuit benches were run once at the
crossings of the specification's ranges that the sign-off corners leave out,
with `make crossings` (configuration benches/crossings.toml), after the
driver gained its duty servo. These runs are on the schematic core, without
the wiring that extraction adds, and are not part of CI. Every figure of a
whole-circuit bench met the limit of its row, so none was added as a row. The
driver bench gave no figure at ss_hot_rc_low, because its settled window
falls inside the servo's start-up there (about 20 ns), so it found one pulse
where it needs five. The switch's saturation current misses the project's
105 mA rule at three crossings, as it does at the slow corners.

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
     - 12.19
     - 10.36
     - 9.62
     - 12.77
   * - pa drain_eff_pct
     - 54.8
     - 49.1
     - 46.4
     - 57.0
   * - pa vpeak_v
     - 4.18
     - 3.52
     - 3.31
     - 4.38
   * - pa h2_dbc
     - -42.1
     - -36.1
     - -36.4
     - -42.1
   * - pa duty
     - 0.275
     - 0.348
     - 0.359
     - 0.279
   * - keyed vpeak_v
     - 4.18
     - 3.52
     - 3.31
     - 4.38
   * - keyed off_dbm
     - -137
     - -155
     - -155
     - -134
   * - startup settle_ns
     - 50.0
     - 25.6
     - 28.9
     - 41.1
   * - loop pm_deg
     - 92.5
     - 97.2
     - 92.8
     - 97.0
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
   * - driver fall_ps
     - 45.5
     - 71.6
     - no figure
     - 36.6
   * - driver gate_static_mv
     - 0.0000001
     - 0.13
     - no figure
     - 0.00001
   * - input low_0p8_v / high_0p8_v
     - 0.003 / 1.645
     - 0.014 / 1.346
     - 0.008 / 1.344
     - 0.003 / 1.646
   * - enable gate_parked_mv
     - 15.3
     - 25.0
     - 24.8
     - 11.8

Mismatch at ff_cold was not run again for the servo driver. It was run
before, with ten fixed-seed samples of the pa and keyed benches on the earlier
driver, and gave a pa peak at 1.65 V from 3.80 to 3.89 V and a keyed peak from
3.92 to 4.02 V against the 4.5 V limit.
