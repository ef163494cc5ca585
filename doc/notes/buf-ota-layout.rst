buf_ota layout
==============

The buffer core is drawn by layout/buf_ota.tcl with the kit's Magic device
generators and routed by hand. Devices sit in fourteen rows, PMOS at the top
and NMOS at the bottom, and the rppd halves of the two cascode biases (RBN1,
RBN2, RBP1, RBP2) lie across the cell below them. Every terminal rises on a Metal2 stub
to a Metal3 track of its row, and each net has one Metal4 spine right of the
rows. The Miller capacitors sit over the top rows, which carry only bias nets
and the summing-stage sources, and the cascode-bias decoupling capacitors over
the bottom rows.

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

Resistor
--------

The rppd halves come from the kit's generator with guard 0 and bar 0, turned
by 90 degrees. Magic writes no EXTBlock for them, so each resistor cell
carries one as a mask hint over its pSD. The halves of a pair are joined on
Metal2 at their left ends, and the lower one is set 2 um left so that its
stub to vss or vdd clears the upper one's pad. The 0.45 um replica MBN2 first failed M1.d,
because the generator's gate contact under so short a gate leaves too little
Metal1, and its gate pads are drawn wider.

Sleep holds
-----------

The three sleep holds (MSLA on xb, MSLB on yb and MSLC on biasp, 2/1 um
PMOS with their gates on sleep_n) sit at the right end of the PMOS main-pair
row, beside the output PMOS, where xb already has a track. sleep_n is the
ninth port, labelled on its Metal4 spine like the others. The holds widen
the cell by 2.92 um.

Figures
-------

The figures come from `signoff run signoff/buf_ota.toml -j 2` on commit
2735088, which passed DRC, LVS, pex, the locked gm row at tt, slow and fast
(worst 10.85 %) and both planted faults. The wiring capacitance of a net is
the sum of the extracted capacitors on it (capacitance only) in the run's
netlists/buf_ota.spice.

=====================  ===================
cell                   150.87 um x 225.33 um, 33,996 um2
wiring, whole cell     3,452 fF
out                    118 fF
fta, ftb               269 fF, 262 fF
trima, trimb           201 fF, 202 fF
xa, xb                 85 fF, 96 fF
ya, yb                 468 fF, 86 fF
inp, inn               408 fF, 429 fF
vbn2, vbr              226 fF, 35 fF
vbp2, vpr              194 fF, 67 fF
biasp                  812 fF
sleep_n                12 fF
=====================  ===================

Before the holds the cell measured 147.95 um x 225.33 um (33,338 um2) with
3,402 fF of wiring, on commit b50971a.

The Miller capacitors join ftb and trimb to out. The largest couplings on
the summing nodes are fta to ftb (89 fF) and trima to ya (77 fF), where the
tracks of one row run side by side.

The extracted buffer meets its rows in the column configuration:

==========  =============  ===========  ==============  ==============
corner      buf_gain (dB)  buf_gm (%)   buf_loop (deg)  buf_settle (us)
==========  =============  ===========  ==============  ==============
tt          114.9          10.8         67.7            1.37
slow        115.7          10.8         64.4            1.51
fast        122.0          10.1         62.1            0.97
==========  =============  ===========  ==============  ==============

Each value is from `signoff sim signoff/column.toml BENCH --corner CORNER`
on commit b50971a, with buf_ota extracted and the other cells from their
schematics. With the sleep holds (2735088, and buf_gain on d8bb570, which
changes only the start-up bench) the same benches gave 114.94 dB,
10.82 % and 67.71 deg at tt, and 1.508 us at slow.

The drawn dummy-tail fault still shows. With
tests/faults/dummy_tails_like_main_drawn.patch applied to a copy of commit
b50971a and the layout rebuilt, `signoff sim signoff/column.toml buf_gm
--corner tt` gives 140.6 % against 15 %.
