power-up: vdd ramped with vddd absent, then vddd up and the first rows read
.include spice/cds_amp.sp
.include spice/adc_driver.sp
.include spice/column.sp
.param vref_level=2.5 rowstart=12u first_row=42u
.include benches/column_fixture.sp
.include benches/powerup_fixture.sp

* The first rows start 10 us after vddd is up, as the first rows after a
* sleep do.
.control
tran 5n 60.05u 0 20n

meas tran sig_dark find v(col) at=43.98u
meas tran rst_dark find v(col) at=45.7u
meas tran out_dark find v(out) at=50u
meas tran sig_mid find v(col) at=53.98u
meas tran rst_mid find v(col) at=55.7u
meas tran out_mid find v(out) at=60u
let error_dark = 1000*abs(out_dark - (2.5 - 2*(rst_dark - sig_dark)))
let error_mid = 1000*abs(out_mid - (2.5 - 2*(rst_mid - sig_mid)))
let error = max(error_dark, error_mid)

echo "out_dark_v = $&out_dark"
echo "out_mid_v = $&out_mid"
echo "error_dark_mv = $&error_dark"
echo "error_mid_mv = $&error_mid"
echo "error_mv = $&error"
.endc
.end
