Buffer offset before trim
=========================

The trim search starts from the column output at code 16 with the pixel held in
reset. For a column array we want the untrimmed mean plus and minus 4.5 sigma
inside the smaller trim half-span at every corner, and the project's row
``offset_untrimmed_spread`` holds the signed trim-bench figure to a three-sigma
band of 6.5 mV.

Systematic part
---------------

Without mismatch the buffer adds less than 0.03 mV at 1.5 V, but the CDS stage
does not. Its output sits below vref by the switch charge of phi1e and phic
(``signoff sim signoff/column.toml offset --corner C``, no mismatch):

======= ================ =====================
corner  CDS output (mV)  column output (mV)
======= ================ =====================
slow    -0.82            +0.82
tt      -1.88            -0.20
fast    -2.97            -1.25
======= ================ =====================

The second column is with the trim DAC change below. The DAC now leaves four
units more in outa than in outb at code 16 (the always-on unit moved to outa and
two more units added), about +1.6 mV at the output, so the range is centred on
the CDS offset. The step and the span against code 16 are unchanged (trim_dac at
slow, tt and fast: smaller half-span 12.35, 12.57 and 12.66 mV). The charge
itself belongs to the CDS switches, where a dummy or a smaller phi1e device
would remove it at the source.

Spread
------

The summing-stage sources and mirrors dominated the first cut. They now run at
the same overdrive on four to six times the area (top units 40/10, mirror
halves 70/10), and both main pairs doubled W and L. In a scratch follower at tt
over seeds 1 to 20 the buffer alone went from 2.03 to 1.59 mV sigma. Mirror
halves of 84/12 gave about the same sigma with the smaller pairs, but the extra
capacitance on trima and trimb took the phase margin at fast from 72 to 60
degrees, so the area went into the pairs and the top units instead.

Results
-------

``signoff sim signoff/column.toml trim --corner tt`` (20 samples), frozen
buf_ota (commit 35d0333) with the DAC of commit 210e9aa, schematic:

=================================== ==================
figure                              value
=================================== ==================
signed untrimmed, mean +- 3 sigma   -5.37 to +5.24 mV
untrimmed magnitude, largest        3.71 mV
trimmed, largest                    0.41 mV
=================================== ==================

The first cut gave a mean of -2.7 mV and a sigma of 3.0 mV on the same seeds.
The 300-sample record is in untrimmed-offset.rst.
