Untrimmed offset over 300 samples
=================================

The offset bench reads the column output at code 16 with the pixel held in
reset and vref at 1.5 V, 8 us into the row, which is the first reading of the
trim search. ``make offset-spread`` runs it over 300 mismatch samples at tt,
outside CI. It also prints the CDS output and the driver's share, so a shift of
either part can be told apart.

Run
---

``make offset-spread`` (``signoff sim signoff/column.toml offset --corner tt
--samples 300``), frozen buf_ota at commit 35d0333 with the trim DAC of commit
210e9aa, schematic. All 300 samples gave a value.

=========================== ==========
figure                      value (mV)
=========================== ==========
mean                        -0.14
sigma                       1.43
least                       -4.09
greatest                    +3.71
mean - 4.5 sigma            -6.57
mean + 4.5 sigma            +6.28
CDS output, mean            -1.88
driver share, mean          +1.73
=========================== ==========

The smaller trim half-span at tt is 12.57 mV (trim_dac), and 12.35 mV at slow,
so mean plus and minus 4.5 sigma fits with about 6 mV to spare. The CDS output
varies by only 0.04 mV sigma, so nearly the whole spread comes from the driver.
The project's three-sigma row on the trim bench's 20 samples gave -5.37 to
+5.24 mV at tt.

Slow and fast
-------------

The same bench over 300 samples at slow and fast, on 95c8236 (``signoff sim
signoff/column.toml offset --corner slow --samples 300`` and the same with
``--corner fast``), schematic cells with the extracted buffer. Every sample
ran and found its operating point by dynamic gmin stepping. On 61f8838, 5 of
the 300 samples at fast had stopped before the transient (design note
Operating point of mismatch samples at fast).

=========================== ============ ============
figure                      slow         fast
=========================== ============ ============
samples run                 300 of 300   300 of 300
mean (mV)                   +0.91        -1.34
sigma (mV)                  1.41         1.46
least (mV)                  -3.44        -5.69
greatest (mV)               +5.45        +3.21
mean - 4.5 sigma (mV)       -5.43        -7.88
mean + 4.5 sigma (mV)       +7.25        +5.21
CDS output, mean (mV)       -0.61        -2.93
driver share, mean (mV)     +1.52        +1.60
=========================== ============ ============

The systematic part follows the buffer's offset at each corner. Mean plus
and minus 4.5 sigma lies inside the smaller trim half-spans recorded in the
design note Buffer offset (12.35 mV at slow and 12.66 mV at fast).
