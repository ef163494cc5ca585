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
                        +--phic--Cin (2 Cu)--vg--[cds_ota]-+--[buf_ota]--+-- out --> ADC 2 pF
                                             |        |    |      ^  |   |
                                             +--Cf (Cu)----+ [trim_dac]  +---+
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

## Results

All figures come from the schematic, in the run `signoff run
signoff/column.toml` of 2026-12-24 (CI, SIGNOFF OPEN). Noise is an estimate
from .noise in each phase with the sampled kT/C added. Trim and offset rows
run 20 fixed-seed mismatch samples at tt.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Read error, dark and mid-scale rows (mV) | at most 10 | 1.95 | 1.04 | 2.87 |
| Mid-scale output (V) | near 1.5 | 1.510 | 1.525 | 1.491 |
| Supply current (uA) | at most 250 at tt | 180.6 | 142.2 | 233.3 |
| CDS OTA gain, 0.5 to 2.5 V (dB) | at least 70 | 77.1 | 77.3 | 74.1 |
| Buffer OTA gain, 0.3 to 2.7 V (dB) | at least 70 | 106.9 | 109.2 | 104.6 |
| Buffer Gm deviation from its mean (%) | at most 15 | 10.4 | 8.9 | 11.3 |
| CDS phase margin, least of three states (deg) | at least 55 | 64.5 | 64.8 | 64.4 |
| Buffer phase margin into 2 pF (deg) | at least 55 | 74.7 | 72.5 | 70.3 |
| Buffer settling, 2 V step to 0.1 % (us) | at most 2 at slow | | 0.62 | |
| Read noise at the photodiode (uV rms) | at most 450 | 332 | 291 | 371 |
| Photodiode reset noise (uV rms) | reported | 592 | 544 | 633 |
| Offset after trim, worst of 20 (mV) | at most 1 | 0.401 | | |
| Offset before trim, range over 20 (mV) | reported | 0.26 to 7.57 | | |
| Trim span, smaller side (mV) | at least 10 | 12.5 | 10.7 | 14.6 |
| Bias start-up ratio, 10 us ramp | 0.95 to 1.05 | 0.99993 | 0.99987 | 0.99996 |
| Saturated pixel output (V) | at most 0.6 | 0.18 | 0.30 | 0.19 |

The model, the trim register and its flow, the drawn buffer and the
datasheet are not built yet. They and every figure that is not met stand in
`signoff/pending`, which CI prints.

## Setting up

With the tools below on PATH and the kit under `PDK_ROOT`:

    make read            # one dark and one mid-scale row at tt, both outputs and the error
    make layout          # draws buf_ota into build/layout/buf_ota.gds
    make test            # everything CI runs
    make crossings       # the shortest benches at the crossings of the ranges, outside CI
    make offset-spread   # the untrimmed offset over 300 mismatch samples, outside CI

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 | every testbench |
| xschem 3.4 | leaf-cell schematics and their netlists |
| Magic 8.3 | draws buf_ota from `layout/buf_ota.tcl` with the kit's device generators |
| KLayout 0.30 (Python module under `$PYTHON_EXE`) | the layout picture in `doc/`, by `make plot` |
| IHP SG13G2 PDK | devices, models, xschem symbols and Magic set-up, under `PDK_ROOT` |
| Tcl 8.6 | the trim procedure and its testbench |
| GNU make, coreutils | the build and the test command |
| Python 3 | the scripts in `xschem/generate` that type out three schematics |

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: pixel3t, col_load, cds_ota, buf_ota, trim_dac, level_shift, bias_gen |
| `layout/` | the Magic script that draws buf_ota; `make layout` writes `build/layout/buf_ota.gds` |
| `xschem/generate/` | scripts that typed out cds_ota, pixel3t and buf_ota |
| `spice/` | hand-written levels above the leaf cells: cds_amp, adc_driver, column |
| `benches/` | ngspice testbenches and the trim testbench |
| `trim/` | the production trim procedure and its ngspice back-end |
| `signoff/` | the sign-off configurations (column, drawn buffer, buffer device probes), the locked limits and the open items |
| `crossings/` | the configuration for the crossings of the specification's ranges, run by `make crossings` outside CI |
| `tests/faults/` | planted faults |
| `doc/` | design review, crossings, design notes, the layout picture and its script |
