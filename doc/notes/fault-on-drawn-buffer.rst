Planted fault on the drawn buffer
=================================

The first planted fault, dummy_tails_like_main, adds a fourth unit to each
dummy-pair tail in xschem/buf_ota.sch. Once buf_ota got its layout key, the
column simulates the buffer from its extraction, so the patched schematic no
longer reaches any bench. In the CI run of b1ebcdb the fault check failed
because buffer_gm_flatness did not move.

The same bug is now planted in the drawing as well. The patch
dummy_tails_like_main_drawn sets four dummy-tail units in layout/buf_ota.tcl,
and the column rebuilds the layout under it. On a copy at tt it gave a gm
deviation of 140.6 % against the 15 % row (``signoff sim signoff/column.toml
buf_gm --corner tt``, extracted buf_ota), and the fault check of the CI run
of 757d5a5 caught it at every corner (87.8 to 224.3 %). The schematic
patch stays in the configuration and is listed in signoff/pending as a case
the row can no longer see.
