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

vbn2 comes from a replica of the NMOS cascodes (MBN2, 15/0.45 um) standing on
two 85 um halves of rppd (RBN1, RBN2), fed with 4 uA by MFN. The replica's vgs
follows the cascodes' vgs, body effect included, because its source sits near
the level of the trim nodes. The resistor is of the bias resistor's type, so
its drop follows the bias current as 1/(mu Cox R), like the mirror's vdsat.
vbp2 is still a diode of fixed overdrive, since the PMOS side meets the target.

The replica is drawn at 0.45 um rather than at the cascodes' 1 um on purpose.
The resistor drop falls to about 0.75 of its fast value at slow, while the
100 mV of margin does not scale, so a replica of the same length at best puts
both the mirror at slow and the A-side cascode at ff 3.0 V at 100 to 101 mV.
The short device has the higher threshold at slow and cold, and its vgs falls
about 20 mV more from slow to fast than that of a 1 um replica. The trim
nodes then sit that much higher at slow against fast.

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

``signoff sim signoff/probes.toml buf_headroom --corner C`` on commit c048c45,
buf_ota schematic. Each run also gives the low-supply row at vdd = 3.0 V,
which is the fast row at 3.0 V below. The least margin of the NMOS stack
(mirror and cascodes) is given beside the least overall.

============= ================== ==================== ======================
corner        least (mV)         device, input        NMOS stack (mV)
============= ================== ==================== ======================
tt            119.4              MBB at 0.3 V         119.4 (MBB at 0.3 V)
slow          105.6              MTB at 0.3 V         112.8 (MBB at 0.3 V)
fast          107.1              MCPB at 0.3 V        134.0 (MBB at 0.3 V)
fast, 3.0 V   106.0              MCPB at 0.3 V        109.9 (MCNA at 2.7 V)
============= ================== ==================== ======================

Before the change the same rows gave 115.7, 95.3 (MBB), 107.1 and 97.7 mV
(MCNA) on commit 35d0333. The least margins at slow and fast are now on the
PMOS side (the top source MTB and the cascode MCPB), where nothing changed.

``signoff sim crossings/crossings.toml buf_headroom --corner C`` on the same
commit gives 106.0 mV at ff_hot_low (MCPB at 0.3 V, MCNA 109.9 mV at 2.7 V),
126.2 at ss_cold_bcs, 111.9 at ff_hot_wcs, 110.5 at tt_wcs and 129.9 mV at
tt_bcs. The gain at ff_hot_low is 110.0 dB (``signoff sim
crossings/crossings.toml buf_gain --corner ff_hot_low``, schematic).

With the change drawn (commit d3221fa), ``signoff run signoff/buf_ota.toml``
passes, and the column rows on the extracted buf_ota are met
(``signoff sim signoff/column.toml BENCH --corner C``, other cells schematic):

======= ========= ========= ========== ============= ==========
corner  gain (dB) gm (%)    PM (deg)   settle (us)   trim (mV)
======= ========= ========= ========== ============= ==========
tt      114.9     10.82     67.6       1.37          12.58
slow    115.6     10.85     64.3       1.51          12.35
fast    122.1     10.07     62.1       0.95          12.67
======= ========= ========= ========== ============= ==========

At tt on the extraction the read noise is 223.7 uV and the column supply
current (``read.supply_ua``) is 159.1 uA. The replica branch adds 2 uA to the
buffer, whose supply in buf_settle at tt is 113.4 uA. ``signoff sim
signoff/column.toml buf_offset --corner tt`` (20 samples, extracted) gives an
offset sigma of 1.60 mV at 1.5 V and a change over the input range of 0.07
to 1.55 mV, against 1.36 mV and 0.02 to 1.94 mV on commit fab3cee. The new
devices move the mismatch draws to other instances, so the two runs are not
the same samples, and the schematic of commit c048c45 gives 1.35 mV.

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
4. vbn2 from the cascode replica over rppd described above (commit c048c45).
   All four cases met, with the NMOS stack at 112.8 mV or more. Other
   replica stacks were tried on scratch netlists first and dropped:

   - a 1 um replica over rppd reached 100.9 mV on the mirror at slow and
     100.0 mV on the A-side cascode at ff 3.0 V at its best resistor, and a
     shorter resistor lost the operating point at slow and 2.7 V
   - rhigh instead of rppd gave the opposite slope, but its corner spread is
     not the bias resistor's, and the ff_hot_wcs and tt_wcs crossings fell to
     57 and 99 mV
   - a replica over a second diode, or over an NMOS in triode with its gate
     on vbn2, put vbn2 either too high at every corner or no better than the
     plain diode
