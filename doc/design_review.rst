Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it and reported only faults they could
show. A second review of the plan later added three cases (R1 to R3). The
table keeps each finding with the fix as built and the run that covers it.
The figures of rows DR1 to R3 come from the first cut's schematic, in the
run `signoff run signoff/column.toml` of 2026-12-24 unless another run is
named. A review of that first cut found six more cases (FC1 to FC6). Their
figures come from the CI run (`bash .ci/run` on a clean clone) of 757d5a5
on 2026-12-25, with buf_ota extracted from its layout and the other cells
from their schematics, unless another run is named. Where an FC repair
changed a fix of an earlier row, the FC row says so. The model, the trim
register and the buffer's replica cascode biases came later. Rows that cite
them name the CI run of e14175e, and `signoff run --release` on 3183c53 gave
SIGNOFF PASS for buf_ota and probes and SIGNOFF FAIL for column on its one
listed fault miss (README, Release runs).

A review of the built column (61f8838) found five more cases (RV1 to RV5),
and a review of the plan's additions, cds_ota drawn and the standby mode,
found six (SB1 to SB6). Their figures come from the CI run of e6fd20d
(2026-12-25), with buf_ota and cds_ota extracted from their layouts and the
other cells from their schematics, unless another run is named.

A review of the standby mode and the drawn CDS OTA (1e36129) found seven
more cases (PW1 to PW7). Their figures come from the CI run of 96f3b72
(2026-12-25), with buf_ota, cds_ota and cds_network extracted from their
layouts and the other cells from their schematics, unless another run is
named.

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
       slow). ``make test-trim`` runs the procedure on the model back-end:
       offsets 0.9 and 0.1 LSB past a code edge give the nearer code,
       and parts that need codes 0 and 31 get them (CI on e14175e).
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
       In the CI run of 757d5a5 on 2026-12-25 (`bash .ci/run` on a clean
       clone, green), with buf_ota drawn and extracted, `signoff run
       signoff/buf_ota.toml` took about 61 s, the column's spec check 396 s
       and its two planted faults 64 s, and the probes configuration 1 s.
       The whole run took 8 minutes 36 seconds.
       In the CI run of e6fd20d on 2026-12-25 (`bash .ci/run` on a clean
       clone, green), with both OTAs drawn and extracted and the standby
       mode in place, the whole run took 31 minutes 9 seconds on 8 cores,
       against an aim of 20 minutes, which is missed. The column's spec
       check took 1,167 s and its five planted faults 555 s,
       signoff/buf_ota.toml's spec check 114 s, and the rest under a
       minute. The spec check is bound by the 8 cores, with about 160
       minutes of processor time in the whole run. The read now takes about
       140 s a corner with the tighter charge tolerance of RV2 (36 s
       before), the model bench runs it again, and the standby bench
       (about 180 s a corner) and its fault are new.
       The CI run of 9977bdd, whose layout scripts share their row placement
       and draw the same GDS, gave the same figures in 28 minutes 44
       seconds.
       In the CI run of 96f3b72 on 2026-12-25 (`bash .ci/run` on a clean
       clone, green), with cds_network drawn as a third extracted cell and
       its own configuration added, the whole run took 21 minutes 0 seconds
       on 8 cores, within the specification's 30 minutes. The column's spec
       check took 823 s and its six planted faults 272 s,
       signoff/buf_ota.toml's spec check 96 s, and the rest under a minute
       each (PW3).
       The CI run of d81e8de, whose layout scripts draw the same GDS with a
       shared capacitor unit procedure, gave the same figures in 18 minutes
       38 seconds.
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
     - trim: offset_after_mv at most 0.401 mV at tt. The model back-end
       (trim/backend_model.tcl) runs the same row with phic opening at
       3.7 us and reads at 8.0 us, and ``make test-trim`` passes on it
       (CI on e14175e).
   * - FC1
     - serious
     - The eclipse row passed by the column line's slew. With a 0.5 pF line
       a saturated pixel at 1 uA read 2.06 V at tt; with 2 pF it read
       0.18 V only because 5 uA slews the line 1.25 V before phic opens.
     - An eclipse clamp in col_load. In phi2 an NMOS follower holds col at
       vcm plus the source-gate voltage of a PMOS follower less its own
       gate-source voltage, about 1.2 to 1.3 V, so a collapsed reset level
       reads about 1.2 V above a saturated signal. The eclipse bench reads
       pixels at 10 nA, 1 uA and 20 uA on 2 pF and 0.5 pF lines.
     - eclipse, worst over the three pixels and both lines: 0.050 V at tt,
       0.069 V at slow, 0.043 V at fast, and 0.045 V at fast with 3.0 V (row
       eclipse_saturated_pixel_low_supply). The clamp's current at a normal
       reset sample is at most 5.9e-17 A (slow), held below 1 nA by the row
       eclipse_clamp_off_in_read. At the crossings the row is met at all
       five (0.043 to 0.061 V), where the first cut failed at two.
   * - FC2
     - serious
     - The block benches biased the OTAs from ideal 4 and 5 uA sources,
       while bias_gen gives 0.79 of typical at slow and 1.28 at fast.
     - Every block bench instantiates bias_gen and feeds the OTA through its
       own bias input.
     - With that change alone the first cut gave 68.18 dB and 7.9 mV of
       headroom in cds_gain at fast (74.1 dB and 46 mV with ideal bias), and
       95.1 dB and 17.65 mV in buf_gain (`signoff sim signoff/column.toml
       BENCH --corner fast` on 62c7922). FC5 resized both stacks against
       this bias.
   * - FC3
     - serious
     - Untrimmed offset mean -2.7 mV and sigma 3.0 mV over 20 samples at
       tt, against a smaller trim half-span of 10.7 mV at slow, so about
       0.3 % of columns would peg.
     - The systematic part was the CDS switch charge (phi1e and phic), which
       leaves the CDS output 0.82, 1.88 and 2.97 mV below vref at slow, tt
       and fast. Four more trim units into one summing branch centre code 16
       on it. The buffer's sigma fell with the summing stage on longer
       devices (FC4). The trim bench prints the signed untrimmed offset.
     - trim: the signed untrimmed offset, mean plus and minus three sigma over
       20 samples at tt, is -4.82 to 5.20 mV against -6.5 to 6.5 mV (row
       offset_untrimmed_spread). ``make offset-spread`` (300 samples at tt,
       outside CI, on 35d0333 with the trim DAC of 210e9aa) gave a mean of
       -0.14 mV, a sigma of 1.43 mV and a worst of -4.09 mV, so mean plus and
       minus 4.5 sigma is -6.57 to 6.28 mV, inside the 12.35 mV half-span
       at slow (design note Untrimmed offset over 300 samples).
   * - FC4
     - moderate
     - The buffer gave 172 of 332 uV at tt (noise factor 29) and the read
       noise was 371 uV at fast.
     - Two cascoded-Miller capacitors of about 2 pF each halve the loop
       bandwidth and the buffer's sampled noise. The summing sources are
       longer. The rppd degeneration that was tried added as much noise as
       it removed and was taken out. A .noise of the phi1e switch alone
       between ideal sources integrates to 153.0 uV on the sampled node
       against 152.7 uV for kT/C, so the phase-1 .noise already holds the
       frozen charge on vg. The explicit term is still printed but no longer
       added to read_noise_uv.
     - noise: read noise 223 uV at tt, 194 at slow and 255 at fast, so the
       300 uV aim is met with the photodiode at vdd - 0.3 V, and missed at
       fast at the reset level. The buffer's own term is 103, 90 and 118 uV.
       Its factor against the 2 pF of the budget is 10.5 at tt as printed, but
       about 22 against the 4.3 pF now in place, so the factor-10 aim is
       missed and listed as open with its attempts (design note Buffer noise
       and the read-noise estimate).
   * - FC5
     - moderate
     - vds - vdsat of 46 mV (cds_ota) and 57 mV (buf_ota) at fast with ideal
       bias, less with bias_gen, and 77 dB of CDS gain at tt against the
       90 dB stretch row.
     - cds_ota runs its sinks and cascodes in weak inversion, with replica
       cascode bias that holds the fold node near 0.25 V over the corners.
       buf_ota has wide cascodes, and its NMOS and PMOS cascode gates are
       biased from replicas of the cascodes over rppd, so they follow the
       output devices' thresholds.
     - cds_gain: headroom 122.2, 123.0 and 118.4 mV at tt, slow and fast and
       116.0 mV at fast with 3.0 V, 110.8 to 130.5 mV at the crossings; gain
       90.63 dB at tt (stretch met), 89.44 dB at the least. buf_headroom
       (probes, CI on e14175e): 119.4, 112.8 and 119.6 mV, and 109.9 mV at
       fast with 3.0 V. The three diode sizings before the replica biases
       reached only 95.3 and 97.7 mV (design note Buffer stack headroom,
       attempt 4).
       The CDS OTA's output capacitor grew from R2's 0.3 pF to 2.2 pF, and
       fold-node clamps let the first row after idle slew from the rail in
       phi1 (design note CDS OTA headroom and gain).
   * - FC6
     - moderate
     - cds_loop wrapped the loop phase into (-180, 180] before the margin, so
       a loop at -185 degrees at crossover printed 355 and passed.
     - The margin is 180 degrees plus the continuous phase, as in buf_loop.
     - A scratch copy with the OTA's output capacitor removed and two
       1 MOhm, 0.2 pF sections between the OTA and its output was at
       -199.5 degrees at 4.76 MHz, and the bench printed -19.5 degrees and
       failed both rows (cds_loop at tt on the schematic, recorded in the
       design note CDS loop phase taken without wrapping).
   * - RV1
     - serious
     - 5 of 300 mismatch samples of the offset bench at fast (36, 117, 179,
       210, 254) found no operating point ("Transient op failed, timestep
       too small"), while all 300 ran at slow.
     - The samples share no second state of the circuit. With every clock
       low, vg and the outer plates of Cin and Cf are set only by the 1 TOhm
       shunt and the switches' leakage, and the open CDS OTA multiplies vg by
       its 90 dB. The column fixture now starts those three nodes from a held
       charge (vg 0.1 V below vcm, both plates at vref), which the transient
       releases (design note Operating point of mismatch samples at fast).
     - ``signoff sim signoff/column.toml offset --samples 300`` on 95c8236,
       outside CI: 300 of 300 samples at slow (mean 0.91 mV, sigma 1.41 mV,
       -3.44 to 5.45 mV) and 300 of 300 at fast (mean -1.34 mV, sigma
       1.46 mV, -5.69 to 3.21 mV), every one by dynamic gmin stepping. In CI
       the signed untrimmed offset is -5.03 to 5.31 mV as mean plus and minus
       three sigma over 20 samples at tt (row offset_untrimmed_spread).
   * - RV2
     - moderate
     - Read runs that changed only the other pixel's light gave dark outputs
       from 2.45516 to 2.45848 V at tt.
     - ngspice's default charge tolerance of 10 fC is a third of the
       photodiode's charge, so the step control ignored that node at the
       reset edge and the feedthrough left on it followed unrelated steps.
       The read and dark frame benches set chgtol to 1e-18 (design note
       Charge tolerance in the read).
     - read at tt on 95c8236 with integrate at 1n, 7n and 13.5n: dark outputs
       2.45684, 2.45681 and 2.45684 V, within 0.03 mV. In CI the read error
       is 0.375, 0.746 and 1.559 mV at tt, slow and fast.
   * - RV3
     - moderate
     - The dark row reads 42 mV below vref at tt because its pixel is first
       reset with sel low, which a rolling readout never does.
     - The dark_frame bench reads a dark pixel in its second frame, after
       the in-row reset of its first read.
     - dark_frame in CI: -5.6, -3.7 and -12.9 mV against vref at tt, slow and
       fast (stretch row dark_level_steady), given in the datasheet.
   * - RV4
     - moderate
     - level_shift and trim_unit ran with no row, so a shifter short of a
       rail or a non-monotonic DAC step would pass.
     - level_shift prints the farthest settled output from its rail, and
       trim_unit the largest step error between neighbouring codes. Rows of
       the project's own hold them at 50 mV and 0.5 LSB.
     - In CI: level_shift_swing at most 0.003 mV (fast), also with 3.6 V and
       vddd at 1.08 V. trim_dac_step_error at most 0.157 LSB over 20 samples
       at tt.
   * - RV5
     - minor
     - buf_settle computed offset_high_mv and never printed it.
     - It is printed.
     - buf_settle at slow in CI: 1.48 mV, settling 1.51 us.
   * - SB1
     - serious
     - A hold NMOS on out fights the buffer's output PMOS, whose gate nothing
       drives in sleep: 1004.8 uA at tt, out at 3.09 V.
     - MSLA and MSLB in buf_ota pull xb and yb to vdd from sleep_n, so the
       output NMOS holds out at vss with nothing added on out. A third hold,
       MSLC, takes biasp to vdd, and bias_gen holds its four outputs at vss,
       because a released diode gate decays only as C n Vt / t and its
       mirrors copied 4.64 uA at tt without them (design note Standby mode).
       The holds are drawn, and buf_ota grew to 33,996 um2.
     - standby in CI: 0.167, 0.127 and 0.213 uA in sleep at tt, slow and
       fast, out 0.044, 0.037 and 0.054 mV from vss. signoff/buf_ota.toml
       gives SIGNOFF PASS in the same run.
   * - SB2
     - serious
     - The trim DAC's reference loop keeps vcm on its string in sleep, about
       1.02 uA.
     - MSL pulls the loop amplifier's output to vss and MSLR holds the unit
       gate ref at vdd.
     - The same sleep figures. First read after wake at slow: 0.657 mV after
       a sleep begun idle and 0.755 mV after one begun mid-row.
   * - SB3
     - serious
     - Four 19 um cap_cmim units drawn against one 38 um plate in the
       schematic fail LVS.
     - cds_ota's compensation is CC1 to CC4, four 19 um units, in the
       schematic and in layout/cds_ota.tcl.
     - signoff/cds_ota.toml in CI: LVS match, no DRC error, 9,810 um2,
       SIGNOFF PASS. The planted fault diode_well_open is caught by LVS.
   * - SB4
     - serious
     - cds_gain read its headroom through device probes, which fail on the
       extraction, and the locked gain rows with them.
     - cds_gain keeps the gain. benches/cds_headroom.sp holds the probes and
       both headroom rows, in signoff/probes.toml.
     - In CI, cds_gain on the extraction: 90.53, 90.43 and 89.22 dB in the
       column run and the same in signoff/cds_ota.toml. cds_headroom in the
       probes run: 122.2, 123.4 and 118.5 mV, 116.1 mV at fast with 3.0 V.
   * - SB5
     - moderate
     - The start-up's PMOS stack always conducts, about 0.23 uA in sleep at
       tt.
     - MSLS in series at the bottom of the stack opens it in sleep, and MSLK
       holds start at vss.
     - standby at fast (3.6 V) in CI: 0.213 uA. bias_startup,
       bias_startup_forced and bias_startup_slow_ramp are met at every
       corner.
   * - SB6
     - moderate
     - The plan estimated the wake time from the wrong nodes.
     - The standby bench prints when the bias current comes within 1 % of
       its final value and when out first follows its input again. The
       datasheet states that out is not driven until then, and the first
       row starts 10 us after sleep falls.
     - standby in CI: the bias settles 5.85, 6.27 and 5.50 us after sleep
       falls at tt, slow and fast, and out follows 4.31, 5.65 and 3.11 us
       after it (sleep begun mid-row). The planted fault
       startup_held_with_multiplier fails standby_wake_read_idle.
   * - PW1
     - moderate
     - vdd up with vddd absent and sleep and trim at 0 V: the sleep
       shifter's output floated to 0.55 to 0.68 V in the column, the bias
       holds half turned on while the buffer's holds were released, and the
       undriven output stage drew 18.1 uA at tt and 70.7 uA at fast.
     - A new leaf, sleep_drive, holds the sleep inverter that left
       spice/column.sp, a second inverter, and a detector whose node absent
       is high while vddd is below an NMOS threshold. While absent is high
       an NMOS pulls the shifter's outb low, so the shifter's own PMOS lifts
       out to vdd and the column sleeps. Every hold takes its gate from the
       two inverters (design note Power-up order). The datasheet states the
       power-up order.
     - powerup_absent and powerup at every corner: 0.018, 0.015 and
       0.025 uA between clock edges while vddd is absent at tt, slow and
       fast, and the first dark and mid-scale rows after vddd read within
       0.275, 1.145 and 1.090 mV. The planted fault sleep_shifter_unpulled
       (the pull removed, so the column comes up awake) fails
       powerup_supply_without_vddd at every corner, with 127.5 to 253.3 uA.
   * - PW2
     - moderate
     - The CDS loop kept 56.65 degrees at fast on the extraction and 56.1 at
       ff, 70 C, 3.0 V. The fold nodes of cds_ota carry about 0.5 pF each
       against a cascode gm of 35 uS at fast, a pole near 11 MHz.
     - The NMOS cascodes of cds_ota are 1.5 um long instead of 3 um, which
       cuts their gate capacitance on the fold nodes from 177 to 52 fF, and
       the output capacitor is 3.3 pF in six 19 um units. The attempts are
       recorded in the design note CDS loop margin and the fold pole. The
       OTA's gain fell from 90.53 to 86.87 dB at tt, which misses the 90 dB
       stretch goal (signoff/pending).
     - cds_loop in the column run, with the three drawn cells extracted:
       67.02, 68.74 and 64.98 degrees at tt, slow and fast, 66.03 at fast
       with phic open. signoff/cds_network.toml, with cds_ota from its
       schematic: 69.03, 70.58 and 67.11 degrees (limit 55). At fast with
       3.0 V and at slow with 3.6 V, on 88ff3ec: 64.57 and 69.10 degrees.
   * - PW3
     - moderate
     - CI took 35 min 16 s on a clean clone of 1e36129 against the 30-minute
       aim, with three configurations still to come.
     - Each trim step, the buffer offset staircase, the eclipse and the
       standby transients run with a 20 ns step ceiling instead of 5 ns,
       which moved no figure by more than 0.03 mV at tt. The CDS loop bench
       no longer solves each state's operating point twice (74 s a corner
       instead of 155 s). The standby bench is two decks, a sleep begun idle
       and one begun mid-row, and its fault reruns only the first. The
       power-up fault reruns a 30 us deck of its own.
     - The CI run of 96f3b72: 21 minutes 0 seconds (DR7), with no row,
       corner or sample dropped.
   * - PW4
     - minor
     - Two open items were untrue: standby_powerup_without_vddd, and
       ci_wall_time_aim with a 20-minute aim.
     - PW1 simulates and meets the first, and CI now meets the
       specification's 30 minutes, so both rows are gone.
     - signoff/pending as printed by the CI run of 96f3b72.
   * - PW5
     - minor
     - cds_ota had no sleep hold, its capacitor units covered part of two
       arrays, the PMOS mirror had no end dummies, and no document said
       that antenna rules are not run.
     - cds_ota has a sleep_n port, and MSLEEP1 and MSLEEP2 hold pbias and
       pbias2 at vdd in sleep. The six units cover both sink rows and the
       ibias-mirror row whole, the mirror has end dummies, and the note
       cds_ota layout says that the sign-off runs no antenna rules.
     - signoff/cds_ota.toml in CI: DRC clean, LVS match, 85.28 dB least
       gain, 9,652 um2, SIGNOFF PASS. standby_row at tt: 0.174 uA in sleep.
   * - PW6
     - minor
     - The standby bench read pixels at the default charge tolerance.
     - Both standby decks and the power-up decks take chgtol=1e-18 from
       their shared pixel file, as the read does.
     - standby_idle at tt with the mid pixel's light at 1n, 7n and 13.5n
       gave dark outputs within 0.003 mV, on 91d3c9b (design note Standby
       mode). The default tolerance read 4.0 mV lower.
   * - PW7
     - moderate
     - `make read` in a fresh clone stopped on the missing GDS of cds_ota.
     - read and offset-spread build the layout first, as model-params and
       test did.
     - `make read` in a fresh clone of 277e1e0 built the three GDS and ran
       the read. It then stopped on the sign-off's unit-prefix guess for
       the read error (0.309 mV against a 10 mV row), so the read bench
       gives that figure as printed, and in a fresh clone of 780b656
       `make read` met every read row at tt.
