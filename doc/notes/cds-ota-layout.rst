cds_ota layout
==============

The CDS OTA is drawn by layout/cds_ota.tcl with the kit's Magic device
generators and routed by hand, in the same row scheme as the buffer core.
Both scripts take their device cells, row placement, spines and ports from
layout/rows.tcl.
Devices sit in eight rows, three PMOS rows at the top and five NMOS rows
below. Every terminal rises on a Metal2 stub to a Metal3 track of its row,
each net has one Metal4 spine right of the rows, and the ports are labelled
on their spines. The compensation capacitor covers the three lowest rows.

=====  ====================================================================
row    contents
=====  ====================================================================
1      MD1 to MD6 in one array, MB3, the sleep pull-ups MSLEEP1 and
       MSLEEP2, MPC1, the mirror MUL and MUR, MPC2, MTP, and MCN in a well
       of its own on vcn
2, 3   input pair MP1 and MP2, tail units MT1 to MT18 at both ends
4      NMOS cascodes MNC1 and MNC2 (A B B A), MBC, MTN
5      NMOS cascodes (B A A B), MKL, MCP, MKR
6, 7   folding sinks MSL1 to MSL5 and MSR1 to MSR5
8      ibias mirror MR1, MR2, MBP1 to MBP3, MB4
=====  ====================================================================

Matching
--------

- Each input device is 14 fingers of 11.43 um. The pair is folded into two
  rows of A B B A, the first row starting with A and the second with B, so
  the centroids meet across and along the rows. Each row has an end dummy
  on each side and tail units beyond them, five and four in one row and four
  and five in the other.
- The folding sinks are units of four 10 um fingers, 20 fingers a row in
  A B B A, with the second row starting with B.
- Each NMOS cascode unit is two fingers around its drain with its own fold
  node as source, since MNC1 and MNC2 share no terminal. The units follow
  A B B A in one row and B A A B in the next.
- The ibias mirror is one array of 24 fingers. Its drain columns
  (ibias, pbias_low, pbias2 and vcp) are placed symmetrically about the
  centre.
- The PMOS mirror is A B B A with an end dummy on each side, between the
  cascodes MPC1 and MPC2.

Compensation capacitor
----------------------

The 3.3 pF capacitor is six 19 um cap_cmim units (CC1 to CC6) in the
schematic and in the layout. LVS compares a capacitor by its w and l, so the
units must be the same in both. The size was set by the phase margin (see
the note CDS loop margin and the fold pole), and the count by the drawing.
The first drawing had four units in two by two over the right-hand part of
the sink and ibias-mirror rows, so some units of those matched arrays lay
under a plate and the rest did not. Six units in three columns of two cover
the two sink rows and the ibias-mirror row whole, from their left end
dummies to the mirror row's right one. The script centres the block on
those rows, so it follows them if they move. The two 2 um gaps between the
columns cross all three rows at the same places.

The Metal5 bottom plates are on vss and face the devices, and they are
joined on Metal5 across the gaps. The top plates are joined on TopMetal1,
and both plates leave on the right to their spines.

Sleep hold
----------

In sleep bias_gen holds ibias at vss. Left alone, the PMOS diode gates pbias
and pbias2 then drift up slowly, and the tails and MB3 copy the decaying
current (about 40 nA 9 us after sleep rose, note Standby mode). MSLEEP1 and MSLEEP2 (PMOS, 2u/1u, gates on the new port
sleep_n) pull both gates to vdd while sleep_n is low. The column drives
sleep_n from sleep_hv_n, and every bench that runs cds_ota awake ties it to
vdd. With the hold the standby benches give the sleep currents below
(`signoff sim signoff/column.toml standby_idle --corner C` and the same for
standby_row, on 13921f2, both OTAs extracted). The figures without the hold,
in parentheses, are those of the note Standby mode (91d3c9b).

==========================  ===============  ===============  ===============
sleep current (uA)          tt               slow             fast
==========================  ===============  ===============  ===============
from idle                   0.084 (0.087)    0.056 (0.058)    0.118 (0.121)
from mid-row                0.141 (0.166)    0.106 (0.127)    0.185 (0.212)
==========================  ===============  ===============  ===============

The first reads after wake stay within 0.35 mV at tt, 0.89 mV at slow and
1.96 mV at fast. With vdd up and vddd absent the column draws 0.018 uA at tt
between clock edges (powerup_absent), and its first read after vddd arrives
is 0.351 mV off (powerup).

Fold-node wiring
----------------

In the first routing the tracks of a row were stacked in the order in which
their nets first met a device, which put fold_left and fold_right on
neighbouring tracks in six rows and on neighbouring spines. The extracted
cell had 205 fF on each fold node, 61 fF of it from one to the other, and
the CDS phase margin at fast fell from 58.9 degrees on the schematic to
55.25 degrees (cds_loop, commit b1da0c4, extracted cds_ota). The same run
with every wiring capacitor of the fold nodes taken out of the netlist gave
62.9 degrees, so these two nodes were the whole loss.

