# hinge-column datasheet

hinge-column is one column of an imaging-sensor readout on IHP SG13G2, built
on the 3.3 V sg13_hv devices. A 3T pixel drives the column line. A
switched-capacitor CDS stage of gain 2 takes the difference between the
pixel's reset and signal levels, and a constant-gm rail-to-rail buffer drives
the 2 pF input of the column ADC. A 5-bit current DAC on the buffer trims the
output offset in production, and a beta-multiplier bias with start-up feeds
every block.

```
             vdd                                  vcm    vref          trim[4:0] (vddd)
              |                                    |       |                 |
 pd --[pixel3t]-- col --+--[col_load: sink,        |       |          [level_shift x5]
                        |   eclipse clamp]         |       |                 |
                        +--phic--Cin (8 Cu)--vg--[cds_ota]-+--[buf_ota]--+-- out --> ADC 2 pF
                                             |        |    |      ^  |   |
                                             +--Cf (4 Cu)--+ [trim_dac]  +---+
                                                (vref in phi1)     ^ vcm / R
                        [bias_gen: beta multiplier with start-up] --> every block
```

The output falls with light. A dark pixel reads vref (2.5 V), mid scale is
1.5 V and full scale is 0.5 V, so out = vref - 2 (col_reset - col_signal).
The reset noise of the 3T photodiode is not cancelled by CDS and is given
beside the read noise, not in it. A pixel under sunlight is held near its
reset level by the eclipse clamp in col_load and reads full scale.

## Pins

| port | direction | level | use |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V, 0 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | low side of the level shifters, the trim register's supply |
| col | input | 0 to 3.6 V | column line, sunk by the column load |
| vcm | input | 1.2 V | CDS virtual-ground reference and trim DAC reference |
| vref | input | 2.5 V read, 1.5 V trim | CDS dark level |
| phi1, phi1e, phi2, phic | input | 0 or vdd | CDS phases, 5 ns edges |
| trim[4:0] | input | 0 or vddd | trim code from the trim register |
| sleep | input | 0 or vddd | standby, every bias off and out held at vss while high |
| out | output | 0.5 to 2.5 V | to the ADC, 2 pF |

The pixel (pixel3t) has vdd, rst_n, sel, pd and col. The trim register
(trim_reg, on vddd) has clk, rst_n, sdi, load, sdo and trim[4:0].

## Operating conditions

| condition | value |
|---|---|
| supply vdd | 3.0 to 3.6 V |
| logic supply vddd | 1.08 to 1.32 V |
| temperature | -20 to 70 C |
| vcm | 1.2 V |
| vref | 2.5 V in a read, 1.5 V in the trim |
| load on out | 2 pF |

The results below are simulated at three corners. tt is typical devices and
passives at 3.3 V and 27 C. slow is ss devices with wcs passives at 3.0 V and
-20 C, and fast is ff devices with bcs passives at 3.6 V and 70 C.

## Row timing

A row takes 10 us. The pixel gives its signal level before its reset level,
so the signal is sampled first.

| event | time in the row (us) | what happens |
|---|---|---|
| select | 0 | sel rises and phic closes, the column settles to the signal level |
| phi1 | 0.1 to 2.0 | cds_ota in unity feedback, Cin and Cf sample |
| phi1e | opens at 1.98 | the feedback switch opens 20 ns before phi1, so only its charge lands on vg |
| phi2 | 2.05 to 9.5 | Cf closes around the OTA |
| reset | 2.2 to 3.2 | rst_n low, the photodiode returns to vdd |
| freeze | 3.7 | phic opens, so light after the reset no longer moves the output |
| sample | 8.0 | the ADC samples out |
| deselect | 9.5 | sel and phi2 fall |

## Results

The figures come from the CI run of 96f3b72 (`bash .ci/run` on a clean
clone, 2026-12-25). Each row names its run:

- column: `signoff run signoff/column.toml`, with buf_ota, cds_ota and
  cds_network simulated from their extracted layouts (capacitance only) and
  every other cell from its schematic.
- cds_network: `signoff run signoff/cds_network.toml`, with the network
  extracted and cds_ota from its schematic.
- probes: `signoff run signoff/probes.toml`, every cell schematic, because
  the bench reads single devices by name.
- model: the model bench in the column run, which compares model/column.sv
  with the transistor read at the same corner.
- RTL: trim_reg in Icarus, and through the OpenROAD flow for the routing
  and slack rows, in the column run.

Noise is an estimate from .noise in each phase. Offset, trim, trim DAC step
and CDS gain error rows run 20 fixed-seed mismatch samples at tt. Every limit
in the table is met. The 90 dB stretch goal of the CDS OTA's gain is missed.

