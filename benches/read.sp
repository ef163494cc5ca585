read: a dark row and a mid-scale row through the whole column
.include spice/cds_amp.sp
.include spice/adc_driver.sp
.include spice/column.sp
.param vref_level=2.5
.include benches/column_fixture.sp

* two pixels on the column, read in turn
.param pd_level={vdd-0.6}
xdark vdd 0 rst_dark sel_dark pd_dark col pixel3t
cpd_dark pd_dark 0 10f
ipd_dark pd_dark 0 1p
xmid vdd 0 rst_mid sel_mid pd_mid col pixel3t
cpd_mid pd_mid 0 10f
ipd_mid pd_mid 0 1p

vsel_dark sel_dark_drive 0 pwl(0 0 5n {vdd} 9.5u {vdd} 9.505u 0)
rsel_dark sel_dark_drive sel_dark 1k
vrst_dark rst_dark_drive 0 pwl(0 {vdd} 2.2u {vdd} 2.205u 0 3.2u 0 3.205u {vdd})
rrst_dark rst_dark_drive rst_dark 1k
vsel_mid sel_mid_drive 0 pwl(0 0 10u 0 10.005u {vdd} 19.5u {vdd} 19.505u 0)
rsel_mid sel_mid_drive sel_mid 1k
vrst_mid rst_mid_drive 0 pwl(0 {vdd} 12.2u {vdd} 12.205u 0 13.2u 0 13.205u {vdd})
rrst_mid rst_mid_drive rst_mid 1k

* photodiodes start at their integrated levels
.ic v(pd_dark)={vdd} v(pd_mid)={pd_level}

.control
save v(col) v(out) i(vsupply) i(vsupplyd)
tran 5n 20u
rusage time

meas tran sig_dark find v(col) at=1.98u
meas tran rst_dark find v(col) at=3.7u
meas tran out_dark find v(out) at=8u
meas tran sig_mid find v(col) at=11.98u
meas tran rst_mid find v(col) at=13.7u
meas tran out_mid find v(out) at=18u
meas tran idd avg i(vsupply) from=10u to=20u
meas tran iddd avg i(vsupplyd) from=10u to=20u

let ideal_dark = 2.5 - 2*(rst_dark - sig_dark)
let ideal_mid = 2.5 - 2*(rst_mid - sig_mid)
let err_dark = 1000*abs(out_dark - ideal_dark)
let err_mid = 1000*abs(out_mid - ideal_mid)
let err = err_dark
if err_mid > err_dark
  let err = err_mid
end
let supply = -1e6*(idd + iddd)
echo "out_dark_v = $&out_dark"
echo "out_mid_v = $&out_mid"
echo "col_swing_mid_v = $&(rst_mid - sig_mid)"
echo "error_dark_mv = $&err_dark"
echo "error_mid_mv = $&err_mid"
echo "error_mv = $&err"
echo "supply_ua = $&supply"
.endc
.end
