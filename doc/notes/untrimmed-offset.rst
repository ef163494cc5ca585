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
+5.24 mV at tt. The spread at slow and fast was not run over many samples. Their systematic
parts are +0.82 and -1.25 mV (buffer-offset.rst). With the tt sigma, fast
would span -7.7 to +5.2 mV at 4.5 sigma, inside its shifts of -13.50 and
+12.66 mV at codes 0 and 31.
