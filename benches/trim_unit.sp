trim DAC transfer and unit current
.param vdd=3.3

vsup vdd 0 {vdd}
vvcm vcm_src 0 dc 1.2 pulse(1.2 1.212 2u 5n 5n 1 2)
rvcm vcm_src vcm 1k
xbias vdd 0 ib_load ib_cds ib_buf ibtrim 0 vdd bias_gen
xsink_load ib_load ib_load 0 0 sg13_hv_nmos w=10u l=5u ng=1 m=1
xsink_cds ib_cds ib_cds 0 0 sg13_hv_nmos w=20u l=5u ng=1 m=1
xsink_buf ib_buf ib_buf 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1

* OUTPUTS HELD AT THE FOLDING NODE LEVEL
vouta outa 0 0.45
voutb outb 0 0.45

* CODE BITS AT VDD LEVEL
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb0n b0n 0 {vdd}
vb1n b1n 0 {vdd}
vb2n b2n 0 {vdd}
vb3n b3n 0 {vdd}
vb4n b4n 0 {vdd}

x1 vdd 0 vcm ibtrim b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n outa outb 0 vdd trim_dac

.control
op
let supply = v(vdd)
setplot new
set store = $curplot
let supply = op1.supply
let diff = vector(32)
let total = vector(32)
let code = 0
while code < 32
  let rest = code
  let level = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let high = level * supply
  let low = (1 - level) * supply
  alter vb0 dc = $&high
  alter vb0n dc = $&low
  let level = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let high = level * supply
  let low = (1 - level) * supply
  alter vb1 dc = $&high
  alter vb1n dc = $&low
  let level = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let high = level * supply
  let low = (1 - level) * supply
  alter vb2 dc = $&high
  alter vb2n dc = $&low
  let level = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let high = level * supply
  let low = (1 - level) * supply
  alter vb3 dc = $&high
  alter vb3n dc = $&low
  let level = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let high = level * supply
  let low = (1 - level) * supply
  alter vb4 dc = $&high
  alter vb4n dc = $&low
  op
  let step = (i(vouta) - i(voutb)) * 1e9
  let sum = (i(vouta) + i(voutb)) * 1e9
  set last = $curplot
  setplot $store
  let diff[code] = {$last}.step
  let total[code] = {$last}.sum
  let code = code + 1
end

* LSB FROM THE END POINTS
let lsb = (diff[31] - diff[0]) / 31
let unit = lsb / 2
let steps = vector(31)
let code = 1
while code < 32
  let steps[code - 1] = diff[code] - diff[code - 1]
  let code = code + 1
end
let step_error_max = vecmax(abs(steps / lsb - 1))
let code0 = diff[0]
let code15 = diff[15]
let code16 = diff[16]
let code17 = diff[17]
let code31 = diff[31]
let sum16 = total[16]
echo "unit_na = $&unit"
echo "diff_code0_na = $&code0"
echo "diff_code15_na = $&code15"
echo "diff_code16_na = $&code16"
echo "diff_code17_na = $&code17"
echo "diff_code31_na = $&code31"
echo "step_error_max_lsb = $&step_error_max"
echo "sum_code16_na = $&sum16"

* VCM LOOP STEP, 1 PERCENT
tran 10n 30u
let sense = v(x1.sense)
meas tran sense_before find sense at=1.9u
meas tran sense_peak max sense from=2u to=30u
meas tran sense_final find sense at=30u
let overshoot = (sense_peak - sense_final) / (sense_final - sense_before) * 100
echo "vcm_step_overshoot_pct = $&overshoot"
.endc
.end
