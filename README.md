# hinge-column

hinge-column is one column of an imaging-sensor readout on IHP SG13G2, built
on the 3.3 V sg13_hv devices. A 3T pixel drives the column line, a
switched-capacitor CDS stage of gain 2 amplifies the difference between its
reset and signal levels, and a constant-gm rail-to-rail buffer drives the
2 pF input of the column ADC. A 5-bit current DAC trims the output offset in
production, and a beta-multiplier bias feeds every block. Supply is 3.0 to
3.6 V and temperature -20 to 70 C.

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

The buffer's input stage has four pairs. The NMOS and PMOS main pairs have
tails of 4 Ib (Ib = 4 uA), and two dummy pairs with 3 Ib tails and three times
the main width take the excess tail current when both types conduct, so the
input Gm stays near 40 uS from 0.3 to 2.7 V. The trim current is injected
into the summing stage, and its unit is vcm across an rppd string, so the
step tracks the bias over the corners.

A 3T pixel under sunlight collapses again within nanoseconds of its reset,
so its reset level would read as low as its signal level and the pixel would
read dark. col_load therefore carries an eclipse clamp. In phi2 an NMOS
follower holds the column at about vcm, so a collapsed reset level reads
1.2 V above a saturated signal and the output goes to full scale. A normal
reset level stays more than 0.6 V above the clamp and draws no current from
it.

A column that is not read can sleep. The sleep input (vddd level) holds
every bias, the trim DAC's reference and the buffer at zero current, and the
buffer's output NMOS holds out at vss. When sleep falls the start-up restarts
the bias as at power-up, and out is driven again within about 6 us, so the
first row can start 10 us after sleep falls (design note Standby mode).
vdd may come up before vddd. While vddd is absent the column is held asleep,
and it wakes when vddd arrives with sleep low (design note Power-up order).

## Results

