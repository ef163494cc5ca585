CDS phase margin with phic open
===============================

The first cut of cds_ota had 84 degrees in phi1 and 90 degrees in phi2 with
the column plate driven, but only 47.9 degrees in phi2 after phic opens
(cds_loop at tt, schematic). With Cin's column plate floating, the feedback
factor rises to about 0.8 and the output sees only about 0.35 pF, so the loop
crossed over at 31 MHz, close to the folding-node pole.

We added a 0.3 pF cap_cmim from the OTA output to ground inside cds_ota. The
crossover with phic open fell to 18 MHz and its margin rose to 64.5 degrees at
tt (64.8 slow, 64.4 fast, signoff run of 2026-12-24, schematic), at a cost of
2 to 3 degrees in phi1. cds_loop now
reports the least margin of the three states, and the phic-open margin is a
row of its own.

The capacitor grew to 2.2 pF when the resized OTA got lower fold and mirror
poles (see the note CDS OTA headroom and gain), and it is now 3.3 pF in six
units (see the note CDS loop margin and the fold pole).
