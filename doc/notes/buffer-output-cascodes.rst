Buffer stack headroom
=====================

The summing stage of buf_ota stacks a mirror half and a cascode under each
output gate. On the bottom side the stack must fit under yb, which is the vgs of
the output NMOS, and under ya, which is the vgs of the mirror itself. On the
top side it must fit under the vgs of the output PMOS. The target is a vds -
vdsat of at least 100 mV for every stacked device at 0.3 and 2.7 V in, at tt,
slow, fast and at the ff, 70 C, 3.0 V crossing.

Cascode bias
------------

Both cascode biases come from replicas of the cascodes standing on rppd of
the bias resistor's type, each fed with 4 uA:

====== =============================== ================================
bias   replica                         resistor
====== =============================== ================================
vbn2   MBN2, NMOS 15/0.45 um, from MFN RBN1 and RBN2 to vss, 85 um each
vbp2   MBP2, PMOS 30/1 um, from MFC    RBP1 and RBP2 to vdd, 83 um each
====== =============================== ================================

The replica's vgs follows the cascodes' vgs, body effect included, because
its source sits near the level of the summing nodes. The resistor drop follows
the bias current as 1/(mu Cox R), like the vdsat of the mirror and of the top
sources under the cascodes.

The NMOS replica is drawn at 0.45 um rather than at the cascodes' 1 um on
purpose. The resistor drop falls to about 0.75 of its fast value at slow,
while the 100 mV of margin does not scale, so a replica of the same length at
best puts both the mirror at slow and the A-side cascode at ff 3.0 V at 100 to
101 mV. The short device has the higher threshold at slow and cold, and its
vgs falls about 20 mV more from slow to fast than that of a 1 um replica. The
trim nodes then sit that much higher at slow against fast. On the PMOS side a
replica of the cascodes' own length is enough, because the split there had
to move by only about 10 mV.

The failing case
----------------

With the former diode (MBN2 0.9/4 um at 2 uA) the mirror and the cascode
share about 240 mV of margin at the fast corner. The trim nodes must sit
higher at slow with a 0.3 V input, where the mirror carries the top current
plus 2 Ib, and lower at ff 3.0 V with a 2.7 V input, where it carries the top
current minus 2 Ib and ya is lowest. In a scratch copy of the headroom bench
that also prints the bias nodes, the diode gave vbn2 = 1.056 V at slow and
1.040 V at ff 3.0 V, against a window of at least 1.061 V at slow and at most
1.038 V at ff 3.0 V. A diode of fixed overdrive moves by only 16 mV between
the two, because its threshold and its overdrive change in opposite
directions. The replica bias gives 1.078 V and 1.025 V.

Results
-------

``signoff sim signoff/probes.toml buf_headroom --corner C`` on commit 585e99d,
buf_ota schematic. Each run also gives the low-supply row at vdd = 3.0 V,
which is the fast row at 3.0 V below.

============= =========== ====================== ======================
corner        least (mV)  device, input          other side (mV)
============= =========== ====================== ======================
tt            119.4       MBB at 0.3 V           125.2 (MTB at 0.3 V)
slow          112.8       MBB at 0.3 V           115.3 (MTB at 0.3 V)
fast          119.6       MCPB at 0.3 V          134.0 (MBB at 0.3 V)
fast, 3.0 V   109.9       MCNA at 2.7 V          121.1 (MCPB at 0.3 V)
============= =========== ====================== ======================

Before the change the same rows gave 115.7, 95.3 (MBB), 107.1 and 97.7 mV
(MCNA) on commit 35d0333.

``signoff sim crossings/crossings.toml buf_headroom --corner C`` on the same
commit gives 109.9 mV at ff_hot_low (MCNA at 2.7 V), 129.3 at ss_cold_bcs,
111.9 at ff_hot_wcs, 110.5 at tt_wcs and 129.9 mV at tt_bcs. The gain at
ff_hot_low is 110.0 dB (``signoff sim crossings/crossings.toml buf_gain
--corner ff_hot_low``, schematic).

With both replicas drawn (commit b50971a), ``signoff run
signoff/buf_ota.toml`` passes, and the column rows on the extracted buf_ota
are met (``signoff sim signoff/column.toml BENCH --corner C``, other cells
schematic):

======= ========= ========= ========== ============= ==========
corner  gain (dB) gm (%)    PM (deg)   settle (us)   trim (mV)
======= ========= ========= ========== ============= ==========
tt      114.9     10.82     67.7       1.37          12.58
slow    115.7     10.85     64.4       1.51          12.35
fast    122.0     10.07     62.1       0.97          12.67
======= ========= ========= ========== ============= ==========

The two replica branches add 4 uA to the buffer, whose supply in buf_settle
at tt is 115.5 uA. At tt on the extraction the read noise is 224.3 uV and the
column supply current (``read.supply_ua``) is 161.2 uA against 250 uA.
``signoff sim signoff/column.toml buf_offset --corner tt`` (20 samples,
extracted) gives an offset of 0.10 to 4.50 mV at 1.5 V (sigma 1.45 mV) and a
change over the input range of 0.21 to 1.39 mV, against -0.88 to 4.39 mV
(sigma 1.36 mV) and 0.02 to 1.94 mV on commit fab3cee. The new devices move
the mismatch draws to other instances, so the two runs are not the same
samples. The trim bench was not rerun.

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
   W and L and the cascode W and L. Best 95.3 mV at slow and 97.7 mV at
   ff_hot_low (commit 35d0333). No point of the search went past 100 mV at
   both slow 0.3 V and ff_hot_low 2.7 V.
4. vbn2 and vbp2 from the cascode replicas over rppd described above
   (commits c048c45 and 585e99d). All four cases met, with 109.9 mV at the
   least. The NMOS replica alone gave 105.6 mV at slow (MTB) and 106.0 mV at
   fast with 3.0 V (MCPB), still from the vbp2 diode. Other replica stacks
   were tried on scratch netlists first and dropped:

   - a 1 um NMOS replica over rppd reached 100.9 mV on the mirror at slow and
     100.0 mV on the A-side cascode at ff 3.0 V at its best resistor, and a
     shorter resistor lost the operating point at slow and 2.7 V
   - rhigh instead of rppd gave the opposite slope, but its corner spread is
     not the bias resistor's, and the ff_hot_wcs and tt_wcs crossings fell to
     57 and 99 mV
   - a replica over a second diode, or over an NMOS in triode with its gate
     on vbn2, put vbn2 either too high at every corner or no better than the
     plain diode