Every figure below comes from CI (`bash .ci/run` on a clean clone of 96f3b72,
2026-12-25, `signoff run signoff/column.toml`) unless the row names another
run. In the column configuration buf_ota, cds_ota and cds_network are
simulated from their drawn and extracted layouts (capacitance only) and every
other cell from its schematic. Rows marked "probes" come from `signoff run
signoff/probes.toml` in that run, where both OTAs are their schematics,
because those rows read single devices. The row marked "cds_network" comes
from `signoff run signoff/cds_network.toml` in that run, with the network
extracted and cds_ota from its schematic. Rows marked "model" compare
model/column.sv with the transistors, and rows marked "RTL" come from
trim_reg in Icarus or through the OpenROAD flow. Noise is an estimate from
.noise in each phase. Trim, offset, trim DAC step and CDS gain error rows run
20 fixed-seed mismatch samples at tt. The full datasheet is doc/datasheet.md.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Read error, dark and mid-scale rows (mV) | at most 10 | 0.309 | 1.156 | 0.965 |
| Read error at slow with 3.6 V (mV) | at most 10 | | 0.700 | |
| Mid-scale output (V) | near 1.5 | 1.510 | 1.527 | 1.502 |
| Dark level in a rolling readout, against vref (mV) | reported | -5.2 | -3.4 | -12.3 |
| Supply current (uA) | at most 250 at tt | 164.0 | | |
| CDS OTA gain, 0.5 to 2.5 V, extracted (dB) | at least 70, 90 at tt (stretch, missed) | 86.87 | 86.80 | 85.28 |
| CDS OTA least vds - vdsat, probes (mV) | at least 100 | 124.5 | 124.5 | 118.4 |
| Buffer OTA gain, 0.3 to 2.7 V (dB) | at least 70 | 114.9 | 115.6 | 122.0 |
| Buffer OTA least vds - vdsat, probes (mV) | at least 100 | 119.4 | 112.8 | 119.6 |
| Buffer Gm deviation from its mean (%) | at most 15 | 10.8 | 10.8 | 10.1 |
| CDS phase margin, least of three states (deg) | at least 55 | 67.0 | 68.7 | 65.0 |
| CDS phase margin with phic open (deg) | at least 55 | 68.7 | 70.3 | 66.0 |
| CDS phase margin on the extracted cds_network, cds_network (deg) | at least 55 | 69.0 | 70.6 | 67.1 |
| Buffer phase margin into 2 pF (deg) | at least 55 | 67.7 | 64.4 | 62.1 |
| Buffer settling, 2 V step to 0.1 % (us) | at most 2 at slow | | 1.51 | |
| Read noise at the photodiode, referred at pd = vdd - 0.3 V (uV rms) | at most 450, 300 (stretch) | 214 | 186 | 243 |
| Photodiode reset noise (uV rms) | reported | 592 | 544 | 633 |
| Offset after trim, worst of 20 (mV) | at most 1 | 0.402 | | |
| Offset before trim, mean and three sigma over 20 (mV) | -6.5 to 6.5 | -3.52 to 4.41 | | |
| Buffer offset change, 0.5 to 2.5 V, worst of 20, code 16 and trimmed (mV) | reported | 1.95 and 2.01 | | |
| CDS gain error against 2, mean and three sigma over 20 (ppm) | reported | -3168 to 1681 | | |
| Trim span, smaller side (mV) | at least 10 | 12.58 | 12.35 | 12.67 |
| Trim DAC step error, worst of 20 (LSB) | at most 0.5 | 0.157 | | |
| Level shifter, farthest settled output from its rail (mV) | at most 50 | 0.000 | 0.000 | 0.003 |
| The same at 3.6 V with vddd at 1.08 V (mV) | at most 50 | 0.000 | 0.000 | 0.003 |
| Bias start-up ratio, 10 us ramp | 0.95 to 1.05 | 0.99992 | 0.99987 | 0.99996 |
| Supply current in sleep, begun idle and begun mid-row (uA) | at most 1 | 0.117 and 0.174 | 0.087 and 0.137 | 0.153 and 0.221 |
| out in sleep, from vss, begun idle and begun mid-row (mV) | at most 10 | 0.032 and 0.051 | 0.026 and 0.040 | 0.036 and 0.063 |
| First read after wake, sleep begun idle (mV) | at most 10 | 0.278 | 1.145 | 1.092 |
| First read after wake, sleep begun mid-row (mV) | at most 10 | 0.276 | 1.146 | 1.069 |
| Bias within 1 % of its final current after sleep falls (us) | reported | 5.83 | 6.25 | 5.49 |
| Supply current with vdd up and vddd absent, between clock edges (uA) | at most 1 | 0.018 | 0.015 | 0.025 |
| First read after vddd comes up (mV) | at most 10 | 0.275 | 1.145 | 1.090 |
| Saturated pixel output, 10 nA to 20 uA, 0.5 and 2 pF lines (V) | at most 0.6 | 0.049 | 0.068 | 0.043 |
| Eclipse clamp current at a normal reset sample (A) | at most 1 nA | 1.3e-19 | 6.2e-17 | 1.9e-21 |
| Model against transistors, mid-scale output (mV), model | at most 2 | 0.456 | 0.121 | 0.400 |
| Trim register bench, failed checks of 604, RTL | 0 | 0 | | |
| Trim register outputs unknown after reset, RTL | 0 | 0 | | |
| Trim register route violations, RTL | 0 | 0 | | |
| Trim register worst slack, 5 % derate (ns), RTL | at least 0 | | 0.432 | 0.181 |

At the fast corner with 3.0 V the CDS OTA gives 85.91 dB on its extraction
with 116.3 mV of headroom (probes), a saturated pixel reads 0.044 V, and the
buffer's headroom is 109.9 mV (probes). The untrimmed offset over 300 samples,
outside CI, has a mean of 0.91 mV and a sigma of 1.41 mV at slow and a mean
of -1.34 mV and a sigma of 1.46 mV at fast, with every sample run (design
note Untrimmed offset over 300 samples, on 95c8236, before cds_network was
drawn). The crossings of the specification's ranges are recorded in
doc/crossings.rst.

### Model

