buf_gain: buf_ota open-loop DC gain across the input common mode

* The inductor closes the loop at DC only, so the output sits at the input
* level while the gain is read at 1 Hz from the actual differential input.
xdut vdd vss inp inn out ib trima trimb vdd buf_ota
vdd vdd 0 {vdd}
vss vss 0 0
xbias vdd vss ib_load ib_cds ib ib_trim vss vdd bias_gen
xsink_load ib_load ib_load vss vss sg13_hv_nmos w=10u l=5u ng=1 m=1
xsink_cds ib_cds ib_cds vss vss sg13_hv_nmos w=20u l=5u ng=1 m=1
xsink_trim ib_trim ib_trim vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1
rsrc vin inp 1k
vin vin 0 dc 1.5 ac 1
lservo out inn 1e12
cservo inn vss 1
cload out vss 2p
ctrima trima vss 50f
ctrimb trimb vss 50f

.control
set noaskquit
let levels = vector(25)*0.1 + 0.3
let gains = vector(25)
let index = 0
while index < 25
  alter vin dc = levels[index]
  op

  ac lin 1 1 1
  let gains[index] = db(mag(v(out) / (v(inp) - v(inn))))
  destroy
  let index = index + 1
end

let gain_db = vecmin(gains)
print levels gains
echo "gain_db = $&gain_db"
.endc
.end
