trim_dac: output shift of adc_driver at the end codes against mid code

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
vin vin 0 1.5
rsrc vin in 1k

* codes 16, 0 and 31, 4 us each
vlow tlow 0 pwl(0 0 8u 0 8.005u {vddd} 12u {vddd})
vtop ttop 0 pwl(0 {vddd} 4u {vddd} 4.005u 0 8u 0 8.005u {vddd} 12u {vddd})
rt0 tlow t0 1k
rt1 tlow t1 1k
rt2 tlow t2 1k
rt3 tlow t3 1k
rt4 ttop t4 1k

.control
set noaskquit
save out
tran 5n 12u 0 5n

meas tran out_16 find v(out) at = 3.95u
meas tran out_0 find v(out) at = 7.95u
meas tran out_31 find v(out) at = 11.95u
let shift_0_mv = (out_0 - out_16) * 1000
let shift_31_mv = (out_31 - out_16) * 1000
let span_mv = abs(shift_0_mv)
if abs(shift_31_mv) < span_mv
  let span_mv = abs(shift_31_mv)
end
let lsb_mv = abs(out_31 - out_0) * 1000 / 31
echo "shift_0_mv = $&shift_0_mv"
echo "shift_31_mv = $&shift_31_mv"
echo "span_mv = $&span_mv"
echo "lsb_mv = $&lsb_mv"
.endc
.end
