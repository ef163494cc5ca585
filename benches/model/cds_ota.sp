* cds_ota: open-loop DC gain and input capacitance at 1.5 V out

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vcm vcm 0 1.2
xbias vdd 0 ib_load ib ib_buf ib_trim 0 vdd bias_gen
xsink_load ib_load ib_load 0 0 sg13_hv_nmos w=10u l=5u ng=1 m=1
xsink_buf ib_buf ib_buf 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xsink_trim ib_trim ib_trim 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

* DEVICE UNDER TEST
xdut vdd 0 inp inn out ib vdd cds_ota
vin inp vcm dc 0 ac 1

* DC SERVO
* The servo holds out at 1.5 V and leaves inn at AC ground from well below 1 Hz.
vtarget target 0 1.5
eservo servo vcm out target 1
rservo servo inn 1g
cservo inn vcm 1

* LOAD
cseries out 0 0.33p
cbuffer out 0 0.2p

.control
op
ac dec 1 1 1meg
let gain = abs(v(out)[0] / (v(inp)[0] - v(inn)[0]))
let input_cap = abs(imag(i(vin)[6])) / (2 * pi * 1e6)
echo "gain = $&gain"
echo "input_cap = $&input_cap"
.endc
