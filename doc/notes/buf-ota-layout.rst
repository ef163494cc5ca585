buf_ota layout
==============

The buffer core is drawn by layout/buf_ota.tcl with the kit's Magic device
generators and routed by hand. Devices sit in fourteen rows, PMOS at the top
and NMOS at the bottom. Every terminal rises on a Metal2 stub to a Metal3
track of its row, and each net has one Metal4 spine right of the rows. The
Miller capacitors sit over the top rows, which carry only bias nets and the
summing-stage sources, and the cascode-bias decoupling capacitors over the
bottom rows.

Matching
--------

- The main pairs are drawn A B B A, each unit split into an even number of
  fingers, with an end dummy on each side.
- The dummy pairs and the summing-stage sources are folded into two and four
  rows. The rows start with A and B in turn, so the centroids meet even where
  a row holds an odd count a side.
- The bottom mirror is two rows of units, A B B A over B A A B.
- Unit fingers wider than 12 um are split further. The summing-stage sources
  (40 um) first failed LU.a as two 20 um fingers, because the far end of the
  diffusion lay more than 20 um from the well tie under the row.

Figures
-------

The figures come from `signoff run signoff/buf_ota.toml` on commit 4b6ff58,
which passed DRC, LVS, pex and the locked gm row at tt, slow and fast. The
wiring capacitance of a net is the sum of the extracted capacitors on it
(capacitance only) in build/signoff/buf_ota/netlists/buf_ota.spice.

=====================  ===================
cell                   146.75 um x 205.99 um, 30,229 um2
wiring, whole cell     3,270 fF
out                    114 fF
fta, ftb               263 fF, 257 fF
trima, trimb           197 fF, 198 fF
xa, xb                 83 fF, 93 fF
ya, yb                 464 fF, 83 fF
inp, inn               405 fF, 426 fF
=====================  ===================

The Miller capacitors join ftb and trimb to out. The largest couplings on
the summing nodes are fta to ftb (86 fF) and trima to ya (76 fF), where the
tracks of one row run side by side.

The extracted buffer meets its rows in the column configuration:

==========  =============  ===========  ==============  ==============
corner      buf_gain (dB)  buf_gm (%)   buf_loop (deg)  buf_settle (us)
==========  =============  ===========  ==============  ==============
tt          114.9          10.8         67.6            1.40
slow        114.9          10.8         64.2            1.49
fast        121.5          10.1         61.9            0.96
==========  =============  ===========  ==============  ==============

Each value is from `signoff sim signoff/column.toml BENCH --corner CORNER`
on commit 4b6ff58, with buf_ota extracted and the other cells from their
schematics.
