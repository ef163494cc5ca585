bias start-up from the forced zero-current state
.param vdd=3.3

vsup vdd_src 0 {vdd}
rsup vdd_src vdd 100

x1 vdd 0 ib_load ib_cds ib_buf ib_trim 0 vdd bias_gen

* BLOCK INPUT DIODES
xload ib_load ib_load 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
xcds ib_cds ib_cds 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
xbuf ib_buf ib_buf 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
xtrim ib_trim ib_trim 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

* FORCING SWITCHES, RELEASED AT 2 US
* The switches reach the core gates by their flattened names (x1.ng, x1.pg), which ngspice joins to the cell's own nets.
vforce force_src 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
rforce force_src force 1k
vforcen forcen_src 0 dc {vdd} pwl(0 0 2u 0 2.005u {vdd})
rforcen forcen_src forcen 1k
xpull x1.ng force 0 0 sg13_hv_nmos w=2u l=0.5u ng=1 m=1
xlift x1.pg forcen vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1

.control
* STARTED OPERATING POINT, SWITCHES OPEN
* The rppd model gives its terminal current as ibody, negative for current from P to M, so its magnitude is taken.
op
let iref_op = abs(@n.x1.xr1.nr1[ibody])
let kick = abs(@n.x1.xms6.nsg13_hv_nmos[ids]) * 1e6
let leg = abs(@n.x1.xms5.nsg13_hv_nmos[ids]) * 1e6
echo "startup_current_ua = $&kick"
echo "startup_leg_ua = $&leg"

* FORCED, THEN RELEASED
save x1.ng x1.pg @n.x1.xr1.nr1[ibody]
tran 10n 12u 0 20n
let iref = abs(@n.x1.xr1.nr1[ibody])
meas tran iref_held find iref at=1.9u
meas tran iref_end find iref at=12u
let held_na = iref_held * 1e9
let ratio = iref_end / op1.iref_op
echo "iref_forced_held_na = $&held_na"
echo "iref_ratio_forced = $&ratio"
.endc
.end
