cds_ota open-loop gain over the output range
.param vdd=3.3

.include benches/cds_ota_fixture.sp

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
