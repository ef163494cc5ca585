buf_settle: adc_driver settling for a full-scale step into the ADC input

.include spice/adc_driver.sp

xdut vdd vss vddd in out vcm ib ibt t0 t1 t2 t3 t4 vss vdd adc_driver
vdd vdd 0 {vdd}
vss vss 0 0
vddd vddd 0 {vddd}
xbias vdd vss ib_load ib_cds ib ibt vss vdd bias_gen
xsink_load ib_load ib_load vss vss sg13_hv_nmos w=10u l=5u ng=1 m=1
xsink_cds ib_cds ib_cds vss vss sg13_hv_nmos w=20u l=5u ng=1 m=1
vvcm vcm_src 0 1.2
rvcm vcm_src vcm 1k
cadc out vss 2p

* mid code 16
vt0 t0s 0 0
vt1 t1s 0 0
vt2 t2s 0 0
vt3 t3s 0 0
vt4 t4s 0 {vddd}
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k

vin vin 0 pwl(0 0.5 1u 0.5 1.01u 2.5 4u 2.5 4.01u 0.5 7u 0.5)
rsrc vin in 1k

.control
set noaskquit
save out in vdd#branch
tran 2n 7u 0 2n

* BANDS
meas tran high_final find v(out) at = 3.95u
meas tran low_final find v(out) at = 6.95u
let band = 0.001 * 2
let rise_error = abs(v(out) - high_final) - band
let fall_error = abs(v(out) - low_final) - band
let rise_done = 0
let fall_done = 0
meas tran rise_done when rise_error = 0 cross = last from = 1u to = 3.95u
meas tran fall_done when fall_error = 0 cross = last from = 4u to = 6.95u
let rise_distance = abs(v(out) - high_final)
let fall_distance = abs(v(out) - low_final)
wrdata settle_curve.txt v(in) v(out) rise_distance fall_distance

* IDLE SUPPLY
meas tran supply_mean avg i(vdd) from = 3u to = 3.9u
let supply_ua = -supply_mean * 1e6

* A band never entered leaves its time at zero, so it is reported as the whole window.
if rise_done < 1.01u
  let rise_done = 7u
end
if fall_done < 4.01u
  let fall_done = 10u
end
let rise_us = (rise_done - 1u) * 1e6
let fall_us = (fall_done - 4u) * 1e6
let settle_us = rise_us
if fall_us > rise_us
  let settle_us = fall_us
end
let offset_high_mv = (high_final - 2.5) * 1000
echo "rise_us = $&rise_us"
echo "fall_us = $&fall_us"
echo "settle_us = $&settle_us"
echo "supply_ua = $&supply_ua"
echo "offset_high_mv = $&offset_high_mv"
.endc
.end
