Eclipse clamp
=============

A 3T pixel samples its signal level first and its reset level second. Under
very strong light the photodiode falls again within nanoseconds of the reset,
so the reset level that the CDS stage holds when phic opens is as low as the
signal level and the pixel reads dark. The first cut met the eclipse row only
because 5 uA slews a 2 pF column line 1.25 V in the 0.5 us between the reset
and phic opening. With a 0.5 pF line a pixel at 1 uA read 2.06 V at tt.

col_load now holds the column near vcm while the reset level is sampled. An
NMOS follower (M8) from vdd to col has its gate at vcm plus the source-gate
voltage of a PMOS follower (M6) that carries 1 uA, so the column cannot fall
below about 1.2 V. M6 sits in its own well and vcm takes no current. An NMOS
switch (M7) in the follower's drain is driven by phi2, so the signal level in
phi1 is never clamped. A collapsed reset level then reads about 1.2 V above a
saturated signal level near 0 V, and the output goes to its low limit. The
lowest dark reset level, 1.86 V at slow, stays more than 0.6 V above the
clamp, so a normal read never turns it on.

Runs
----

``signoff sim signoff/column.toml eclipse --corner C`` and
``signoff sim crossings/crossings.toml eclipse --corner C`` on 08709cf,
schematic. The bench reads pixels at 10 nA, 1 uA and 20 uA on lines of 2 pF
and 0.5 pF. Each figure is the highest output over both lines.

.. list-table::
   :header-rows: 1

   * - Corner
     - 10 nA (V)
     - 1 uA (V)
     - 20 uA (V)
     - Clamped column (V)
   * - tt
     - 0.023
     - 0.080
     - 0.080
     - 1.261 to 1.275
   * - slow
     - 0.019
     - 0.089
     - 0.089
     - 1.230 to 1.234
   * - fast
     - 0.027
     - 0.073
     - 0.073
     - 1.302 to 1.320
   * - ff, 70 C, 3.0 V
     - 0.026
     - 0.077
     - 0.077
     - 1.293
   * - ss, -20 C, 3.0 V, bcs
     - 0.021
     - 0.075
     - 0.075
     - 1.265

Before the clamp (crossings run on 62c7922) the row failed at ff, 70 C, 3.0 V
with 1.000 V and at ss, -20 C, 3.0 V with 0.895 V, both on the 2 pF line.

Effect on a normal read
-----------------------

The read bench prints the clamp's drain current at each reset sample
(``signoff sim signoff/column.toml read --corner C`` on 08709cf, schematic).
The largest is 6.3e-17 A at slow, 1.2e-19 A at tt and 1.8e-21 A at fast. The
project row eclipse_clamp_off_in_read holds it below 1 nA, which would move
the output by about 40 uV.

We also compared the read outputs with and without the clamp (the same bench
on 62c7922 and on 08709cf). With ngspice's own step control the dark and
mid-scale outputs differ by up to 3.6 mV at fast, but the signal levels agree
within 5 uV and the reset levels move by up to 1.8 mV with no clamp current
to move them. Two dark reset samples in one run, which are the same circuit
event, already differ by 0.3 to 1.1 mV. With the time step held to 2 ns at
fast the dark output is 2.4545 V in both and the mid-scale output 1.5104 V
without and 1.5083 V with the clamp, while the two dark reset samples of one
run still differ by 0.8 and 1.8 mV. We take the difference as the bench's
numerical spread at the reset edge, not as an effect of the clamp. The 1 mV
comparison is therefore carried by the clamp current, not by the output
difference.
