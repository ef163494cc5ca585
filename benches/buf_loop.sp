buf_loop: buf_ota phase margin as a follower driving the ADC input

* The loop is broken at inn. The inductor carries the DC feedback, so the
* operating point is that of the follower, and the capacitor injects the test
* signal, so the loop gain is -v(out)/v(inn).
xdut vdd vss inp inn out ib trima trimb vdd buf_ota
vdd vdd 0 {vdd}
vss vss 0 0
xbias vdd vss ib_load ib_cds ib ib_trim vss vdd bias_gen
xsink_load ib_load ib_load vss vss sg13_hv_nmos w=10u l=5u ng=1 m=1
xsink_cds ib_cds ib_cds vss vss sg13_hv_nmos w=20u l=5u ng=1 m=1
xsink_trim ib_trim ib_trim vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1
rsrc vin inp 1k
vin vin 0 1.5
lbreak out inn 1e12
cinject inn test 1
vtest test 0 dc 0 ac 1
cadc out vss 2p
cwire_out out vss 100f
ctrima trima vss 50f
ctrimb trimb vss 50f

.control
set noaskquit
let levels = vector(5)*0.6 + 0.3
let margins = vector(5)
let crossings = vector(5)
let index = 0
while index < 5
  alter vin dc = levels[index]
  ac dec 40 10 1g
  let loop_db = db(-v(out) / v(inn))
  let loop_phase = 180 / pi * cph(-v(out) / v(inn))
  meas ac unity_hz when loop_db = 0 fall = 1
  meas ac phase_deg find loop_phase at = unity_hz
  let margins[index] = 180 + phase_deg
  let crossings[index] = unity_hz / 1e6
  wrdata loop_gain_$&index loop_db loop_phase
  destroy
  let index = index + 1
end

print levels margins crossings
print levels > loop_levels.txt
let pm_deg = vecmin(margins)
let unity_min_mhz = vecmin(crossings)
echo "pm_deg = $&pm_deg"
echo "unity_min_mhz = $&unity_min_mhz"
.endc
.end
