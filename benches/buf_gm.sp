buf_gm: input-stage Gm of buf_ota across the input common mode

* The OTA runs as a follower, so its own loop holds the output on the input.
* A small current into the output-side summing node then moves the output
* by exactly i/Gm at low frequency, which is the Gm that the summing stage sees.
xdut vdd vss inp out out ib trima trimb vdd buf_ota
vdd vdd 0 {vdd}
vss vss 0 0
xbias vdd vss ib_load ib_cds ib ib_trim vss vdd bias_gen
xsink_load ib_load ib_load vss vss sg13_hv_nmos w=10u l=5u ng=1 m=1
xsink_cds ib_cds ib_cds vss vss sg13_hv_nmos w=20u l=5u ng=1 m=1
xsink_trim ib_trim ib_trim vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1
rsrc vin inp 1k
vin vin 0 1.5
iprobe vss trimb dc 0 ac 1u
cload out vss 2p
ctrima trima vss 50f
ctrimb trimb vss 50f

.control
set noaskquit
let count = 121
let cm = vector(count)*0.02 + 0.3
let gm = vector(count)
let index = 0
while index < count
  alter vin dc = cm[index]
  ac lin 1 1 1
  let gm[index] = 1u / mag(v(out))
  destroy
  let index = index + 1
end

let gm_mean = mean(gm)
let gm_dev = vecmax(abs(gm - gm_mean)) / gm_mean * 100
let gm_mean_us = gm_mean * 1e6
let gm_min_us = vecmin(gm) * 1e6
let gm_max_us = vecmax(gm) * 1e6
echo "gm_mean_us = $&gm_mean_us"
echo "gm_min_us = $&gm_min_us"
echo "gm_max_us = $&gm_max_us"
echo "gm_dev_pct = $&gm_dev"
let gm_us = gm * 1e6
print cm gm_us > gm_curve.txt
.endc
.end
