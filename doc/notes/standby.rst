Standby mode
============

A column that is not read sleeps. sleep is a vddd-level input that reaches
vdd level through a sixth level_shift in column, and an inverter after it
gives the active-low copy. While sleep is high every bias is off and out is
held at vss. The trim code stays in trim_reg, which does not sleep.

=========  ======================  ==============  ====================================
cell       device                  node held       so that
=========  ======================  ==============  ====================================
bias_gen   MSLN                    ng at vss       the multiplier carries no current
bias_gen   MSLP                    pg at vdd       every PMOS mirror output is off
bias_gen   MSLS (series)           start-up stack  the always-on stack draws nothing
bias_gen   MSLK                    start at vss    the kick cannot join pg to ng
bias_gen   MSLL, MSLC, MSLB, MSLT  ib_* at vss     the NMOS mirror gates stop at once
trim_dac   MSL                     gate at vss     the string no longer carries vcm / R
trim_dac   MSLR                    ref at vdd      the units stop at once
buf_ota    MSLA, MSLB              xb, yb at vdd   the output PMOS is off and the
                                                   output NMOS holds out at vss
buf_ota    MSLC                    biasp at vdd    the PMOS tails and sources stop at once
=========  ======================  ==============  ====================================

Nothing is added on out. When sleep falls the holds release, the series
device closes the stack, start rises and the kick restarts the multiplier
from the zero-current state, as at power-up. The bench clocks keep running
through a sleep, as a shared timing generator would run them, so the
sleeping column switches its CDS gates on every edge. That costs about
80 nA at tt, and it is part of the figures below.

Released gates decay slowly
---------------------------

The first cut held only what the plan named: the multiplier, the start-up,
the trim loop's output and the buffer's output gates. Every mirror below
bias_gen was left to stop on its own, and it does not stop quickly. A
diode-connected gate that loses its input current keeps conducting while it
drifts toward its rail, with a current near C n Vt / t, and every unit that
shares the gate copies it. The standby bench at tt (a83b0ef, buf_ota
extracted) gave 4.64 uA averaged 2 to 5 us after sleep rose, and 0.90 uA 8
to 11 us after. The largest share came from biasp in buf_ota (14 to 21 pF of
summing-source and tail gates), then from the DAC's unit gate ref and from
the NMOS inputs of the blocks.

The fix holds those gates too: biasp and ref at vdd, and the four bias
outputs at vss inside bias_gen. With the holds the same bench gives 0.16 uA
at tt over 2 to 5 us after sleep rose (2735088). cds_ota's own PMOS diode
gate is still left to decay. In a run of the bench's deck outside signoff,
on the schematic at tt, its tails drew about 40 nA 9 us after sleep rose,
and the whole column 33 nA between clock edges there.

Operating point at fast
-----------------------

With the buffer's holds on the shifter's outb, the read bench at fast stopped
in its operating point ("Transient op failed, timestep too small", node vcm),
on the schematic and on the extraction. outb is pulled up by a 0.5/4 um
device, so under the large gmin of the first steps it sits low and holds the
buffer asleep, and the homotopy then could not reach the running state. Tied
straight to vdd the same holds converged. An inverter from the shifter's out
now drives the holds, and its 2 um PMOS keeps sleep_n high through the gmin
steps. The read at fast then gave 1.593 mV (2735088, buf_ota extracted).

Start-up bench at tt
--------------------

After the sleep devices were added, the 10 ms supply ramp of the start-up
bench stopped at tt with a timestep too small at 2.83 ms (vdd at 0.93 V),
where the multiplier snaps into its running state within microseconds. The
same ramp ran with 1 us and 4 us steps and failed only with the bench's
2 us, so the bench's step is now 1 us. Nothing in the circuit was changed
for it.

Figures
-------

From `signoff sim signoff/column.toml standby -j 2` on 2735088, with buf_ota
from its extraction and every other cell from its schematic. The bench
sleeps from 1 us (idle) or from 7 us, 5 us into a row, and wakes at 12 us.
The dark and mid-scale rows start at 22 and 32 us.

=======================================  ==========  ==========  ==========
figure                                   tt          slow        fast
=======================================  ==========  ==========  ==========
current in sleep, idle and row (uA)      0.088 0.16  0.062 0.12  0.13 0.21
out in sleep, worst (mV)                 0.061       0.058       0.059
first read after wake, idle (mV)         0.545       0.533       1.661
first read after wake, row (mV)          0.541       0.631       1.598
bias within 1 % after wake (us)          5.84        6.26        5.48
out within 10 mV of its input (us)       4.44        5.62        3.37
=======================================  ==========  ==========  ==========

The last two rows give the later of the two cases. The awake read gives
0.577 mV at tt and 1.593 mV at fast in the same tree, so the first rows after
wake read as well as any other.

Planted fault
-------------

tests/faults/startup_held_with_multiplier.patch takes the gate of the start
hold MSLK from pg instead of sleep. pg is high in sleep, and it stays high in
the zero-current state after sleep falls, so the kick never comes. On a
copy of 78e3991 with the patch applied and `make netlists layout`,
`signoff run signoff/column.toml --only =spec --items=standby_wake_read_idle`
gives 2543.5, 2561.6 and 2530.5 mV at tt, slow and fast against 10 mV, since
out stays at vss.
