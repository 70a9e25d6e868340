Crossings
=========

Before the corners were closed, each block's bench and the whole-circuit
benches were run once at the crossings of the specification's ranges that
the sign-off corners leave out, with `make crossings` (configuration
benches/crossings.toml). These runs are on the schematic and are not part of
CI. Every block worked at every crossing and every figure below met the
limit of its row, so none was added as a row.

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
     - 11.96
     - 9.26
     - 9.02
     - 11.95
   * - pa drain_eff_pct
     - 58.9
     - 50.5
     - 49.5
     - 59.5
   * - pa vpeak_v
     - 3.84
     - 3.08
     - 3.00
     - 3.88
   * - pa h2_dbc
     - -46.7
     - -37.9
     - -38.9
     - -45.6
   * - pa duty
     - 0.333
     - 0.304
     - 0.339
     - 0.287
   * - keyed vpeak_v
     - 4.14
     - 3.23
     - 3.08
     - 4.03
   * - keyed off_dbm
     - -166
     - -153
     - -153
     - -169
   * - startup settle_ns
     - 37.8
     - 15.6
     - 21.1
     - 33.3
   * - loop pm_deg
     - 92.3
     - 97.1
     - 92.6
     - 97.0
   * - network h2_rejection_db
     - 33.6
     - 29.5
     - 29.5
     - 33.6
   * - switch isat_135_ma
     - 91.3
     - 113
     - 83.7
     - 136
   * - driver fall_ps
     - 48.4
     - 74.8
     - 78.8
     - 40.6
   * - driver gate_static_mv
     - 0.0000001
     - 0.15
     - 0.004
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

Mismatch at ff_cold was run with ten fixed-seed samples of the pa and keyed
benches (`signoff sim signoff/kauswitchamp.toml pa --corner ff_cold --samples
10`, and the same for keyed). The pa peak at 1.65 V lay between 3.80 and
3.89 V with a duty from 0.208 to 0.225, and the keyed peak between 3.92 and
4.02 V, against the 4.5 V limit.
