standby: current and output in sleep, and the first rows read after wake
.include spice/cds_amp.sp
.include spice/adc_driver.sp
.include spice/column.sp
.param vref_level=2.5 rowstart=2u
.include benches/column_fixture.sp
.csparam sleep_level={vddd}

* The row clocks run on the 10 us grid from 2 us throughout, as a shared
* timing generator would run them, so the sleeping column sees every edge.
* Sleep falls at 12 us and the dark and mid-scale rows start at 22 and 32 us.

* PIXELS
* As in the read bench: both photodiodes are reset before the first row, the
* mid-scale one is discharged to about half of full scale, and both keep 1 pA.
xdark vdd 0 rst_dark sel_dark pd_dark col pixel3t
cpd_dark pd_dark 0 10f
ipd_dark pd_dark 0 1p
xmid vdd 0 rst_mid sel_mid pd_mid col pixel3t
cpd_mid pd_mid 0 10f
ipd_mid pd_mid 0 pwl(0 1p 0.8u 1p 0.81u {integrate} 1.79u {integrate} 1.8u 1p)
.param integrate=7n

vsel_dark sel_dark_drive 0 pwl(0 0 22u 0 22.005u {vdd} 31.5u {vdd} 31.505u 0)
rsel_dark sel_dark_drive sel_dark 1k
vrst_dark rst_dark_drive 0 pwl(0 {vdd} 0.1u {vdd} 0.105u 0 0.6u 0 0.605u {vdd} 24.2u {vdd} 24.205u 0 25.2u 0 25.205u {vdd})
rrst_dark rst_dark_drive rst_dark 1k
vsel_mid sel_mid_drive 0 pwl(0 0 32u 0 32.005u {vdd} 41.5u {vdd} 41.505u 0)
rsel_mid sel_mid_drive sel_mid 1k
vrst_mid rst_mid_drive 0 pwl(0 {vdd} 0.1u {vdd} 0.105u 0 0.6u 0 0.605u {vdd} 34.2u {vdd} 34.205u 0 35.2u 0 35.205u {vdd})
rrst_mid rst_mid_drive rst_mid 1k

.control
set noaskquit
save v(col) v(out) v(xcolumn.cds_out) i(vsupply) i(vsupplyd) @n.xcolumn.xbias.xr1.nr1[ibody]
let wake = 12u

* Case 1 sleeps from 1 us, with the column biased and no row begun. Case 2
* sleeps from 7 us, 5 us into a row, with out driven near vref.
set supply_worst = 0
set out_worst = 0
foreach case 1 2
  if $case = 1
    set name = idle
    let rise = 1u
  else
    set name = row
    let rise = 7u
  end
  let width = wake - rise
  alter @vsleep[pulse] = [ 0 $&sleep_level $&rise 5n 5n $&width 1 ]
  tran 5n 40.05u

  * SLEEP, the last 3 us before wake
  meas tran idd avg i(vsupply) from=9u to=12u
  meas tran iddd avg i(vsupplyd) from=9u to=12u
  meas tran out_high max v(out) from=9u to=12u
  meas tran out_low min v(out) from=9u to=12u
  let supply = -1e6*(idd + iddd)
  let out_sleep = 1000*max(abs(out_high), abs(out_low))

  * WAKE
  * The reference current is taken in its final band once it rises into it
  * for the last time, and out once it first comes within 10 mV of its input.
  * A column that never wakes keeps the preset 1 s, since a failed meas
  * leaves the old value.
  let iref = abs(@n.xcolumn.xbias.xr1.nr1[ibody])
  meas tran iref_final find iref at=40u
  let iref_band = 0.99*iref_final
  let iref_settled = 1
  meas tran iref_settled when iref=iref_band rise=last
  let follow = v(out) - v(xcolumn.cds_out)
  let out_driven = 1
  meas tran out_driven when follow=-0.01 rise=1 td=12u
  let wake_bias = 1e6*(iref_settled - wake)
  let wake_out = 1e6*(out_driven - wake)

  * FIRST ROWS
  meas tran sig_dark find v(col) at=23.98u
  meas tran rst_dark find v(col) at=25.7u
  meas tran out_dark find v(out) at=30u
  meas tran sig_mid find v(col) at=33.98u
  meas tran rst_mid find v(col) at=35.7u
  meas tran out_mid find v(out) at=40u
  let error_dark = 1000*abs(out_dark - (2.5 - 2*(rst_dark - sig_dark)))
  let error_mid = 1000*abs(out_mid - (2.5 - 2*(rst_mid - sig_mid)))
  let error = max(error_dark, error_mid)

  echo "sleep_supply_{$name}_ua = $&supply"
  echo "sleep_out_{$name}_mv = $&out_sleep"
  echo "wake_bias_{$name}_us = $&wake_bias"
  echo "wake_out_{$name}_us = $&wake_out"
  echo "wake_out_dark_{$name}_v = $&out_dark"
  echo "wake_out_mid_{$name}_v = $&out_mid"
  echo "wake_error_dark_{$name}_mv = $&error_dark"
  echo "wake_error_mid_{$name}_mv = $&error_mid"
  echo "wake_error_{$name}_mv = $&error"

  * the worse case, kept in variables because each tran opens a new plot
  let worst = max(supply, $supply_worst)
  set supply_worst = "$&worst"
  let worst = max(out_sleep, $out_worst)
  set out_worst = "$&worst"
end

echo "sleep_supply_ua = $supply_worst"
echo "sleep_out_mv = $out_worst"
.endc
.end
