buf_tails: buf_ota main tail currents halfway through a full-scale step

* The probes name the schematic's devices, which an extraction renumbers,
* so this bench runs in the probes configuration only.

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
save out @n.xdut.xbuf.xmn1.nsg13_hv_nmos[ids] @n.xdut.xbuf.xmn2.nsg13_hv_nmos[ids] @n.xdut.xbuf.xmp1.nsg13_hv_pmos[ids] @n.xdut.xbuf.xmp2.nsg13_hv_pmos[ids]
tran 2n 7u 0 2n

* MAIN TAILS AT MID-STEP
let tail_n = @n.xdut.xbuf.xmn1.nsg13_hv_nmos[ids] + @n.xdut.xbuf.xmn2.nsg13_hv_nmos[ids]
let tail_p = abs(@n.xdut.xbuf.xmp1.nsg13_hv_pmos[ids] + @n.xdut.xbuf.xmp2.nsg13_hv_pmos[ids])
meas tran mid_rise when v(out) = 1.5 rise = 1
meas tran mid_fall when v(out) = 1.5 fall = 1
meas tran tail_n_rise find tail_n at = mid_rise
meas tran tail_p_rise find tail_p at = mid_rise
meas tran tail_n_fall find tail_n at = mid_fall
meas tran tail_p_fall find tail_p at = mid_fall
let tail_n_mid_ua = tail_n_rise * 1e6
let tail_p_mid_ua = tail_p_rise * 1e6
let tail_n_fall_ua = tail_n_fall * 1e6
let tail_p_fall_ua = tail_p_fall * 1e6
echo "tail_n_mid_ua = $&tail_n_mid_ua"
echo "tail_p_mid_ua = $&tail_p_mid_ua"
echo "tail_n_fall_ua = $&tail_n_fall_ua"
echo "tail_p_fall_ua = $&tail_p_fall_ua"
.endc
.end
