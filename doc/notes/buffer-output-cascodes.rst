Buffer stack headroom
=====================

The summing stage of buf_ota stacks a mirror half and a cascode under each
output gate. On the bottom side the stack must fit under yb, which is the vgs of
the output NMOS, and on the top side under the vgs of the output PMOS. Both
fall with the threshold at ff and 70 C, while the cascode gate levels come from
diodes whose overdrive grows at the fast corner. The target is a vds - vdsat of
at least 100 mV for every stacked device at 0.3 and 2.7 V in, at tt, slow, fast
and at the ff, 70 C, 3.0 V crossing.

The bottom side does not reach it. At the fast corner the mirror and the
cascode share about 240 mV of margin, so the cascode bias has a window of about
40 mV, and the trim nodes must sit higher at slow (mirror at a 0.3 V input,
where it carries the top current plus 2 Ib) and lower at ff 3.0 V with a 2.7 V
input (mirror at the top current minus 2 Ib, so ya is low). A vbn2 diode cannot
follow both.

Results
-------

Frozen buf_ota (commit 35d0333), schematic, ``signoff sim signoff/column.toml
buf_gain --corner C`` and ``signoff sim crossings/crossings.toml buf_gain
--corner ff_hot_low``.

========== ========= ======================== ==========================
corner     gain (dB) least vds - vdsat (mV)   device
========== ========= ======================== ==========================
tt         114.4     115.7                    MBB at 0.3 V in
slow       114.3     95.3                     MBB at 0.3 V in
fast       122.0     107.1                    MCPB at 0.3 V in
ff_hot_low 110.4     97.7                     MCNA at 2.7 V in
========== ========= ======================== ==========================

At the other crossings of crossings/crossings.toml (ss_cold_bcs, ff_hot_wcs,
tt_wcs, tt_bcs) the least margin is 104.5 to 129.1 mV, and gain, gm flatness,
phase margin and settling are met at all five.

Attempts
--------

1. Narrower output devices, wider cascodes and a narrower vbn2 diode (first
   cut). Fast corner 57 mV, ff_hot_low 56 mV with ideal bias.
2. Four summing units a side (16 uA) instead of five, with cascodes of twice
   the width. The bottom mirror at 0.3 V gained about 30 mV at fast, but at
   ff_hot_low with a 2.7 V input the A-side cascode fell to 26 to 52 mV
   because the mirror then carries only 16 minus 10 uA. With the 1 kOhm
   source of buf_gain the operating point at slow and 2.7 V also failed to
   converge, so this was dropped.
3. Five units, NMOS cascodes of 150 um, the rppd degeneration removed (it took
   20 mV from the B side and made the trim transient fail its operating point
   in 2 of 20 samples), and a search over the vbn2 diode width, the mirror
   W and L and the cascode W and L. The best balance is the table above. No
   point of the search went past 100 mV at both slow 0.3 V and ff_hot_low
   2.7 V.

The remaining fix is a cascode bias that follows the output threshold, for
example a vbn2 taken from a replica of the output NMOS rather than from a
diode of fixed overdrive.
