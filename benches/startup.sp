bias start-up on a supply ramp
.param vdd=3.3

* SUPPLY RAMP THROUGH 100 OHM
vramp vdd_src 0 dc {vdd} pwl(0 0 10u {vdd})
rsup vdd_src vdd 100

x1 vdd 0 ib_load ib_cds ib_buf ib_trim 0 vdd bias_gen

* BLOCK INPUT DIODES
xload ib_load ib_load 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
xcds ib_cds ib_cds 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
xbuf ib_buf ib_buf 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
xtrim ib_trim ib_trim 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

.control
* STARTED OPERATING POINT
* The rppd model gives its terminal current as ibody, negative for current from P to M, so its magnitude is taken.
op
let iref_op = abs(@n.x1.xr1.nr1[ibody])
let iref_ua = iref_op * 1e6
let supply = v(vdd_src)
echo "iref_started_ua = $&iref_ua"

* 10 US RAMP
save vdd x1.rs @n.x1.xr1.nr1[ibody]
tran 20n 20u 0 50n
let iref = abs(@n.x1.xr1.nr1[ibody])
meas tran iref_end find iref at=20u
let ratio = iref_end / op1.iref_op
echo "iref_ratio = $&ratio"

* 10 MS RAMP
* The multiplier snaps into its running state within microseconds near 0.93 V.
* With 2 us steps the tt run stopped there on a timestep too small, so the
* step is held to 1 us.
alter @vramp[pwl] = [ 0 0 10m $&op1.supply ]
tran 1u 10.01m 0 1u
let iref = abs(@n.x1.xr1.nr1[ibody])
meas tran iref_slow find iref at=10.01m
meas tran vdd_mid find v(vdd) at=5m
let ratio_slow = iref_slow / op1.iref_op
echo "iref_ratio_slow_ramp = $&ratio_slow"
echo "slow_ramp_mid_vdd_v = $&vdd_mid"
.endc
.end
