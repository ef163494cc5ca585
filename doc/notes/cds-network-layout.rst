cds_network layout
==================

The CDS switches, their clock inverters and the capacitors are one leaf,
cds_network, drawn by layout/cds_network.tcl on the shared row placement of
layout/rows.tcl. Its sheet, xschem/cds_network.sch, is typed out by
xschem/cds_network.tcl, and spice/cds_amp.sp holds only the two instances of
the stage. The gain of 2 is the ratio of Cin to Cf, so both are drawn from
one unit, cap_cmim of 9.1 um a side (125.7 fF at typical). Cin is eight
units (1.006 pF) and Cf four (0.503 pF). A later gain-8 mode can park three
Cf units without a new array.

=====  ======================================================================
port   use
=====  ======================================================================
vdd    supply of the switches and inverters
vss    ground, the dummy ring and the substrate ties
col    column line, onto the Cin bottom plates (x) through the phic switch
vref   dark reference, onto the Cf bottom plates (y) in phi1
phi1   y to vref
phi1e  vg to out, opening slightly before phi1
phi2   y to out
phic   col to x
vg     top plates of every unit, the OTA's inverting input
out    the OTA's output
=====  ======================================================================

Switch rows
-----------

The four transmission gates and the four clock inverters use the sizes of
the earlier SPICE level (NMOS 1/0.45 um, PMOS 2/0.45 um). The PMOS sit in
one row above the NMOS row. The inverters stand on the left, where the
clocks enter, then the dark and close switches, and the sample switch (col
to x) and the reset switch (vg to out) at the right end, near the spines.
vg takes the lowest track of each row with the row's supply between it and
out, and every clock track lies above them. The x and col tracks are the
top two and run only from the sample switch to their spines, so they pass
no clock track over the length of the row.

Capacitor array
---------------

The twelve units sit in three rows of four, with Cin (A) and Cf (B) in the
pattern below. Both centroids lie on the array centre, and each row holds
both kinds.

::

    D D D D D D
    D A B A A D
    D B A A B D
    D A A B A D
    D D D D D D

A ring of 18 dummy units (D) surrounds them, so every active unit has a
unit on each side. The dummies have both plates on vss. They then load no
signal net and inject nothing, and their Metal5 plates, joined around the
ring, screen the array's edge. LVS drops a shorted unit on both sides, and
the sheet carries the 18 dummies all the same. A dummy on a driven net
such as vref would have added 2.3 pF to that net for no gain.

- The unit pitch is 12.3 um, with 2 um between the Metal5 bottom plates.
  The middle column gap is 1.4 um wider, so that vg can leave on TopMetal1
  between two dummies of the top row with the 1.64 um spacing on both sides.
  The array stays symmetric about that gap.
- vg is on the top plates, so each unit's bottom plate screens it from the
  substrate and from the wiring below. The top plates are joined by a
  TopMetal1 bar along each row and one bar up the middle gap, which leaves
  the array and drops through TopVia1 onto a Metal5 strap to the vg spine.
- Each channel between two unit rows carries one Metal4 track, x and y in
  turn from the top. Each unit drops a Metal5 tab onto the channel above or
  below its row, whichever carries its net. The tracks leave on the right
  under the ring and reach their spines on Metal5 straps.
- The dummy top plates are joined on TopMetal1 around the ring, open only
  where vg passes, and tied to the Metal5 ring through one TopVia1 in the
  bottom row.

Failures met while drawing
--------------------------

- xschem returned status 10 on the first sheet, with a netlist written and
  no message, so make stopped. The generator had put the PMOS and the NMOS
  drain label of each switch and inverter on one point. The NMOS
  devices were moved down so that every label has its own point.
- With an x and a y track side by side in every channel, the extraction had
  37.6 fF between x and y. y is tied to out in phi2, so this loaded the
  OTA's output. One track in each channel, x and y in turn, brought it to
  12.6 fF.
- DRC M5.c1 failed at the four track exits, where a Metal5 strap started at
  the centre of its Via4 and left no end cap. The straps now start 0.15 um
  before the via.
- The first spine order put out third, with vss between it and vg. The
  extraction then had 0.73 fF from vg to out, which adds to Cf. An earlier
  form of cds_gain_error (with the ADC driver as load and a warm-up row),
  run once without mismatch at tt outside signoff on the deck that signoff
  had written, gave -2013 ppm, and -244 ppm with the network's schematic in
  place of its extraction. With the out spine last the coupling is 0.20 fF.

- The first drawing had the sample switch on the left of the switches, and
  the col track ran beside the phic track along the row (9.47 fF, against
  1.14 fF to phic_n). phic falls before the inverter lifts phic_n, so the
  column line was pulled down while the switch still conducted, and x kept
  part of that. The CDS output moved up by 3.3 mV. The offset bench, run
  once without mismatch at tt outside signoff on a copy of the deck that
  signoff wrote, gave +1.70 mV at the CDS output, against -1.56 mV with the
  sheet's netlist and -1.47 mV with the earlier SPICE level and its wire
  estimates. The read error at tt had risen to 2.80 mV (0.375 mV in the
  datasheet). Over 20 samples this would have moved the untrimmed offset,
  whose three-sigma row is held within 6.5 mV, by the same 3 mV.
