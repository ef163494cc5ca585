CDS OTA gain at a 0.5 V output
==============================

The first cut reached only 68 dB at out = 0.5 V (cds_gain at tt, schematic),
with folding sinks of 8u/2u and NMOS cascodes of 10u/1u. The six sink units
load the folding node with about 1.5 uS, and the cascode's intrinsic gain is
only about 67 near the edge of saturation, so the output resistance at the low
end was too small.

We lengthened the sinks to 20u/5u and the NMOS cascodes to 20u/2u. The least
gain is now 77.1 dB at tt, 77.3 dB slow and 74.1 dB fast (signoff run of
2026-12-24, schematic). A smaller triode
device in the NMOS cascode replica (1u/2u) was tried and gave 76.5 dB, because
the extra cascode room left the sinks too little drain voltage, so the
replica keeps 1u/3u. The 0.15 V headroom target is still missed at the fast
corner (46 mV on the NMOS cascode at 0.5 V), and the 90 dB stretch gain is
not reached.

These sizes were replaced when the stacks were resized for 100 mV of
headroom with the bias from bias_gen (see the note CDS OTA headroom and gain).
