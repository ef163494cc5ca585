offset: column output at mid code with the pixel held in reset, before trim
.include spice/cds_amp.sp
.include spice/adc_driver.sp
.include spice/column.sp
.include benches/column_fixture.sp
.include benches/trim_pixel.sp

* The reading is the trim search's first one (code 16, 8 us into the row), so
* a mismatch run of this deck gives the spread that the search starts from.
.control
set noaskquit
save out xcolumn.cds_out
tran 5n 8.05u
meas tran out_v find v(out) at=8u
meas tran cds_v find v(xcolumn.cds_out) at=8u
let offset_untrimmed_mv = (out_v - 1.5) * 1000
let offset_cds_mv = (cds_v - 1.5) * 1000
let offset_driver_mv = (out_v - cds_v) * 1000
echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
echo "offset_cds_mv = $&offset_cds_mv"
echo "offset_driver_mv = $&offset_driver_mv"
.endc
.end
