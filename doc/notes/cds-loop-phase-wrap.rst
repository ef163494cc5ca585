CDS loop phase taken without wrapping
=====================================

The first cds_loop wrapped the loop phase at crossover into (-180, 180]
before it took the margin. A loop with -185 degrees at crossover then printed
355 degrees of margin and passed both phase-margin rows. The bench now takes
the margin as 180 degrees plus the continuous phase that ngspice's cph gives,
as buf_loop does.

We ran the corrected bench once on scratch copies, outside CI, at tt on the
schematic (`signoff sim signoff/column.toml cds_loop --corner tt`). None of
these copies was committed.

.. list-table::
   :header-rows: 1

   * - Scratch copy
     - Least margin (deg)
     - State
   * - cds_ota without its 0.3 pF output capacitor, ADC driver as the load
     - 65.6
     - phi2, phic open
   * - the same, with the first cut's 0.2 pF capacitor in place of the ADC driver
     - 47.9
     - phi2, phic open
   * - the same, with two sections of 1 MOhm and 0.2 pF between the OTA and its output node
     - -19.5
     - phi2, phic open, -199.5 degrees at 4.76 MHz

The last copy is past -180 degrees at crossover. The bench prints -19.5 and
fails both rows, where the old wrap would have printed 340.5 and passed.

The first copy shows that the real ADC driver loads the OTA output more than
the 0.2 pF that stood in for it, so the 0.3 pF capacitor is no longer what
holds the phic-open margin at tt.
