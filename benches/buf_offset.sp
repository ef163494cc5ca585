buf_offset: adc_driver offset across the input range at mid code

.include spice/adc_driver.sp

xdut vdd vss vddd in out vcm ib ibt t0 t1 t2 t3 t4 vss vdd adc_driver
vdd vdd 0 {vdd}
vss vss 0 0
vddd vddd 0 {vddd}
xbias vdd vss ib_load ib_cds ib ibt vss vdd bias_gen
xsink_load ib_load ib_load vss vss sg13_hv_nmos w=10u l=5u ng=1 m=1
xsink_cds ib_cds ib_cds vss vss sg13_hv_nmos w=20u l=5u ng=1 m=1
vvcm vcm_src 0 1.2
rvcm vcm_src vcm 1k
cadc out vss 2p

* mid code 16 until the search sets another
.param code=16
vt0 t0s 0 {vddd*(floor(code/1)-2*floor(code/2))}
vt1 t1s 0 {vddd*(floor(code/2)-2*floor(code/4))}
vt2 t2s 0 {vddd*(floor(code/4)-2*floor(code/8))}
vt3 t3s 0 {vddd*(floor(code/8)-2*floor(code/16))}
vt4 t4s 0 {vddd*(floor(code/16)-2*floor(code/32))}
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k

* input staircase 0.5 to 2.5 V, 3 us a level; the DC value is the trim point
vin vin 0 dc 1.5 pwl(0 0.5 3u 0.5 3.01u 1.0 6u 1.0 6.01u 1.5 9u 1.5 9.01u 2.0 12u 2.0 12.01u 2.5 15u 2.5)
rsrc vin in 1k

.control
set noaskquit
save out in
tran 20n 15u 0 20n

let offset_mv = (v(out) - v(in)) * 1000
meas tran offset_05 find offset_mv at = 2.95u
meas tran offset_10 find offset_mv at = 5.95u
meas tran offset_15 find offset_mv at = 8.95u
meas tran offset_20 find offset_mv at = 11.95u
meas tran offset_25 find offset_mv at = 14.95u
let offsets = vector(5)
let offsets[0] = offset_05
let offsets[1] = offset_10
let offsets[2] = offset_15
let offsets[3] = offset_20
let offsets[4] = offset_25
print offsets
let change_mv = vecmax(offsets) - vecmin(offsets)
echo "offset_mv = $&offset_15"
echo "change_mv = $&change_mv"

* TRIM SEARCH AT 1.5 V
* Successive approximation from the top bit, then the neighbouring code, as
* the production procedure runs it, on DC operating points. Readings start at
* -1 V so that a code not yet read can be told apart.
setplot const
let levels = vector(5)*0.5 + 0.5
let untrimmed = tran1.offsets
let trimmed = vector(5)
let readings = vector(32)*0 - 1
let code_found = 0
let bit = 16
while bit >= 1
  let trial = code_found + bit
  alterparam code = $&trial
  reset
  op
  let readings[trial] = v(out)
  destroy
  if readings[trial] <= 1.5
    let code_found = trial
  end
  let bit = bit / 2
end
if code_found = 0
  alterparam code = 0
  reset
  op
  let readings[0] = v(out)
  destroy
end
let neighbour = code_found + 1
if readings[code_found] > 1.5
  let neighbour = code_found - 1
end
if neighbour >= 0
  if neighbour <= 31
    if readings[neighbour] < 0
      alterparam code = $&neighbour
      reset
      op
      let readings[neighbour] = v(out)
      destroy
    end
    if abs(readings[neighbour] - 1.5) < abs(readings[code_found] - 1.5)
      let code_found = neighbour
    end
  end
end

* SWEEP AT THE TRIMMED CODE
* Each level is read at the last time point before its instant, because a
* meas here would print a figure under its own name.
alterparam code = $&code_found
reset
tran 20n 15u 0 20n
let offset_mv = (v(out) - v(in)) * 1000
let index = 0
while index < 5
  let instant = 2.95u + 3u * index
  let before = time lt instant
  let last = floor(mean(before) * length(before) + 0.5) - 1
  let trimmed[index] = offset_mv[last]
  let index = index + 1
end
setplot const
let change_trimmed_mv = vecmax(trimmed) - vecmin(trimmed)
echo "change_trimmed_mv = $&change_trimmed_mv"

* CURVES
print levels untrimmed trimmed > offset_curve.txt
print code_found readings > trim_search.txt
.endc
.end
