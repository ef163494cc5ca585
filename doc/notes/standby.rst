Standby mode
============

A column that is not read sleeps. sleep is a vddd-level input that reaches
vdd level through a sixth level_shift in column. Two inverters after it, in
the leaf sleep_drive, give sleep_hv_n and sleep_hv, and every hold takes its
gate from one of them. While sleep is high every bias is off and out is held
at vss. The trim code stays in trim_reg, which does not sleep. sleep_drive
also puts the column to sleep while vddd is absent (see the note Power-up
order).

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
gate was still left to decay. In a run of the bench's deck outside signoff,
on the schematic at tt, its tails drew about 40 nA 9 us after sleep rose,
and the whole column 33 nA between clock edges there. cds_ota later got a
sleep_n port of its own, whose two pull-ups hold pbias and pbias2 at vdd
(note cds_ota layout).

Operating point at fast
-----------------------

With the buffer's holds on the shifter's outb, the read bench at fast stopped
in its operating point ("Transient op failed, timestep too small", node vcm),
on the schematic and on the extraction. outb is pulled up by a 0.5/4 um
device, so under the large gmin of the first steps it sits low and holds the
buffer asleep, and the homotopy then could not reach the running state. Tied
straight to vdd the same holds converged. An inverter from the shifter's out
now drives the holds, and its 2 um PMOS keeps sleep_n high through the gmin
steps. It is the first of the two inverters in sleep_drive. The read at fast then gave 1.593 mV (2735088, buf_ota extracted).

Start-up bench at tt
--------------------

After the sleep devices were added, the 10 ms supply ramp of the start-up
bench stopped at tt with a timestep too small at 2.83 ms (vdd at 0.93 V),
where the multiplier snaps into its running state within microseconds. The
same ramp ran with 1 us and 4 us steps and failed only with the bench's
2 us, so the bench's step is now 1 us. Nothing in the circuit was changed
for it.

Testbenches
-----------

The standby testbench is two decks on one fixture (benches/standby_fixture.sp
with the pixels of benches/standby_pixels.sp). standby_idle sleeps from 1 us,
with the column biased and no row begun, and standby_row from 7 us, 5 us into
a row with out driven near vref. Both wake at 12 us and read a dark and a
mid-scale row starting at 22 and 32 us. The spec check runs the two side by
side, and the planted fault reruns only the idle deck. Each deck has its own
rows for the current and out in sleep and for the first read.

The photodiodes float between resets, so the decks set ``chgtol=1e-18`` as
the read bench does (see the note Charge tolerance in the read). The step is
capped at 20 ns instead of the 5 ns that the output step implied. On
standby_idle at tt this moved the first-read errors by 0.021 and 0.022 mV
(dark and mid-scale) and the sleep current by 0.02 nA, and cut the run from
198 to 143 s. A 50 ns cap moved the mid-scale output by about 0.2 mV and was
not taken. The cap was compared at tt only. The end time stays at 40.05 us,
since the mid-scale row is sampled at 40 us.

Two runs of standby_idle at tt that differ only in the mid-scale pixel's
light agree within 0.003 mV in the dark row's output:

===========  ================  ================  ===============  ===============
integrate    sig_dark (V)      rst_dark (V)      out_dark (V)     out_mid (V)
===========  ================  ================  ===============  ===============
1n           2.142291          2.171885          2.440565         2.314671
7n           2.142292          2.171884          2.440568         1.490964
13.5n        2.142292          2.171885          2.440566         0.571664
===========  ================  ================  ===============  ===============

(``signoff sim signoff/column.toml standby_idle --corner tt`` with ``--at
integrate=1n`` and ``--at integrate=13.5n``, and without, on 91d3c9b.)

On a copy with the option removed (the same step cap), the 1n and 7n runs
also agree with each other, but their dark output is 2.436530 V, 4.0 mV
below, because the reset level is taken 2.0 mV higher (2.173920 V). The
read bench found the tight tolerance converged (1e-17 and 1e-18 agree), so
the default one is off by those 4 mV here. The option costs run time: the
same deck took 46 s at the default tolerance against 143 s with it.

Figures
-------

From ``signoff sim signoff/column.toml standby_idle --corner X`` and the same
for standby_row, on 91d3c9b, with buf_ota and cds_ota from their extractions
and every other cell from its schematic.

==========================================  ===========  ===========  ===========
figure, idle and row                        tt           slow         fast
==========================================  ===========  ===========  ===========
current in sleep (uA)                       0.087 0.166  0.058 0.127  0.121 0.212
out in sleep (mV)                           0.043 0.043  0.038 0.033  0.047 0.053
first read after wake (mV)                  0.396 0.396  0.629 0.723  1.669 1.657
bias within 1 % after wake (us)             5.81 5.83    6.24 6.25    5.47 5.48
out within 10 mV of its input (us)          3.88 4.26    4.92 5.62    3.06 0.01
run time (s)                                143 112      118 127      118 113
==========================================  ===========  ===========  ===========

The run times are wall times of single runs, two at a time on the same
machine. The single standby bench before took about 250 s a corner. After a
sleep begun mid-row at fast, out is within 10 mV of the CDS output 10 ns
after sleep falls. out is held at vss until then, so the CDS output is near
vss too, and that figure does not show the buffer's recovery.

Planted fault
-------------

tests/faults/startup_held_with_multiplier.patch takes the gate of the start
hold MSLK from pg instead of sleep. pg is high in sleep, and it stays high in
the zero-current state after sleep falls, so the kick never comes. The fault
is aimed at standby_wake_read_idle, so only the idle deck reruns. On a copy
of 91d3c9b with the patch applied and ``make netlists layout``, ``signoff sim
signoff/column.toml standby_idle --corner X`` gives 2586.2, 2619.0 and
2560.2 mV at tt, slow and fast against 10 mV, since out stays at vss. Each
run took 76 to 85 s.