| figure | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| Read error, dark and mid-scale rows (mV) | at most 10 | 0.309 | 1.156 | 0.965 | column |
| Read error at slow with 3.6 V (mV) | at most 10 | | 0.700 | | column |
| Mid-scale output (V) | near 1.5 | 1.510 | 1.527 | 1.502 | column |
| Dark level in a rolling readout, against vref (mV) | reported | -5.2 | -3.4 | -12.3 | column |
| Supply current (uA) | at most 250 at tt | 164.0 | | | column |
| CDS OTA gain, 0.5 to 2.5 V, extracted (dB) | at least 70, 90 at tt (stretch) | 86.87 | 86.80 | 85.28 | column |
| CDS OTA least vds - vdsat (mV) | at least 100 | 124.5 | 124.5 | 118.4 | probes |
| Buffer OTA gain, 0.3 to 2.7 V (dB) | at least 70 | 114.9 | 115.6 | 122.0 | column |
| Buffer OTA least vds - vdsat (mV) | at least 100 | 119.4 | 112.8 | 119.6 | probes |
| Buffer Gm deviation from its mean (%) | at most 15 | 10.8 | 10.8 | 10.1 | column |
| CDS phase margin, least of three states (deg) | at least 55 | 67.0 | 68.7 | 65.0 | column |
| CDS phase margin with phic open (deg) | at least 55 | 68.7 | 70.3 | 66.0 | column |
| CDS phase margin, extracted cds_network (deg) | at least 55 | 69.0 | 70.6 | 67.1 | cds_network |
| Buffer phase margin into 2 pF (deg) | at least 55 | 67.7 | 64.4 | 62.1 | column |
| Buffer settling, 2 V step to 0.1 % (us) | at most 2 at slow | | 1.51 | | column |
| Read noise at the photodiode, referred at pd = vdd - 0.3 V (uV rms) | at most 450, 300 (stretch) | 214 | 186 | 243 | column |
| Photodiode reset noise (uV rms) | reported | 592 | 544 | 633 | column |
| Offset after trim, worst of 20 (mV) | at most 1 | 0.402 | | | column |
| Offset before trim, mean and three sigma over 20 (mV) | -6.5 to 6.5 | -3.52 to 4.41 | | | column |
| Buffer offset change over 0.5 to 2.5 V at code 16, worst of 20 (mV) | reported | 1.95 | | | column |
| The same change at the trimmed code, worst of 20 (mV) | reported | 2.01 | | | column |
| CDS gain error against 2, mean and three sigma over 20 (ppm) | reported | -3168 to 1681 | | | column |
| Trim span, smaller side (mV) | at least 10 | 12.58 | 12.35 | 12.67 | column |
| Trim DAC step error against the mean step, worst of 20 (LSB) | at most 0.5 | 0.157 | | | column |
| Level shifter, farthest settled output from its rail (mV) | at most 50 | 0.000 | 0.000 | 0.003 | column |
| The same at 3.6 V with vddd at 1.08 V (mV) | at most 50 | 0.000 | 0.000 | 0.003 | column |
| Bias start-up ratio, 10 us ramp | 0.95 to 1.05 | 0.99992 | 0.99987 | 0.99996 | column |
| Saturated pixel output, 10 nA to 20 uA, 0.5 and 2 pF lines (V) | at most 0.6 | 0.049 | 0.068 | 0.043 | column |
| Eclipse clamp current at a normal reset sample (A) | at most 1 nA | 1.3e-19 | 6.2e-17 | 1.9e-21 | column |
| Model against transistors, mid-scale output (mV) | at most 2 | 0.456 | 0.121 | 0.400 | model |
| Model against transistors, dark output (mV) | reported | 0.462 | 0.368 | 0.125 | model |
| Trim register bench, failed checks of 604 | 0 | 0 | | | RTL |
| Trim register outputs unknown after reset, of 18 samples | 0 | 0 | | | RTL |
| Trim register route violations | 0 | 0 | | | RTL |
| Trim register worst slack with a 5 % derate (ns) | at least 0 | | 0.432 | 0.181 | RTL |

At the fast corner with 3.0 V the CDS OTA gives 85.91 dB on its extraction
with 116.3 mV of headroom (probes), a saturated pixel reads 0.044 V, and the
buffer's headroom is 109.9 mV (probes). The trim register's worst slack is its hold slack.
Its setup slack is 79.2 ns at slow and 79.7 ns at fast against the 100 ns
period of the 10 MHz serial clock.