- Moving col away put x beside phic and phic_n instead (3.9 fF each). The
  two do not cancel, since the PMOS of the switch turns off only once phic_n
  is well up, and the same run gave -4.57 mV. With the sample switch beside
  the reset switch at the spine end, x and col keep about 1.2 fF to each of
  phic and phic_n, most of it in the switch itself, and the run gives
  -0.69 mV. `signoff sim signoff/column.toml offset --corner tt --samples
  20` on commit 8b6e49c, with cds_network, cds_ota and buf_ota extracted,
  gave a CDS output offset of -0.68 mV (sigma 0.04 mV) and an untrimmed
  output offset of 1.33 mV mean and 1.30 mV sigma, so -2.56 to +5.23 mV for
  mean and three sigma. The trim bench, which holds that row, was not run.

Figures
-------

`signoff run signoff/cds_network.toml` on commit 8b6e49c passed DRC with no
error, LVS with a unique match, pex, the locked margin row at tt, slow and
fast, and the planted fault cf_unit_on_x (caught by LVS). In that
configuration cds_ota is its schematic. The wiring capacitance of a net is
the sum of the extracted capacitors on it (capacitance only).

=====================  ====================================================
cell                   7,029 um2, most of it the 6 by 5 array of units
wiring, whole cell     221.0 fF
vg                     36.0 fF: 18.4 to vss, 10.5 to x, 5.2 to y, 0.20 to out
x, y                   53.8 fF, 49.3 fF, 12.6 between them
col, out               13.6 fF, 13.5 fF
each clock             19.2 to 23.6 fF, mostly to its own complement
=====================  ====================================================

vg meets the clocks only at the reset switch (0.23 fF to phi1e, 0.25 fF to
phi1e_n) and by 0.03 fF to every other clock. vg to x and vg to y stand in
the ratio 2.03, so they leave Cin over Cf almost unchanged. Most of vg to
vss is the edge field of the outer active units towards the dummy ring.

The CDS loop margin, least of its states, is below. The first line is from
that run, with the extracted cds_network and the schematic of cds_ota. The
second is from `signoff sim signoff/column.toml cds_loop --corner
tt,slow,fast` on the same commit, with cds_network, cds_ota and buf_ota all
extracted, and the last line is that bench on the earlier SPICE level of the
network with its wire estimates and the other two cells extracted (note
cds_ota layout).

===============================================  ======  ======  ======
cds_loop, least margin (deg)                     tt      slow    fast
===============================================  ======  ======  ======
cds_network extracted, cds_ota schematic         61.07   62.72   58.75
cds_network and cds_ota extracted (column)       59.08   60.89   56.70
SPICE network with wire estimates (column)       59.02   60.82   56.64
===============================================  ======  ======  ======

With phic open the column run gives 62.12, 63.58 and 59.32 degrees. The
drawn network costs the loop nothing against the estimates it replaces, and
fast keeps 1.70 degrees above its row (1.64 degrees with the estimates).

`signoff sim signoff/column.toml read --corner tt,slow,fast` on commit
8b6e49c, with the three drawn cells extracted, gave a read error of
0.252 mV at tt, 0.920 mV at slow and 0.696 mV at fast (0.742 mV at slow
with 3.6 V), against 0.375, 0.746 and 1.559 mV in the datasheet with the
SPICE network. The noise bench, which reads x and y inside the extracted
cell, gave 221.3 uV at tt on the same commit (`signoff sim
signoff/column.toml noise --corner tt`). Slow and fast were not run. The
model bench reads Cin over Cf from the netlist of the sheet and gave
cap_ratio 2 and an agreement of 0.283 mV at tt (`signoff sim
signoff/column.toml model --corner tt`, same commit).

Gain error
----------

cds_gain_error runs the CDS stage alone with its bias_gen, a dark row and a
row whose column level falls 0.5 V, and prints the gain from the two outputs
against the column's own levels, as an error against 2 in ppm. A run takes
about 12 s. Its row in the column configuration is reported over 20
mismatch samples at tt, because Cin over Cf sets each column's gain and so
the gain spread of an array.

`signoff sim signoff/column.toml cds_gain_error --corner tt --samples 20`
on commit 8b6e49c, with cds_network and cds_ota extracted, gave a mean of
-628 ppm and a sigma of 809 ppm (mean and three sigma from -3054 to
+1798 ppm, samples from -2027 to +1027 ppm). The unit's mismatch alone, 1 %
over the square root of its area in um2 in the kit's model, gives 673 ppm
for the ratio of eight units to four.

Without mismatch the deck gave -616 ppm at tt on the drawing of commit
27f6b1e, whose couplings of vg are those of the final drawing within
0.05 fF, and -608 ppm with the ADC driver as its load (one run each outside
signoff, on a copy of the deck that signoff wrote with typical models in
place of the mismatch ones). The 0.20 fF from vg to out accounts for about
-400 ppm of it, and the rest is mostly the OTA's finite gain.
