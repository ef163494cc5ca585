CDS loop margin and the fold pole
=================================

With cds_ota drawn, the CDS loop kept only 56.65 degrees in phi1 at fast
(`signoff sim signoff/column.toml cds_loop --corner fast` on 1e36129,
extracted cds_ota and buf_ota), and 56.12 degrees at ff, 70 C, 3.0 V (note
cds_ota layout). Its row
asks for 55. We wanted at least 60 at every corner and crossing, so that the
drawing of the CDS switches and capacitors has room to cost a little.

Cause
-----

In phi1 the OTA closes on itself through the reset switch. In the run above
the loop crossed over at 4.73 MHz with -123.3 degrees of phase, 33 degrees
beyond the output pole. The reset switch into the vg node accounts for about
6 of them. The rest is the OTA's own transconductance, whose phase we took
with the output shorted to AC ground (a scratch deck of cds_ota on its
schematic at fast, bias from bias_gen, out held at 1.5 V). It lagged 4.7
degrees at 1 MHz, 23 at 5 MHz and 44 at 10 MHz, which is one pole near
11 MHz.

That pole sits on the fold nodes. The NMOS cascodes carry only the fold
current (1.6 uA at fast), so their gm is 35 uS, and each fold node carries
about 0.5 pF: 177 fF of gate from its cascode (80u/3u), the junctions of
the pair and of five sink units, and 134 to 193 fF of wiring. The mirror
pole lies higher and did not set the margin.

Attempts
--------

Each candidate was run on a scratch copy of the cds_loop deck with only the
phi1 state and the phic-open state at 2.5 V out, with cds_ota's schematic
swapped in by hand. phi1 gave the least margin in every run. The gain is
the least of 0.5, 1.5 and 2.5 V out from a scratch copy of the cds_gain deck
at the same corner. The phase lag is that of the OTA's transconductance at
5 MHz, at fast.

===  ========================================  =====================  =====================  ======
#    change                                    phi1 margin (deg),     least gain (dB),       lag
                                               tt, slow, fast         tt, slow, fast         (deg)
===  ========================================  =====================  =====================  ======
0    none (2.2 pF, cascodes 80u/3u)            61.22, 62.84, 58.95    90.63, 90.53, 89.75    23.0
1    six compensation units (3.3 pF)           63.51, 65.19, 61.15    as 0                   23.0
2    fold current 2.5 uA (16 tail units)       67.56, 68.84, 65.71    85.42, 85.52, 85.37    16.5
3    cascodes 80u/1.5u                         67.21, 68.74, 65.38    86.95, 86.88, 85.72    16.2
4    cascodes 80u/1.5u and 3.3 pF              68.83, 70.37, 66.92    as 3                   16.2
===  ========================================  =====================  =====================  ======

On the extraction of the first drawing, 0 had 56.65 degrees at fast (the
run above), and the scratch deck gave 59.04 degrees for 1, with two units
added to the extracted netlist.

More output capacitance alone (1) moves the crossover down by only 11 %,
because the transconductance is already falling there, and it falls short
of 60 on the extraction. Attempts 2 and 3 raise the fold pole by the same
amount. Twice the fold current costs gain at 2.5 V out through impact
ionisation (see the note CDS OTA headroom and gain) and moves both fold
nodes 25 mV closer to the sinks' edge. The shorter cascode cuts its gate
capacitance from 177 to 52 fF and leaves the fold nodes where they were, so
attempt 3 was kept. At fast, cascodes of 2u and 2.5u gave 18.1 and 20.4
degrees of lag at 5 MHz, and 1u gave 14.7 degrees at 82.3 dB.

The six units of attempt 4 are as many as cover the sink and mirror rows
whole (see the note cds_ota layout), and they add 1.5 degrees. The read at
slow with 3.6 V, where the first row after idle slews furthest, gave
1.038 mV with them and 1.309 mV without (`signoff sim signoff/column.toml
read --corner slow --at vdd=3.6 --schematic`, each on its own candidate
netlist), against 0.71 mV before, so the slew still fits in phi1.

The shorter cascode costs gain. The least gain on the extraction falls from
89.2 to 85.3 dB, still far above the 70 dB row, and the 90 dB stretch row at
tt, met before with 90.53 dB, is now missed with 86.87 dB.

Results
-------

From `signoff sim signoff/column.toml BENCH --corner C` (with `--at vdd=V`
for the crossings) on e160c1c, which is a381f79 merged with the main line,
with cds_ota and buf_ota extracted. The gain at the three corners comes from
`signoff run signoff/cds_ota.toml` on 10d3327, which has the same cells, and
the headroom from `signoff sim signoff/probes.toml cds_headroom`, on the
schematic. The least margin was phi1's in every run.

=====================================  =========  =========  =========  ===============  ===============
figure                                 tt         slow       fast       fast, 3.0 V      slow, 3.6 V
=====================================  =========  =========  =========  ===============  ===============
cds_loop, least margin (deg)           66.98      68.71      64.95      64.56            69.05
cds_loop, phic open (deg)              68.73      70.34      66.05      66.93            69.41
cds_loop, phi1 crossover (MHz)         3.68       3.25       4.28       4.20             3.31
cds_gain, least gain (dB)              86.87      86.80      85.28      85.91
cds_headroom, least (mV, schematic)    124.5      124.5      118.4      116.3
=====================================  =========  =========  =========  ===============  ===============

The least margin is still in phi1 at fast, now 4.6 degrees above 60 at its
low-supply crossing. The crossings configuration simulates cds_ota from its
schematic, so we ran cds_loop on an uncommitted copy of it that gives both
OTAs their layout key. The extracted cell gave 65.65 degrees at ss_cold_bcs
and 65.42 degrees at tt_bcs, against 56.19 degrees at ss_cold_bcs on the
first drawing (note cds_ota layout). ff_hot_low is the fast corner at 3.0 V
above. Of the crossings run, fast with 3.0 V is the worst and ss_cold_bcs
the next.

These figures use the estimated wire loads of the CDS switches and
capacitors that spice/cds_amp.sp held until cds_network was drawn. With the
drawn leaf on the main line (88ff3ec, the same commands, with cds_network,
cds_ota and buf_ota extracted) the least margin moved by 0.05 degrees at
most, and it is still phi1's:

===================  ======  ======  ======  ===============  ===============
cds_network          tt      slow    fast    fast, 3.0 V      slow, 3.6 V
===================  ======  ======  ======  ===============  ===============
estimated (deg)      66.98   68.71   64.95   64.56            69.05
drawn (deg)          67.02   68.74   64.98   64.57            69.10
drawn, phic open     68.68   70.28   66.03   66.91            69.33
===================  ======  ======  ======  ===============  ===============

`signoff run signoff/cds_network.toml` on 88ff3ec, which runs the loop with
cds_ota's schematic and the drawn network, ended SIGNOFF PASS with 69.03,
70.58 and 67.11 degrees at tt, slow and fast. `signoff run
signoff/cds_ota.toml` on the same commit ended SIGNOFF PASS as well.
