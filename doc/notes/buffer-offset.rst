Buffer offset before trim
=========================

With the NMOS main pair at W/L = 2.4u/2u (4.8 um2, about 3.2 mV sigma on its
own) the untrimmed output offset had a sigma of 4.3 mV over 20 mismatch
samples, too close to the trim half-span of 12 mV.

Both main pairs went to L = 4u with the width doubled, and the bottom summing
mirror grew to 476 um2 a side. The sigma at 1.5 V is now 2.9 mV (buf_offset,
20 samples at tt, signoff run of 2026-12-24, schematic).
