Operating point of mismatch samples at fast
===========================================

The offset bench over 300 mismatch samples at fast (``signoff sim
signoff/column.toml offset --corner fast --samples 300`` on 61f8838) lost
samples 36, 117, 179, 210 and 254. Both gmin methods and source stepping
failed, and the transient stopped with 'Transient op failed, timestep too
small'. signoff runs sample N with ``.option seed=N``, so each was rerun
alone from its deck. Sample 1, which ran, had also failed both gmin methods
and found its operating point only by source stepping.

Cause
-----

The operating point is taken with every clock low. vg, the column plate of
Cin (x) and the vref plate of Cf (y) then have no DC path but the fixture's
1 TOhm shunt and the leakage of the open switches, and the CDS OTA has no
feedback. In sample 1 the solver put vg at 1.1956 V, a few mV below vcm, and
the OTA output at the top rail (3.574 V). vg is set by a balance of pA
currents, and the OTA multiplies it by its 90 dB, so the Newton steps at
small gmin or at a partial supply swing the OTA from rail to rail.

The failing samples share no second state of the circuit. Started from the
operating point of sample 1 (a nodeset on every node), sample 36 converged at
once to the same kind of state: the bias at its normal level (pg at
2.593 V), vg at 1.1908 V and the CDS output and the buffer at the top rail.
With vg tied to the CDS output through 1 GOhm, or held at 1.2 V, dynamic
gmin stepping converged at the first try. All these runs were ngspice on the
fast decks that signoff wrote, with the sample's seed.

Fix
---

A node that holds charge has no DC value of its own, so the column fixture
now starts the three nodes from a held charge (.ic) and releases them when
the transient starts. vg starts 0.1 V below vcm, so the CDS output starts at
the top rail as it did before, and x and y start at vref. The first row sets
all three again (x through phic, vg and y in phi1). The 1 TOhm shunt stays
for the operating point of the other nodes.

Holding vg alone (8dcb3f4) let all 300 samples run, but 22 of them still
needed source stepping (sample 13 among them), because x and y were still
set by leakage. With x and y held as well (95c8236), samples 13, 36 and 254
converged by dynamic gmin stepping at the first try.

The start state moved the untrimmed offset of sample 1 at fast from
-1.753 mV to -1.866 mV when vg alone was held. The same pair of runs with
chgtol at 1e-18 gave -1.762 and -1.864 mV, so the shift is not numerical.
Part of the first row's recovery from the harder rail state is still
present at the reading 8 us later. We did not trace which node carries it.
Every run now starts from the same held state. The 300-sample results are
in the design note Untrimmed offset over 300 samples.