The fold nodes now take the lowest tracks of their rows with the row's
supply between them, and their spines are the first and the third, with
vss between them. The coupling fell to 4.5 fF, fold_left to 134 fF and
fold_right to 193 fF, and the margin at fast rose to 56.64 degrees.
fold_right keeps more because its stubs cross the two tracks below it.

Figures
-------

The figures come from `signoff run signoff/cds_ota.toml` on 10d3327, which
ended SIGNOFF PASS. It passed DRC with no error, LVS with a unique match, pex, the locked gain row
at tt, slow and fast, and the planted layout fault. The wiring capacitance
of a net is the sum of the extracted capacitors on it (capacitance only) in
the run's netlist of cds_ota, without the compensation units. The first
drawing's figures (34e06e3) are in parentheses.

=====================  ==============================================
cell                   80.85 um x 119.39 um, 9,652 um2
                       (82.63 um x 118.72 um, 9,810 um2)
wiring, whole cell     1,191 fF (1,196 fF)
out                    108 fF (101 fF), besides the 3.3 pF
fold_left, fold_right  133 fF, 191 fF (134 fF, 193 fF)
mirror                 89 fF (92 fF)
inp, inn               77 fF, 77 fF (78 fF, 78 fF)
tail                   92 fF (94 fF)
vcn, vcp               157 fF, 105 fF (188 fF, 105 fF)
pbias, pbias2          135 fF, 66 fF (132 fF, 67 fF)
ibias                  275 fF (271 fF)
sleep_n                23 fF
=====================  ==============================================

The cell is narrower because the 1.5 um cascodes shorten rows 4 and 5, and
vcn, whose tracks run along those rows, has 31 fF less wiring. Most of
ibias (204 fF) is still to vss, from the gate tracks under the sink and
mirror rows.

The open-loop gain of the extracted cell (cds_gain) is 86.87 dB at tt,
86.80 dB at slow and 85.28 dB at fast, and 85.91 dB at fast with 3.0 V
(`signoff sim signoff/column.toml cds_gain --corner fast --at vdd=3.0`).
The first drawing gave 90.53, 90.43 and 89.22 dB with its 3 um cascodes.

Column rows on the extraction
-----------------------------

With its layout key in the column configuration, cds_ota runs from its
extraction in every bench there. Each figure below is from
`signoff sim signoff/column.toml BENCH --corner C` with cds_ota and buf_ota
extracted, on e160c1c, or on ba4e78d with the same cells for eclipse and
model. The figures of the first drawing (34e06e3, same commands) are in
parentheses.

======================================  ===============  ===============  ===============
figure                                  tt               slow             fast
======================================  ===============  ===============  ===============
cds_loop, least margin (deg)            66.98 (59.02)    68.71 (60.82)    64.95 (56.64)
cds_loop, margin with phic open (deg)   68.73 (62.25)    70.34 (63.73)    66.05 (59.40)
noise, read noise (uV rms)              214.4 (222.2)    186.1 (192.8)    244.1 (253.5)
read, error (mV)                        0.331 (0.374)    0.918 (0.783)    1.828 (1.565)
read, supply current (uA)               163.97 (164.0)
eclipse, saturated pixel (V)            0.049 (0.049)
model, against transistors (mV)         0.015 (0.127)
======================================  ===============  ===============  ===============

The read at slow with 3.6 V gives 0.878 mV (0.679 mV). On the first drawing
the wiring cost the phase margin 2.2 to 2.3 degrees against the schematic,
and the crossings ff_hot_low and ss_cold_bcs gave 56.12 and 56.19 degrees
on the extraction (a copy of the crossings configuration that gives cds_ota
its layout key). The margin now and the other crossings are in the note CDS
loop margin and the fold pole.

DRC
---

The first drawing passed the kit's deck, latch-up rules included, with no
error. The row scheme, the tie stripes under every row, the 12 um finger
limit and the wider gate pads under short gates were taken over from the
buffer core, where they had been found (see the note buf_ota layout). The
second drawing, with the sleep pull-ups, the mirror dummies and the six
capacitor units, also passed with no error.

Antenna rules are not run by the sign-off. Its DRC leaves them out
(`signoff help drawn`: "Not checked: antennas, ..."), and every DRC log says
"antenna rules are not run". No other antenna check of cds_ota has been
made, so the long Metal3 tracks and Metal4 spines on the gates of the pair
and the mirrors are unchecked for antennas.

The drawing did show a fault of the circuit. Its operating point at slow
and tt fell into a zero-current state of the cascode bias, which is
described in the note Zero-current state of the CDS OTA bias.
