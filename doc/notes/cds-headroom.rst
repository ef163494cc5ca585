CDS OTA headroom and gain
=========================

cds_ota must keep every device of its output stacks at least 100 mV above
vdsat with the output at 0.5 V and at 2.5 V, at every corner and at every
crossing, with its bias from bias_gen. At 0.5 V that leaves 0.5 V for a
folding sink and an NMOS cascode, and at 2.5 V with a 3.0 V supply it leaves
0.5 V for the PMOS mirror and its cascode. In weak inversion vdsat does not
fall much below 4 kT/q, which is 0.12 V at 70 C, so the two devices of a stack
leave only about 60 mV to share between corners.

The first cut had 7.9 mV on the NMOS cascode at 0.5 V out at the fast corner
and -2.9 mV on the PMOS cascode at 2.5 V out at ff, 70 C, 3.0 V, and 68.2 dB
of gain at fast, below the 70 dB row (cds_gain, 62c7922, schematic).

Design
------

* Folding sinks and the bias mirror are units of 40u/2u at 2.5 uA, so they
  run in weak inversion with a vdsat of 0.11 to 0.13 V. Four units sink 10 uA
  on each side.
* The tail takes 13 units of 1.25 uA (16.25 uA), which leaves 1.9 uA in each
  fold branch.
* NMOS cascodes are 80u/3u, PMOS cascodes 20u/1u and the PMOS mirror
  12u/0.5u, all in weak inversion at the fold current.
* vcn is the gate-source voltage of a PMOS diode (MCN, body tied to its
  source) above a deep-triode NMOS. The fold node then sits at that PMOS
  voltage less the NMOS cascode's, a difference that holds near 0.24 V over
  process and temperature. vcp uses the mirror image, an NMOS diode (MCP)
  below a deep-triode PMOS.
* MBC cascodes the pbias mirror at vcn, so MBP sees the same drain voltage as
  the sinks and the fold current follows the bias at every corner.
* A 1.9 pF cap_cmim (CC1) on the output sets the loop crossover.

Results
-------

All figures are from the schematic at 54fa815, with
``signoff sim signoff/column.toml BENCH --corner C`` for tt, slow and fast and
``signoff sim crossings/crossings.toml BENCH --corner C`` for the crossings.
Headroom is the least vds - vdsat of the four devices that cds_gain probes, at
0.5 V and 2.5 V out.

============  ==========  =============  =============  ===============
corner        gain (dB)   headroom (mV)  phase margin   first cut gain,
                                         (deg)          headroom
============  ==========  =============  =============  ===============
tt            87.29       125.9          62.3           77.1, 79.5
slow          87.19       125.2          64.7           77.8, 84.3
fast          87.48       111.4          58.7           68.2, 7.9
ff_hot_low    85.88       111.7          58.0           69.3, -2.9
ss_cold_bcs   86.89       118.9          57.7           77.0, 97.3
ff_hot_wcs    87.45       113.2          65.3           75.4, 57.2
tt_wcs        87.34       118.3          65.3           78.7, 94.6
tt_bcs        87.24       135.1          58.6           74.5, 55.0
============  ==========  =============  =============  ===============

The phase margin is the least of phi1, phi2 and phi2 with phic open
(cds_loop), and phi1 sets it everywhere. At tt the read gives 1.89 mV
(0.81 mV at slow, 3.10 mV at fast), the read noise is 289.3 uV, and the
trimmed offset is at most 0.409 mV over the 20 samples.

Failures met on the way
-----------------------

Each case below was run with a scratch copy of the named bench on a candidate
netlist typed out by the generator of 4c45014 or later, at the corner given.

Fold node following the corner
   With a triode NMOS under an NMOS diode as the vcn replica, the fold node
   moved from 0.20 V at slow to 0.30 V at fast, because the triode drop scales
   like a strong-inversion vdsat while the weak-inversion vdsat of the sinks
   moves far less. The best sizes gave 102 mV at slow on the sink and 103 mV
   at fast on the cascode (cds_gain). The PMOS diode in place of the NMOS one
   cut the swing of the fold node to about 40 mV, and the NMOS diode did the
   same for the top node. The least headroom rose to 111 mV.

Fold current off by half
   MBP sat at 2.5 V of drain while the sinks sat at 0.25 V, so the tail ran
   about 5 % above its ratio and the fold branch carried 0.71 uA instead of
   1.25 uA at tt (0.57 uA at slow, 1.08 uA at ff_hot_low). MBC fixed it
   (1.26 uA at tt, 1.03 uA at slow, 1.56 uA at fast).

Phase margin with long weak-inversion devices
   Sinks of 100u/5u and a PMOS mirror of 25u/2u gave 89.7 dB at tt but
   15.6 degrees with phic open and 32 degrees in phi1 (cds_loop, tt). The fold
   and mirror nodes carried so much capacitance that their poles fell close
   to the crossover. Shorter devices at the same W/L (40u/2u sinks, 12u/0.5u
   mirror) and the output capacitor brought the margin back above 58 degrees.

Output not settled in phi1 at slow
   With 1.25 uA of fold current and a 3.4 pF output capacitor the read at
   slow gave 525 mV of error on the dark row. In the first row the output
   starts at the 3.0 V rail and must slew to vcm before phi1e opens. The slew
   current of a folded cascode is twice the fold current, which gave about
   0.5 V/us, and the output was still at 1.37 V at the end of phi1 (read,
   slow). The final sizes reach vcm about 0.4 us before phi1e opens at slow,
   with 0.81 mV of error.

Gain at 2.5 V out
-----------------

Above about 2 V of drain voltage the NMOS cascode loses current to the
substrate by impact ionisation. At 2.5 V out it sees 2.26 V, and its
drain-to-bulk conductance of about 6 nS (2.5 uA of fold current, tt) took 72 %
of a test current injected at the output (AC run on a copy of cds_gain). The
PSP switch that turns impact ionisation off removes that bulk current in a
single-device run. The conductance grows with the fold current, and a lower
fold node raises it, so the gain at 2.5 V goes as the pair's gm over the fold
current. The fold current cannot go lower without losing the phi1 slew, and
the pair cannot grow without losing phi1 margin to its gate capacitance
behind the reset switch.

The 90 dB stretch row at tt stays missed. Its best value with every locked
row met is 87.29 dB (cds_gain, tt, 54fa815). The three attempts:

===  ===========================================  ==========  ===============================
#    change                                       gain, tt    what failed
===  ===========================================  ==========  ===============================
1    fold current 1.25 uA, sinks 100u/5u,         89.7 dB     15.6 deg with phic open at tt
     mirror 25u/2u, 0.3 pF output capacitor
2    fold current 1.25 uA, pair 160u/1u, short    89.5 dB     read at slow, 525 mV error
     sinks and mirror, 3.4 pF output capacitor                (phi1 slew), margin 61 deg
3    as 2, with 22.5 uA of tail and 12.5 uA       90.3 dB     56.5 deg in phi1 at fast, and
     sinks                                                    the slew current of 2
===  ===========================================  ==========  ===============================

A pair of 300u/1u at 2.5 uA of fold current gave 86.1 dB and only 59.2
degrees in phi1 at tt, so widening the pair does not help either.
