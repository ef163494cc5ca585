Block benches biased from bias_gen
==================================

The first block benches fed cds_ota and buf_ota from ideal 4 and 5 uA
sources. bias_gen gives 0.79 of its typical current at slow and 1.28 at fast
(startup bench, iref_started_ua 0.79, 1.00 and 1.28 uA), so gain, headroom,
margin, settling and offset were taken at a current the column never has at
those corners. At fast the stacks carry about 28 % more current and need
about 13 % more saturation voltage than the benches showed.

Every block bench now instantiates bias_gen and takes the OTA's bias through
the block's own bias input. With that change alone, on the first-cut sizes
(`signoff sim signoff/column.toml BENCH --corner fast` on 62c7922, schematic,
2026-12-25):

.. list-table::
   :header-rows: 1

   * - Bench at fast
     - Ideal bias
     - bias_gen
   * - cds_gain gain_db
     - 74.1
     - 68.18
   * - cds_gain headroom_min_mv
     - 46
     - 7.9
   * - buf_gain gain_db
     - 104.6
     - 95.1
   * - buf_gain headroom_min_mv
     - 57
     - 17.65

The CDS OTA then misses its 70 dB row at fast, and both stacks are far below
the 100 mV they are sized for. The stacks were resized against the real bias,
as the notes on the CDS OTA and the buffer revision record.
