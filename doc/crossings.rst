Crossings
=========

The corners of the column take slow devices with the low supply and the cold
end, and fast devices with the high supply and the hot end, with the
passives following the devices. The specification's ranges also meet the
other way round, so we run the shortest bench of every block once at five
crossings, outside CI. They are kept in crossings/crossings.toml, which
lists the column's rows that apply there, and ``make crossings`` runs them.
Every cell is simulated from its schematic, buf_ota included, because the
buffer's headroom bench probes its devices by name.

.. list-table::
   :header-rows: 1

   * - Name
     - Devices
     - Temperature
     - Supply
     - Passives
   * - ff_hot_low
     - ff
     - 70 C
     - 3.0 V
     - bcs
   * - ss_cold_bcs
     - ss
     - -20 C
     - 3.0 V
     - bcs
   * - ff_hot_wcs
     - ff
     - 70 C
     - 3.6 V
     - wcs
   * - tt_wcs
     - tt
     - 27 C
     - 3.3 V
     - wcs
   * - tt_bcs
     - tt
     - 27 C
     - 3.3 V
     - bcs

Results
-------

``make crossings`` (``signoff run crossings/crossings.toml``) on 14e636d,
schematic, 2026-12-25. The spec check took 102 s. Every row is met except
the buffer's headroom at ff_hot_low.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
     - tt_wcs
     - tt_bcs
   * - read error_mv
     - 0.813
     - 0.826
     - 1.734
     - 0.740
     - 0.340

   * - eclipse out_v (V)
     - 0.045
     - 0.044
     - 0.055
     - 0.061
     - 0.043

   * - cds_gain gain_db
     - 89.44
     - 89.99
     - 91.03
     - 90.81
     - 90.44

   * - cds_gain headroom_min_mv
     - 116.0
     - 123.2
     - 110.8
     - 115.2
     - 130.5

   * - cds_loop pm_deg
     - 58.23
     - 58.08
     - 62.89
     - 63.04
     - 58.65

   * - buf_gain gain_db
     - 110.4
     - 114.0
     - 109.4
     - 115.0
     - 113.6

   * - buf_headroom headroom_min_mv
     - 97.7 (fails)
     - 116.5
     - 115.2
     - 104.5
     - 129.1

   * - buf_gm gm_dev_pct
     - 11.15
     - 8.08
     - 11.95
     - 11.36
     - 9.24

   * - buf_loop pm_deg
     - 63.12
     - 60.45
     - 70.62
     - 69.93
     - 66.96

   * - buf_settle settle_us
     - 1.029
     - 0.941
     - 1.476
     - 1.514
     - 1.094

   * - trim_dac span_mv
     - 12.69
     - 12.39
     - 12.67
     - 12.57
     - 12.58

   * - level_shift out_low_v (V)
     - 1.8e-09
     - 3.7e-12
     - 3.2e-09
     - 8.1e-11
     - 8.1e-11

   * - level_shift out_high_v (V)
     - 3.0
     - 3.0
     - 3.6
     - 3.3
     - 3.3

   * - startup iref_ratio
     - 0.99984
     - 0.99997
     - 0.99985
     - 0.99986
     - 0.99996

   * - startup_forced iref_ratio_forced
     - 0.99994
     - 0.99999
     - 0.99996
     - 0.99994
     - 0.99998

The buffer's least vds - vdsat at ff_hot_low was 97.7 mV on the A-side NMOS
cascode at a 2.7 V input, against the 100 mV target. With the cascode biases
taken from replicas over rppd (design note Buffer stack headroom, attempt 4),
``signoff sim crossings/crossings.toml buf_gain`` on 585e99d (schematic)
gives 109.9 mV at ff_hot_low with 110.0 dB of gain, and 110.5 to 129.9 mV at
the other four crossings, so the row is met. The other benches of the table
were not run again at the crossings after that change.

Before the repairs
------------------

The first run at the crossings (``make crossings`` on 62c7922, schematic,
2026-12-25) took the block benches with their bias from bias_gen but before
the eclipse clamp, the CDS OTA resizing and the buffer revision.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff 70 C 3.0 V
     - ss -20 C 3.0 V bcs
     - ff 70 C 3.6 V wcs
     - tt wcs
     - tt bcs
   * - read error_mv
     - 2.406
     - 1.132
     - 2.489
     - 1.836
     - 2.066
   * - eclipse out_v (V)
     - 1.000 (fails)
     - 0.895 (fails)
     - 0.026
     - 0.052
     - 0.527
   * - cds_gain gain_db
     - 69.3 (fails)
     - 77.0
     - 75.4
     - 78.7
     - 74.5
   * - cds_gain headroom_min_mv
     - -2.9 (fails)
     - 97.3 (fails)
     - 57.2 (fails)
     - 94.6 (fails)
     - 55.0 (fails)
   * - cds_loop pm_deg
     - 68.2
     - 67.2
     - 69.9
     - 69.6
     - 67.7
   * - buf_gain gain_db
     - 93.9
     - 108.9
     - 108.5
     - 108.1
     - 105.3
   * - buf_gain headroom_min_mv
     - 17.2 (fails)
     - 132.4
     - 67.9 (fails)
     - 121.4
     - 144.3
   * - buf_gm gm_dev_pct
     - 10.6
     - 8.30
     - 11.8
     - 11.4
     - 9.21
   * - buf_loop pm_deg
     - 68.5
     - 68.9
     - 74.4
     - 76.0
     - 72.7
   * - buf_settle settle_us
     - 0.431
     - 0.439
     - 0.754
     - 0.736
     - 0.463
   * - trim_dac span_mv
     - 12.6
     - 12.3
     - 12.6
     - 12.5
     - 12.5

The level shifter gave about 1 nV low and vdd high, and the bias ratios
after a 10 us ramp and after release from zero current were 0.9998 to 1.0000
at every crossing. In the eclipse failure at ff, 70 C, 3.0 V the 10 nA pixel
read 0.026 V and the 1 uA pixel 1.000 V, its reset level lost within the
0.5 us before phic opens.

Cases mended
------------

- The eclipse failures at ff_hot_low and ss_cold_bcs were the column line's
  slew, not a design margin. The eclipse clamp in col_load mended both (design
  note Eclipse clamp). The case at ff_hot_low is kept as the column row
  eclipse_saturated_pixel_low_supply, which runs the fast corner at 3.0 V.
- The CDS OTA's gain at ff_hot_low and its headroom at every crossing were
  mended by the resized cds_ota (design note CDS OTA headroom and gain). The
  rows cds_ota_headroom (every corner) and cds_ota_headroom_low_supply and
  cds_ota_gain_low_supply (fast corner at 3.0 V) keep them in the column.
- The buffer's headroom at ff_hot_wcs rose from 67.9 to 115.2 mV with the
  revised buf_ota. At ff_hot_low it rose from 17.2 to 97.7 mV, and to
  109.9 mV with the replica cascode biases. It is kept as the row
  buffer_ota_headroom_low_supply in the probes configuration, which CI runs.
- A first run of the merged design found a failure that the first cut did not
  show at these crossings. The first row after idle starts with the CDS output
  at the supply rail, and the output did not slew to vcm within phi1 at
  tt_wcs (85.4 mV of error on the dark row) and at ff_hot_wcs (41.6 mV). The
  same case at slow with 3.6 V gave 580.6 mV. Small diodes on the fold nodes
  of cds_ota now let the output slew with the whole sink current (design note
  CDS OTA headroom and gain, section First row after idle). The case is kept
  as the column row column_read_slow_high_supply.
