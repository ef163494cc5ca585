cds_gain_error: CDS stage gain against 2 from a dark row and a row with a 0.5 V swing
.include spice/cds_amp.sp
.param vcm_level=1.2 vref_level=2.5 col_level=2.0 swing=0.5
.param edge=5n row=10u

* The switched-capacitor nodes start from a held charge, as in the column
* fixture, so that the operating point does not rest on switch leakage.
.option rshunt=1e12
.ic v(xcds.vg)={vcm_level-0.1}
.ic v(xcds.xnetwork.x)={vref_level} v(xcds.xnetwork.y)={vref_level}

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
xbias vdd 0 ib_load ib_cds ib_buf ib_trim 0 vdd bias_gen
xsink_load ib_load ib_load 0 0 sg13_hv_nmos w=10u l=5u ng=1 m=1
xsink_buf ib_buf ib_buf 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xsink_trim ib_trim ib_trim 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

* REFERENCES
vvcm vcm_drive 0 {vcm_level}
rvcm vcm_drive vcm 1k
vvref vref_drive 0 {vref_level}
rvref vref_drive vref 1k

* ROW CLOCKS
vphi1 phi1_drive 0 pulse(0 {vdd} 0.1u {edge} {edge} {1.9u-edge} {row})
rphi1 phi1_drive phi1 1k
vphi1e phi1e_drive 0 pulse(0 {vdd} 0.1u {edge} {edge} {1.88u-edge} {row})
rphi1e phi1e_drive phi1e 1k
vphi2 phi2_drive 0 pulse(0 {vdd} 2.05u {edge} {edge} {7.45u-edge} {row})
rphi2 phi2_drive phi2 1k
vphic phic_drive 0 pulse(0 {vdd} 1n {edge} {edge} {3.7u-edge} {row})
rphic phic_drive phic 1k

* COLUMN LINE
* The line sits at the pixel's reset level except while the second row
* samples its signal, 0.5 V lower, until the pixel's reset at 2.2 us of the
* row. The first row is dark.
vcol col_drive 0 pwl(0 {col_level} 10u {col_level} {10u+edge} {col_level-swing}
+ 12.2u {col_level-swing} {12.2u+edge} {col_level})
rcol col_drive col 1k
ccol col 0 2p

* STAGE
* The ADC driver is left out to keep the run short. Its input is a
* follower's gates, and with it the gain moved by 8 ppm in one run at tt.
xcds vdd 0 col vcm vref phi1 phi1e phi2 phic ib_cds out vdd cds_amp

.control
save v(col) v(out)
tran 5n 18.05u
meas tran dark_signal find v(col) at=1.98u
meas tran dark_reset find v(col) at=3.65u
meas tran dark_out find v(out) at=8u
meas tran swing_signal find v(col) at=11.98u
meas tran swing_reset find v(col) at=13.65u
meas tran swing_out find v(out) at=18u
let gain = (dark_out - swing_out) / ((swing_reset - swing_signal) - (dark_reset - dark_signal))
let error = (gain / 2 - 1) * 1e6
echo "gain = $&gain"
echo "gain_error_ppm = $&error"
.endc
.end
