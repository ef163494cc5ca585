Leaf schematics as sources
==========================

Each of the seven leaf cells is one xschem schematic, and that schematic is
the cell's only source. pixel3t, cds_ota and buf_ota used to be typed out on
a plain grid by Python scripts under xschem/generate/. The scripts and the
``make schematics`` target are gone, and all seven sheets are now edited in
xschem by hand. A change of size or topology is made on the sheet, and
``make netlists`` writes build/netlist/CELL.spice from it as before.

Drawing order
-------------

Every sheet reads from left to right by function. Each group sits under a
title in capitals, and each device or row of unit devices has a short note
that gives the reason for its size. Nets are joined by labels, with short
wires for diode connections, body ties, the common rails of a unit row and
the stub between stacked devices. Matched devices stay separate unit
instances.

=========== ==================================================================
cell        groups, left to right
=========== ==================================================================
pixel3t     reset, follower and select
col_load    column sink, clamp bias, eclipse clamp
level_shift input inverter, pull-downs and latch, power-up state
bias_gen    start-up, beta multiplier, current outputs
trim_dac    reference loop, trim resistor, unit currents, steering
cds_ota     bias, cascode bias, tail, input pair, folding stage, output
            cascodes and mirror, compensation
buf_ota     bias, cascode bias, tails, input pairs, dummy pairs, summing
            stage, class-AB control, output, compensation
=========== ==================================================================

In trim_dac the switch pair of each bit sits on the same line as that bit's
units.

Netlists before and after
-------------------------

We netlisted every cell with ``make netlists`` at 748b653, kept the files
in before/, and netlisted again with the redrawn sheets of 04946b2. Each
pair was compared with the kit's netgen setup (netgen 1.5.321)::

    netgen -batch lvs "before/CELL.spice CELL" "build/netlist/CELL.spice CELL" \
        $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl CELL.out

With that setup netgen merges parallel devices and then compares w and l of
every MOS to 1 %, the area and perimeter of every cap_cmim, and w and l of
every rppd after series and parallel merging. It drops ng, the junction
areas and perimeters. Note that its last line reads "Circuits match
uniquely." even when sizes differ. A copy of the buf_ota netlist with MCNA
at 140 um instead of 150 um gave that line too, but with "Netlists match
uniquely with property errors." and "Property errors were found." above it.
The result to read is therefore the "Netlists match" line.

Because netgen leaves out ng and the split of merged units, we also compared
the sorted instance lines, which hold every instance name, its nets, w, l,
ng and m::

    diff <(grep '^X' before/CELL.spice | sort) <(grep '^X' build/netlist/CELL.spice | sort)

=========== ========= ============== ========================== ============
cell        instances netgen devices netgen                     sorted diff
=========== ========= ============== ========================== ============
pixel3t     3         3              Netlists match uniquely.   empty
col_load    8         8              Netlists match uniquely.   empty
level_shift 8         8              Netlists match uniquely.   empty
bias_gen    29        15             Netlists match uniquely.   empty
trim_dac    63        29             Netlists match uniquely.   empty
cds_ota     56        24             Netlists match uniquely.   empty
buf_ota     71        43             Netlists match uniquely.   empty
=========== ========= ============== ========================== ============

No cell reported property errors, and every final line was "Circuits match
uniquely.". The netlists are in fact identical byte for byte, port order
included, because the sheets keep their instances in the old order.

The drawn buffer core is checked by LVS against build/netlist/buf_ota.spice.
``make layout`` and ``signoff run signoff/buf_ota.toml`` on the redrawn
schematics end with "SIGNOFF PASS buf_ota: 6 passed; not applicable: lef,
rebuilt, goals".
