Operating point of the whole column
===================================

The first read, eclipse, noise and trim runs stopped before the transient
('Transient op failed, timestep too small'). With every clock low, vg, the
column plate of Cin and the vref plate of Cf are tied only to capacitors and
open switches, so the operating point had no DC solution.

The shared fixture sets a 1 TOhm shunt on every node (rshunt). At 1.2 V it
leaks about 1 pA, which moves vg by about 5 uV over a row. In the noise bench
the phi2 states also get 1 GOhm from vg to out, so the OTA is not driven to a
rail by the shunt.
