read: a dark row and a mid-scale row through the whole column
.include spice/cds_amp.sp
.include spice/adc_driver.sp
.include spice/column.sp
.param vref_level=2.5 rowstart=2u
.include benches/column_fixture.sp

* The default charge tolerance of 10 fC is a third of a photodiode's charge,
* so the step control never looked at it and the reset feedthrough moved by
* mV with unrelated stimulus. 1 aC leaves the step to reltol.
.option chgtol=1e-18

* PIXELS
* Both photodiodes are reset before the first row, so each starts from its own
* reset level with the reset feedthrough. The mid-scale one is then discharged
* by a short current pulse to about half of full scale, and both keep 1 pA.
xdark vdd 0 rst_dark sel_dark pd_dark col pixel3t
cpd_dark pd_dark 0 10f
ipd_dark pd_dark 0 1p
xmid vdd 0 rst_mid sel_mid pd_mid col pixel3t
cpd_mid pd_mid 0 10f
ipd_mid pd_mid 0 pwl(0 1p 0.8u 1p 0.81u {integrate} 1.79u {integrate} 1.8u 1p)
.param integrate=7n

* row 1 (dark) from 2 us, row 2 (mid scale) from 12 us
vsel_dark sel_dark_drive 0 pwl(0 0 2u 0 2.005u {vdd} 11.5u {vdd} 11.505u 0)
rsel_dark sel_dark_drive sel_dark 1k
vrst_dark rst_dark_drive 0 pwl(0 {vdd} 0.1u {vdd} 0.105u 0 0.6u 0 0.605u {vdd} 4.2u {vdd} 4.205u 0 5.2u 0 5.205u {vdd})
rrst_dark rst_dark_drive rst_dark 1k
vsel_mid sel_mid_drive 0 pwl(0 0 12u 0 12.005u {vdd} 21.5u {vdd} 21.505u 0)
rsel_mid sel_mid_drive sel_mid 1k
vrst_mid rst_mid_drive 0 pwl(0 {vdd} 0.1u {vdd} 0.105u 0 0.6u 0 0.605u {vdd} 14.2u {vdd} 14.205u 0 15.2u 0 15.205u {vdd})
rrst_mid rst_mid_drive rst_mid 1k

.control
save v(col) v(out) v(pd_dark) v(pd_mid) i(vsupply) i(vsupplyd) @n.xcolumn.xload.xm8.nsg13_hv_nmos[ids]
tran 5n 22u
rusage time

* signal at phi1e opening, reset at phic opening, output at the ADC sample
meas tran sig_dark find v(col) at=3.98u
meas tran rst_dark find v(col) at=5.7u
meas tran out_dark find v(out) at=10u
meas tran sig_mid find v(col) at=13.98u
meas tran rst_mid find v(col) at=15.7u
meas tran out_mid find v(out) at=20u
meas tran pd_sig_dark find v(pd_dark) at=3.98u
meas tran pd_rst_dark find v(pd_dark) at=5.7u
meas tran pd_sig_mid find v(pd_mid) at=13.98u
meas tran pd_rst_mid find v(pd_mid) at=15.7u
meas tran idd avg i(vsupply) from=12u to=22u
meas tran iddd avg i(vsupplyd) from=12u to=22u

* eclipse clamp current while the reset level is sampled
meas tran clamp_dark find @n.xcolumn.xload.xm8.nsg13_hv_nmos[ids] at=5.7u
meas tran clamp_mid find @n.xcolumn.xload.xm8.nsg13_hv_nmos[ids] at=15.7u

let ideal_dark = 2.5 - 2*(rst_dark - sig_dark)
let ideal_mid = 2.5 - 2*(rst_mid - sig_mid)
let err_dark = 1000*abs(out_dark - ideal_dark)
let err_mid = 1000*abs(out_mid - ideal_mid)
let err = err_dark
if err_mid > err_dark
  let err = err_mid
end
let supply = -1e6*(idd + iddd)
let swing_mid = rst_mid - sig_mid
echo "out_dark_v = $&out_dark"
echo "out_mid_v = $&out_mid"
echo "col_swing_mid_v = $&swing_mid"
echo "error_dark_mv = $&err_dark"
echo "error_mid_mv = $&err_mid"
echo "error_mv = $&err"
echo "supply_ua = $&supply"
let clamp = 1e9*abs(clamp_dark)
if 1e9*abs(clamp_mid) > clamp
  let clamp = 1e9*abs(clamp_mid)
end
echo "clamp_na = $&clamp"
.endc
.end
