* settle: adc_driver rising 2 V step into the ADC input, slew and time constant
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

vin vin 0 pwl(0 0.5 1u 0.5 1.01u 2.5)
rsrc vin in 1k

.include benches/model/settle_measure.sp
