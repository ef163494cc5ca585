ADC driver supply current
=========================

The budget gives the ADC driver 100 uA at tt: 96 uA for buf_ota and 4 uA for
the trim DAC and the level shifters. The first cut drew 118 uA from its own
supply pin, mostly because every bias branch of buf_ota (the two cascode-bias
diodes and the two class-AB replica stacks) ran at the full 4 uA unit.

Those four branches now run at 2 uA from feed units of half width, with the
cascode-bias diodes and the replica devices halved as well, so their voltages
hold. The output quiescent current at a 1.5 V input moved from 17.7 to 16.7 uA
at tt. The input tails (28 uA) and
the summing stage (five 4 uA units a side) are kept, because the summing units
set the cascode current at a 2.7 V input and the tails set Gm, which the noise,
the settling and the offset all need.

================ =========================
design           driver supply at tt (uA)
================ =========================
first cut        118.1
frozen buf_ota   99.3
================ =========================

Both figures are the current into the adc_driver's vdd pin in a follower at
1.5 V and mid code, from one operating point of a scratch deck on the
schematic (first cut a0b9004, frozen 35d0333). The 4 uA bias input and the
1 uA trim reference come from bias_gen and are counted there. The column's
``read.supply_ua`` at tt is 161.8 uA against 250 uA.

The replica cascode biases of the design note Buffer stack headroom (attempt
4) run their two branches at 4 uA again, because a replica must carry the
cascode's own current density. The buffer then draws 115.5 uA in buf_settle
(supply_ua, tt, extracted, b50971a), 4 uA more than before, and the column's
``read.supply_ua`` at tt is 161.2 uA on the same commit.
