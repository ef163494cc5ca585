cds_ota headroom of its stacked devices at both ends of the output range
.param vdd=3.3

.include benches/cds_ota_fixture.sp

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
