cds_ota open-loop gain over the output range
.param vdd=3.3

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vcm vcm 0 1.2
xbias vdd 0 ib_load ib ib_buf ib_trim 0 vdd bias_gen
xsink_load ib_load ib_load 0 0 sg13_hv_nmos w=10u l=5u ng=1 m=1
xsink_buf ib_buf ib_buf 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xsink_trim ib_trim ib_trim 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

* DEVICE UNDER TEST
xdut vdd 0 inp inn out ib cds_ota
vin inp vcm dc 0 ac 1

* DC SERVO
* The servo holds out at the target and leaves inn at AC ground from well below 1 Hz.
vtarget target 0 1.2
eservo servo vcm out target 1
rservo servo inn 1g
cservo inn vcm 1

* LOAD
cseries out 0 0.33p
cbuffer out 0 0.2p

.control
let levels = vector(5)
let levels[0] = 0.5
let levels[1] = 1.0
let levels[2] = 1.5
let levels[3] = 2.0
let levels[4] = 2.5
let gain_min = 1000
let supply_ua = 0
let index = 0
while index < 5
  alter vtarget dc = levels[index]
  op
  let vout = v(out)
  if index = 2
    let supply_ua = -i(vdd) * 1e6
  end
  print vout
  ac dec 10 1 1g
  let gain = db(v(out)/(v(inp) - v(inn)))
  let gain_dc = gain[0]
  print gain_dc
  if gain_dc < gain_min
    let gain_min = gain_dc
  end
  destroy
  let index = index + 1
end
echo "gain_db = $&gain_min"
echo "supply_ua = $&supply_ua"
.endc
.end
