* buffer: adc_driver offset against input level and trim shift against code
.include spice/adc_driver.sp
.param code=16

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

* TRIM CODE
vt0 t0s 0 {vddd*(floor(code/1)-2*floor(code/2))}
vt1 t1s 0 {vddd*(floor(code/2)-2*floor(code/4))}
vt2 t2s 0 {vddd*(floor(code/4)-2*floor(code/8))}
vt3 t3s 0 {vddd*(floor(code/8)-2*floor(code/16))}
vt4 t4s 0 {vddd*(floor(code/16)-2*floor(code/32))}
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k

vin vin 0 1.5
rsrc vin in 1k

.control
dc vin 0.5 2.5 0.1
wrdata offset.txt v(out)-v(in)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  reset
  op
  wrdata shift.txt v(out)
  set appendwrite
end
.endc
