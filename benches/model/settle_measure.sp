* settle_measure: slew and time constant of a rising 2 V step at out from 1 us

.control
save out
tran 2n 4u 0 2n
meas tran final find v(out) at=3.95u
meas tran start find v(out) at=0.99u
let swing = final - start
let error = abs(final - v(out))
* slew from the middle half of the step, which the output crosses at its slew limit
let quarter = start + 0.25 * swing
let three_quarters = start + 0.75 * swing
meas tran t25 when v(out)=$&quarter cross=1
meas tran t75 when v(out)=$&three_quarters cross=1
meas tran t10mv when error = 0.01 cross=last
meas tran t1mv when error = 0.001 cross=last
let slew = 0.5 * swing / (t75 - t25) * 1e-6
let tau = (t1mv - t10mv) / ln(10) * 1e6
echo "slew = $&slew"
echo "tau = $&tau"
.endc
