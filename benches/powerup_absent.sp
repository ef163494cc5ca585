power-up: vdd ramped with vddd absent, supply current before vddd arrives
.include spice/cds_amp.sp
.include spice/adc_driver.sp
.include spice/column.sp
.param vref_level=2.5 rowstart=12u first_row=42u
.include benches/column_fixture.sp
.include benches/powerup_fixture.sp

.control
tran 5n 30u 0 20n

* the last 3 us before vddd ramps
meas tran idd avg i(vsupply) from=27u to=30u
meas tran iddd avg i(vsupplyd) from=27u to=30u
meas tran out_high max v(out) from=27u to=30u
meas tran out_low min v(out) from=27u to=30u
let supply = -1e6*(idd + iddd)
let out_absent = 1000*max(abs(out_high), abs(out_low))

echo "supply_ua = $&supply"
echo "out_mv = $&out_absent"
.endc
.end
