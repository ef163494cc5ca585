cds_ota headroom of its stacked devices at both ends of the output range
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
vin inp vcm dc 0

* DC SERVO
vtarget target 0 0.5
eservo servo vcm out target 1
rservo servo inn 1g
cservo inn vcm 1

* LOAD
cseries out 0 0.33p
cbuffer out 0 0.2p

* The folding sink and NMOS cascode run out of room at 0.5 V out, the PMOS
* cascode and mirror at 2.5 V.
.control
let levels = vector(2)
let levels[0] = 0.5
let levels[1] = 2.5
let headroom_min = 10
let index = 0
while index < 2
  alter vtarget dc = levels[index]
  op
  let vout = v(out)
  let room = vector(4)
  let room[0] = @n.xdut.xmsr1.nsg13_hv_nmos[vds] - @n.xdut.xmsr1.nsg13_hv_nmos[vdss]
  let room[1] = @n.xdut.xmnc2.nsg13_hv_nmos[vds] - @n.xdut.xmnc2.nsg13_hv_nmos[vdss]
  let room[2] = @n.xdut.xmpc2.nsg13_hv_pmos[vds] - @n.xdut.xmpc2.nsg13_hv_pmos[vdss]
  let room[3] = @n.xdut.xmur1.nsg13_hv_pmos[vds] - @n.xdut.xmur1.nsg13_hv_pmos[vdss]
  let room_mv = room * 1000
  print vout room_mv
  if vecmin(room) < headroom_min
    let headroom_min = vecmin(room)
  end
  destroy
  let index = index + 1
end
let headroom_mv = headroom_min * 1000
echo "headroom_min_mv = $&headroom_mv"
.endc
.end
