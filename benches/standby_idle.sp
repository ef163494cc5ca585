standby: a sleep begun with the column idle, and the first rows read after wake
.include spice/cds_amp.sp
.include spice/adc_driver.sp
.include spice/column.sp
.param vref_level=2.5 rowstart=2u first_row=22u
.include benches/column_fixture.sp

* Sleep rises at 1 us, with the column biased and no row begun.
.csparam sleep_start=1u
.include benches/standby_fixture.sp
.end