model/column.sv models the column from the photodiode to the ADC input in
Icarus Verilog: the follower's transfer, the CDS gain from Cin/Cf and the
OTA's gain, the charge steps at phi1e and at the freeze, the buffer offset
against its input level, the trim shift against code and slew-limited
first-order settling. The model bench (benches/model.tcl) makes its own block
runs at the corner being judged, writes the parameters, runs the model and
the transistor read, and compares the mid-scale outputs. Outside CI,
`make transfer` gives the light-to-output transfer over 64 levels and
`make trim-offsets` runs the trim procedure on 200 planted offsets (design
note Real-number column model). The procedure's own tests run on the model
back-end in `make test-trim`.

### Trim register

rtl/trim_reg.sv shifts a code in MSB first on a 10 MHz tester clock, moves it
to the shadow register that drives the DAC on load, and resets both to code
16. `make flow` takes it through the stock OpenROAD flow for ihp-sg13g2 (38
cells on a 160 by 160 um die). The worst slack above is the hold slack, and
setup slack is 79.2 ns at slow and 79.7 ns at fast against the 100 ns period
(design note Trim register).

### Drawn cores

![buf_ota layout](doc/buf_ota_layout.png)

buf_ota is drawn by `layout/buf_ota.tcl`. In `signoff run signoff/buf_ota.toml`
(CI on 96f3b72, SIGNOFF PASS) the cell has no DRC error, matches its schematic
in LVS, and its input-stage gm deviates at most 10.85 % from its mean on the
extraction (limit 15 %). With its three sleep holds it measures 150.87 by
225.33 um (33,996 um2), and its extracted wiring capacitance is 3,452 fF in
all. Of that, the output carries 118 fF, the summing nodes fta and ftb 269
and 262 fF, and trima and trimb 201 and 202 fF (design note buf_ota layout,
from the same command on 2735088). The NMOS and PMOS cascode gates are
biased from replicas of the cascodes over rppd, so their levels follow the
output devices' thresholds over the corners (design note Buffer stack
headroom).

![cds_ota layout](doc/cds_ota_layout.png)

cds_ota is drawn by `layout/cds_ota.tcl`. Its PMOS input pair is split into
fingers in a common-centroid row with dummy fingers at the ends, the sink
units and folding cascodes are interdigitated left and right, the tail units
surround the pair, the PMOS mirror has end dummies, and the 3.3 pF output
capacitor is six 19 um cap_cmim units over both sink rows and the ibias
mirror, as in the schematic. Two pull-ups from sleep_n hold its PMOS bias
gates at vdd in sleep. In `signoff run signoff/cds_ota.toml` (CI on 96f3b72,
SIGNOFF PASS) the cell has no DRC error, matches its schematic in LVS, and
its open-loop gain on the extraction is 86.87, 86.80 and 85.28 dB at tt, slow
and fast (limit 70 dB). It measures 80.85 by 119.39 um (9,652 um2), and its
extracted wiring capacitance is 1,191 fF in all. Of that, fold_left and
fold_right carry 133 and 191 fF, out 108 fF besides the 3.3 pF, vcn 157 fF
and ibias 275 fF (design note cds_ota layout, on 10d3327). Its NMOS cascodes
are 1.5 um long, which keeps the fold pole clear of the CDS loop's crossover
(design note CDS loop margin and the fold pole). Drawing it showed that the
cascode bias loop had a zero-current state, which the extraction found
(design note Zero-current state of the CDS OTA bias).

![cds_network layout](doc/cds_network_layout.png)

cds_network holds the CDS switches, their clock inverters and the
capacitors, drawn by `layout/cds_network.tcl`. Cin is eight and Cf four
cap_cmim units of 9.1 um, placed common-centroid in one array inside a ring of
dummy units, with vg on the top plates and away from the clock lines, and the
switches beside their plates. In `signoff run signoff/cds_network.toml` (CI
on 96f3b72, SIGNOFF PASS) the cell has no DRC error, matches its schematic in
LVS, and the CDS loop keeps 69.0, 70.6 and 67.1 degrees of margin at tt, slow
and fast with it extracted (limit 55). It measures 84.85 by 82.84 um
(7,029 um2), and its extracted wiring capacitance is 221 fF in all. vg carries
36.0 fF, of which 10.5 fF to x and 5.2 fF to y stand in the ratio of the
capacitors, and 0.20 fF to out (design note cds_network layout, on 8b6e49c).

