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
