noise: read noise estimate at the photodiode from .noise in each phase with sampled kT/C added
.include spice/cds_amp.sp
.include spice/adc_driver.sp
.include spice/column.sp

* Each phase is a static operating point. In phi2 the virtual ground has no
* DC path, so 1 GOhm from vg to out holds the output near vcm. Its corner lies
* two decades below the lowest frequency of the estimate.
.option rshunt=1e12
rhold xcolumn.xcds.vg out 1g
.param p1=1 p1e=1 p2=0 pc=1 pd_level={vdd-0.3}
.param cin=1p cf=0.5p

* SUPPLIES AND REFERENCES
vsupply vdd 0 {vdd}
vsupplyd vddd 0 {vddd}
vvcm vcm_drive 0 1.2
rvcm vcm_drive vcm 1k
vvref vref_drive 0 2.5
rvref vref_drive vref 1k

* STATIC PHASE
vphi1 phi1_drive 0 {vdd*p1}
rphi1 phi1_drive phi1 1k
vphi1e phi1e_drive 0 {vdd*p1e}
rphi1e phi1e_drive phi1e 1k
vphi2 phi2_drive 0 {vdd*p2}
rphi2 phi2_drive phi2 1k
vphic phic_drive 0 {vdd*pc}
rphic phic_drive phic 1k

* PIXEL AND COLUMN
* the photodiode is held by a source, so its own reset noise is left out here
vpd pd 0 {pd_level} ac 1
cpd pd 0 10f
xpixel vdd 0 rst_n sel pd col pixel3t
vsel sel_drive 0 {vdd}
rsel sel_drive sel 1k
vrst rst_drive 0 {vdd}
rrst rst_drive rst_n 1k
xcolumn vdd 0 vddd col vcm vref phi1 phi1e phi2 phic 0 0 0 0 vddd 0 out column
ccolumn col 0 2p
cadc out 0 2p

* BUFFER ALONE
* A second adc_driver with its own bias_gen, fed from a quiet source at the
* phi2 output level, separates the buffer's own sampled noise.
xbuffer vdd 0 vddd buffer_in buffer_out vcm buffer_bias buffer_trim 0 0 0 0 vddd 0 vdd adc_driver
vbuffer_in buffer_in 0 1.2 ac 1
xbuffer_bias vdd 0 buffer_ib_load buffer_ib_cds buffer_bias buffer_trim 0 vdd bias_gen
xbuffer_sink_load buffer_ib_load buffer_ib_load 0 0 sg13_hv_nmos w=10u l=5u ng=1 m=1
xbuffer_sink_cds buffer_ib_cds buffer_ib_cds 0 0 sg13_hv_nmos w=20u l=5u ng=1 m=1
cbuffer_load buffer_out 0 2p

btemperature kelvin 0 v={temper+273.15}

* charge on the virtual ground referred to the output after transfer
bsample1 sample1 0 v={cin/cf*(v(xcolumn.xcds.xnetwork.x)-v(xcolumn.xcds.vg))+(v(xcolumn.xcds.xnetwork.y)-v(xcolumn.xcds.vg))}
bsample2 sample2 0 v={cin/cf*(v(xcolumn.xcds.xnetwork.x)-v(xcolumn.xcds.vg))}

.control

* PHASE 1, sampling the signal level
op
let kt = 1.380649e-23*v(kelvin)
set kt = "$&kt"
ac lin 1 1k 1k
let cpd_total = mag(i(vpd))/(2*pi*1e3)
set cpd_total = "$&cpd_total"
noise v(sample1) vpd dec 10 10k 10g 1
set noise1 = "$&onoise_total"

* PHASE 2, column plate still on the column
alterparam p1=0
alterparam p1e=0
alterparam p2=1
reset
op
ac lin 1 100k 100k
let gain = mag(v(out)/v(pd))
set gain = "$&gain"
noise v(sample2) vpd dec 10 10k 10g 1
set noise2 = "$&onoise_total"

* PHASE 2 AFTER THE FREEZE, output to the ADC
alterparam pc=0
reset
op
noise v(out) vpd dec 10 10k 10g 1
set noise3 = "$&onoise_total"
noise v(buffer_out) vbuffer_in dec 10 10k 10g 1
set noise_buffer = "$&onoise_total"

* TERMS AT THE PHOTODIODE
setplot const
let sample1 = $noise1/$gain
let freeze = $noise2/$gain
let hold = $noise3/$gain
* The charge frozen on vg when phi1e opens, kT (Cin + Cf + 0.1 pF of stray),
* is printed but kept out of the total. The phi1e switch alone between ideal
* sources gives 153.0 uV on sample1 in this phase-1 .noise, against 152.7 uV
* for 3 sqrt(kT / 1.6 pF), so sample1 already holds that charge.
let ktc = sqrt($kt*1.6e-12)/0.5e-12/$gain
let total = sqrt(sample1^2 + freeze^2 + hold^2)
* buffer term against 2kT gamma / Cc with gamma 2/3 and the budget's Cc of 2 pF
let buffer = $noise_buffer/$gain
let buffer_factor = $noise_buffer^2/(2*$kt*(2/3)/2e-12)
let reset_noise = 1e6*sqrt($kt/$cpd_total)
let capacitance = 1e15*$cpd_total
let sample1 = 1e6*sample1
let freeze = 1e6*freeze
let hold = 1e6*hold
let ktc = 1e6*ktc
let total = 1e6*total
let buffer = 1e6*buffer
echo "pixel_gain_to_output = $gain"
echo "noise_sample1_uv = $&sample1"
echo "noise_freeze_uv = $&freeze"
echo "noise_hold_uv = $&hold"
echo "noise_ktc_vg_uv = $&ktc"
echo "noise_buffer_uv = $&buffer"
echo "buffer_noise_factor = $&buffer_factor"
echo "pd_capacitance_ff = $&capacitance"
echo "read_noise_uv = $&total"
echo "pd_reset_noise_uv = $&reset_noise"
.endc
.end
