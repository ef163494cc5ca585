power-up: vdd ramped with vddd absent, then vddd up and the first rows read
.include spice/cds_amp.sp
.include spice/adc_driver.sp
.include spice/column.sp
.param vref_level=2.5 rowstart=12u first_row=42u
.include benches/column_fixture.sp
.include benches/standby_pixels.sp
.csparam supply={vdd} logic_supply={vddd} vcm_final={vcm_level} vref_final={vref_level}

* The fixture's held charges on the CDS nodes stand for a long idle with the
* supplies up. Here everything starts from 0 V, so they start there too.
.ic v(xcolumn.xcds.vg)=0
.ic v(xcolumn.xcds.xnetwork.x)=0 v(xcolumn.xcds.xnetwork.y)=0

* vdd and the references ramp in 10 us. vddd stays at 0 V until 30 us and
* comes up in 2 us, with sleep low and the trim register at its reset code
* 16. The row clocks start at 12 us on the 10 us grid, and the first rows
* start 10 us after vddd is up, as the first rows after a sleep do.

.control
set noaskquit
save v(col) v(out) v(xcolumn.cds_out) i(vsupply) i(vsupplyd)
alter @vsupply[pwl] = [ 0 0 10u $&supply ]
alter @vvcm[pwl] = [ 0 0 10u $&vcm_final ]
alter @vvref[pwl] = [ 0 0 10u $&vref_final ]
alter @vsupplyd[pwl] = [ 0 0 30u 0 32u $&logic_supply ]
alter @vtrim4[pwl] = [ 0 0 30u 0 32u $&logic_supply ]
tran 5n 60.05u

* VDDD ABSENT, the last 3 us before it ramps
meas tran idd avg i(vsupply) from=27u to=30u
meas tran iddd avg i(vsupplyd) from=27u to=30u
meas tran out_high max v(out) from=27u to=30u
meas tran out_low min v(out) from=27u to=30u
let supply_absent = -1e6*(idd + iddd)
let out_absent = 1000*max(abs(out_high), abs(out_low))

* FIRST ROWS
meas tran sig_dark find v(col) at=43.98u
meas tran rst_dark find v(col) at=45.7u
meas tran out_dark find v(out) at=50u
meas tran sig_mid find v(col) at=53.98u
meas tran rst_mid find v(col) at=55.7u
meas tran out_mid find v(out) at=60u
let error_dark = 1000*abs(out_dark - (2.5 - 2*(rst_dark - sig_dark)))
let error_mid = 1000*abs(out_mid - (2.5 - 2*(rst_mid - sig_mid)))
let error = max(error_dark, error_mid)

echo "supply_absent_ua = $&supply_absent"
echo "out_absent_mv = $&out_absent"
echo "out_dark_v = $&out_dark"
echo "out_mid_v = $&out_mid"
echo "error_dark_mv = $&error_dark"
echo "error_mid_mv = $&error_mid"
echo "error_mv = $&error"
.endc
.end
