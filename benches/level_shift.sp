level shifter switching, static current and power-up state
.param vdd=3.3 vddd=1.2

* SUPPLIES
vdd1 vdd1 0 {vdd}
vddd1 vddd1 0 {vddd}
vramp ramp_src 0 pwl(0 0 10u {vdd})
rramp ramp_src vdd2 10
vddd3 vddd3_src 0 pwl(0 0 10u {vddd})
rddd3 vddd3_src vddd3 10

* INPUT THROUGH 1 KOHM
vin in_src 0 pwl(0 0 30u 0 30.005u {vddd} 50u {vddd} 50.005u 0)
rin in_src in1 1k

* SHIFTER UNDER TEST
x1 vdd1 0 vddd1 in1 out1 outb1 level_shift
xg1a vdd1 out1 vdd1 vdd1 sg13_hv_pmos w=1u l=1u ng=1 m=1
xg1b vdd1 outb1 vdd1 vdd1 sg13_hv_pmos w=1u l=1u ng=1 m=1

* POWER-UP WITH VDDD ABSENT
x2 vdd2 0 0 0 out2 outb2 level_shift
xg2a vdd2 out2 vdd2 vdd2 sg13_hv_pmos w=1u l=1u ng=1 m=1
xg2b vdd2 outb2 vdd2 vdd2 sg13_hv_pmos w=1u l=1u ng=1 m=1

* POWER-UP WITH BOTH SUPPLIES RAMPING
x3 vdd2 0 vddd3 0 out3 outb3 level_shift
xg3a vdd2 out3 vdd2 vdd2 sg13_hv_pmos w=1u l=1u ng=1 m=1
xg3b vdd2 outb3 vdd2 vdd2 sg13_hv_pmos w=1u l=1u ng=1 m=1

.control
save vdd1 vddd1 out1 outb1 in1 out2 outb2 out3 outb3 vdd2 i(vdd1) i(vddd1)
tran 5n 70u 0 20n
meas tran out_high avg v(out1) from=45u to=49u
meas tran outb_low avg v(outb1) from=45u to=49u
meas tran out_low avg v(out1) from=25u to=29u
meas tran outb_high avg v(outb1) from=25u to=29u
meas tran idd_high avg i(vdd1) from=45u to=49u
meas tran idd_low avg i(vdd1) from=25u to=29u
meas tran iddd_high avg i(vddd1) from=45u to=49u
let half_vdd = v(vdd1)[0] / 2
let half_vddd = v(vddd1)[0] / 2
meas tran t_rise trig v(in1) val=$&half_vddd rise=1 targ v(out1) val=$&half_vdd rise=1
meas tran t_fall trig v(in1) val=$&half_vddd fall=1 targ v(out1) val=$&half_vdd fall=1
meas tran out_absent find v(out2) at=20u
meas tran outb_absent find v(outb2) at=20u
meas tran out_together find v(out3) at=20u
meas tran outb_together find v(outb3) at=20u
let static = (max(abs(idd_high), abs(idd_low)) + abs(iddd_high)) * 1e9
let rise_ns = t_rise * 1e9
let fall_ns = t_fall * 1e9

* SWING
* the output farthest from its rail, high and low on both outputs
let supply = v(vdd1)[0]
let gaps = vector(4)
let gaps[0] = supply - out_high
let gaps[1] = out_low
let gaps[2] = supply - outb_high
let gaps[3] = outb_low
let rail_gap = vecmax(gaps)
let rail_gap_mv = rail_gap * 1000

echo "out_high_v = $&out_high"
echo "out_low_v = $&out_low"
echo "outb_high_v = $&outb_high"
echo "outb_low_v = $&outb_low"
echo "static_na = $&static"
echo "rail_gap_mv = $&rail_gap_mv"
echo "delay_rise_ns = $&rise_ns"
echo "delay_fall_ns = $&fall_ns"
echo "powerup_vddd_absent_out_v = $&out_absent"
echo "powerup_vddd_absent_outb_v = $&outb_absent"
echo "powerup_together_out_v = $&out_together"
echo "powerup_together_outb_v = $&outb_together"
.endc
.end
