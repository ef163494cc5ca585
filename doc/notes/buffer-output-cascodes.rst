Buffer output-side cascodes at the fast corner
==============================================

The cascodes between the summing stage and the class-AB output gates kept only
15 mV of vds - vdsat at the fast corner. Their gates sit at fixed levels set by
the summing stage, while the output devices' vgs falls with the threshold at
ff and 70 C, which squeezes the cascodes from both sides.

Narrower output devices (higher overdrive) and wider cascodes raised the
margin to 57 mV (buf_gain at fast, signoff run of 2026-12-24, schematic). This is still below the
0.15 V sizing target, and the ff, 70 C, 3.0 V crossing is not yet run. The
remaining fix is cascode biases that track the output devices' vgs. The
bottom mirror at a 0.3 V input had the same problem at 89 mV and was moved to
133 mV with a narrower vbn2 diode and a wider floating-source PMOS.
