Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it and reported only faults they could
show. A second review of the plan later added three cases (R1 to R3). The
table keeps each finding with the fix as built and the run that covers it.
Every figure below comes from the schematic, in the run `signoff run
signoff/column.toml` of 2026-12-24 unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 10 28 28 28

   * - Id
     - Severity
     - Failing case
     - Fix as built
     - Run that covers it
   * - DR1
     - serious
     - With Ib = 1 uA the summing-branch errors refer to the input as
       I_fold/Gm of 1.6 to 2 V, which gives 9 to 17 mV of untrimmed offset
       against a 16 mV trim half-span.
     - Ib = 4 uA, so Gm is 39.6 uS at tt. Summing sources are six 40 um2
       units a side and the bottom mirror 476 um2 a side, all in
       separate unit instances.
     - trim: offset_before_mv over 20 samples is 0.26 to 7.57 mV at tt,
       against a trim_dac span_mv of 12.5 mV (10.7 slow, 14.6 fast).
       buf_offset gives a sigma of 2.9 mV at 1.5 V on the same seeds.
   * - DR2
     - serious
     - A bias-mirrored trim unit moves 0.71x to 1.33x over the corners and a
       plain SAR leaves a one-sided residual, so no 5-bit step gives both
       the 10 mV span and the 1 mV residual.
     - The unit current is vcm across a 1.2 MOhm rppd string (the bias
       resistor's type), 16.0 nA at tt, 14.7 slow, 17.7 fast. trim/trim.tcl
       reads the neighbouring code and keeps the nearer, and fails a pegged
       code with more than 1 mV left.
     - trim: offset_after_mv is at most 0.401 mV over 20 samples at tt.
       trim_dac: span_mv meets 10 mV at every corner (least 10.7 mV,
       slow). The Tcl test with an offset 0.9 LSB past a code edge comes
       with the model back-end and is listed as open.
   * - DR3
     - serious
     - The noise budget counted the buffer as kT/(2 pF) and the frozen
       charge on vg as kT Cin.
     - The noise bench adds kT (Cin + Cf + Cp) on vg and runs the buffer
       alone beside the column to print its own term.
     - noise at tt: first sample 218, freeze 136, hold phase 186 (of which
       the buffer alone 172), kT/C on vg 99, total 332 uV. Fast 371 uV,
       slow 291 uV. The buffer's noise factor is 29 where the budget took
       about 7.5, which is listed as open.
   * - DR4
     - moderate
     - In a large step the far dummy still takes 3 Ib, so the slew current
       is 2 Ib, and a larger Cc would have cut slew to 0.4 V/us.
     - Ib = 4 uA and Cc of 2 pF (two 1 pF units), slew budgeted as 2 Ib/Cc.
     - buf_settle at slow: 0.62 us against 2 us. During the rising step the
       main tails carry 5.7 uA (NMOS) and 3.4 uA (PMOS), so each dummy
       still takes about 3 Ib.
   * - DR5
     - serious
     - The reset level kept integrating until the ADC sample, and the read
       bench's photocurrent put the mid-scale output near 2.0 V.
     - phic opens 0.5 us after reset. The read bench resets both pixels
       before the first row, discharges the mid-scale one with a short
       pulse and keeps 1 pA after it.
     - read: mid-scale output 1.510 V at tt (1.525 slow, 1.491 fast).
       eclipse: a saturated pixel reads 0.18 V at 1 uA at tt and at most
       0.30 V over the corners, without the eclipse clamp, because the
       5 uA load slews the 2 pF column by only 1.25 V in the 0.5 us before
       phic opens.
   * - DR6
     - serious
     - Saturation voltages are 1.33 times typical at the fast corner, so
       stacks sized at the slow corner fall into triode at 0.5 V (CDS) and
       0.3 V (buffer).
     - Stacks sized for margin at tt, with replica-biased cascodes in
       cds_ota and buf_ota.
     - cds_gain and buf_gain print the least vds - vdsat at the ends of
       their ranges: 80 and 133 mV at tt, 46 and 57 mV at fast. The gain
       still meets 70 dB at fast (74.1 and 104.6 dB). The 0.15 V target is
       missed at fast and the ff, 70 C, 3.0 V crossing is not yet run, so
       both are listed as open.
   * - DR7
     - moderate
     - Seven dependent whole-column transients a sample over 20 samples
       could take most of the CI budget.
     - A trim step is one 8.05 us transient in one ngspice session a sample.
     - In the CI run of 2026-12-24 (`make test` at 21:56 UTC), one trim step
       took 6.4 to 7.1 s of wall time with the 20 samples sharing the
       8 cores with other benches, one read (two rows, 22 us) took 15.4 s
       of ngspice analysis time at tt, and the whole `make test` took
       2 minutes 42 seconds.
   * - R1
     - serious
     - A 10 us supply ramp couples enough charge into the beta multiplier
       to start it without help, so a miswired start-up branch would pass.
     - Two rows of the project's own at every corner: supply up with the
       bias nodes forced to zero current and released, and a 10 ms ramp.
     - startup_forced: ratio 0.99994 to 0.99998. startup: 10 ms ramp ratio
       1.000 at every corner. A copy with the kick device's gate tied to
       vss, run once outside CI, gave ratios of 1e-8 to 1e-4 in all three
       cases at every corner.
   * - R2
     - serious
     - With phic open Cin's column plate floats, the feedback factor rises
       to about 0.8 and the loop's crossover moves up, so the margin drops
       in the state in which the ADC samples.
     - cds_loop breaks the loop in phi1, in phi2 with phic closed and in
       phi2 with phic open, and reports the least. A 0.3 pF cap_cmim at the
       OTA output brought the phic-open margin from 47.9 to 64.5 degrees.
     - cds_loop: pm_deg 64.5 at tt, 64.8 slow, 64.4 fast, set by the phic
       open state, which also has its own row.
   * - R3
     - serious
     - A trim step that keeps phic closed leaves the phic charge out of the
       search, so the trimmed offset in a real read is larger.
     - The trim step runs the read's clock sequence with the pixel in
       reset, phic opening at 3.7 us, and reads the output at 8.0 us,
       4.3 us after phic opens.
     - trim: offset_after_mv at most 0.401 mV at tt. The model back-end must
       follow the same sequence and is listed as open.
