Dark level of a freshly selected pixel
======================================

A pixel reset while unselected reads about 22 mV lower at its signal sample
than at its in-row reset (read at tt, schematic). When sel rises, the
follower's source falls to the column level and couples the floating
photodiode down through the follower's gate-source capacitance. During the
in-row reset the follower is already conducting, so the reset level does not
see this step.

This is the pixel's own behaviour, and the read error is taken against the
column levels that the pixel actually gives. The read bench therefore resets
both pixels before the first row, so each starts from its own reset level, and
the dark output reads 2.456 V rather than 2.5 V.

Dark level in a rolling readout
-------------------------------

In a rolling readout the reset before a frame is the in-row reset of the
previous read, made with sel high. The dark frame bench reads one dark pixel
(1 pA) in two frames one row apart. The first starts from a reset made with
sel low, as in the read bench, and the second from the first frame's in-row
reset. Run on 95c8236 (``signoff sim signoff/column.toml dark_frame``,
schematic cells with the extracted buffer):

====== ==================== ===================== ========================
corner first frame against  second frame against  photodiode step, first
       vref (mV)            vref (mV)             and second frame (mV)
====== ==================== ===================== ========================
tt     -42.4                -5.7                  38.0 and 5.4
slow   -29.1                -3.8                  29.6 and 5.0
fast   -57.4                -12.9                 47.3 and 10.2
====== ==================== ===================== ========================

The second frame still reads a few mV low. Its photodiode step holds the
dark current over the 8.8 us from the end of the first reset to the second
signal sample (about 0.9 mV) and the coupling of sel's edges, since the
pixel is deselected for 0.5 us between its two rows. With a real frame time
the follower's source has longer to drift while deselected, and the bench
does not cover that.
