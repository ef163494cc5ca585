Charge tolerance in the read
============================

The read bench gave dark outputs that moved by a few mV when only the other
pixel's light changed. With the same stimulus on the dark pixel, three runs
that differed only in the mid-scale pixel's discharge current (param
integrate) gave the following (read deck of 8e44c7f, ngspice on the deck that
``signoff sim signoff/column.toml read --corner tt`` writes, schematic cells
with the extracted buffer):

=========== ================== ================== ===============
integrate   pd_sig_dark (V)    pd_rst_dark (V)    out_dark (V)
=========== ================== ================== ===============
1n          3.290383           3.329972           2.45622
7n          3.290383           3.328331           2.45784
13.5n       3.290383           3.331053           2.45516
=========== ================== ================== ===============

The signal level agrees to the last digit, so the spread arises at the dark
pixel's in-row reset. When rst_n rises the reset PMOS turns off and its
channel charge and overlap capacitance kick the photodiode about 28 mV above
vdd at tt, and part of that charge flows back to vdd while the device is
still conducting. How much is left depends on how finely the edge is integrated.

ngspice judges the local truncation error of a charge against reltol times
the charge plus chgtol, and chgtol defaults to 1e-14 C. The photodiode holds
about 33 fC on its 10 fF, so the default tolerance is a third of its whole
charge and the step control never looked at that node. The time steps near
the reset edge were then set by other nodes, and any change elsewhere in the
circuit (here the other pixel's current pulse) moved them.

Fix
---

The read bench sets ``chgtol=1e-18``, below reltol times the photodiode's
charge, so reltol governs that node as it does the others. The dark frame
bench sets the same option. The other benches that use the column fixture
were left alone. The offset bench at fast moved by 9 uV on sample 1 with the
same change, so their floating nodes are large enough for the default.

With the option, the same runs on 95c8236 (``signoff sim
signoff/column.toml read --corner tt --at integrate=1n,13.5n`` and the plain
tt run of ``signoff sim signoff/column.toml read``, schematic cells with the
extracted buffer) give:

=========== ================== ================== =============== ===============
integrate   pd_sig_dark (V)    pd_rst_dark (V)    out_dark (V)    out_mid (V)
=========== ================== ================== =============== ===============
1n          3.288961           3.327587           2.45684         2.33352
7n          3.288961           3.327620           2.456812        1.509321
13.5n       3.288961           3.327587           2.45684         0.587053
=========== ================== ================== =============== ===============

The dark outputs agree within 0.03 mV, against 3.3 mV before. At 3.6 V the
1n and 13.5n runs both give 2.4554 V. On the deck of 8e44c7f, chgtol at
1e-17 gave 2.45683 V in both runs and 1e-18 gave 2.45686 V in both, so the
chosen tolerance has a factor of ten in hand.

The tighter tolerance costs run time. The read at tt took 36 s of analysis
on 8e44c7f and 62 s on 95c8236, and 67 s at slow.
