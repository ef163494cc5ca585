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
  run in weak inversion with a vdsat of 0.11 to 0.13 V. Five units sink
  12.5 uA on each side.
* The tail takes 18 units of 1.25 uA (22.5 uA), which leaves 1.25 uA in each
  fold branch.
* NMOS cascodes are 80u/3u, PMOS cascodes 20u/1u and the PMOS mirror
  12u/0.5u, all in weak inversion at the fold current.
* vcn is the gate-source voltage of a PMOS diode (MCN, 12u/5u, body tied to
  its source) above a deep-triode NMOS. The fold node then sits at that PMOS
  voltage less the NMOS cascode's, a difference that holds near 0.24 V over
  process and temperature. vcp uses the mirror image, an NMOS diode (MCP,
  170u/1u) below a deep-triode PMOS (MTP, 56u/3u).
* MBC cascodes the pbias mirror at vcn, so MBP sees the same drain voltage as
  the sinks and the fold current follows the bias at every corner.
* An NMOS diode of 2u/2u on each fold node (MKL, MKR) clamps it in a large
  step. At the 0.25 V fold level both are far below threshold.
* A 2.2 pF cap_cmim (CC1) on the output sets the loop crossover. It later
  became 3.3 pF in six units (note CDS loop margin and the fold pole).

Results
-------

All figures are from the schematic of cds_ota at e1f3b9b, with
``signoff sim signoff/column.toml BENCH --corner C`` for tt, slow and fast
(the buffer core from its extraction) and
``signoff sim crossings/crossings.toml BENCH`` for the crossings (the buffer
core from its schematic). The fast row at 3.0 V adds ``--at vdd=3.0`` and
gives the gain and headroom of ff_hot_low. Headroom is the least vds - vdsat of the four devices that
cds_gain probes, at 0.5 V and 2.5 V out. The phase margin is the least of
phi1, phi2 and phi2 with phic open (cds_loop), and phi1 sets it everywhere.
The read error is the worse of the dark and mid-scale rows.

============  ==========  =============  =============  ==========  ===============
corner        gain (dB)   headroom (mV)  phase margin   read error  first cut gain,
                                         (deg)          (mV)        headroom
============  ==========  =============  =============  ==========  ===============
tt            90.63       122.2          61.2           0.57        77.1, 79.5
slow          90.52       123.0          62.8           0.69        77.8, 84.3
fast          89.75       118.4          58.9           1.54        68.2, 7.9
fast, 3.0 V   89.44       116.0          58.4
ff_hot_low    89.44       116.0          58.2           0.81        69.3, -2.9
ss_cold_bcs   89.99       123.2          58.1           0.83        77.0, 97.3
ff_hot_wcs    91.03       110.8          62.9           1.73        75.4, 57.2
tt_wcs        90.81       115.2          63.0           0.74        78.7, 94.6
tt_bcs        90.44       130.5          58.6           0.34        74.5, 55.0
============  ==========  =============  =============  ==========  ===============

The read at slow with a 3.6 V supply gives 0.71 mV (the row
column_read_slow_high_supply). The read noise is 223.4 uV at tt, 193.6 uV at
slow and 255.3 uV at fast (noise), the eclipse output 0.050 V at tt
(eclipse), and the trimmed offset at most 0.412 mV over the 20 samples at tt
(trim). cds_ota draws 50.1 uA at tt (cds_gain) and the column 157.0 uA
(read).

First row after idle
--------------------

The read bench starts its first row after idle, with every clock low. vg then
sits at 0 V on its shunt, the pair drives the CDS output to the supply rail,
and in phi1 the output must come down to vcm and settle before phi1e opens
1.88 us after phi1 closes. An error of 1 mV on vg at that edge gives about
4 mV at the output. At d876a14 the dark row missed the 10 mV read row:

* 580.6 mV at slow with a 3.6 V supply (read, column). The output was at
  1.364 V when phi1e opened.
* 85.4 mV at tt_wcs and 41.6 mV at ff_hot_wcs (read, crossings).

The slew current was the fault, not the fold current as such. With the
output high, MP2 is off and MP1 carries the whole tail into fold_left. The
tail (16.25 uA) was larger than one side's sinks (10 uA), so fold_left rose
to the tail node, MP1 left saturation and the tail node climbed until MP2
took the excess. The output then got the sink current less that excess,
which is twice the fold current. A scratch copy of the read deck at slow and
3.6 V showed 4.2 uA in MNC2 against 7.5 uA in the right sinks, and the output
fell at 0.83 V/us into about 5 pF (CC1, Cin and Cf on vg, the buffer input).
The earlier cure, more fold current (c788ddd), costs gain at 2.5 V out.

We clamped both fold nodes with small NMOS diodes (79551c1). In a slew the
diode on the overdriven side holds its fold node near 0.95 V and takes the
excess, the tail node stays where vcm puts it, MP2 stays off and the output
gets the whole sink current. The slew no longer depends on the fold current,
so we then lowered the fold current to 1.25 uA with a larger tail, which also
gives the gain back (e1f3b9b). The replica diodes were retuned for headroom
(MCN from 10u to 12u, MCP from 120u to 170u, MTP from 28u to 56u), and CC1
went from 1.9 to 2.2 pF for half a degree of phi1 margin at fast.

====================  ========  ==================  =====================
design                commit    read, slow, 3.6 V   read, tt_wcs
====================  ========  ==================  =====================
no clamp, 1.9 uA      d876a14   580.6 mV            85.4 mV
clamp, 1.9 uA         79551c1   1.46 mV             0.68 mV
clamp, 1.25 uA        e1f3b9b   0.71 mV             0.74 mV
====================  ========  ==================  =====================

With e1f3b9b the output falls at 1.59 V/us (9.4 uA into 5.9 pF) and is within
1 mV of vcm at 3.29 us, 0.69 us before phi1e opens (scratch copy of the read
deck, slow, 3.6 V). The clamps are off in every small-signal bench, and gain,
headroom and margin are as in the table above.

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
   slow gave 525 mV of error on the dark row, with the output still at 1.37 V
   at the end of phi1 (read, slow). Without the fold clamps the slew current
   was twice the fold current, about 0.5 V/us here. The sizes of 54fa815
   (1.9 uA, 1.9 pF) reached vcm 0.4 us before phi1e opened at slow with
   3.0 V, but not with 3.6 V (see First row after idle).

Gain at 2.5 V out
-----------------

Above about 2 V of drain voltage the NMOS cascode loses current to the
substrate by impact ionisation. At 2.5 V out it sees 2.26 V, and its
drain-to-bulk conductance of about 6 nS (2.5 uA of fold current, tt) took 72 %
of a test current injected at the output (AC run on a copy of cds_gain). The
PSP switch that turns impact ionisation off removes that bulk current in a
single-device run. The conductance grows with the fold current, and a lower
fold node raises it, so the gain at 2.5 V goes as the pair's gm over the fold
current. The pair cannot grow without losing phi1 margin to its gate
capacitance behind the reset switch, so the gain has to come from a larger
tail against nearly as large a sink current.

Before the fold clamps that left the phi1 slew at twice the fold current, and
the 90 dB stretch row at tt was missed with 87.29 dB (cds_gain, tt, 54fa815).
The attempts of that time:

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

With the clamps the slew is the whole sink current, so the sizes of attempt 3
work. e1f3b9b meets the stretch row with 90.63 dB at tt, and its least gain is
89.44 dB (fast at 3.0 V), with 58.1 degrees or more of margin everywhere.
