* The column sleeps from sleep_start to 12 us and reads its first dark and
* mid-scale rows at 22 and 32 us. The row clocks run on the 10 us grid from
* 2 us throughout, as a shared timing generator would run them, so the
* sleeping column sees every edge.
.include benches/standby_pixels.sp
.csparam sleep_level={vddd}

.control
set noaskquit
save v(col) v(out) v(xcolumn.cds_out) i(vsupply) i(vsupplyd) @n.xcolumn.xbias.xr1.nr1[ibody]
let wake = 12u
let width = wake - sleep_start
alter @vsleep[pulse] = [ 0 $&sleep_level $&sleep_start 5n 5n $&width 1 ]

* A 20 ns step cap moved no figure by more than 0.03 mV against 5 ns at tt.
tran 5n 40.05u 0 20n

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

echo "sleep_supply_ua = $&supply"
echo "sleep_out_mv = $&out_sleep"
echo "wake_bias_us = $&wake_bias"
echo "wake_out_us = $&wake_out"
echo "wake_out_dark_v = $&out_dark"
echo "wake_out_mid_v = $&out_mid"
echo "wake_error_dark_mv = $&error_dark"
echo "wake_error_mid_mv = $&error_mid"
echo "wake_error_mv = $&error"
.endc
