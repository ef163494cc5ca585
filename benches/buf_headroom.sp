buf_headroom: vds - vdsat of the stacked devices of buf_ota at the ends of the input range

* The probes name the schematic's devices, which an extraction renumbers,
* so this bench runs in the probes and crossings configurations only.
xdut vdd vss inp inn out ib trima trimb vdd buf_ota
vdd vdd 0 {vdd}
vss vss 0 0
xbias vdd vss ib_load ib_cds ib ib_trim vss vdd bias_gen
xsink_load ib_load ib_load vss vss sg13_hv_nmos w=10u l=5u ng=1 m=1
xsink_cds ib_cds ib_cds vss vss sg13_hv_nmos w=20u l=5u ng=1 m=1
xsink_trim ib_trim ib_trim vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1
rsrc vin inp 1k
vin vin 0 dc 1.5
lservo out inn 1e12
cservo inn vss 1
cload out vss 2p
ctrima trima vss 50f
ctrimb trimb vss 50f

.control
set noaskquit
let levels = vector(2)*2.4 + 0.3
let headroom_min = 1e6
let index = 0
while index < 2
  alter vin dc = levels[index]
  op

* STACKED DEVICES
  let level = levels[index]
  let margins = vector(12)
  let margins[0] = abs(@n.xdut.xmba1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xmba1.nsg13_hv_nmos[vdss])
  let margins[1] = abs(@n.xdut.xmbb1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xmbb1.nsg13_hv_nmos[vdss])
  let margins[2] = abs(@n.xdut.xmcna.nsg13_hv_nmos[vds]) - abs(@n.xdut.xmcna.nsg13_hv_nmos[vdss])
  let margins[3] = abs(@n.xdut.xmcnb.nsg13_hv_nmos[vds]) - abs(@n.xdut.xmcnb.nsg13_hv_nmos[vdss])
  let margins[4] = abs(@n.xdut.xmcpa.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmcpa.nsg13_hv_pmos[vdss])
  let margins[5] = abs(@n.xdut.xmcpb.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmcpb.nsg13_hv_pmos[vdss])
  let margins[6] = abs(@n.xdut.xmta1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmta1.nsg13_hv_pmos[vdss])
  let margins[7] = abs(@n.xdut.xmtb1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmtb1.nsg13_hv_pmos[vdss])
  let margins[8] = abs(@n.xdut.xmop.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmop.nsg13_hv_pmos[vdss])
  let margins[9] = abs(@n.xdut.xmon.nsg13_hv_nmos[vds]) - abs(@n.xdut.xmon.nsg13_hv_nmos[vdss])
  let margins[10] = abs(@n.xdut.xmabp.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmabp.nsg13_hv_pmos[vdss])
  let margins[11] = abs(@n.xdut.xmabn.nsg13_hv_nmos[vds]) - abs(@n.xdut.xmabn.nsg13_hv_nmos[vdss])
  let margin_low = vecmin(margins) * 1000
  echo "margins at $&level V (mV):"
  print margins * 1000
  if margin_low < headroom_min
    let headroom_min = margin_low
  end
  destroy
  let index = index + 1
end

echo "headroom_min_mv = $&headroom_min"
.endc
.end
