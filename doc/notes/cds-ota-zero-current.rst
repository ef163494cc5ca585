Zero-current state of the CDS OTA bias
======================================

In the first cut of cds_ota the cascode bias formed a loop. MBC, whose gate
is vcn, cascodes the pbias mirror, the pbias diodes MD1 to MD4 set the gate of
MB3, and MB3 feeds the vcn stack (MCN over MTN). With vcn low, MBC passes
almost nothing, pbias rises toward vdd, MB3 turns off and vcn stays low. The
schematic's operating point had always landed in the working state, but the
extracted cell did not.

On the first drawing (the layout of b4a5c62 with the gain deck already
split, `signoff run signoff/cds_ota.toml`, extracted cds_ota) cds_gain at
slow gave -43.07 dB with 15.9 uA of supply current. The
operating point fell back to a transient one, which settled with vcn at
0.26 V, both fold nodes near 0 V and out stuck at 0.114 V. At tt the
operating point did not converge at all. Only fast gave a normal figure
(89.22 dB). At slow, the same circuit with the extracted fingers merged
back into whole devices did not converge either, while the schematic did
with its devices in two shuffled orders, so the working state was found by
the solver's path and not by the circuit.

Fix
---

MB3 now takes its gate from diodes of its own. MBP3, one more 40u/2u unit of
the ibias mirror, drives MD5 and MD6 (5u/1u each) on a new node pbias2, and
no device of that path depends on vcn. The loop is gone and with it the
zero-current state, apart from the one of bias_gen, which has its own
start-up. The branch raised the read's supply current at tt from 161.2 uA
(CI run of e14175e) to 164.0 uA (`signoff sim signoff/column.toml read
--corner tt` on the schematic of b1da0c4).

MBP3 runs at the full drain voltage, while MBP1 and MBP2 sit under MBC at
about 0.16 V, so with MB3 at its old 5u the vcn current rose and the fold
nodes went up by about 15 mV. The NMOS cascode at 0.5 V out then had only
99.25 mV of headroom at fast (cds_headroom on the schematic of 82f2fd1).
Three diode units instead of two, tried on an uncommitted copy,
overcorrected and left the folding sink with 101.6 mV at tt.
MB3 is now 4.2u/1u, which puts the headroom back where it was:

==============  ==============  ==================
corner          headroom (mV)   before the change
==============  ==============  ==================
tt              122.17          122.2
slow            123.37          123.0
fast            118.54          118.4
fast, 3.0 V     116.05          116.0
==============  ==============  ==================

The new figures are from `signoff sim signoff/probes.toml cds_headroom
--corner C` on the schematic of b1da0c4, and the old ones are from the CI run
of e14175e. The extracted cell's operating point now converges at every
corner by dynamic gmin stepping, and cds_gain on it gives 90.53, 90.43 and
89.22 dB at tt, slow and fast (`signoff run signoff/cds_ota.toml`,
b1da0c4).
