Real-number column model
========================

model/column.sv models one column from the photodiode to the ADC input in
Icarus Verilog. Its equations follow the signal:

- the pixel follower maps the photodiode voltage to the column level, from a
  DC sweep of pixel3t into col_load (a table in 10 mV steps from 1.5 V below
  the supply to 0.1 V above it, read linearly between points)
- the CDS stage stores the column at the opening of phi1e and in phi2 gives
  vref + step_phi1e - G (col - col_signal), with
  G = (Cin/Cf) / (1 + (1 + Cin/Cf + Cp/Cf) / A0)
- at the freeze (phic opening) the output takes step_freeze and holds
- the buffer adds its offset against its input level (a table from 0.5 to
  2.5 V in 0.1 V steps at code 16, which holds the handover between the NMOS
  and PMOS pairs), the trim shift of the current code against code 16, and the
  part's own mismatch offset
- the output settles first-order with a slew limit on a 1 ns step

The follower is a table and not a polynomial because its slope falls from
0.85 over most of the swing to 0.58 at the reset level and 0.26 at 0.1 V
above it (tt sweep). A quadratic fit over 1.3 V of swing left 15 mV of error
and a cubic 8 mV.

Parameters and their block runs
-------------------------------

benches/model.tcl makes every block run at the corner being judged, with the
cells from $SIGNOFF_NETLIST (buf_ota extracted):

=================== ========================================================
parameter           block run
=================== ========================================================
follower table      benches/model/follower.sp, pixel3t into col_load, DC
cap_ratio           Cin and Cf unit areas read from the cds_network netlist
cap_parasitic       the cds_ota input capacitance at 1 MHz
                    (benches/model/cds_ota.sp); the drawn vg wiring is left
                    out, since its share of the gain error is below 1e-5
ota_gain            benches/model/cds_ota.sp, DC servo at 1.5 V out
step_phi1e          benches/model/cds.sp, column held at the dark level
step_freeze         benches/model/cds.sp, the same run across phic opening
offset table        benches/model/buffer.sp, adc_driver at code 16, DC
trim shift table    benches/model/buffer.sp, every code at 1.5 V in, DC
slew, tau           benches/model/settle.sp, 0.5 to 2.5 V step into 2 pF
=================== ========================================================

The same cds.sp run with a 0.5 V swing gives a measured gain, which the bench
prints beside G as a check (1.9997 against 1.9999 at tt). The transistor read
is benches/read.sp itself, and the bench also prints the photodiode levels at
the two sampling edges, which are the model's inputs.

Agreement
---------

``signoff sim signoff/column.toml model --corner C`` on d013b77, with the
replica cascode biases in buf_ota, buf_ota extracted, other cells schematic:

====== ================ ================ =========== ============
corner mid-scale, tr.   mid-scale, model error (mV)  dark (mV)
====== ================ ================ =========== ============
tt     1.5088 V         1.5090 V         0.183       0.101
slow   1.5300 V         1.5305 V         0.539       0.027
fast   1.4945 V         1.4947 V         0.194       0.267
====== ================ ================ =========== ============

The row's limit of 2 mV is met at every corner. The aim of 0.5 mV is missed
at slow by 0.04 mV. On the buffer before that change (CI on fab3cee) the
errors were 0.221, 0.564 and 0.168 mV. The CDS OTA input in the transistor read is still 0.27 mV
below its final value when phic opens at slow, after the slow rise of the
column during the pixel reset. That deficit is frozen with the output, and the
model's CDS stage, which settles instantly, leaves it out. The block run that
sets step_freeze steps the column 1.5 us before the freeze and has settled.

We tried three block runs at slow against the read's CDS output just before
the freeze (1.528514 V, read with v(xcolumn.cds_out) at 15.65 us):

1. The column driven through 1 kOhm at the follower's dark level with a
   0.5 V swing, as built. The model is 0.564 mV high (0.539 mV after the
   buffer's replica cascode biases).
2. The same run at the read's own column levels (1.8654 V at the source,
   0.4858 V swing). The CDS output before the freeze is 1.529632 V, so the
   1.1 mV gap stays and the gain does not depend on the level.
3. The column driven by pixel3t from a photodiode source (3.025734 V reset
   level, 0.619208 V swing). The CDS output is 1.529572 V, so the column's
   source impedance is not the cause either.

In the read the OTA input (v(xcolumn.xcds.vg)) is 3.9 mV above its final
value at 3.3 us, 0.26 mV below it at 3.6 us and back within 0.01 mV at
5 us. Only a model of the CDS stage's own settling after the reset, which
the block runs would have to reproduce with the pixel's reset, could close
the rest.

Planted fault
-------------

The fault cin_three_units (tests/faults/cin_three_units.patch) draws Cin
with three unit capacitors. In a scratch copy of the 587f950 tree with the
patch applied, ``signoff sim signoff/column.toml read --corner tt`` gave an
error of 494.3 mV (mid-scale output 1.0181 V), so column_read_tt fails, and
the model bench at tt printed cap_ratio 3 and cds_gain 2.9998 with the model
and the transistors both at 1.0181 V (error_mv 0.014). The row moves with
the slip, and the model follows the circuit.

Design failure: follower sweep at fast
--------------------------------------

The first follower run swept the photodiode with the whole column as the
load, every clock low. At fast the DC sweep stopped converging near 0.17 V
below the supply and spent ten minutes in source stepping, because the
switched-capacitor nodes float at DC. The follower run now loads the pixel
with col_load and a 2 pF line alone, biased from bias_gen, and converges at
every corner in about 3 s.

Records on the model
--------------------

The records run on the typical parameters in tests/cases/column_tt.params,
which ``make model-params`` writes from the model bench at tt.

``make transfer`` (tclsh model/transfer.tcl) reads 64 light levels from dark
to the photodiode discharge that brings the output to 0.5 V, and writes
build/model/transfer.csv. On the working tree of d013b77, model:

- full-scale discharge 1.2159 V, output at dark 2.49978 V
- gain from the photodiode to the output -1.6448 over the end points
- largest deviation from the end-point line 40.1 mV, set by the follower's
  slope near the reset level

``make trim-offsets`` (tclsh model/trim_offsets.tcl) runs trim/trim.tcl on
the model back-end for 200 planted offsets, evenly from -12 to +12 mV with
seed 7, and writes build/model/trim_offsets.csv and the trim transfer
build/model/trim_transfer.csv. On the same tree, model:

- trim step 0.8383 mV a code
- no part pegged, and every stored code is the nearest one
- largest residual -0.419 mV, against 1 mV
