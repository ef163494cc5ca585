* column readout: load, CDS stage, ADC driver and bias

.subckt column vdd vss vddd col vcm vref phi1 phi1e phi2 phic trim0 trim1 trim2 trim3 trim4 sleep out
xbias vdd vss ib_load ib_cds ib_buf ib_trim sleep_hv sleep_hv_n bias_gen
xload vss col ib_load vdd vcm phi2 col_load
xcds vdd vss col vcm vref phi1 phi1e phi2 phic ib_cds cds_out sleep_hv_n cds_amp
xdriver vdd vss vddd cds_out out vcm ib_buf ib_trim trim0 trim1 trim2 trim3 trim4 sleep_hv sleep_hv_n adc_driver

* SLEEP
* sleep_hv_n comes from an inverter, not from the shifter's outb. The outb
* pull-up is weak, so in the operating point's gmin steps it sits low and holds
* the buffer asleep, and at fast the operating point then failed.
xshift_sleep vdd vss vddd sleep sleep_hv sleep_latch_n level_shift
xsleep_n sleep_hv_n sleep_hv vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xsleep_p sleep_hv_n sleep_hv vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1

* WIRE ESTIMATES
* bias lines run the length of the macro, about 150 um at 0.1 fF/um
cwire_ib_load ib_load vss 15f
cwire_ib_cds ib_cds vss 15f
cwire_ib_buf ib_buf vss 15f
cwire_ib_trim ib_trim vss 15f
cwire_cds_out cds_out vss 20f
cwire_sleep_hv sleep_hv vss 15f
cwire_sleep_hv_n sleep_hv_n vss 15f
.ends column