A dark pixel reads a few mV below vref, from the coupling of its select and
reset edges. In a rolling readout, where its previous reset is the in-row
reset of its last read, a dark pixel (1 pA, a frame time of one row) reads
5.2 mV below vref at tt, 3.4 mV at slow and 12.3 mV at fast (dark_frame in
the column run above). The read's dark row, whose pixel is first
reset with sel low, reads 43 mV below vref at tt.

Records too long for CI run on the model, at tt, on the parameters that the
model bench writes (tests/cases/column_tt.params, written by `make
model-params` on the drawn cds_network and committed in c3f723b):

- `make transfer`: the output falls from 2.5000 V in the dark to 0.5 V at a
  photodiode discharge of 1.216 V, and the transfer departs from the
  straight line through its ends by at most 40.1 mV, from the pixel
  follower's falling slope near the reset level.
- `make trim-offsets`: 200 planted offsets from -12 to +12 mV all trim to
  their nearest code, none pegs, and the largest residual is 0.418 mV.

## Trim procedure

Every part is trimmed once on the tester, at a 1.5 V output where both
buffer input pairs conduct. A higher code raises the output, by about
0.8 mV a code at tt (the trim span row of the column run), and the register
resets to mid code 16.

1. Select the pixel and hold it in reset (sel high, rst_n low), and set vref
   to 1.5 V.
2. Run rows with the read's clock sequence and take out at the ADC sampling
   instant, 8 us into the row. Every reading below is one such row with the
   trial code applied.
3. Find the code by successive approximation from the top bit. Starting from
   code 0, set each bit in turn from bit 4 down to bit 0, and keep it when
   out is at or below 1.5 V.
4. Read the neighbouring code (one up when out at the found code is below
   1.5 V, one down otherwise) and keep whichever of the two lies nearer
   1.5 V.
5. A part whose code ends at 0 or 31 with more than 1 mV left between out
   and 1.5 V fails, and no code is stored.
6. A reading that is missing or is not a number stops the search with an
   error, and the part is not trimmed.
7. Shift the code into trim_reg through sdi, MSB (trim[4]) first, on rising
   edges of clk at up to 10 MHz, with sdi and load driven on the falling
   edge. Then hold load high for one rising edge, which copies the code into
   the shadow register, so the DAC never sees a partial code. Wait 3 us for
   the output to settle before the next reading. sdo is the MSB of the shift
   register, so in a chain the code of the last column is sent first and one
   load updates every column.

A search takes at most six readings. The procedure is trim/trim.tcl. It
calls one measurement procedure, which the tester provides, and runs
unchanged against ngspice (trim/backend_ngspice.tcl) and the model
(trim/backend_model.tcl). `make test-trim` runs its tests on the model:
planted offsets, offsets 0.9 and 0.1 LSB past a code edge, parts that need
codes 0 and 31, parts past the range at both ends, and a missing, a garbled
and a NaN reading, which must stop it.

## Standby

A column that is not read can sleep, in a window readout, between frames or
when the chip leaves it unused. While sleep is high the bias generator, every
mirror, the trim DAC's reference and the buffer are held at zero current, and
the buffer's output NMOS holds out at vss. The trim code stays in trim_reg,
which does not sleep. sleep may change only between rows, and a row that is
being read when it rises is lost. The row clocks may keep running while a
column sleeps.

When sleep falls the start-up restarts the bias from the zero-current state,
as at power-up. out is not driven for the first 5.6 us after sleep falls, and
the first row must start at least 10 us after it (its sample then comes
18 us after sleep falls).

| figure | limit | tt | slow | fast |
|---|---|---|---|---|
| Supply current in sleep begun idle, vdd and vddd (uA) | at most 1 | 0.117 | 0.087 | 0.153 |
| The same, sleep begun mid-row (uA) | at most 1 | 0.174 | 0.137 | 0.221 |
| out in sleep begun idle, distance from vss (mV) | at most 10 | 0.032 | 0.026 | 0.036 |
| The same, sleep begun mid-row (mV) | at most 10 | 0.051 | 0.040 | 0.063 |
| First read after wake, sleep begun idle (mV) | at most 10 | 0.278 | 1.145 | 1.092 |
| First read after wake, sleep begun mid-row (mV) | at most 10 | 0.276 | 1.146 | 1.069 |
| Bias current within 1 % of its final value after wake (us) | reported | 5.83 | 6.25 | 5.49 |
| out within 10 mV of its input after wake (us) | reported | 4.33 | 5.58 | 3.14 |

The figures come from the standby_idle and standby_row testbenches in the
CI run of 96f3b72, with buf_ota, cds_ota and cds_network from their
extracted layouts and every other cell from its schematic. The current is
the mean over the last 3 us of a sleep, with the clocks running, in a sleep
begun idle and in one begun 5 us into a row. The read error is the worse of
a dark and a mid-scale row against vref - 2 (col_reset - col_signal), the
first row starting 10 us after sleep falls. The wake times are the later of
the two cases.

