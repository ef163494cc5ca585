* cds: the CDS stage in the column, driven at the column line
.param vref_level=2.5 rowstart=0
.param col_swing=0
.include spice/cds_amp.sp
.include spice/adc_driver.sp
.include spice/column.sp
.include benches/column_fixture.sp

* signal level until the pixel's reset at 2.2 us, reset level after it
vcol col_drive 0 pwl(0 {col_level-col_swing} 2.2u {col_level-col_swing} {2.2u+edge} {col_level})
rcol col_drive col 1k

.control
save v(col) v(out) v(xcolumn.cds_out)
tran 5n 8.05u
meas tran dark_before find v(xcolumn.cds_out) at=3.65u
meas tran dark_after find v(xcolumn.cds_out) at=8u
alterparam col_swing=0.5
reset
tran 5n 8.05u
meas tran swing_signal find v(col) at=1.98u
meas tran swing_reset find v(col) at=3.7u
meas tran swing_before find v(xcolumn.cds_out) at=3.65u
.endc
