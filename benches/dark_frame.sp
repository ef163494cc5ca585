dark_frame: a dark pixel read in two frames, the second after an in-row reset
.include spice/cds_amp.sp
.include spice/adc_driver.sp
.include spice/column.sp
.param vref_level=2.5 rowstart=1u
.include benches/column_fixture.sp

* as in the read bench, so the photodiode's reset feedthrough is resolved
.option chgtol=1e-18

* PIXEL
* The first frame starts from a reset made with sel low, as in the read bench.
* Its in-row reset, made with sel high and the column loaded, is where the
* second frame starts, as in a rolling readout. The frame time is one row.
xpixel vdd 0 rst_n sel pd col pixel3t
cpd pd 0 10f
ipd pd 0 1p

* frame 1 from 1 us, frame 2 from 11 us
vsel sel_drive 0 pwl(0 0 1u 0 1.005u {vdd} 10.5u {vdd} 10.505u 0 11u 0 11.005u {vdd} 20.5u {vdd} 20.505u 0)
rsel sel_drive sel 1k
vrst rst_drive 0 pwl(0 {vdd} 0.1u {vdd} 0.105u 0 0.6u 0 0.605u {vdd} 3.2u {vdd} 3.205u 0 4.2u 0 4.205u {vdd} 13.2u {vdd} 13.205u 0 14.2u 0 14.205u {vdd})
rrst rst_drive rst_n 1k

.control
save v(col) v(out) v(pd) v(vref)
tran 5n 19.05u

* signal at phi1e opening, reset at phic opening, output at the ADC sample
meas tran pd_sig_first find v(pd) at=2.98u
meas tran pd_rst_first find v(pd) at=4.7u
meas tran out_first find v(out) at=9u
meas tran pd_sig_second find v(pd) at=12.98u
meas tran pd_rst_second find v(pd) at=14.7u
meas tran out_second find v(out) at=19u
meas tran vref_sample find v(vref) at=19u

let first = 1000*(out_first - vref_sample)
let second = 1000*(out_second - vref_sample)
let step_first = 1000*(pd_rst_first - pd_sig_first)
let step_second = 1000*(pd_rst_second - pd_sig_second)
echo "out_second_v = $&out_second"
echo "dark_first_frame_mv = $&first"
echo "dark_level_mv = $&second"
echo "pd_step_first_mv = $&step_first"
echo "pd_step_second_mv = $&step_second"
.endc
.end