## Power-up order

vdd may come up before vddd. While vddd is absent, with sleep and the trim
code at 0 V from the unpowered logic, the column is held asleep: every bias
is off, out is held at vss, and the column draws its sleep current. Once
vddd is up with sleep low, the column wakes as it does from a sleep, the
trim register gives its reset code 16, and the first row may start 10 us
after vddd reaches its level.

| figure | limit | tt | slow | fast |
|---|---|---|---|---|
| Supply current with vdd up and vddd absent, between clock edges (uA) | at most 1 | 0.018 | 0.015 | 0.025 |
| First read after vddd comes up, dark and mid-scale rows (mV) | at most 10 | 0.275 | 1.145 | 1.090 |

The figures come from the powerup_absent and powerup testbenches in the same
CI run: vdd ramps in 10 us, vddd stays at 0 V until 30 us and then ramps in
2 us, and the current is the mean over the last 3 us before vddd ramps, a
window with no clock edge. With the row clocks running, their edges add
switching current, as in the standby table. Removing vddd while vdd stays
up, and vddd coming up before vdd, are not simulated.

## Area

The buffer core, the CDS OTA and the CDS network are drawn, and each passed
DRC and LVS in its own configuration in the CI run of 96f3b72.

| cell | size (um) | area (um2) | extracted wiring (fF) |
|---|---|---|---|
| buf_ota, with its three sleep holds | 150.87 by 225.33 | 33,996 | 3,452 |
| cds_ota, with its sleep hold and 3.3 pF | 80.85 by 119.39 | 9,652 | 1,191 |
| cds_network, twelve units and their dummy ring | 84.85 by 82.84 | 7,029 | 221 |

The three drawn cells measure 50,677 um2 together. The trim register is
placed and routed by the OpenROAD flow on a 160 by 160 um die, with 807 um2
of standard cells. The other cells are not drawn, so the column has no total
area yet.

![buf_ota layout](buf_ota_layout.png)

![cds_ota layout](cds_ota_layout.png)

![cds_network layout](cds_network_layout.png)

## Curves

The curves are drawn by `make plots` from the run folders of the CI run of
96f3b72, with buf_ota, cds_ota and cds_network extracted and every other
cell schematic, as each plot says under it. The trim transfer comes from the
model, on the parameters of c3f723b.

Buffer input-stage Gm over the input common mode (buf_gm, tt, slow and fast):

![buffer Gm](buffer_gm.png)

Buffer loop gain and phase as a follower into 2 pF at five common modes
(buf_loop, tt):

![buffer loop gain](buffer_loop.png)

Settling of 2 V steps at the ADC input and the distance to the final value
against the 0.1 % band (buf_settle, slow):

![buffer settling](buffer_settling.png)

Read-noise terms at the photodiode with pd at vdd - 0.3 V (noise, tt, slow
and fast, estimate). The read noise is the root sum of the signal sample,
reset sample and hold terms, and the buffer's term is part of the hold:

![read noise terms](read_noise.png)

Buffer offset against output level at mid code and at the code that the
search finds at 1.5 V, over 20 mismatch samples (buf_offset, tt):

![buffer offset](buffer_offset.png)

Output against trim code with the pixel held in reset and vref at 1.5 V
(model, tt, `make trim-offsets`):

![trim transfer](trim_transfer.png)

## Not yet met

The open items of the project stand in signoff/pending, which CI prints.

- The CDS OTA's gain at tt is 86.87 dB against its 90 dB stretch goal. Its
  NMOS cascodes were shortened to raise the fold pole, which brought the
  CDS loop's least margin from 56.6 to 65.0 degrees at fast. The 70 dB row
  is met at every corner.
- The buffer's own sampled noise is about 22 times 2kT gamma / Cc against
  an aim of 10. Referred at the photodiode's reset level, where the
  follower's gain is lower, the read noise misses the 300 uV stretch goal
  at fast.
- The trim register's hold slack (0.18 ns at fast) is well below a fifth of
  the period. Hold slack does not scale with the period, and its setup slack
  is four fifths of it.
- The routed trim register has no LVS run, because the flow's own LVS step
  fails as installed. Its routing and timing are checked.
- The planted fault in the buffer schematic no longer reaches the column
  rows, because they simulate the extracted buffer. Its twin in the layout
  script is caught.
- The script of our own that the specification asks for, measuring LU.b and
  the wide-metal spacing, is not written, because the sign-off's DRC runs
  the kit's deck with both rules.
- The sign-off runs no antenna rules on the drawn cells.
