standby: a sleep begun mid-row, and the first rows read after wake
.include spice/cds_amp.sp
.include spice/adc_driver.sp
.include spice/column.sp
.param vref_level=2.5 rowstart=2u first_row=22u
.include benches/column_fixture.sp

* Sleep rises at 7 us, 5 us into a row, with out driven near vref.
.csparam sleep_start=7u
.include benches/standby_fixture.sp
.end
