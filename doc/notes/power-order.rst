Power-up order
==============

vdd may come up before vddd. The logic that vddd feeds then drives sleep and
the trim code at 0 V, and the input inverter of every level shifter is unpowered. The
column sleeps for as long as vddd is absent, and wakes when vddd arrives and
sleep is low, exactly as it wakes from a sleep.

We chose the sleeping state over the awake one for three reasons:

- While vddd is absent the trim register holds no code, and nothing holds
  the five trim shifters' outputs. An awake column would run with
  an undefined trim and read wrong anyway.
- Asleep, the column draws the sleep figure (at most 1 uA) from a supply
  that may be up long before the logic.
- Waking from this state is the wake from a sleep, which the standby
  testbenches already cover: the start-up restarts the multiplier from the
  zero-current state.

Design
------

sleep_drive is a leaf of its own beside the sleep shifter. It holds the
devices that left the column's SPICE level and three groups of its own.

========================  ===========================================================
group                     function
========================  ===========================================================
MD1 to MD4, CD1, CD2      absent is high at vdd while vddd is below an NMOS threshold
MD5                       pulls the shifter's outb low while absent is high
MI1 to MI4                two inverters from the shifter's out to sleep_hv_n and
                          sleep_hv
========================  ===========================================================

absent is pulled down by MD1, whose gate is vddd, and held up by a weak
keeper (MD2, 0.5/10 um) whose gate is the inverted absent. With vddd up, MD1
holds absent at vss and the keeper is off. With vddd at 0 V the keeper holds
absent at vdd and MD1 is off. Neither state draws current beyond leakage,
so the detector costs nothing from the sleep budget. CD1 lifts absent with
vdd and CD2 holds its inverse low while vdd ramps, so the detector powers up
in the absent state when vddd is at 0 V. MD1 (4/0.5 um) is made wide to
overpower the keeper with its gate at 1.08 V, slow and cold.

MD5 pulls the shifter's outb to vss against its 0.5/4 um pull-up. The
shifter's own cross-coupled PMOS then lifts out to vdd, so both shifter
outputs sit at their rails. A plain pull-down would draw current in every
sleep with vddd up, and an always-on pull-up on out would fight the shifter
whenever the column is awake.

Every hold takes its gate from the inverter chain, never from the shifter.
bias_gen and trim_dac take sleep_hv, the second inverter's output, and
buf_ota (and cds_ota once it has its hold) take sleep_hv_n, the first. Before,
bias_gen and trim_dac took the shifter's out directly and buf_ota an
inverter from it. With out floating at 0.55 to 0.68 V the bias holds half
turned on while the buffer's holds were released, so the column was neither
asleep nor awake.

When vddd ramps past an NMOS threshold, MD1 turns on and the shifter's input
inverter comes up at the same time. Which of the two switches first does not
matter: MN2 in the shifter (6/0.5 um) pulls out low against the 0.5/6 um
cross-coupled PMOS even while MD5 still holds outb. Once absent has fallen,
outb rises and the shifter is in its ordinary awake state.

Testbench
---------

benches/powerup.sp ramps vdd, vcm and vref from 0 V in 10 us, holds vddd,
sleep and the trim code at 0 V until 30 us, and ramps vddd in 2 us. The
trim register then gives its reset code 16. The row clocks run from 12 us
on the 10 us grid, and the standby testbench's pixels read a dark row at
42 us and a mid-scale row at 52 us, 10 us after vddd is up.
benches/powerup_absent.sp is the same deck stopped at 30 us, and gives the
mean current of vdd and vddd together over 27 to 30 us, a window between the
rise and fall of phi2 that holds no clock edge. It is a deck of its own so
that the planted fault reruns 30 us and not the whole power-up.

From ``signoff sim signoff/column.toml powerup --corner X`` and the same for
powerup_absent, on 91d3c9b, schematic cells with buf_ota and cds_ota from
their extractions:

==================================  ======  ======  ======
figure                              tt      slow    fast
==================================  ======  ======  ======
supply without vddd (uA)            0.021   0.017   0.029
out without vddd (mV)               0.0000  0.0002  0.0004
first dark row, error (mV)          0.247   0.691   1.669
first mid-scale row, error (mV)     0.396   0.586   1.443
==================================  ======  ======  ======

The first rows read as the first rows after a sleep do (0.396, 0.629 and
1.669 mV in the standby idle testbench). The column draws less here than
8 us into a sleep with vddd up (0.087 uA at tt), whose window holds the fall
of phi2. The clock inverters of the CDS network run on vdd and draw
switching current at every edge, and the window here holds none.

Two crossings were run as well on 91d3c9b. At slow with vdd at 3.6 V and
vddd at 1.08 V, where MD1 is weakest against the keeper, the first rows read
within 0.793 mV (powerup with ``--at vdd=3.6``). At fast with vdd at 3.0 V
and 70 C, where leakage is largest against the keeper, the column draws
0.024 uA without vddd (powerup_absent with ``--at vdd=3.0``).

Without MD5 (the planted fault sleep_shifter_unpulled) the shifter's output
floats below the inverter chain's threshold and the column comes up awake
with no trim code: 179, 127 and 253 uA without vddd at tt, slow and fast
(powerup_absent on a copy of 91d3c9b with the patch applied and ``make
netlists layout``).

Not covered
-----------

vddd removed while vdd stays up is not simulated. MD1 then turns off, but
the detector stays in its present state until leakage moves it, so the
shifter is not pulled and the column state is again undefined until vddd
returns. vddd ramped before vdd is not simulated either. Every other
testbench starts with both supplies up.