The three drawn cells measure 50,677 um2 together. The other cells are not
drawn yet.

Every figure that is not met stands in `signoff/pending`, which CI prints.

### Release runs

`signoff run --release` ran on each configuration on 3183c53 (2026-12-25,
outside CI), whose circuits, benches and configurations are those of
e14175e, before cds_ota was drawn and before the standby mode. buf_ota and
probes gave SIGNOFF PASS. column gave SIGNOFF FAIL on one item alone: the
planted fault dummy_tails_like_main, which patches the buffer's sheet, cannot
reach the column rows because they simulate the drawn buffer's extraction.
It stays in as a listed miss, and the same patch is caught by LVS in
signoff/buf_ota.toml. No release run was made on e6fd20d or 96f3b72.

## Setting up

With the tools below on PATH and the kit under `PDK_ROOT`:

    make read            # one dark and one mid-scale row at tt, both outputs and the error
    make layout          # draws buf_ota, cds_ota and cds_network into build/layout/
    make test            # everything CI runs
    make crossings       # the shortest benches at the crossings of the ranges, outside CI
    make offset-spread   # the untrimmed offset over 300 mismatch samples, outside CI
    make test-trim       # the trim procedure's tests on the model
    make model-params    # the model's typical parameters for the tests, from the model bench at tt
    make transfer        # light to output over 64 levels on the model
    make trim-offsets    # the trim procedure on 200 planted offsets on the model
    make flow            # trim_reg through the OpenROAD flow into build/flow
    make plots PLOT_PYTHON=... PLOT_RUN=...   # the datasheet's curves from a sign-off run

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 | every testbench |
| xschem 3.4 | leaf-cell schematics and their netlists |
| Magic 8.3 | draws buf_ota, cds_ota and cds_network from `layout/` with the kit's device generators |
| KLayout 0.30 (Python module under `$PYTHON_EXE`) | the layout pictures in `doc/`, by `make plot` |
| IHP SG13G2 PDK | devices, models, xschem symbols and Magic set-up, under `PDK_ROOT` |
| Tcl 8.6 | the trim procedure, its back-ends and tests, the model and flow benches |
| Icarus Verilog 13 | the column model, the trim register's testbenches |
| OpenROAD-flow-scripts with OpenROAD, Yosys and OpenSTA, under `FLOW_HOME` | trim_reg from RTL to GDS, timed at slow and fast |
| Python 3 with matplotlib, outside CI | the datasheet's curves, by `make plots` (matplotlib from PyPI, in a virtual environment given as `PLOT_PYTHON`) |
| GNU make, coreutils | the build and the test command |

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: pixel3t, col_load, cds_ota, cds_network, buf_ota, trim_dac, level_shift, sleep_drive, bias_gen; `cds_network.tcl` types out the regular sheet of cds_network |
| `layout/` | the Magic scripts that draw buf_ota, cds_ota and cds_network, and the row placement they share (`rows.tcl`); `make layout` writes their GDS into `build/layout/` |
| `spice/` | hand-written levels above the leaf cells, instances and wire estimates only: cds_amp, adc_driver, column |
| `benches/` | ngspice testbenches, the trim, model, logic and flow benches, and the model's block decks in `benches/model/` |
| `model/` | the real-number column model, its one-row testbench and the records run on it |
| `rtl/` | the trim register |
| `flow/` | the OpenROAD flow configuration, constraints and script for trim_reg |
| `trim/` | the production trim procedure and its ngspice and model back-ends |
| `signoff/` | the sign-off configurations (column, drawn buffer, drawn CDS OTA, drawn CDS network, device probes of both OTAs), the locked limits and the open items |
| `crossings/` | the configuration for the crossings of the specification's ranges, run by `make crossings` outside CI |
| `tests/` | the trim procedure's and the model bench's own tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, crossings, design notes, the curves and the layout pictures with their scripts |
